Fine bank testbench, 32 lines stepped up and back in a running Class-C tank
.option klu

vdd_dco vdd_dco 0 {vdd}
vdd_fine vdd_fine 0 {vdd}
vdd_aux vdd_aux 0 {vdd}

* tank
xcoil tank_p tank_n ct coil
xcore tank_p tank_n ct top_bias shift_bias mode_b coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 vdd_dco 0 dco_core
xdut tank_p tank_n
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ vdd_fine 0 fine_bank
ctank_p tank_p 0 10f $ wire
ctank_n tank_n 0 10f $ wire

* prescaler, LO buffer and peak detector inputs
xpre_p tank_p 0 cap_cmim w=3.6u l=3.6u
xpre_n tank_n 0 cap_cmim w=3.6u l=3.6u
xlo_p tank_p 0 cap_cmim w=4.4u l=4.4u
xlo_n tank_n 0 cap_cmim w=4.4u l=4.4u
xpeak_p tank_p 0 cap_cmim w=2.5u l=2.5u
xpeak_n tank_n 0 cap_cmim w=2.5u l=2.5u

* bias block, current code 12 (4.0 mA), offset code 4, target 5
xbias current_code4 current_code3 current_code2 current_code1 current_code0 offset_code2 offset_code1 offset_code0
+ target2 target1 target0 top_bias shift_bias cml_bias buf_bias pk_high pk_alive vdd_aux 0 bias
ccml_bias cml_bias 0 5f
cbuf_bias buf_bias 0 5f
vcurrent4 current_code4 0 0
vcurrent3 current_code3 0 {vdd}
vcurrent2 current_code2 0 {vdd}
vcurrent1 current_code1 0 0
vcurrent0 current_code0 0 0
voffset2 offset_code2 0 {vdd}
voffset1 offset_code1 0 0
voffset0 offset_code0 0 0
vtarget2 target2 0 {vdd}
vtarget1 target1 0 0
vtarget0 target0 0 {vdd}

* Class-C, coarse code 32
vmode mode_b 0 0
vcoarse5 coarse5 0 {vdd}
vcoarse4 coarse4 0 0
vcoarse3 coarse3 0 0
vcoarse2 coarse2 0 0
vcoarse1 coarse1 0 0
vcoarse0 coarse0 0 0

* fine code 16, 48 from 26 to 34 ns, then 16 again
* 32 lines at once with sharper edges have stopped trap at fast with a time step too small.
vfine63 fine63 0 0
vfine62 fine62 0 0
vfine61 fine61 0 0
vfine60 fine60 0 0
vfine59 fine59 0 0
vfine58 fine58 0 0
vfine57 fine57 0 0
vfine56 fine56 0 0
vfine55 fine55 0 0
vfine54 fine54 0 0
vfine53 fine53 0 0
vfine52 fine52 0 0
vfine51 fine51 0 0
vfine50 fine50 0 0
vfine49 fine49 0 0
vfine48 fine48 0 0
vfine47 fine47 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine46 fine46 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine45 fine45 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine44 fine44 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine43 fine43 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine42 fine42 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine41 fine41 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine40 fine40 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine39 fine39 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine38 fine38 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine37 fine37 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine36 fine36 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine35 fine35 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine34 fine34 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine33 fine33 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine32 fine32 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine31 fine31 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine30 fine30 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine29 fine29 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine28 fine28 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine27 fine27 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine26 fine26 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine25 fine25 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine24 fine24 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine23 fine23 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine22 fine22 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine21 fine21 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine20 fine20 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine19 fine19 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine18 fine18 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine17 fine17 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine16 fine16 0 pwl(0 0 26n 0 26.1n {vdd} 34n {vdd} 34.1n 0)
vfine15 fine15 0 {vdd}
vfine14 fine14 0 {vdd}
vfine13 fine13 0 {vdd}
vfine12 fine12 0 {vdd}
vfine11 fine11 0 {vdd}
vfine10 fine10 0 {vdd}
vfine9 fine9 0 {vdd}
vfine8 fine8 0 {vdd}
vfine7 fine7 0 {vdd}
vfine6 fine6 0 {vdd}
vfine5 fine5 0 {vdd}
vfine4 fine4 0 {vdd}
vfine3 fine3 0 {vdd}
vfine2 fine2 0 {vdd}
vfine1 fine1 0 {vdd}
vfine0 fine0 0 {vdd}

* A differential charge kick starts the tank and leaves its common mode to the core.
ikick tank_n tank_p pulse(0 0.5m 10p 10p 10p 100p)

.tran 4p 42n

* frequency before, during and after the step
* The two windows at code 16 straddle the one at 48, so a linear drift of the core drops out.
.meas tran before_start when v(tank_p)=v(tank_n) rise=1 td=22n
.meas tran before_stop when v(tank_p)=v(tank_n) rise=17 td=22n
.meas tran early_start when v(tank_p)=v(tank_n) rise=1 td=26.5n
.meas tran early_stop when v(tank_p)=v(tank_n) rise=7 td=26.5n
.meas tran late_start when v(tank_p)=v(tank_n) rise=1 td=30n
.meas tran late_stop when v(tank_p)=v(tank_n) rise=17 td=30n
.meas tran after_start when v(tank_p)=v(tank_n) rise=1 td=38n
.meas tran after_stop when v(tank_p)=v(tank_n) rise=17 td=38n
.meas tran f_before_ghz param='16/(before_stop - before_start)/1e9'
.meas tran f_early_ghz param='6/(early_stop - early_start)/1e9'
.meas tran f_late_ghz param='16/(late_stop - late_start)/1e9'
.meas tran f_after_ghz param='16/(after_stop - after_start)/1e9'
.meas tran fine_unit_mhz param='((f_before_ghz + f_after_ghz)/2 - f_late_ghz)*1e3/32'
.meas tran fine_unit_early_mhz param='(f_before_ghz - f_early_ghz)*1e3/32'
.meas tran drift_mhz param='(f_after_ghz - f_before_ghz)*1e3'

* rails before and after the step
.meas tran rail_before_v avg v(xdut.varactor_p) from=22n to=26n
.meas tran rail_late_v avg v(xdut.varactor_p) from=30n to=34n
.meas tran swing_pp_v pp par('v(tank_p) - v(tank_n)') from=30n to=34n
.meas tran amplitude_v param='swing_pp_v/2'
.meas tran ct_v avg v(ct) from=30n to=34n

* bank supply, divider and drivers
.meas tran idd avg i(vdd_fine) from=30n to=34n
.meas tran idd_ma param='-idd*1e3'

* stress after start-up, on, off and stepped units and the rail to its bulk
.meas tran stress_on max par('abs(v(xdut.varactor_p) - v(xdut.xunit0.channel))') from=12n to=42n
.meas tran stress_off max par('abs(v(xdut.varactor_p) - v(xdut.xunit62.channel))') from=12n to=42n
.meas tran stress_step max par('abs(v(xdut.varactor_p) - v(xdut.xunit32.channel))') from=12n to=42n
.meas tran stress_bulk max par('abs(v(xdut.varactor_p))') from=12n to=42n
.meas tran stress_v param='max(max(stress_on, stress_off), max(stress_step, stress_bulk))'

.end
