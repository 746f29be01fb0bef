Bang-bang detector testbench
vdd vdd 0 {vdd}
* drivers on their own supply, out of idd
vdrv vdrv 0 {vdd}

.param period=6.6667n start=1n
* skew is positive when the divider edge leads clk
.param skew0=-10p skew1=-10p skew2=-3p skew3=3p skew4=-10p skew5=10p skew6=-10p
* lines up the divider drivers with the clock driver at tt
.param align=71p

* reference clock, two kit inverters like the reference buffer's output
vclk clk_src 0 pulse(0 {vdd} {start-15p} 100p 100p {period/2-100p} {period})
xclk_n1 clk_mid clk_src 0 0 sg13_lv_nmos w=3u l=0.13u
xclk_p1 clk_mid clk_src vdrv vdrv sg13_lv_pmos w=6u l=0.13u
xclk_n2 clk clk_mid 0 0 sg13_lv_nmos w=10u l=0.13u
xclk_p2 clk clk_mid vdrv vdrv sg13_lv_pmos w=20u l=0.13u
* peak detector and clock tree on ref_clk
cclk clk 0 30f

* divider outputs, complementary CMOS with 30 ps edges
.param r0={start-skew0+align} r1={start+period-skew1+align} r2={start+2*period-skew2+align}
.param r3={start+3*period-skew3+align} r4={start+4*period-skew4+align} r5={start+5*period-skew5+align}
.param r6={start+6*period-skew6+align}
.param low=2.5n edge=30p
vdiv div_src 0 pwl(0 0
+ {r0-edge/2} 0 {r0+edge/2} {vdd} {r0+low} {vdd} {r0+low+edge} 0
+ {r1-edge/2} 0 {r1+edge/2} {vdd} {r1+low} {vdd} {r1+low+edge} 0
+ {r2-edge/2} 0 {r2+edge/2} {vdd} {r2+low} {vdd} {r2+low+edge} 0
+ {r3-edge/2} 0 {r3+edge/2} {vdd} {r3+low} {vdd} {r3+low+edge} 0
+ {r4-edge/2} 0 {r4+edge/2} {vdd} {r4+low} {vdd} {r4+low+edge} 0
+ {r5-edge/2} 0 {r5+edge/2} {vdd} {r5+low} {vdd} {r5+low+edge} 0
+ {r6-edge/2} 0 {r6+edge/2} {vdd} {r6+low} {vdd} {r6+low+edge} 0)
vdivb divb_src 0 pwl(0 {vdd}
+ {r0-edge/2} {vdd} {r0+edge/2} 0 {r0+low} 0 {r0+low+edge} {vdd}
+ {r1-edge/2} {vdd} {r1+edge/2} 0 {r1+low} 0 {r1+low+edge} {vdd}
+ {r2-edge/2} {vdd} {r2+edge/2} 0 {r2+low} 0 {r2+low+edge} {vdd}
+ {r3-edge/2} {vdd} {r3+edge/2} 0 {r3+low} 0 {r3+low+edge} {vdd}
+ {r4-edge/2} {vdd} {r4+edge/2} 0 {r4+low} 0 {r4+low+edge} {vdd}
+ {r5-edge/2} {vdd} {r5+edge/2} 0 {r5+low} 0 {r5+low+edge} {vdd}
+ {r6-edge/2} {vdd} {r6+edge/2} 0 {r6+low} 0 {r6+low+edge} {vdd})
xdp_n1 dp_mid div_src 0 0 sg13_lv_nmos w=1u l=0.13u
xdp_p1 dp_mid div_src vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xdp_n2 d_p dp_mid 0 0 sg13_lv_nmos w=1.5u l=0.13u
xdp_p2 d_p dp_mid vdrv vdrv sg13_lv_pmos w=3u l=0.13u
xdn_n1 dn_mid divb_src 0 0 sg13_lv_nmos w=1u l=0.13u
xdn_p1 dn_mid divb_src vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xdn_n2 d_n dn_mid 0 0 sg13_lv_nmos w=1.5u l=0.13u
xdn_p2 d_n dn_mid vdrv vdrv sg13_lv_pmos w=3u l=0.13u
* swallow counter's own fanout and wire on each line
cdp d_p 0 4f
cdn d_n 0 4f

xdut clk d_p d_n early vdd 0 bbpd
* logic input
cearly early 0 5f

.tran 1p {start+7*period+1n} 0 1p

* skews at the pins
.meas tran clk2 when v(clk)=0.6 rise=3
.meas tran clk3 when v(clk)=0.6 rise=4
.meas tran dp2 when v(d_p)=0.6 rise=3
.meas tran dp3 when v(d_p)=0.6 rise=4
.meas tran dn3 when v(d_n)=0.6 fall=4
.meas tran skew_m3_ps param='(clk2-dp2)*1e12'
.meas tran skew_p3_ps param='(clk3-dp3)*1e12'
.meas tran dn_lag_ps param='(dn3-dp3)*1e12'

* decisions, read as the logic does on the next rising edge
.meas tran v_m10 find v(early) at={start+2*period+200p}
.meas tran v_m3 find v(early) at={start+3*period+200p}
.meas tran v_p3 find v(early) at={start+4*period+200p}
.meas tran v_p10 find v(early) at={start+6*period+200p}
.meas tran early_m10 param='v_m10 > 0.6 ? 1 : 0'
.meas tran early_m3 param='v_m3 > 0.6 ? 1 : 0'
.meas tran early_p3 param='v_p3 > 0.6 ? 1 : 0'
.meas tran early_p10 param='v_p10 > 0.6 ? 1 : 0'

* retiming, clk falling edge to early settled within 10 % of the rail
.meas tran fall_up when v(clk)=0.6 fall=6
.meas tran settle_rise when v(early)=1.08 rise=1 from={start+5*period}
.meas tran fall_down when v(clk)=0.6 fall=7
.meas tran settle_fall when v(early)=0.12 fall=1 from={start+6*period}
.meas tran retime_ps param='max(settle_rise-fall_up, settle_fall-fall_down)*1e12'

.meas tran idd avg i(vdd) from={start+period} to={start+7*period}
.meas tran idd_ma param='-idd*1e3'

.meas tran peak_clk_v max v(clk)
.meas tran peak_d_p_v max v(d_p)
.meas tran peak_d_n_v max v(d_n)
.meas tran peak_early_v max v(early)
.meas tran stress_v max par('max(max(v(clk), v(d_p)), max(v(d_n), v(early)))')

.end
