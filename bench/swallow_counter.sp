Swallow counter testbench, N = 32 and N = 31 at 2.4 GHz
vdd vdd 0 {vdd}
vdd31 vdd31 0 {vdd}
vdrive vdrive 0 {vdd}

* 2.4 GHz is the pre_clk rate at 4.8 GHz in divide-by-2
.param period=416.667p

* pre_clk through a kit inverter pair
vclock raw 0 pulse(0 {vdd} 0 30p 30p {period/2-30p} {period})
xdrive1n mid raw 0 0 sg13_lv_nmos w=1u l=0.13u
xdrive1p mid raw vdrive vdrive sg13_lv_pmos w=2u l=0.13u
xdrive2n pre_clk mid 0 0 sg13_lv_nmos w=2u l=0.13u
xdrive2p pre_clk mid vdrive vdrive sg13_lv_pmos w=4u l=0.13u
cw_pre_clk pre_clk 0 8f $ wire, prescaler to both counters

* restart, released about 350 ps before a pre_clk edge
* Held for 3 ns only, which is shorter than the logic ever holds it.
vrestart restart 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)

* N = 32 (P = 16, S = 0)
vp32_4 p32_4 0 {vdd}
vp32_3 p32_3 0 0
vp32_2 p32_2 0 0
vp32_1 p32_1 0 0
vp32_0 p32_0 0 0
vs32_2 s32_2 0 0
vs32_1 s32_1 0 0
vs32_0 s32_0 0 0
xdut32 pre_clk p32_4 p32_3 p32_2 p32_1 p32_0 s32_2 s32_1 s32_0 restart mc32 div32_p div32_n vdd 0 swallow_counter

* N = 31 (P = 15, S = 1)
vp31_4 p31_4 0 0
vp31_3 p31_3 0 {vdd}
vp31_2 p31_2 0 {vdd}
vp31_1 p31_1 0 {vdd}
vp31_0 p31_0 0 {vdd}
vs31_2 s31_2 0 0
vs31_1 s31_1 0 0
vs31_0 s31_0 0 {vdd}
xdut31 pre_clk p31_4 p31_3 p31_2 p31_1 p31_0 s31_2 s31_1 s31_0 restart mc31 div31_p div31_n vdd31 0 swallow_counter

* prescaler modulus input and detector inputs
cmc32 mc32 0 5f
cdiv32_p div32_p 0 10f
cdiv32_n div32_n 0 10f
cmc31 mc31 0 5f
cdiv31_p div31_p 0 10f
cdiv31_n div31_n 0 10f

.tran 10p 14.5n

.control
set num_threads=1
run
let period = 416.667p

* first division period after restart
meas tran r32_1 when v(div32_p)=0.6 rise=1 td=3.05n
meas tran r32_2 when v(div32_p)=0.6 rise=2 td=3.05n
meas tran f32_1 when v(div32_p)=0.6 fall=1 td=3.05n
meas tran r31_1 when v(div31_p)=0.6 rise=1 td=3.05n
meas tran r31_2 when v(div31_p)=0.6 rise=2 td=3.05n
meas tran f31_1 when v(div31_p)=0.6 fall=1 td=3.05n
let period_cycles = (r32_2 - r32_1)/period
let period31_cycles = (r31_2 - r31_1)/period
let duty_pct = (f32_1 - r32_1)/(r32_2 - r32_1)*100
let duty31_pct = (f31_1 - r31_1)/(r31_2 - r31_1)*100

* pre_clk cycles a period with mc high
meas tran mc32_area integ v(mc32) from=$&r32_1 to=$&r32_2
meas tran mc31_area integ v(mc31) from=$&r31_1 to=$&r31_2
let mc_cycles = mc32_area/1.2/period
let mc31_cycles = mc31_area/1.2/period
let dco_cycles = 2*period_cycles + mc_cycles
let dco31_cycles = 2*period31_cycles + mc31_cycles

* mc delay from the deciding pre_clk edge
meas tran mc31_rise when v(mc31)=0.6 rise=1 td=$&r31_1
meas tran mc31_fall when v(mc31)=0.6 fall=1 td=$&mc31_rise
let search_rise = mc31_rise - period
let search_fall = mc31_fall - period
meas tran clock_rise when v(pre_clk)=0.6 rise=1 td=$&search_rise
meas tran clock_fall when v(pre_clk)=0.6 rise=1 td=$&search_fall
let mc_rise_delay_ps = (mc31_rise - clock_rise)*1e12
let mc_fall_delay_ps = (mc31_fall - clock_fall)*1e12

* div_p and div_n edges
meas tran t10r when v(div32_p)=0.12 rise=1 td=3.05n
meas tran t90r when v(div32_p)=1.08 rise=1 td=3.05n
meas tran t90f when v(div32_p)=1.08 fall=1 td=3.05n
meas tran t10f when v(div32_p)=0.12 fall=1 td=3.05n
meas tran n32_fall when v(div32_n)=0.6 fall=1 td=3.05n
let rise_ps = (t90r - t10r)*1e12
let fall_ps = (t10f - t90f)*1e12
let skew_ps = (n32_fall - r32_1)*1e12
let search_div = r32_1 - period
meas tran clock_div when v(pre_clk)=0.6 rise=1 td=$&search_div
let div_delay_ps = (r32_1 - clock_div)*1e12

* restart fall to the first div_p edge
meas tran first32 when v(div32_p)=0.6 rise=1 td=3.05n
meas tran first31 when v(div31_p)=0.6 rise=1 td=3.05n
meas tran clock_first when v(pre_clk)=0.6 rise=1 td=3.025n
let restart_cycles = (first32 - clock_first)/period
let restart31_cycles = (first31 - clock_first)/period

* supply, one instance each
meas tran idd avg i(vdd) from=$&r32_1 to=$&r32_2
meas tran idd31 avg i(vdd31) from=$&r31_1 to=$&r31_2
let idd_ma = -idd*1e3
let idd31_ma = -idd31*1e3

* peaks
meas tran peak_pre_clk_v max v(pre_clk)
meas tran peak_clock_v max v(xdut32.clock)
meas tran peak_div_p_v max v(div32_p)
meas tran peak_div_n_v max v(div32_n)
meas tran peak_mc_v max v(mc31)
let stress_high = vecmax(v(pre_clk))
let stress_low = 1.2 - vecmin(v(pre_clk))
let stress_clock_high = vecmax(v(xdut32.clock))
let stress_clock_low = 1.2 - vecmin(v(xdut32.clock))
let stress_pin = stress_high*(stress_high ge stress_low) + stress_low*(stress_low gt stress_high)
let stress_clock = stress_clock_high*(stress_clock_high ge stress_clock_low) + stress_clock_low*(stress_clock_low gt stress_clock_high)
let stress_v = stress_pin*(stress_pin ge stress_clock) + stress_clock*(stress_clock gt stress_pin)
let pre_clk_ghz = 1e-9/period
print pre_clk_ghz period_cycles period31_cycles mc_cycles mc31_cycles dco_cycles dco31_cycles
print duty_pct duty31_pct rise_ps fall_ps skew_ps div_delay_ps
print mc_rise_delay_ps mc_fall_delay_ps restart_cycles restart31_cycles
print idd_ma idd31_ma stress_v
.endc

.end
