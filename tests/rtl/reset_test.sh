#!/bin/bash
# Reset test of livlo_logic in Icarus; prints unknown_outputs and fails unless it is 0
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=${1:-$root/build/logic/reset}
mkdir -p "$work"

if ! iverilog -g2012 -o "$work/reset_test.vvp" "$root"/rtl/*.sv "$here/reset_test.sv"; then
  echo "reset_test: compile failed" >&2
  exit 1
fi
if ! vvp -n "$work/reset_test.vvp" >"$work/reset_test.log" 2>&1; then
  cat "$work/reset_test.log" >&2
  echo "reset_test: simulation failed" >&2
  exit 1
fi

line=$(grep -E '^unknown_outputs = [0-9]+$' "$work/reset_test.log" | tail -n 1)
if [ -z "$line" ]; then
  cat "$work/reset_test.log" >&2
  echo "reset_test: no result printed" >&2
  exit 1
fi
echo "$line"

# CPU of the compile and the simulation, from the shell's children
times >"$work/times.txt"
awk 'NR == 2 { total = 0
               for (i = 1; i <= 2; i++) { split($i, part, "m"); total += 60 * part[1] + part[2] }
               printf "cpu_s = %.3g\n", total }' "$work/times.txt"
[ "${line##* }" -eq 0 ]
