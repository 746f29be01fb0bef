DCO core testbench, Class-C and Class-B at the trimmed current code
.param ccode=32 fcode=32 modeb=0 code=24
.option klu

vdd vdd 0 {vdd}
vdd_fine vdd_fine 0 {vdd}
vdd_aux vdd_aux 0 {vdd}

* tank
xcoil tank_p tank_n ct coil
xcore tank_p tank_n ct top_bias shift_bias mode_b coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 vdd 0 dco_core
xfine tank_p tank_n
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ vdd_fine 0 fine_bank
ctank_p tank_p 0 10f $ wire, core to the three tank taps
ctank_n tank_n 0 10f $ wire

* prescaler, LO buffer and peak detector inputs, coupling MIM onto a gate load with its rppd bias
xpre_couple_p tank_p pre_p cap_cmim w=5.5u l=5.5u
xpre_couple_n tank_n pre_n cap_cmim w=5.5u l=5.5u
xpre_gate_p pre_p 0 cap_cmim w=2.8u l=2.8u $ 12 fF of inverter input
xpre_gate_n pre_n 0 cap_cmim w=2.8u l=2.8u
xpre_bias_p pre_p 0 0 rppd w=0.5u l=38u $ 20 kohm
xpre_bias_n pre_n 0 0 rppd w=0.5u l=38u
xlo_couple_p tank_p lo_p cap_cmim w=6.3u l=6.3u
xlo_couple_n tank_n lo_n cap_cmim w=6.3u l=6.3u
xlo_gate_p lo_p 0 cap_cmim w=4u l=4u $ 24 fF of pair gate
xlo_gate_n lo_n 0 cap_cmim w=4u l=4u
xlo_bias_p lo_p 0 0 rppd w=0.5u l=38u
xlo_bias_n lo_n 0 0 rppd w=0.5u l=38u
xpeak_couple_p tank_p peak_p cap_cmim w=8.16u l=8.16u
xpeak_couple_n tank_n peak_n cap_cmim w=8.16u l=8.16u
xpeak_gate_p peak_p 0 cap_cmim w=2u l=2u $ 6 fF of rectifier gate
xpeak_gate_n peak_n 0 cap_cmim w=2u l=2u
xpeak_bias_p peak_p 0 0 rppd w=0.5u l=38u
xpeak_bias_n peak_n 0 0 rppd w=0.5u l=38u

* bias, offset code 3 and target 5
xbias current_code4 current_code3 current_code2 current_code1 current_code0 offset_code2 offset_code1 offset_code0
+ target2 target1 target0 top_bias shift_bias cml_bias buf_bias pk_high pk_alive vdd_aux 0 bias
ctop_bias top_bias 0 20f $ wire, bias to core
cshift_bias shift_bias 0 10f $ wire
ccml_bias cml_bias 0 5f $ wire
cbuf_bias buf_bias 0 5f $ wire
cpk_high pk_high 0 5f $ wire
cpk_alive pk_alive 0 5f $ wire
voffset2 offset_code2 0 0
voffset1 offset_code1 0 {vdd}
voffset0 offset_code0 0 {vdd}
vtarget2 target2 0 {vdd}
vtarget1 target1 0 0
vtarget0 target0 0 {vdd}

* current code, mode and coarse lines
vcurrent4 current_code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcurrent3 current_code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcurrent2 current_code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcurrent1 current_code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcurrent0 current_code0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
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

* start kick, 4 fC across the tank
* Each run starts from its own operating point, where the pair carries the top current, and grows from the kick.
ikick tank_p tank_n pulse(0 20u 1n 20p 20p 200p 1)

.control

* low
let code_now = 4
alterparam code=$&code_now
alterparam modeb=0
alterparam ccode=32
reset
save all @n.xcore.xpair_p.nsg13_lv_nmos[ids]
tran 4p 22n
let diff = v(tank_p) - v(tank_n)
meas tran high_low max diff from=18n to=22n
meas tran low_low min diff from=18n to=22n
meas tran idd_low avg i(vdd) from=18n to=22n
let amplitude_low = (high_low - low_low)/2
let current_low = -idd_low
set amplitude_low = "$&amplitude_low"
set current_low = "$&current_low"

* high
let code_now = 20
alterparam code=$&code_now
alterparam modeb=0
alterparam ccode=32
reset
save all @n.xcore.xpair_p.nsg13_lv_nmos[ids]
tran 4p 22n
let diff = v(tank_p) - v(tank_n)
meas tran high_high max diff from=18n to=22n
meas tran low_high min diff from=18n to=22n
meas tran idd_high avg i(vdd) from=18n to=22n
let amplitude_high = (high_high - low_high)/2
let current_high = -idd_high
set amplitude_high = "$&amplitude_high"
set current_high = "$&current_high"

* trim code
* The trim ends at the lowest code that holds amp_high (0.75 V at target 5). We find it on the line
* through two probe codes, with half a code to spare because the curve sags below that line at slow.
* Below the low probe the curve falls away from the line (fast), so the code stays at 4 or above.
let target = 0.75
let slope = ($amplitude_high - $amplitude_low)/16
if slope < 1e-3
  let slope = 1e-3
end
let code_trim = ceil(4.5 + (target - $amplitude_low)/slope)
if code_trim > 31
  let code_trim = 31
end
if code_trim < 4
  let code_trim = 4
end
let code_top = code_trim + 1
if code_top > 31
  let code_top = 31
end
set code_trim = "$&code_trim"
set code_top = "$&code_top"

* classc
let code_now = $code_trim
alterparam code=$&code_now
alterparam modeb=0
alterparam ccode=32
reset
save all @n.xcore.xpair_p.nsg13_lv_nmos[ids]
tran 4p 28n
let diff = v(tank_p) - v(tank_n)
meas tran high_classc max diff from=23n to=28n
meas tran low_classc min diff from=23n to=28n
meas tran idd_classc avg i(vdd) from=23n to=28n
let amplitude_classc = (high_classc - low_classc)/2
let current_classc = -idd_classc
set amplitude_classc = "$&amplitude_classc"
set current_classc = "$&current_classc"
meas tran t0_classc when diff=0 rise=1 td=23n
meas tran t16_classc when diff=0 rise=17 td=23n
let f_classc = 16/(t16_classc - t0_classc)
meas tran ct_classc avg v(ct) from=23n to=28n
meas tran vb_classc avg v(xcore.vb) from=23n to=28n
meas tran gate_classc avg v(xcore.gate_p) from=23n to=28n
meas tran trough_classc min v(tank_p) from=23n to=28n
let drain_current = @n.xcore.xpair_p.nsg13_lv_nmos[ids]
meas tran peak_current_classc max drain_current from=23n to=28n
let over = drain_current - 0.1*peak_current_classc
let conducting = (abs(over) + over)/(2*abs(over) + 1e-15)
meas tran share_classc avg conducting from=t0_classc to=t16_classc
let pair_dg = abs(v(tank_p) - v(xcore.gate_p))
meas tran s0_classc max pair_dg from=23n to=28n
let pair_ds = abs(v(tank_p))
meas tran s1_classc max pair_ds from=23n to=28n
let pair_gs = abs(v(xcore.gate_p))
meas tran s2_classc max pair_gs from=23n to=28n
let top_sd = abs(v(vdd) - v(ct))
meas tran s3_classc max top_sd from=23n to=28n
let switch_gate = abs(v(xcore.xbit5_0.switch_p) - v(xcore.switch_gate5))
meas tran s4_classc max switch_gate from=23n to=28n
let switch_across = abs(v(xcore.xbit5_0.switch_p) - v(xcore.xbit5_0.switch_n))
meas tran s5_classc max switch_across from=23n to=28n
let switch_bulk = abs(v(xcore.xbit5_0.switch_p))
meas tran s6_classc max switch_bulk from=23n to=28n
let varactor_on = abs(v(xfine.varactor_p) - v(xfine.xunit0.channel))
meas tran s7_classc max varactor_on from=23n to=28n
let varactor_off = abs(v(xfine.varactor_p) - v(xfine.xunit62.channel))
meas tran s8_classc max varactor_off from=23n to=28n
let varactor_bulk = abs(v(xfine.varactor_p))
meas tran s9_classc max varactor_bulk from=23n to=28n
let stress_classc = max(max(max(max(max(max(max(max(max(s0_classc, s1_classc), s2_classc), s3_classc), s4_classc), s5_classc), s6_classc), s7_classc), s8_classc), s9_classc)
set f_classc = "$&f_classc"
set ct_classc = "$&ct_classc"
set vb_classc = "$&vb_classc"
set gate_classc = "$&gate_classc"
set trough_classc = "$&trough_classc"
set share_classc = "$&share_classc"
set stress_classc = "$&stress_classc"
set s0_classc = "$&s0_classc"

* classb
let code_now = $code_trim
alterparam code=$&code_now
alterparam modeb=1
alterparam ccode=32
reset
save all @n.xcore.xpair_p.nsg13_lv_nmos[ids]
tran 4p 18n
let diff = v(tank_p) - v(tank_n)
meas tran high_classb max diff from=14n to=18n
meas tran low_classb min diff from=14n to=18n
meas tran idd_classb avg i(vdd) from=14n to=18n
let amplitude_classb = (high_classb - low_classb)/2
let current_classb = -idd_classb
set amplitude_classb = "$&amplitude_classb"
set current_classb = "$&current_classb"
meas tran t0_classb when diff=0 rise=1 td=14n
meas tran t16_classb when diff=0 rise=17 td=14n
let f_classb = 16/(t16_classb - t0_classb)
meas tran ct_classb avg v(ct) from=14n to=18n
meas tran vb_classb avg v(xcore.vb) from=14n to=18n
meas tran gate_classb avg v(xcore.gate_p) from=14n to=18n
meas tran trough_classb min v(tank_p) from=14n to=18n
let drain_current = @n.xcore.xpair_p.nsg13_lv_nmos[ids]
meas tran peak_current_classb max drain_current from=14n to=18n
let over = drain_current - 0.1*peak_current_classb
let conducting = (abs(over) + over)/(2*abs(over) + 1e-15)
meas tran share_classb avg conducting from=t0_classb to=t16_classb
let pair_dg = abs(v(tank_p) - v(xcore.gate_p))
meas tran s0_classb max pair_dg from=14n to=18n
let pair_ds = abs(v(tank_p))
meas tran s1_classb max pair_ds from=14n to=18n
let pair_gs = abs(v(xcore.gate_p))
meas tran s2_classb max pair_gs from=14n to=18n
let top_sd = abs(v(vdd) - v(ct))
meas tran s3_classb max top_sd from=14n to=18n
let switch_gate = abs(v(xcore.xbit5_0.switch_p) - v(xcore.switch_gate5))
meas tran s4_classb max switch_gate from=14n to=18n
let switch_across = abs(v(xcore.xbit5_0.switch_p) - v(xcore.xbit5_0.switch_n))
meas tran s5_classb max switch_across from=14n to=18n
let switch_bulk = abs(v(xcore.xbit5_0.switch_p))
meas tran s6_classb max switch_bulk from=14n to=18n
let varactor_on = abs(v(xfine.varactor_p) - v(xfine.xunit0.channel))
meas tran s7_classb max varactor_on from=14n to=18n
let varactor_off = abs(v(xfine.varactor_p) - v(xfine.xunit62.channel))
meas tran s8_classb max varactor_off from=14n to=18n
let varactor_bulk = abs(v(xfine.varactor_p))
meas tran s9_classb max varactor_bulk from=14n to=18n
let stress_classb = max(max(max(max(max(max(max(max(max(s0_classb, s1_classb), s2_classb), s3_classb), s4_classb), s5_classb), s6_classb), s7_classb), s8_classb), s9_classb)
set f_classb = "$&f_classb"
set ct_classb = "$&ct_classb"
set vb_classb = "$&vb_classb"
set gate_classb = "$&gate_classb"
set trough_classb = "$&trough_classb"
set share_classb = "$&share_classb"
set stress_classb = "$&stress_classb"
set s0_classb = "$&s0_classb"

* the top of the coarse range, one code above the trim, which the search can visit

* top
let code_now = $code_top
alterparam code=$&code_now
alterparam modeb=0
alterparam ccode=63
reset
save all @n.xcore.xpair_p.nsg13_lv_nmos[ids]
tran 4p 24n
let diff = v(tank_p) - v(tank_n)
meas tran high_top max diff from=20n to=24n
meas tran low_top min diff from=20n to=24n
meas tran idd_top avg i(vdd) from=20n to=24n
let amplitude_top = (high_top - low_top)/2
let current_top = -idd_top
set amplitude_top = "$&amplitude_top"
set current_top = "$&current_top"
meas tran t0_top when diff=0 rise=1 td=20n
meas tran t16_top when diff=0 rise=17 td=20n
let f_top = 16/(t16_top - t0_top)
meas tran ct_top avg v(ct) from=20n to=24n
meas tran vb_top avg v(xcore.vb) from=20n to=24n
meas tran gate_top avg v(xcore.gate_p) from=20n to=24n
meas tran trough_top min v(tank_p) from=20n to=24n
let drain_current = @n.xcore.xpair_p.nsg13_lv_nmos[ids]
meas tran peak_current_top max drain_current from=20n to=24n
let over = drain_current - 0.1*peak_current_top
let conducting = (abs(over) + over)/(2*abs(over) + 1e-15)
meas tran share_top avg conducting from=t0_top to=t16_top
let pair_dg = abs(v(tank_p) - v(xcore.gate_p))
meas tran s0_top max pair_dg from=20n to=24n
let pair_ds = abs(v(tank_p))
meas tran s1_top max pair_ds from=20n to=24n
let pair_gs = abs(v(xcore.gate_p))
meas tran s2_top max pair_gs from=20n to=24n
let top_sd = abs(v(vdd) - v(ct))
meas tran s3_top max top_sd from=20n to=24n
let switch_gate = abs(v(xcore.xbit5_0.switch_p) - v(xcore.switch_gate5))
meas tran s4_top max switch_gate from=20n to=24n
let switch_across = abs(v(xcore.xbit5_0.switch_p) - v(xcore.xbit5_0.switch_n))
meas tran s5_top max switch_across from=20n to=24n
let switch_bulk = abs(v(xcore.xbit5_0.switch_p))
meas tran s6_top max switch_bulk from=20n to=24n
let varactor_on = abs(v(xfine.varactor_p) - v(xfine.xunit0.channel))
meas tran s7_top max varactor_on from=20n to=24n
let varactor_off = abs(v(xfine.varactor_p) - v(xfine.xunit62.channel))
meas tran s8_top max varactor_off from=20n to=24n
let varactor_bulk = abs(v(xfine.varactor_p))
meas tran s9_top max varactor_bulk from=20n to=24n
let stress_top = max(max(max(max(max(max(max(max(max(s0_top, s1_top), s2_top), s3_top), s4_top), s5_top), s6_top), s7_top), s8_top), s9_top)
set f_top = "$&f_top"
set ct_top = "$&ct_top"
set vb_top = "$&vb_top"
set gate_top = "$&gate_top"
set trough_top = "$&trough_top"
set share_top = "$&share_top"
set stress_top = "$&stress_top"
set s0_top = "$&s0_top"

* figures
let current_code = $code_trim
let amplitude_code4_v = $amplitude_low
let amplitude_code20_v = $amplitude_high
let amplitude_classc_v = $amplitude_classc
let amplitude_classb_v = $amplitude_classb
let idd_classc_ma = $current_classc*1e3
let idd_classb_ma = $current_classb*1e3
let amplitude_per_ma_classc = amplitude_classc_v/idd_classc_ma
let amplitude_per_ma_classb = amplitude_classb_v/idd_classb_ma
let amplitude_per_ma_ratio = amplitude_per_ma_classc/amplitude_per_ma_classb
let conduction_classc_deg = $share_classc*360
let conduction_classb_deg = $share_classb*360
let conduction_narrowing_deg = conduction_classb_deg - conduction_classc_deg
let ct_classc_v = $ct_classc
let ct_classb_v = $ct_classb
let vb_classc_v = $vb_classc
let gate_classc_v = $gate_classc
let gate_classb_v = $gate_classb
let trough_classc_v = $trough_classc
let trough_classb_v = $trough_classb
let f_classc_ghz = $f_classc/1e9
let f_classb_ghz = $f_classb/1e9
let f_top_ghz = $f_top/1e9
let amplitude_top_v = $amplitude_top
let idd_top_ma = $current_top*1e3
let pair_vdg_classc_v = $s0_classc
let pair_vdg_classb_v = $s0_classb
let pair_vdg_top_v = $s0_top
let stress_classc_v = $stress_classc
let stress_classb_v = $stress_classb
let stress_top_v = $stress_top
let stress_v = max(max(stress_classc_v, stress_classb_v), stress_top_v)
let idd_ma = idd_classc_ma
print current_code amplitude_code4_v amplitude_code20_v
print amplitude_classc_v amplitude_classb_v idd_classc_ma idd_classb_ma
print amplitude_per_ma_classc amplitude_per_ma_classb amplitude_per_ma_ratio
print conduction_classc_deg conduction_classb_deg conduction_narrowing_deg
print ct_classc_v vb_classc_v gate_classc_v trough_classc_v ct_classb_v gate_classb_v trough_classb_v
print f_classc_ghz f_classb_ghz f_top_ghz amplitude_top_v idd_top_ma
print pair_vdg_classc_v pair_vdg_classb_v pair_vdg_top_v stress_classc_v stress_classb_v stress_top_v stress_v idd_ma
rusage time
.endc

.end
