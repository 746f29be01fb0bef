#!/bin/bash
# Logic power estimate: Yosys to sg13g2_stdcell, then OpenSTA report_power at 150 MHz
#
# Usage: scripts/logic_power.sh CORNER [WORK_DIR]   (CORNER is tt, slow or fast)
#
# Every input port toggles with an activity of 0.1 a clock cycle at a duty of 0.5, except rst_n,
# which is static. OpenSTA propagates activity through the netlist from there and from the clock.
set -euo pipefail

corner=${1:-}
root=$(cd "$(dirname "$0")/.." && pwd)
case "$corner" in
  tt)   liberty_name=sg13g2_stdcell_typ_1p20V_25C.lib ;;
  slow) liberty_name=sg13g2_stdcell_slow_1p08V_125C.lib ;;
  fast) liberty_name=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  *) echo "usage: $0 tt|slow|fast [work_dir]" >&2; exit 2 ;;
esac
work=${2:-$root/build/logic/$corner}
liberty=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$liberty_name
[ -f "$liberty" ] || { echo "missing Liberty $liberty" >&2; exit 1; }
mkdir -p "$work"

# Synthesis
cat >"$work/synth.ys" <<YOSYS
read_liberty -lib $liberty
read_slang $root/rtl/livlo_logic.sv $root/rtl/livlo_pi_filter.sv $root/rtl/livlo_lock_detector.sv --top livlo_logic
synth -top livlo_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean
check -assert
tee -o $work/cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr $work/livlo_logic.v
YOSYS
yosys -q -l "$work/yosys.log" -s "$work/synth.ys" >/dev/null

# Power at 150 MHz
cat >"$work/power.tcl" <<STA
read_liberty $liberty
read_verilog $work/livlo_logic.v
link_design livlo_logic
create_clock -name clk -period 6.667 [get_ports clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_power_activity -input -activity 0.1 -duty 0.5
set_power_activity -input_ports [get_ports rst_n] -activity 0 -duty 1
report_power
STA
sta -no_init -no_splash -exit "$work/power.tcl" >"$work/power.log" 2>&1
if grep -Eq '^(Error|\[ERROR)' "$work/power.log"; then
  cat "$work/power.log" >&2
  exit 1
fi

total_w=$(awk '$1 == "Total" && NF >= 5 {print $5; exit}' "$work/power.log")
cells=$(awk '/Number of cells/ {print $NF; exit} /^ +[0-9]+ +[0-9.E+-]* *cells$/ {print $1; exit}' "$work/cells.txt")
if [ -z "$total_w" ] || [ -z "$cells" ]; then
  cat "$work/power.log" >&2
  echo "no power or cell count found" >&2
  exit 1
fi
awk -v watts="$total_w" 'BEGIN { printf "logic_power_mw = %.4f\n", watts * 1e3 }'
echo "logic_cells = $cells"
