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
[ "${line##* }" -eq 0 ]
