DCO core testbench
.param ccode=32 fcode=32 modeb=0 code=12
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
* The control section steps these sources while the tank runs, so each line reaches the bias
* block and the core through the logic's output resistance and wire, with a 20 ps edge.
vcurrent4 current_set4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcurrent3 current_set3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcurrent2 current_set2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcurrent1 current_set1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcurrent0 current_set0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vmode mode_set 0 {modeb*vdd}
vcoarse5 coarse_set5 0 {vdd*(floor(ccode/32) - 2*floor(ccode/64))}
vcoarse4 coarse_set4 0 {vdd*(floor(ccode/16) - 2*floor(ccode/32))}
vcoarse3 coarse_set3 0 {vdd*(floor(ccode/8) - 2*floor(ccode/16))}
vcoarse2 coarse_set2 0 {vdd*(floor(ccode/4) - 2*floor(ccode/8))}
vcoarse1 coarse_set1 0 {vdd*(floor(ccode/2) - 2*floor(ccode/4))}
vcoarse0 coarse_set0 0 {vdd*(floor(ccode/1) - 2*floor(ccode/2))}
rcurrent4 current_set4 current_code4 2k
rcurrent3 current_set3 current_code3 2k
rcurrent2 current_set2 current_code2 2k
rcurrent1 current_set1 current_code1 2k
rcurrent0 current_set0 current_code0 2k
rmode mode_set mode_b 2k
rcoarse5 coarse_set5 coarse5 2k
rcoarse4 coarse_set4 coarse4 2k
rcoarse3 coarse_set3 coarse3 2k
rcoarse2 coarse_set2 coarse2 2k
rcoarse1 coarse_set1 coarse1 2k
rcoarse0 coarse_set0 coarse0 2k
ccurrent4 current_code4 0 10f
ccurrent3 current_code3 0 10f
ccurrent2 current_code2 0 10f
ccurrent1 current_code1 0 10f
ccurrent0 current_code0 0 10f
cmode mode_b 0 10f
ccoarse5 coarse5 0 10f
ccoarse4 coarse4 0 10f
ccoarse3 coarse3 0 10f
ccoarse2 coarse2 0 10f
ccoarse1 coarse1 0 10f
ccoarse0 coarse0 0 10f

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

* start, ct preset near its running level and a 0.3 pC kick across the tank
* At the operating point ct sits about 0.17 V above its running level. A start from there pulls ct
* down within 2 ns, the top device's gate-drain capacitance kicks top_bias, and the amplitude then
* takes over 20 ns to come back from an overshoot of 0.1 to 0.3 V. With ct preset and the tank
* started near its swing, a run comes within a few mV in about 12 ns.
.param ct_start={modeb > 0.5 ? (vdd < 1.17 ? 0.41 : (vdd > 1.23 ? 0.36 : 0.38)) : (vdd < 1.17 ? 0.645 : (vdd > 1.23 ? 0.585 : 0.63))}
.ic v(ct)={ct_start}
ikick tank_p tank_n pulse(0 15m 1n 10p 10p 10p 1)

.control
set num_threads=1
let supply = @vdd[dc]
save all @n.xcore.xpair_p.nsg13_lv_nmos[ids]

* Class-C current search
* The search ends at the lowest current code at which this deck's amplitude measure reaches 0.75 V
* (target 5). The logic's trim reads amp_high on the loaded tank and stops higher. The tank keeps
* running while the code steps, and the amplitude follows a step with a time constant of about
* 3.5 ns, so each step waits 4 ns plus 1 ns a code moved. A search window read early is still low
* after a step up and high after a step down.
* The search starts one code under the code that it ended on at the corner in earlier runs
* (10 at tt, 17 at slow and 3 at fast, told apart by the supply) and steps one code at a time, so it
* usually ends after two windows. A wrong start only costs windows.
let target = 0.75
let start_code = 10
if supply lt 1.17
  let start_code = 17
end
if supply gt 1.23
  let start_code = 3
end
let code_now = max(start_code - 1, 0)
let code_before = code_now
let lowest_pass = 99
let highest_fail = -1
let final_code = -1
let final_step = -1
let top_step = -1
let classb_first = -1
let classb_count = 0
let classb_last = 0
let classb_entry = 0
let phase = 0
let fresh = 0
let valid = 1

* a value never measured stays at -1
let code_list = vector(20)*0 - 1
let amplitude_list = vector(20)*0 - 1
let current_list = vector(20)*0 - 1
let share_list = vector(20)*0 - 1
let frequency_list = vector(20)*0 - 1
let ct_list = vector(20)*0 - 1
let vb_list = vector(20)*0 - 1
let gate_list = vector(20)*0 - 1
let trough_list = vector(20)*0 - 1
let vdg_list = vector(20)*0 - 1
let stress_list = vector(20)*0 - 1

* The first window is read 12 ns after the start. A search window of 1.9 ns reads amplitude and
* current only. The code that ends the search is held 4 ns longer and read again over 3.8 ns, which
* holds 16 periods down to 4.5 GHz, as do the windows at the top of the range and in Class-B.
let step = 0
let full = 0
let w0 = 12e-9
let w1 = w0 + 1.9e-9
let rest = code_now
let bit = 0
while bit < 5
  let level = supply*(rest - 2*floor(rest/2))
  alter vcurrent$&bit dc=$&level
  let rest = floor(rest/2)
  let bit = bit + 1
end
stop when time > $&w1
tran 4p 200n

while phase < 3

  * window figures
  * The conduction angle is the share of the period in which one pair device's channel current
  * exceeds 10 % of its peak in the window, times 360, taken over 16 periods.
  let diff = v(tank_p) - v(tank_n)
  meas tran diff_high max diff from=$&w0 to=$&w1
  meas tran diff_low min diff from=$&w0 to=$&w1
  meas tran supply_avg avg i(vdd) from=$&w0 to=$&w1
  if full
    meas tran t_first when diff=0 rise=1 td=$&w0
    meas tran t_last when diff=0 rise=17 td=$&w0
    meas tran ct_avg avg v(ct) from=$&w0 to=$&w1
    meas tran vb_avg avg v(xcore.vb) from=$&w0 to=$&w1
    meas tran gate_avg avg v(xcore.gate_p) from=$&w0 to=$&w1
    meas tran drain_low min v(tank_p) from=$&w0 to=$&w1
    let drain_current = @n.xcore.xpair_p.nsg13_lv_nmos[ids]
    meas tran current_peak max drain_current from=$&w0 to=$&w1
    if current_peak le 0
      let valid = 0
    end
    let over = drain_current - 0.1*current_peak
    let conducting = (abs(over) + over)/(2*abs(over) + 1e-15)
    meas tran share avg conducting from=t_first to=t_last

    * thin-oxide stress
    let pair_dg = abs(v(tank_p) - v(xcore.gate_p))
    meas tran s0 max pair_dg from=$&w0 to=$&w1
    let pair_ds = abs(v(tank_p))
    meas tran s1 max pair_ds from=$&w0 to=$&w1
    let pair_gs = abs(v(xcore.gate_p))
    meas tran s2 max pair_gs from=$&w0 to=$&w1
    let top_sd = abs(v(vdd) - v(ct))
    meas tran s3 max top_sd from=$&w0 to=$&w1
    let switch_gate = abs(v(xcore.xbit5_0.switch_p) - v(xcore.switch_gate5))
    meas tran s4 max switch_gate from=$&w0 to=$&w1
    let switch_across = abs(v(xcore.xbit5_0.switch_p) - v(xcore.xbit5_0.switch_n))
    meas tran s5 max switch_across from=$&w0 to=$&w1
    let switch_bulk = abs(v(xcore.xbit5_0.switch_p))
    meas tran s6 max switch_bulk from=$&w0 to=$&w1
    let varactor_on = abs(v(xfine.varactor_p) - v(xfine.xunit0.channel))
    meas tran s7 max varactor_on from=$&w0 to=$&w1
    let varactor_off = abs(v(xfine.varactor_p) - v(xfine.xunit62.channel))
    meas tran s8 max varactor_off from=$&w0 to=$&w1
    let varactor_bulk = abs(v(xfine.varactor_p))
    meas tran s9 max varactor_bulk from=$&w0 to=$&w1
  end

  let amplitude = (diff_high - diff_low)/2
  let code_list[$&step] = code_now
  let amplitude_list[$&step] = amplitude
  let current_list[$&step] = -supply_avg
  if full
    let share_list[$&step] = share
    let frequency_list[$&step] = 16/(t_last - t_first)
    let ct_list[$&step] = ct_avg
    let vb_list[$&step] = vb_avg
    let gate_list[$&step] = gate_avg
    let trough_list[$&step] = drain_low
    let vdg_list[$&step] = s0
    let stress_list[$&step] = max(max(max(max(max(max(max(max(max(s0, s1), s2), s3), s4), s5), s6), s7), s8), s9)
  end
  echo step $&step phase $&phase code $&code_now amplitude $&amplitude current $&supply_avg
  let settle = 4e-9
  let fresh = 0
  let extend = 0
  let code_next = code_now

  if phase eq 0
    * a pass clears any fail at or above it, a fail any pass at or below it
    let passed = amplitude ge target
    if passed
      if code_now < lowest_pass
        let lowest_pass = code_now
      end
      if highest_fail ge code_now
        let highest_fail = -1
      end
    else
      if code_now > highest_fail
        let highest_fail = code_now
      end
      if lowest_pass le code_now
        let lowest_pass = 99
      end
    end
    * a pass at code 0 or a fail at code 31 ends the search only when reached by one code or held
    let near = abs(code_now - code_before) le 1
    let found = (lowest_pass eq highest_fail + 1) or ((lowest_pass eq 0) and near) or ((highest_fail eq 31) and near)
    if step ge 9
      let found = 1
      let lowest_pass = code_now
    end
    if found
      let final_code = lowest_pass
      if highest_fail eq 31
        let final_code = 31
      end
      if (final_code eq code_now) and (full eq 0)
        let extend = 1
        let settle = 4e-9
      end
      if (final_code eq code_now) and full
        let final_step = step
        let phase = 1
        let code_next = min(final_code + 1, 31)
        let settle = 6e-9
        let bit = 0
        while bit < 6
          alter vcoarse$&bit dc=$&supply
          let bit = bit + 1
        end
      end
      if final_code ne code_now
        let code_next = final_code
      end
    else
      let move = 1 - 2*passed
      let code_next = code_now + move
      let code_next = max(min(code_next, lowest_pass - 1), highest_fail + 1)
      let code_next = max(min(code_next, 31), 0)
      let settle = 4e-9 + 1e-9*abs(code_next - code_now)
      let code_before = code_now
    end

  else
    if phase eq 1
      * top of the coarse range done, Class-B next
      let top_step = step
      let phase = 2
      let fresh = 1
      let classb_first = step + 1
      let classb_entry = max(final_code - 1, 0)

    else
      * Class-B steps until two codes bracket Class-C's measured current
.include dco_core_classb_step.inc
      let settle = 8e-9
    end
  end

  * next window
  if (phase < 3) and (fresh eq 0)
    if code_next ne code_now
      let code_now = code_next
      let rest = code_now
      let bit = 0
      while bit < 5
        let level = supply*(rest - 2*floor(rest/2))
        alter vcurrent$&bit dc=$&level
        let rest = floor(rest/2)
        let bit = bit + 1
      end
    end
    let step = step + 1
    delete all
    let w0 = w1 + settle
    let full = (phase gt 0) or extend
    let w1 = w0 + 1.9e-9 + 1.9e-9*full
    stop when time > $&w1
    resume
  end

  * Class-B from its own start, at coarse 32
  * Class-B starts one code under the Class-C code, where it draws about the Class-C current at
  * every corner. The circuit is read in again, so that ct is preset at its Class-B level, and
  * the reset also restarts ngspice's analysis time, so the Class-C part prints its own.
  if fresh
    rusage time
    delete all
    let code_now = classb_entry
    alterparam modeb=1
    alterparam code=$&code_now
    reset
    let step = step + 1
    let full = 1
    let w0 = 10e-9
    let w1 = w0 + 3.8e-9
    save all @n.xcore.xpair_p.nsg13_lv_nmos[ids]
    stop when time > $&w1
    tran 4p 200n
  end
end

.include dco_core_equal_current.inc

* figures
let current_code = final_code
let search_windows = final_step + 1
let current_c = current_list[final_step]
let amplitude_classc_v = amplitude_list[final_step]
let idd_classc_ma = 1e3*current_c
let amplitude_per_ma_classc = amplitude_classc_v/idd_classc_ma
let amplitude_per_ma_classb = amplitude_classb_v/idd_classb_ma
let amplitude_per_ma_ratio = amplitude_per_ma_classc/amplitude_per_ma_classb
let conduction_classc_deg = 360*share_list[final_step]
let conduction_classb_deg = 360*share_classb
let conduction_narrowing_deg = conduction_classb_deg - conduction_classc_deg
let ct_classc_v = ct_list[final_step]
let vb_classc_v = vb_list[final_step]
let gate_classc_v = gate_list[final_step]
let trough_classc_v = trough_list[final_step]
let f_classc_ghz = 1e-9*frequency_list[final_step]
let code_top = code_list[top_step]
let f_top_ghz = 1e-9*frequency_list[top_step]
let amplitude_top_v = amplitude_list[top_step]
let idd_top_ma = 1e3*current_list[top_step]
let pair_vdg_classc_v = vdg_list[final_step]
let pair_vdg_top_v = vdg_list[top_step]
let stress_classc_v = stress_list[final_step]
let stress_top_v = stress_list[top_step]
let stress_classb_v = 0
let pair_vdg_classb_v = 0
let index = classb_first
while index le step
  let pair_vdg_classb_v = max(pair_vdg_classb_v, vdg_list[index])
  let stress_classb_v = max(stress_classb_v, stress_list[index])
  let index = index + 1
end
let stress_v = max(max(stress_classc_v, stress_classb_v), stress_top_v)
let idd_ma = idd_classc_ma

* A window without the pair's drain current would read as zero conduction, so the run prints
* no figure and every row of the bench fails.
if valid eq 0
  echo dco_core: pair drain current missing in a window
  rusage time
  quit 1
end
print current_code search_windows amplitude_classc_v idd_classc_ma amplitude_per_ma_classc conduction_classc_deg
print classb_code_low classb_code_high idd_classb_low_ma idd_classb_high_ma classb_code_equal
print amplitude_classb_v idd_classb_ma amplitude_per_ma_classb conduction_classb_deg
print amplitude_per_ma_ratio conduction_narrowing_deg
print ct_classc_v vb_classc_v gate_classc_v trough_classc_v ct_classb_v gate_classb_v trough_classb_v
print f_classc_ghz f_classb_ghz code_top f_top_ghz amplitude_top_v idd_top_ma
print pair_vdg_classc_v pair_vdg_classb_v pair_vdg_top_v stress_classc_v stress_classb_v stress_top_v stress_v idd_ma
rusage time
.endc

.end
