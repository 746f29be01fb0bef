Swallow counter testbench
vdd32 vdd32 0 {vdd}
vdd31 vdd31 0 {vdd}
vdrive vdrive 0 {vdd}

* 2.75 GHz first, above the band search's top (divide-by-2 of 5.4 GHz), then 2.4 GHz
.param period=363.636p

* pre_clk from the prescaler's own output stage, 2u/2u then 3u/6u, one for each counter
* Each also carries the band counter's input inverter and the wire to both counters.
vraw raw 0 pulse(0 {vdd} 0 30p 30p {period/2-30p} {period})
.subckt prescaler_output raw pre_clk vdd
xfirst_n first raw 0 0 sg13_lv_nmos w=2u l=0.13u
xfirst_p first raw vdd vdd sg13_lv_pmos w=2u l=0.13u
xout_n pre_clk first 0 0 sg13_lv_nmos w=3u l=0.13u
xout_p pre_clk first vdd vdd sg13_lv_pmos w=6u l=0.13u
xband_n band pre_clk 0 0 sg13_lv_nmos w=2u l=0.13u
xband_p band pre_clk vdd vdd sg13_lv_pmos w=4u l=0.13u
cw_first first 0 1f
cw_pre_clk pre_clk 0 8f
.ends prescaler_output
xclock32 raw pre_clk32 vdrive prescaler_output
xclock31 raw pre_clk vdrive prescaler_output

* restart from a logic output, released at 2 ns
vrestart_raw restart_raw 0 pwl(0 0 2n 0 2.05n {vdd})
xrestart_n restart restart_raw 0 0 sg13_lv_nmos w=0.5u l=0.13u
xrestart_p restart restart_raw vdrive vdrive sg13_lv_pmos w=1u l=0.13u

* N = 32 (P = 16, S = 0) and N = 31 (P = 15, S = 1)
vhigh high 0 {vdd}
vlow low 0 0
xdut32 pre_clk32 high low low low low low low low restart mc32 div32_p div32_n vdd32 0 swallow_counter
xdut31 pre_clk low high high high high low low high restart mc31 div31_p div31_n vdd31 0 swallow_counter

* loads: the prescaler's mc inverter, and the detector's input inverters with 5 fF of wire
xmc32_n mc32_b mc32 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmc32_p mc32_b mc32 vdrive vdrive sg13_lv_pmos w=1u l=0.13u
xmc31_n mc31_b mc31 0 0 sg13_lv_nmos w=0.5u l=0.13u
xmc31_p mc31_b mc31 vdrive vdrive sg13_lv_pmos w=1u l=0.13u
cw_mc32 mc32 0 2f
cw_mc31 mc31 0 2f
xdiv32_p_n in32_n div32_p 0 0 sg13_lv_nmos w=1.5u l=0.13u
xdiv32_p_p in32_n div32_p vdrive vdrive sg13_lv_pmos w=3u l=0.13u
xdiv32_n_n in32_p div32_n 0 0 sg13_lv_nmos w=1.5u l=0.13u
xdiv32_n_p in32_p div32_n vdrive vdrive sg13_lv_pmos w=3u l=0.13u
xdiv31_p_n in31_n div31_p 0 0 sg13_lv_nmos w=1.5u l=0.13u
xdiv31_p_p in31_n div31_p vdrive vdrive sg13_lv_pmos w=3u l=0.13u
xdiv31_n_n in31_p div31_n 0 0 sg13_lv_nmos w=1.5u l=0.13u
xdiv31_n_p in31_p div31_n vdrive vdrive sg13_lv_pmos w=3u l=0.13u
cw_div32_p div32_p 0 5f
cw_div32_n div32_n 0 5f
cw_div31_p div31_p 0 5f
cw_div31_n div31_n 0 5f
cw_in32_p in32_p 0 2f
cw_in32_n in32_n 0 2f
cw_in31_p in31_p 0 2f
cw_in31_n in31_n 0 2f

.tran 10p 16n

.control
set num_threads=1
run
meas tran supply find v(vdrive) at=1n
let half = supply/2
let settled_high = 0.9*supply
let settled_low = 0.1*supply
* mc must settle within 150 ps of the pre_clk edge (prescaler testbench at 5.4 GHz)
let mc_need_ps = 150
let period = 363.636p

* division period at top
meas tran r32_1 when v(div32_p)=$&half rise=1 td=2.1n
meas tran r32_2 when v(div32_p)=$&half rise=2 td=2.1n
meas tran r32_3 when v(div32_p)=$&half rise=3 td=2.1n
meas tran r31_1 when v(div31_p)=$&half rise=1 td=2.1n
meas tran r31_2 when v(div31_p)=$&half rise=2 td=2.1n
meas tran r31_3 when v(div31_p)=$&half rise=3 td=2.1n
let a32 = (r32_2 - r32_1)/period
let b32 = (r32_3 - r32_2)/period
let period32_top_cycles = a32*(abs(a32 - 16) ge abs(b32 - 16)) + b32*(abs(b32 - 16) gt abs(a32 - 16))
let a31 = (r31_2 - r31_1)/period
let b31 = (r31_3 - r31_2)/period
let period31_top_cycles = a31*(abs(a31 - 15) ge abs(b31 - 15)) + b31*(abs(b31 - 15) gt abs(a31 - 15))

* mc: one pulse a period at N = 31, none at N = 32
meas tran mc31_up when v(mc31)=$&half rise=1 td=$&r31_2
meas tran mc31_down when v(mc31)=$&half fall=1 td=$&mc31_up
let after = mc31_down + 50p
meas tran mc31_extra max v(mc31) from=$&after to=$&r31_3
let mc31_top_cycles = (mc31_down - mc31_up)/period + 10*(mc31_extra gt half)
let dco31_top_cycles = 2*period31_top_cycles + mc31_top_cycles
meas tran mc32_peak max v(mc32) from=$&r32_2 to=$&r32_3
let mc32_top_peak = mc32_peak/supply

* mc after the pre_clk edge that launched it (the last rise before mc crosses half supply)
meas tran mc_up_settled when v(mc31)=$&settled_high rise=1 td=$&mc31_up
meas tran mc_down_settled when v(mc31)=$&settled_low fall=1 td=$&mc31_down
let search = mc31_up - period
meas tran clock_up when v(pre_clk)=$&half rise=1 td=$&search
let search = mc31_down - period
meas tran clock_down when v(pre_clk)=$&half rise=1 td=$&search
let mc_rise_top_ps = (mc_up_settled - clock_up)*1e12
let mc_fall_top_ps = (mc_down_settled - clock_down)*1e12
let mc_settle_top_ps = mc_rise_top_ps*(mc_rise_top_ps ge mc_fall_top_ps) + mc_fall_top_ps*(mc_fall_top_ps gt mc_rise_top_ps)
let mc_margin_top_ps = mc_need_ps - mc_settle_top_ps

* div_p against div_n at half supply, both edges
let search = r32_2 - 150p
meas tran n32_fall when v(div32_n)=$&half fall=1 td=$&search
meas tran p32_fall when v(div32_p)=$&half fall=1 td=$&r32_2
let search = p32_fall - 150p
meas tran n32_rise when v(div32_n)=$&half rise=1 td=$&search
let skew_rise32_top_ps = (r32_2 - n32_fall)*1e12
let skew_fall32_top_ps = (p32_fall - n32_rise)*1e12
let search = r31_2 - 150p
meas tran n31_fall when v(div31_n)=$&half fall=1 td=$&search
meas tran p31_fall when v(div31_p)=$&half fall=1 td=$&r31_2
let search = p31_fall - 150p
meas tran n31_rise when v(div31_n)=$&half rise=1 td=$&search
let skew_rise31_top_ps = (r31_2 - n31_fall)*1e12
let skew_fall31_top_ps = (p31_fall - n31_rise)*1e12
let skew_top = vector(4)
let skew_top[0] = skew_rise32_top_ps
let skew_top[1] = skew_fall32_top_ps
let skew_top[2] = skew_rise31_top_ps
let skew_top[3] = skew_fall31_top_ps
let skew_high = vecmax(skew_top)
let skew_low = vecmin(skew_top)
let div_skew_top_ps = skew_high*(abs(skew_high) ge abs(skew_low)) + skew_low*(abs(skew_low) gt abs(skew_high))

* div_p rise time
meas tran p10 when v(div31_p)=$&settled_low rise=2 td=2.1n
meas tran p90 when v(div31_p)=$&settled_high rise=2 td=2.1n
let div_rise_ps = (p90 - p10)*1e12

* restart, from the first pre_clk rise that samples it to the first div_p rise
meas tran restart_clock when v(pre_clk)=$&half rise=1 td=2.025n
let restart32_cycles = (r32_1 - restart_clock)/period
let restart31_cycles = (r31_1 - restart_clock)/period

* supply over one period at N = 31
meas tran idd avg i(vdd31) from=$&r31_2 to=$&r31_3
let idd_ma = -idd*1e3

* stress after restart: the largest voltage from any of the fastest nodes to either rail
meas tran peak_clock max v(xdut31.clock) from=2n to=16n
meas tran peak_count_clock max v(xdut31.count_clock) from=2n to=16n
meas tran peak_x max v(xdut31.x) from=2n to=16n
meas tran peak_mc max v(mc31) from=2n to=16n
meas tran peak_div_p max v(div31_p) from=2n to=16n
meas tran peak_div_n max v(div31_n) from=2n to=16n
meas tran peak_pin max v(pre_clk) from=2n to=16n
meas tran trough_clock min v(xdut31.clock) from=2n to=16n
meas tran trough_count_clock min v(xdut31.count_clock) from=2n to=16n
meas tran trough_x min v(xdut31.x) from=2n to=16n
meas tran trough_mc min v(mc31) from=2n to=16n
meas tran trough_div_p min v(div31_p) from=2n to=16n
meas tran trough_div_n min v(div31_n) from=2n to=16n
meas tran trough_pin min v(pre_clk) from=2n to=16n
let peaks = vector(7)
let peaks[0] = peak_clock
let peaks[1] = peak_count_clock
let peaks[2] = peak_x
let peaks[3] = peak_mc
let peaks[4] = peak_div_p
let peaks[5] = peak_div_n
let peaks[6] = peak_pin
let troughs = vector(7)
let troughs[0] = trough_clock
let troughs[1] = trough_count_clock
let troughs[2] = trough_x
let troughs[3] = trough_mc
let troughs[4] = trough_div_p
let troughs[5] = trough_div_n
let troughs[6] = trough_pin
let stress_high = vecmax(peaks)
let stress_low = supply - vecmin(troughs)
let stress_v = stress_high*(stress_high ge stress_low) + stress_low*(stress_low gt stress_high)

print period32_top_cycles period31_top_cycles mc32_top_peak mc31_top_cycles dco31_top_cycles
print mc_rise_top_ps mc_fall_top_ps mc_settle_top_ps mc_margin_top_ps
print skew_rise32_top_ps skew_fall32_top_ps skew_rise31_top_ps skew_fall31_top_ps div_skew_top_ps
print div_rise_ps restart32_cycles restart31_cycles idd_ma stress_v
set skew_top = "$&div_skew_top_ps"
rusage time

* 2.4 GHz, the top of the lock range
alterparam period=416.667p
reset
tran 10p 18n
meas tran supply find v(vdrive) at=1n
let half = supply/2
let settled_high = 0.9*supply
let settled_low = 0.1*supply
let mc_need_ps = 150

let period = 416.667p

* division period at low, the second after restart
meas tran r32_1 when v(div32_p)=$&half rise=1 td=2.1n
meas tran r32_2 when v(div32_p)=$&half rise=2 td=2.1n
meas tran r32_3 when v(div32_p)=$&half rise=3 td=2.1n
meas tran r31_1 when v(div31_p)=$&half rise=1 td=2.1n
meas tran r31_2 when v(div31_p)=$&half rise=2 td=2.1n
meas tran r31_3 when v(div31_p)=$&half rise=3 td=2.1n
let period32_low_cycles = (r32_3 - r32_2)/period
let period31_low_cycles = (r31_3 - r31_2)/period

* mc: one pulse a period at N = 31, none at N = 32
meas tran mc31_up when v(mc31)=$&half rise=1 td=$&r31_1
meas tran mc31_down when v(mc31)=$&half fall=1 td=$&mc31_up
let after = mc31_down + 50p
meas tran mc31_extra max v(mc31) from=$&after to=$&r31_2
let mc31_low_cycles = (mc31_down - mc31_up)/period + 10*(mc31_extra gt half)
let dco31_low_cycles = 2*period31_low_cycles + mc31_low_cycles
meas tran mc32_peak max v(mc32) from=$&r32_1 to=$&r32_2
let mc32_low_peak = mc32_peak/supply

* mc after the pre_clk edge that launched it (the last rise before mc crosses half supply)
meas tran mc_up_settled when v(mc31)=$&settled_high rise=1 td=$&mc31_up
meas tran mc_down_settled when v(mc31)=$&settled_low fall=1 td=$&mc31_down
let search = mc31_up - period
meas tran clock_up when v(pre_clk)=$&half rise=1 td=$&search
let search = mc31_down - period
meas tran clock_down when v(pre_clk)=$&half rise=1 td=$&search
let mc_rise_low_ps = (mc_up_settled - clock_up)*1e12
let mc_fall_low_ps = (mc_down_settled - clock_down)*1e12
let mc_settle_low_ps = mc_rise_low_ps*(mc_rise_low_ps ge mc_fall_low_ps) + mc_fall_low_ps*(mc_fall_low_ps gt mc_rise_low_ps)
let mc_margin_low_ps = mc_need_ps - mc_settle_low_ps

* div_p against div_n at half supply, both edges
let search = r32_1 - 150p
meas tran n32_fall when v(div32_n)=$&half fall=1 td=$&search
meas tran p32_fall when v(div32_p)=$&half fall=1 td=$&r32_1
let search = p32_fall - 150p
meas tran n32_rise when v(div32_n)=$&half rise=1 td=$&search
let skew_rise32_low_ps = (r32_1 - n32_fall)*1e12
let skew_fall32_low_ps = (p32_fall - n32_rise)*1e12
let search = r31_1 - 150p
meas tran n31_fall when v(div31_n)=$&half fall=1 td=$&search
meas tran p31_fall when v(div31_p)=$&half fall=1 td=$&r31_1
let search = p31_fall - 150p
meas tran n31_rise when v(div31_n)=$&half rise=1 td=$&search
let skew_rise31_low_ps = (r31_1 - n31_fall)*1e12
let skew_fall31_low_ps = (p31_fall - n31_rise)*1e12
let skew_low = vector(4)
let skew_low[0] = skew_rise32_low_ps
let skew_low[1] = skew_fall32_low_ps
let skew_low[2] = skew_rise31_low_ps
let skew_low[3] = skew_fall31_low_ps
let skew_high = vecmax(skew_low)
let skew_low = vecmin(skew_low)
let div_skew_low_ps = skew_high*(abs(skew_high) ge abs(skew_low)) + skew_low*(abs(skew_low) gt abs(skew_high))

print period32_low_cycles period31_low_cycles mc32_low_peak mc31_low_cycles dco31_low_cycles
print mc_rise_low_ps mc_fall_low_ps mc_settle_low_ps mc_margin_low_ps
print skew_rise32_low_ps skew_fall32_low_ps skew_rise31_low_ps skew_fall31_low_ps div_skew_low_ps
let skew_top = $skew_top
let div_skew_ps = skew_top*(abs(skew_top) ge abs(div_skew_low_ps)) + div_skew_low_ps*(abs(div_skew_low_ps) gt abs(skew_top))
print div_skew_ps
rusage time
.endc

.end
