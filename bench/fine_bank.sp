Fine bank testbench, eight lines stepped in a running Class-C tank
.option klu

vdd vdd 0 {vdd}
vdd_core vdd_core 0 {vdd}
vdd_aux vdd_aux 0 {vdd}

* tank
xcoil tank_p tank_n vdd_core coil
xcore tank_p tank_n vb tail_bias mode_b coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 vdd_core 0 dco_core
xdut tank_p tank_n
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ vdd 0 fine_bank
ctank_p tank_p 0 10f $ wire
ctank_n tank_n 0 10f $ wire

* prescaler, LO buffer and peak detector inputs
xpre_p tank_p 0 cap_cmim w=3.6u l=3.6u
xpre_n tank_n 0 cap_cmim w=3.6u l=3.6u
xlo_p tank_p 0 cap_cmim w=4.4u l=4.4u
xlo_n tank_n 0 cap_cmim w=4.4u l=4.4u
xpeak_p tank_p 0 cap_cmim w=2.5u l=2.5u
xpeak_n tank_n 0 cap_cmim w=2.5u l=2.5u

* Class-C bias, vb code 31
xvb_top vdd_aux vb 0 rppd w=1u l=5.37u
xvb_bottom vb 0 0 rppd w=1u l=17.63u
xtail_res vdd_aux tail_bias 0 rppd w=1u l=48u
xtail_ref tail_bias tail_bias 0 0 sg13_lv_nmos w=2u l=0.5u

* mode and coarse code 32
vmode mode_b 0 0
vcoarse5 coarse5 0 {vdd}
vcoarse4 coarse4 0 0
vcoarse3 coarse3 0 0
vcoarse2 coarse2 0 0
vcoarse1 coarse1 0 0
vcoarse0 coarse0 0 0

* fine code 32, then 40 at 9 ns with 50 ps edges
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
vfine47 fine47 0 0
vfine46 fine46 0 0
vfine45 fine45 0 0
vfine44 fine44 0 0
vfine43 fine43 0 0
vfine42 fine42 0 0
vfine41 fine41 0 0
vfine40 fine40 0 0
vfine39 fine39 0 pwl(0 0 9n 0 9.05n {vdd})
vfine38 fine38 0 pwl(0 0 9n 0 9.05n {vdd})
vfine37 fine37 0 pwl(0 0 9n 0 9.05n {vdd})
vfine36 fine36 0 pwl(0 0 9n 0 9.05n {vdd})
vfine35 fine35 0 pwl(0 0 9n 0 9.05n {vdd})
vfine34 fine34 0 pwl(0 0 9n 0 9.05n {vdd})
vfine33 fine33 0 pwl(0 0 9n 0 9.05n {vdd})
vfine32 fine32 0 pwl(0 0 9n 0 9.05n {vdd})
vfine31 fine31 0 {vdd}
vfine30 fine30 0 {vdd}
vfine29 fine29 0 {vdd}
vfine28 fine28 0 {vdd}
vfine27 fine27 0 {vdd}
vfine26 fine26 0 {vdd}
vfine25 fine25 0 {vdd}
vfine24 fine24 0 {vdd}
vfine23 fine23 0 {vdd}
vfine22 fine22 0 {vdd}
vfine21 fine21 0 {vdd}
vfine20 fine20 0 {vdd}
vfine19 fine19 0 {vdd}
vfine18 fine18 0 {vdd}
vfine17 fine17 0 {vdd}
vfine16 fine16 0 {vdd}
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

* start kick near the steady state
.ic v(tank_p)=1.235 v(tank_n)=1.165 v(xcore.tail)=0.2

.tran 4p 17n

* frequency before the step and in two windows after it
.meas tran before_start when v(tank_p)=v(tank_n) rise=1 td=5n
.meas tran before_stop when v(tank_p)=v(tank_n) rise=16 td=5n
.meas tran early_start when v(tank_p)=v(tank_n) rise=1 td=10n
.meas tran early_stop when v(tank_p)=v(tank_n) rise=16 td=10n
.meas tran late_start when v(tank_p)=v(tank_n) rise=1 td=13.5n
.meas tran late_stop when v(tank_p)=v(tank_n) rise=16 td=13.5n
.meas tran f_before_ghz param='15/(before_stop - before_start)/1e9'
.meas tran f_early_ghz param='15/(early_stop - early_start)/1e9'
.meas tran f_late_ghz param='15/(late_stop - late_start)/1e9'
.meas tran step_early_mhz param='(f_before_ghz - f_early_ghz)*1e3'
.meas tran step_late_mhz param='(f_before_ghz - f_late_ghz)*1e3'
.meas tran fine_unit_mhz param='step_late_mhz/8'

* bank supply
.meas tran idd avg i(vdd) from=5n to=17n
.meas tran idd_ma param='-idd*1e3'

* peaks and stress
.meas tran peak_varactor_p_v max v(xdut.varactor_p)
.meas tran peak_varactor_n_v max v(xdut.varactor_n)
.meas tran low_varactor_p_v min v(xdut.varactor_p)
.meas tran peak_channel_v max v(xdut.xunit32.channel)
.meas tran stress_on max par('abs(v(xdut.varactor_p) - v(xdut.xunit0.channel))')
.meas tran stress_off max par('abs(v(xdut.varactor_p) - v(xdut.xunit62.channel))')
.meas tran stress_step max par('abs(v(xdut.varactor_p) - v(xdut.xunit32.channel))')
.meas tran stress_bulk max par('abs(v(xdut.varactor_p))')
.meas tran stress_v param='max(max(stress_on, stress_off), max(stress_step, stress_bulk))'

.end
