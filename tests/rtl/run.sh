#!/bin/bash
# Compile and run the logic testbenches with Icarus
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=${LOGIC_TEST_DIR:-$root/build/logic/tests}
mkdir -p "$work"

benches=(tb_latency tb_pi_step tb_gear_shift tb_test_entry tb_registers tb_lock tb_lock_cases tb_band_hop tb_sequencer
         tb_ctrl tb_fallback tb_trim)
total_passed=0
total_failed=0
cases=0
errors=0

run_bench() {
  local name=$1 rtl_dir=$2 log=$3
  if ! iverilog -g2012 -I "$here" -o "$work/$name.vvp" "$rtl_dir"/*.sv "$here/$name.sv" >"$log" 2>&1; then
    return 2
  fi
  vvp -n "$work/$name.vvp" >>"$log" 2>&1 || return 2
  grep -Eq '^[0-9]+ passed, [0-9]+ failed$' "$log" || return 2
  return 0
}

misses=()

# Cases with a failing check, from a bench log
failing_cases() {
  awk '/^CASE / {sub(/^CASE /, ""); current = $0} /^FAIL / && !(current in seen) {seen[current]; print current}' "$1"
}

for name in "${benches[@]}"; do
  log="$work/$name.log"
  if ! run_bench "$name" "$root/rtl" "$log"; then
    echo "FAIL $name did not compile or run"
    cat "$log"
    errors=$((errors + 1))
    misses+=("$name: did not compile or run")
    continue
  fi
  grep -E '^(PASS|FAIL) ' "$log" | sed "s/^/$name: /"
  read -r passed failed < <(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1 | awk '{print $1, $3}')
  total_passed=$((total_passed + passed))
  total_failed=$((total_failed + failed))
  cases=$((cases + $(grep -c '^CASE ' "$log")))
  while IFS= read -r case_name; do
    misses+=("$name: $case_name")
  done < <(failing_cases "$log")
done

# Planted faults, each applied to a copy of rtl/, must fail every named case of their bench
planted() {
  local fault=$1 bench=$2 label copy log status case_name caught=1
  shift 2
  label=$(basename "$fault" .patch)
  copy="$work/$label"
  rm -rf "$copy"
  mkdir -p "$copy"
  cp -r "$root/rtl" "$copy/rtl"
  if ! patch --batch --forward -s -p1 -d "$copy" <"$fault" >"$work/$label.patch.log" 2>&1; then
    echo "FAIL $label.patch does not apply"
    errors=$((errors + 1))
    misses+=("$label.patch: does not apply")
    return
  fi
  log="$work/$label.log"
  run_bench "$bench" "$copy/rtl" "$log"
  status=$?
  for case_name in "$@"; do
    if [ $status -eq 0 ] && failing_cases "$log" | grep -qxF "$case_name"; then
      echo "PASS $label.patch is caught by $bench ($case_name)"
      total_passed=$((total_passed + 1))
    else
      echo "FAIL $label.patch is not caught by $bench ($case_name)"
      total_failed=$((total_failed + 1))
      caught=0
    fi
  done
  [ $caught -eq 1 ] || misses+=("$label.patch: not caught by $bench")
}

planted "$root/tests/faults/latency_two.patch" tb_latency "one cycle from decision to fine lines"
planted "$root/tests/faults/trim_early_decision.patch" tb_trim "Class-C tops out at 0.50 V at fast, Class-B start above target"
planted "$root/tests/faults/lock_sign_window.patch" tb_lock_cases "recorded slow runs lock"
planted "$root/tests/faults/lock_window_only.patch" tb_lock_cases "frozen loop never locks" "drifting loop never locks"
planted "$root/tests/faults/watchdog_track.patch" tb_lock "watchdog keeps a tracking loop"
planted "$root/tests/faults/band_units_forty.patch" tb_band_hop "band hop at each corner's step"

# Reset test
if "$here/reset_test.sh" "$work/reset"; then
  echo "PASS reset_test"
  total_passed=$((total_passed + 1))
else
  echo "FAIL reset_test"
  total_failed=$((total_failed + 1))
  misses+=("reset_test")
fi

total_failed=$((total_failed + errors))
echo "cases = $cases"
echo "checks = $((total_passed + total_failed))"
echo "failures = $total_failed"
echo "misses = ${#misses[@]}"
for miss in "${misses[@]}"; do
  echo "miss: $miss"
done
echo "$total_passed passed, $total_failed failed"
[ $total_failed -eq 0 ]
