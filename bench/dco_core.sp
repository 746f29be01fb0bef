DCO core testbench, Class-C and Class-B, band and fine steps
.param ccode=32 fcode=32 modeb=0 vbcode=31
.option klu

vdd vdd 0 {vdd}
vdd_fine vdd_fine 0 {vdd}
vdd_aux vdd_aux 0 {vdd}

* tank
xcoil tank_p tank_n vdd coil
xcore tank_p tank_n vb tail_bias mode_b coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 vdd 0 dco_core
xfine tank_p tank_n
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ vdd_fine 0 fine_bank
ctank_p tank_p 0 10f $ wire, core to the three tank taps
ctank_n tank_n 0 10f $ wire

* prescaler, LO buffer and peak detector inputs
xpre_p tank_p 0 cap_cmim w=3.6u l=3.6u
xpre_n tank_n 0 cap_cmim w=3.6u l=3.6u
xlo_p tank_p 0 cap_cmim w=4.4u l=4.4u
xlo_n tank_n 0 cap_cmim w=4.4u l=4.4u
xpeak_p tank_p 0 cap_cmim w=2.5u l=2.5u
xpeak_n tank_n 0 cap_cmim w=2.5u l=2.5u

* Class-C gate bias from a 6 kohm rppd divider
.param vbset='0.30 + 0.02*vbcode'
xvb_top vdd_aux vb 0 rppd w=1u l='23u*(1 - vbset/vdd)'
xvb_bottom vb 0 0 rppd w=1u l='23u*vbset/vdd'

* tail reference, about 50 uA
xtail_res vdd_aux tail_bias 0 rppd w=1u l=48u
xtail_ref tail_bias tail_bias 0 0 sg13_lv_nmos w=2u l=0.5u

* mode and coarse lines
vmode mode_b 0 {modeb*vdd}
vcoarse5 coarse5 0 {vdd*(floor(ccode/32) - 2*floor(ccode/64))}
vcoarse4 coarse4 0 {vdd*(floor(ccode/16) - 2*floor(ccode/32))}
vcoarse3 coarse3 0 {vdd*(floor(ccode/8) - 2*floor(ccode/16))}
vcoarse2 coarse2 0 {vdd*(floor(ccode/4) - 2*floor(ccode/8))}
vcoarse1 coarse1 0 {vdd*(floor(ccode/2) - 2*floor(ccode/4))}
vcoarse0 coarse0 0 {vdd*(floor(ccode/1) - 2*floor(ccode/2))}

* fine lines
vfine63 fine63 0 {fcode > 63 ? vdd : 0}
vfine62 fine62 0 {fcode > 62 ? vdd : 0}
vfine61 fine61 0 {fcode > 61 ? vdd : 0}
vfine60 fine60 0 {fcode > 60 ? vdd : 0}
vfine59 fine59 0 {fcode > 59 ? vdd : 0}
vfine58 fine58 0 {fcode > 58 ? vdd : 0}
vfine57 fine57 0 {fcode > 57 ? vdd : 0}
vfine56 fine56 0 {fcode > 56 ? vdd : 0}
vfine55 fine55 0 {fcode > 55 ? vdd : 0}
vfine54 fine54 0 {fcode > 54 ? vdd : 0}
vfine53 fine53 0 {fcode > 53 ? vdd : 0}
vfine52 fine52 0 {fcode > 52 ? vdd : 0}
vfine51 fine51 0 {fcode > 51 ? vdd : 0}
vfine50 fine50 0 {fcode > 50 ? vdd : 0}
vfine49 fine49 0 {fcode > 49 ? vdd : 0}
vfine48 fine48 0 {fcode > 48 ? vdd : 0}
vfine47 fine47 0 {fcode > 47 ? vdd : 0}
vfine46 fine46 0 {fcode > 46 ? vdd : 0}
vfine45 fine45 0 {fcode > 45 ? vdd : 0}
vfine44 fine44 0 {fcode > 44 ? vdd : 0}
vfine43 fine43 0 {fcode > 43 ? vdd : 0}
vfine42 fine42 0 {fcode > 42 ? vdd : 0}
vfine41 fine41 0 {fcode > 41 ? vdd : 0}
vfine40 fine40 0 {fcode > 40 ? vdd : 0}
vfine39 fine39 0 {fcode > 39 ? vdd : 0}
vfine38 fine38 0 {fcode > 38 ? vdd : 0}
vfine37 fine37 0 {fcode > 37 ? vdd : 0}
vfine36 fine36 0 {fcode > 36 ? vdd : 0}
vfine35 fine35 0 {fcode > 35 ? vdd : 0}
vfine34 fine34 0 {fcode > 34 ? vdd : 0}
vfine33 fine33 0 {fcode > 33 ? vdd : 0}
vfine32 fine32 0 {fcode > 32 ? vdd : 0}
vfine31 fine31 0 {fcode > 31 ? vdd : 0}
vfine30 fine30 0 {fcode > 30 ? vdd : 0}
vfine29 fine29 0 {fcode > 29 ? vdd : 0}
vfine28 fine28 0 {fcode > 28 ? vdd : 0}
vfine27 fine27 0 {fcode > 27 ? vdd : 0}
vfine26 fine26 0 {fcode > 26 ? vdd : 0}
vfine25 fine25 0 {fcode > 25 ? vdd : 0}
vfine24 fine24 0 {fcode > 24 ? vdd : 0}
vfine23 fine23 0 {fcode > 23 ? vdd : 0}
vfine22 fine22 0 {fcode > 22 ? vdd : 0}
vfine21 fine21 0 {fcode > 21 ? vdd : 0}
vfine20 fine20 0 {fcode > 20 ? vdd : 0}
vfine19 fine19 0 {fcode > 19 ? vdd : 0}
vfine18 fine18 0 {fcode > 18 ? vdd : 0}
vfine17 fine17 0 {fcode > 17 ? vdd : 0}
vfine16 fine16 0 {fcode > 16 ? vdd : 0}
vfine15 fine15 0 {fcode > 15 ? vdd : 0}
vfine14 fine14 0 {fcode > 14 ? vdd : 0}
vfine13 fine13 0 {fcode > 13 ? vdd : 0}
vfine12 fine12 0 {fcode > 12 ? vdd : 0}
vfine11 fine11 0 {fcode > 11 ? vdd : 0}
vfine10 fine10 0 {fcode > 10 ? vdd : 0}
vfine9 fine9 0 {fcode > 9 ? vdd : 0}
vfine8 fine8 0 {fcode > 8 ? vdd : 0}
vfine7 fine7 0 {fcode > 7 ? vdd : 0}
vfine6 fine6 0 {fcode > 6 ? vdd : 0}
vfine5 fine5 0 {fcode > 5 ? vdd : 0}
vfine4 fine4 0 {fcode > 4 ? vdd : 0}
vfine3 fine3 0 {fcode > 3 ? vdd : 0}
vfine2 fine2 0 {fcode > 2 ? vdd : 0}
vfine1 fine1 0 {fcode > 1 ? vdd : 0}
vfine0 fine0 0 {fcode > 0 ? vdd : 0}

* start kick near the steady state
* The tail preset sets peak_tail_v, since the tail only falls after it.
.param tail_start='modeb > 0.5 ? 0.48 : 0.2'
.ic v(tank_p)=1.235 v(tank_n)=1.165 v(xcore.tail)={tail_start}

.control
* classc
alterparam ccode=32
alterparam fcode=32
alterparam modeb=0
reset
tran 4p 10n
let diff = v(tank_p) - v(tank_n)
meas tran start_classc when diff=0 rise=1 td=5n
meas tran stop_classc when diff=0 rise=21 td=5n
let f_classc_ghz = 20/(stop_classc - start_classc)/1e9
set f_classc_ghz = "$&f_classc_ghz"
meas tran high_classc max diff from=5n to=10n
meas tran low_classc min diff from=5n to=10n
let amplitude_classc_v = (high_classc - low_classc)/2
set amplitude_classc_v = "$&amplitude_classc_v"
meas tran idd_classc avg i(vdd) from=5n to=10n
let idd_classc_ma = -idd_classc*1e3
set idd_classc_ma = "$&idd_classc_ma"
meas tran tail_classc_v avg v(xcore.tail) from=5n to=10n
meas tran gate_classc_v avg v(xcore.gate_p) from=5n to=10n
meas tran vb_classc_v avg v(vb) from=5n to=10n
meas tran ptp_classc max v(tank_p)
meas tran ptn_classc max v(tank_n)
meas tran pg_classc max v(xcore.gate_p)
meas tran pt_classc max v(xcore.tail)
meas tran psw_classc max v(xcore.xbit5_0.switch_p)
meas tran pva_classc max v(xfine.varactor_p)
* thin-oxide pairs that see the tank, an open coarse switch and an on and an off varactor
let switch_gate = abs(v(xcore.xbit5_0.switch_p) - v(xcore.switch_gate5))
let switch_bulk = abs(v(xcore.xbit5_0.switch_p))
let switch_across = abs(v(xcore.xbit5_0.switch_p) - v(xcore.xbit5_0.switch_n))
let varactor_on = abs(v(xfine.varactor_p) - v(xfine.xunit0.channel))
let varactor_off = abs(v(xfine.varactor_p) - v(xfine.xunit62.channel))
let varactor_bulk = abs(v(xfine.varactor_p))
let tail_drain = abs(v(xcore.tail))
meas tran sg_classc max switch_gate
meas tran sb_classc max switch_bulk
meas tran sa_classc max switch_across
meas tran von_classc max varactor_on
meas tran voff_classc max varactor_off
meas tran vbk_classc max varactor_bulk
meas tran td_classc max tail_drain
let stress_classc = max(max(max(sg_classc, sb_classc), max(sa_classc, td_classc)), max(max(von_classc, voff_classc), vbk_classc))
set stress_classc = "$&stress_classc"
set ptp_classc = "$&ptp_classc"
set pg_classc = "$&pg_classc"
set pt_classc = "$&pt_classc"
set psw_classc = "$&psw_classc"
set pva_classc = "$&pva_classc"

* classc_fine0
alterparam ccode=32
alterparam fcode=0
alterparam modeb=0
reset
tran 4p 10n
let diff = v(tank_p) - v(tank_n)
meas tran start_classc_fine0 when diff=0 rise=1 td=5n
meas tran stop_classc_fine0 when diff=0 rise=21 td=5n
let f_classc_fine0_ghz = 20/(stop_classc_fine0 - start_classc_fine0)/1e9
set f_classc_fine0_ghz = "$&f_classc_fine0_ghz"

* classc_fine63
alterparam ccode=32
alterparam fcode=63
alterparam modeb=0
reset
tran 4p 10n
let diff = v(tank_p) - v(tank_n)
meas tran start_classc_fine63 when diff=0 rise=1 td=5n
meas tran stop_classc_fine63 when diff=0 rise=21 td=5n
let f_classc_fine63_ghz = 20/(stop_classc_fine63 - start_classc_fine63)/1e9
set f_classc_fine63_ghz = "$&f_classc_fine63_ghz"

* classc_coarse31
alterparam ccode=31
alterparam fcode=32
alterparam modeb=0
reset
tran 4p 10n
let diff = v(tank_p) - v(tank_n)
meas tran start_classc_coarse31 when diff=0 rise=1 td=5n
meas tran stop_classc_coarse31 when diff=0 rise=21 td=5n
let f_classc_coarse31_ghz = 20/(stop_classc_coarse31 - start_classc_coarse31)/1e9
set f_classc_coarse31_ghz = "$&f_classc_coarse31_ghz"

* classb
alterparam ccode=32
alterparam fcode=32
alterparam modeb=1
reset
tran 4p 10n
let diff = v(tank_p) - v(tank_n)
meas tran start_classb when diff=0 rise=1 td=5n
meas tran stop_classb when diff=0 rise=21 td=5n
let f_classb_ghz = 20/(stop_classb - start_classb)/1e9
set f_classb_ghz = "$&f_classb_ghz"
meas tran high_classb max diff from=5n to=10n
meas tran low_classb min diff from=5n to=10n
let amplitude_classb_v = (high_classb - low_classb)/2
set amplitude_classb_v = "$&amplitude_classb_v"
meas tran idd_classb avg i(vdd) from=5n to=10n
let idd_classb_ma = -idd_classb*1e3
set idd_classb_ma = "$&idd_classb_ma"
meas tran tail_classb_v avg v(xcore.tail) from=5n to=10n
meas tran gate_classb_v avg v(xcore.gate_p) from=5n to=10n
meas tran vb_classb_v avg v(vb) from=5n to=10n
meas tran ptp_classb max v(tank_p)
meas tran ptn_classb max v(tank_n)
meas tran pg_classb max v(xcore.gate_p)
meas tran pt_classb max v(xcore.tail)
meas tran psw_classb max v(xcore.xbit5_0.switch_p)
meas tran pva_classb max v(xfine.varactor_p)
* thin-oxide pairs that see the tank, an open coarse switch and an on and an off varactor
let switch_gate = abs(v(xcore.xbit5_0.switch_p) - v(xcore.switch_gate5))
let switch_bulk = abs(v(xcore.xbit5_0.switch_p))
let switch_across = abs(v(xcore.xbit5_0.switch_p) - v(xcore.xbit5_0.switch_n))
let varactor_on = abs(v(xfine.varactor_p) - v(xfine.xunit0.channel))
let varactor_off = abs(v(xfine.varactor_p) - v(xfine.xunit62.channel))
let varactor_bulk = abs(v(xfine.varactor_p))
let tail_drain = abs(v(xcore.tail))
meas tran sg_classb max switch_gate
meas tran sb_classb max switch_bulk
meas tran sa_classb max switch_across
meas tran von_classb max varactor_on
meas tran voff_classb max varactor_off
meas tran vbk_classb max varactor_bulk
meas tran td_classb max tail_drain
let stress_classb = max(max(max(sg_classb, sb_classb), max(sa_classb, td_classb)), max(max(von_classb, voff_classb), vbk_classb))
set stress_classb = "$&stress_classb"
set ptp_classb = "$&ptp_classb"
set pg_classb = "$&pg_classb"
set pt_classb = "$&pt_classb"
set psw_classb = "$&psw_classb"
set pva_classb = "$&pva_classb"

* classb_fine0
alterparam ccode=32
alterparam fcode=0
alterparam modeb=1
reset
tran 4p 10n
let diff = v(tank_p) - v(tank_n)
meas tran start_classb_fine0 when diff=0 rise=1 td=5n
meas tran stop_classb_fine0 when diff=0 rise=21 td=5n
let f_classb_fine0_ghz = 20/(stop_classb_fine0 - start_classb_fine0)/1e9
set f_classb_fine0_ghz = "$&f_classb_fine0_ghz"

* classb_fine63
alterparam ccode=32
alterparam fcode=63
alterparam modeb=1
reset
tran 4p 10n
let diff = v(tank_p) - v(tank_n)
meas tran start_classb_fine63 when diff=0 rise=1 td=5n
meas tran stop_classb_fine63 when diff=0 rise=21 td=5n
let f_classb_fine63_ghz = 20/(stop_classb_fine63 - start_classb_fine63)/1e9
set f_classb_fine63_ghz = "$&f_classb_fine63_ghz"

* classb_coarse31
alterparam ccode=31
alterparam fcode=32
alterparam modeb=1
reset
tran 4p 10n
let diff = v(tank_p) - v(tank_n)
meas tran start_classb_coarse31 when diff=0 rise=1 td=5n
meas tran stop_classb_coarse31 when diff=0 rise=21 td=5n
let f_classb_coarse31_ghz = 20/(stop_classb_coarse31 - start_classb_coarse31)/1e9
set f_classb_coarse31_ghz = "$&f_classb_coarse31_ghz"

* figures
let f_classc_ghz = $f_classc_ghz
let f_classb_ghz = $f_classb_ghz
let amplitude_classc_v = $amplitude_classc_v
let amplitude_classb_v = $amplitude_classb_v
let fine_unit_classc_mhz = ($f_classc_fine0_ghz - $f_classc_fine63_ghz)/63*1e3
let fine_unit_classb_mhz = ($f_classb_fine0_ghz - $f_classb_fine63_ghz)/63*1e3
let band_step_classc_mhz = ($f_classc_ghz - $f_classc_coarse31_ghz)*1e3
let band_step_classb_mhz = ($f_classb_ghz - $f_classb_coarse31_ghz)*1e3
let idd_ma = $idd_classc_ma
let idd_classb_ma = $idd_classb_ma
let peak_tank_v = max($ptp_classc, $ptp_classb)
let peak_gate_v = max($pg_classc, $pg_classb)
let peak_tail_v = max($pt_classc, $pt_classb)
let peak_switch_v = max($psw_classc, $psw_classb)
let peak_varactor_v = max($pva_classc, $pva_classb)
let stress_v = max($stress_classc, $stress_classb)
let f_classc_fine0_ghz = $f_classc_fine0_ghz
let f_classc_fine63_ghz = $f_classc_fine63_ghz
let f_classc_coarse31_ghz = $f_classc_coarse31_ghz
let f_classb_fine0_ghz = $f_classb_fine0_ghz
let f_classb_fine63_ghz = $f_classb_fine63_ghz
let f_classb_coarse31_ghz = $f_classb_coarse31_ghz
print f_classc_ghz f_classc_fine0_ghz f_classc_fine63_ghz f_classc_coarse31_ghz
print f_classb_ghz f_classb_fine0_ghz f_classb_fine63_ghz f_classb_coarse31_ghz
print amplitude_classc_v amplitude_classb_v
print fine_unit_classc_mhz fine_unit_classb_mhz band_step_classc_mhz band_step_classb_mhz
print idd_ma idd_classb_ma
print peak_tank_v peak_gate_v peak_tail_v peak_switch_v peak_varactor_v stress_v
.endc

.end
