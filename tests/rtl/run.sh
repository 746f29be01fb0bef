#!/bin/bash
# Compile and run the logic testbenches with Icarus
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=${LOGIC_TEST_DIR:-$root/build/logic/tests}
mkdir -p "$work"

benches=(tb_latency tb_pi_step tb_gear_shift tb_test_entry tb_registers tb_lock tb_sequencer tb_fallback)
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

for name in "${benches[@]}"; do
  log="$work/$name.log"
  if ! run_bench "$name" "$root/rtl" "$log"; then
    echo "FAIL $name did not compile or run"
    cat "$log"
    errors=$((errors + 1))
    continue
  fi
  grep -E '^(PASS|FAIL) ' "$log" | sed "s/^/$name: /"
  read -r passed failed < <(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1 | awk '{print $1, $3}')
  total_passed=$((total_passed + passed))
  total_failed=$((total_failed + failed))
  cases=$((cases + $(grep -c '^CASE ' "$log")))
done

# Planted fault: a second register stage in the detector path must fail the latency bench
fault="$root/tests/faults/latency_two.patch"
copy="$work/latency_two"
rm -rf "$copy"
mkdir -p "$copy"
cp -r "$root/rtl" "$copy/rtl"
if ! patch --batch --forward -s -p1 -d "$copy" <"$fault" >"$work/latency_two.patch.log" 2>&1; then
  echo "FAIL latency_two.patch does not apply"
  errors=$((errors + 1))
else
  log="$work/latency_two.log"
  run_bench tb_latency "$copy/rtl" "$log"
  status=$?
  if [ $status -eq 0 ] && grep -Eq '^[0-9]+ passed, [1-9][0-9]* failed$' "$log"; then
    echo "PASS latency_two.patch is caught by tb_latency"
    total_passed=$((total_passed + 1))
  else
    echo "FAIL latency_two.patch is not caught by tb_latency"
    total_failed=$((total_failed + 1))
  fi
fi

# Reset test
if "$here/reset_test.sh" "$work/reset"; then
  echo "PASS reset_test"
  total_passed=$((total_passed + 1))
else
  echo "FAIL reset_test"
  total_failed=$((total_failed + 1))
fi

total_failed=$((total_failed + errors))
echo "cases = $cases"
echo "failures = $total_failed"
echo "$total_passed passed, $total_failed failed"
[ $total_failed -eq 0 ]
