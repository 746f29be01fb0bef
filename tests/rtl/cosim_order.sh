#!/bin/bash
# Bit order of livlo_logic's vector ports under ngspice d_cosim (Icarus)
#
# Writes MANUAL_FINE with code 5 through d_cosim and checks which of the 64 fine nodes go high.
# Vector ports take their nodes most significant bit first, except that the 64-bit fine port
# takes fine[31:0] first and then fine[63:32], each half most significant bit first.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=${1:-$root/build/logic/cosim}
mkdir -p "$work"
cd "$work"
iverilog -g2012 -o livlo_logic.vvp "$root"/rtl/*.sv

zeros() { for ((index = 0; index < $1; index++)); do printf 'zero '; done; }
fine_nodes=""
for ((bit = 31; bit >= 0; bit--)); do fine_nodes+="fine$bit "; done
for ((bit = 63; bit >= 32; bit--)); do fine_nodes+="fine$bit "; done

# Inputs: clk rst_n early amp_high amp_alive count[11:0] reg_write reg_address[3:0] reg_wdata[15:0]
inputs="clk rst_n zero zero zero $(zeros 12)write zero one one one one $(zeros 12)one zero one"
outputs="$(zeros 16)${fine_nodes}$(zeros 46)"
outputs=${outputs//zero/nc}
index=0
unique=""
for node in $outputs; do
  if [ "$node" = nc ]; then node="nc$index"; fi
  unique+="$node "
  index=$((index + 1))
done

cat >cosim_order.cir <<DECK
livlo_logic d_cosim bit order
vclk aclk 0 pulse(0 1.2 0 50p 50p 3.283n 6.667n)
vrst arst 0 pwl(0 0 20n 0 20.05n 1.2)
vwrite awrite 0 pwl(0 0 101n 0 101.05n 1.2 107.5n 1.2 107.55n 0)
vone aone 0 1.2
vzero azero 0 0
.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=50p t_fall=50p)
aadc [aclk arst azero aone awrite] [clk rst_n zero one write] adc
.model logic d_cosim simulation="ivlng" sim_args=["livlo_logic.vvp"]
alogic [$inputs] [$unique] logic
adac [fine0 fine4 fine5 fine31 fine32 fine63] [a0 a4 a5 a31 a32 a63] dac
.control
set num_threads=1
tran 10p 200n
meas tran fine0_v find v(a0) at=180n
meas tran fine4_v find v(a4) at=180n
meas tran fine5_v find v(a5) at=180n
meas tran fine31_v find v(a31) at=180n
meas tran fine32_v find v(a32) at=180n
meas tran fine63_v find v(a63) at=180n
.endc
.end
DECK

ngspice -b cosim_order.cir >cosim_order.log 2>&1 || { cat cosim_order.log >&2; exit 1; }
value() { awk -v name="$1" '$1 == name && $2 == "=" {print $3}' cosim_order.log; }
status=0
for check in "fine0_v 1" "fine4_v 1" "fine5_v 0" "fine31_v 0" "fine32_v 0" "fine63_v 0"; do
  set -- $check
  volts=$(value "$1")
  if [ -z "$volts" ]; then echo "FAIL $1 not measured"; status=1; continue; fi
  high=$(awk -v v="$volts" 'BEGIN { print (v > 0.6) ? 1 : 0 }')
  if [ "$high" = "$2" ]; then echo "PASS $1 = $volts"; else echo "FAIL $1 = $volts"; status=1; fi
done
exit $status
