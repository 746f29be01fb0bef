prescaler testbench: division by 31 and 32 through the swallow counter, both modes, from the low end to the corner's top frequency

* KLU, checked against the sparse solver (note "Prescaler bench time")
.option rshunt=1e9 klu
.param freq=4.42g tank_amplitude=0.4 tank_common=0.6

vdd vdd 0 {vdd}
vdd32 vdd32 0 {vdd}
vdd_counter vdd_counter 0 {vdd}
vdd_reference vdd_reference 0 {vdd}

* tank, 20 ohm a side, about the tank's own impedance at 5 GHz
vtank_p tank_p 0 sin({tank_common} {tank_amplitude} {freq} 0 0 0)
vtank_n tank_n 0 sin({tank_common} {tank_amplitude} {freq} 0 0 180)
rsource_p tank_p in_p 20
rsource_n tank_n in_n 20
rsource32_p tank_p in32_p 20
rsource32_n tank_n in32_n 20

* cml_bias, a beta-multiplier reference and a 50 uA diode of the prescaler unit for each prescaler
xpcore1 pgate pgate vdd_reference vdd_reference sg13_lv_pmos w=4u l=1u
xpcore2 ngate pgate vdd_reference vdd_reference sg13_lv_pmos w=4u l=1u
xncore1 ngate ngate 0 0 sg13_lv_nmos w=4u l=2u
xncore2 pgate ngate degen 0 sg13_lv_nmos w=4u l=2u m=4
xrdegen degen 0 0 rppd w=0.5u l=26.75u
xcmpgate pgate vdd_reference cap_cmim w=20u l=20u
xpstart kick 0 vdd_reference vdd_reference sg13_lv_pmos w=0.15u l=10u
xnsense kick ngate 0 0 sg13_lv_nmos w=1u l=1u
xnkick pgate kick 0 0 sg13_lv_nmos w=0.5u l=0.5u
xpcml cml_bias pgate vdd_reference vdd_reference sg13_lv_pmos w=4u l=1u m=8
xncml cml_bias cml_bias 0 0 sg13_lv_nmos w=2u l=0.26u
xcmcml cml_bias 0 cap_cmim w=18u l=18u
xpcml32 cml_bias32 pgate vdd_reference vdd_reference sg13_lv_pmos w=4u l=1u m=8
xncml32 cml_bias32 cml_bias32 0 0 sg13_lv_nmos w=2u l=0.26u
xcmcml32 cml_bias32 0 cap_cmim w=18u l=18u

* restart, released after 1.2 ns of clocks
vrestart restart 0 pwl(0 {vdd} 1.2n {vdd} 1.25n 0)

* N = 31, P = 15 and S = 1
vp31_4 p31_4 0 0
vp31_3 p31_3 0 {vdd}
vp31_2 p31_2 0 {vdd}
vp31_1 p31_1 0 {vdd}
vp31_0 p31_0 0 {vdd}
vs31_2 s31_2 0 0
vs31_1 s31_1 0 0
vs31_0 s31_0 0 {vdd}
xdut in_p in_n mc pre_clk cml_bias vdd 0 prescaler
xcounter pre_clk p31_4 p31_3 p31_2 p31_1 p31_0 s31_2 s31_1 s31_0 restart mc div_p div_n vdd_counter 0 swallow_counter

* N = 32, P = 16 and S = 0, which holds mc low
vp32_4 p32_4 0 {vdd}
vp32_3 p32_3 0 0
vp32_2 p32_2 0 0
vp32_1 p32_1 0 0
vp32_0 p32_0 0 0
vs32_2 s32_2 0 0
vs32_1 s32_1 0 0
vs32_0 s32_0 0 0
xdut32 in32_p in32_n mc32 pre_clk32 cml_bias32 vdd32 0 prescaler
xcounter32 pre_clk32 p32_4 p32_3 p32_2 p32_1 p32_0 s32_2 s32_1 s32_0 restart mc32 div32_p div32_n vdd_counter 0 swallow_counter

* band counter clock input and wire on pre_clk, detector inputs on div
xband_n band_clock pre_clk 0 0 sg13_lv_nmos w=1u l=0.13u
xband_p band_clock pre_clk vdd_counter vdd_counter sg13_lv_pmos w=2u l=0.13u
cwire_pre_clk pre_clk 0 8f
xband32_n band_clock32 pre_clk32 0 0 sg13_lv_nmos w=1u l=0.13u
xband32_p band_clock32 pre_clk32 vdd_counter vdd_counter sg13_lv_pmos w=2u l=0.13u
cwire_pre_clk32 pre_clk32 0 8f
* a defined state for the latches, which have no stable balanced operating point
.nodeset v(xdut.qa_p)={vdd} v(xdut.qa_n)={vdd-0.4} v(xdut.ma_p)={vdd-0.4} v(xdut.ma_n)={vdd}
.nodeset v(xdut.mb_p)={vdd} v(xdut.mb_n)={vdd-0.4} v(xdut.qb_p)={vdd-0.4} v(xdut.qb_n)={vdd}
.nodeset v(xdut32.qa_p)={vdd} v(xdut32.qa_n)={vdd-0.4} v(xdut32.ma_p)={vdd-0.4} v(xdut32.ma_n)={vdd}
.nodeset v(xdut32.mb_p)={vdd} v(xdut32.mb_n)={vdd-0.4} v(xdut32.qb_p)={vdd-0.4} v(xdut32.qb_n)={vdd}

cdiv_p div_p 0 10f
cdiv_n div_n 0 10f
cdiv32_p div32_p 0 10f
cdiv32_n div32_n 0 10f

.control
set num_threads=1

* corner from the supply
* A deck sees no corner name, so the supply tells the corners apart, and a crossing of supply and
* process would be misread. Amplitudes are a side, from tank runs with the real loads: Class-C at
* the lowest code at which bench dco_core's own measure then reached 0.75 V (11, 17 and 4), Class-B
* at start code 8, each at coarse code 32 (low end) and 48 (top).
* The top is 1.05 times the highest frequency that band search visits (code 48 at fine code 32,
* or code 32 where the search never goes above it). The low end is the 4.65 GHz channel less 5 %.
let supply = @vdd[dc]
if supply < 1.17
  set values = ( 4.42e9 0.382 0.60 5.21e9 0.440 0.57 4.42e9 0.259 0.37 5.09e9 0.289 0.36 )
else
  if supply < 1.23
    set values = ( 4.42e9 0.405 0.59 5.27e9 0.458 0.56 4.42e9 0.318 0.35 5.12e9 0.337 0.36 )
  else
    set values = ( 4.42e9 0.436 0.54 5.10e9 0.436 0.54 4.42e9 0.389 0.39 5.06e9 0.404 0.40 )
  end
end
set stress_all = 0

* frequency, amplitude and common mode of each case in turn
set index = 0
foreach end low_classc top_classc low_classb top_classb
  let position = $index*3 + 1
  set fset = $values[$&position]
  let position = position + 1
  set aset = $values[$&position]
  let position = position + 1
  set cset = $values[$&position]
  alterparam freq=$fset
  alterparam tank_amplitude=$aset
  alterparam tank_common=$cset
  reset
  let f = $fset
  * 20 points an input period, checked against 50 (note "Prescaler bench time")
  * The run must reach the first pre_clk rise after the stretch that follows the third div_p rise.
  * At ss and -40 C the second div_p rise comes up to 1.2 ns later than at the corners, so 76 input
  * periods left that edge outside the run.
  let step = 0.05/f
  let stop = 2n + 82/f
  tran $&step $&stop
  * the transient opens a new plot, so f and stop are set again there
  let f = $fset
  let stop = 2n + 82/f

  * second division period of each counter after restart
  meas tran supply_run avg v(vdd) from=0 to=1n
  let half = supply_run/2
  let bad31 = 0
  let bad32 = 0
  let r31_2 = -1
  let r31_3 = -1
  let r32_2 = -1
  let r32_3 = -1
  meas tran r31_2 when v(div_p)=$&half rise=2 td=1.25n
  meas tran r31_3 when v(div_p)=$&half rise=3 td=1.25n
  meas tran r32_2 when v(div32_p)=$&half rise=2 td=1.25n
  meas tran r32_3 when v(div32_p)=$&half rise=3 td=1.25n
  if r31_3 < 0
    let bad31 = 1
  end
  if r32_3 < 0
    let bad32 = 1
  end
  let n31 = (r31_3 - r31_2)*f
  let n32 = (r32_3 - r32_2)*f

  * divide by 2 on pre_clk itself, 16 periods from 6 ns, clear of the start-up
  let d1 = -1
  let d17 = -1
  meas tran d1 when v(pre_clk32)=$&half rise=1 td=6n
  meas tran d17 when v(pre_clk32)=$&half rise=17 td=6n
  let bad_div2 = (d17 lt 0)
  let mean_div2 = (d17 - d1)*f/16

  * every pre_clk period in the N = 31 division period
  let longest31 = 0
  let shortest31 = 100
  let threes31 = 0
  let k = 1
  while k <= 16
    let e31 = -1
    meas tran e31 when v(pre_clk)=$&half rise=$&k td=$&r31_2
    if e31 < 0
      let bad31 = 1
    end
    if k > 1
      let p31 = (e31 - last31)*f
      let longest31 = longest31*(longest31 ge p31) + p31*(p31 gt longest31)
      let shortest31 = shortest31*(shortest31 le p31) + p31*(p31 lt shortest31)
      let threes31 = threes31 + (p31 gt 2.5)
    end
    let last31 = e31
    let k = k + 1
  end

  * supply, swings and stress after start-up
  meas tran idd avg i(vdd) from=4n to=$&stop
  meas tran pre_clk_high max v(pre_clk) from=4n to=$&stop
  meas tran pre_clk_low min v(pre_clk) from=4n to=$&stop
  meas tran clock_high max v(xdut.clk_p) from=4n to=$&stop
  meas tran clock_low min v(xdut.clk_p) from=4n to=$&stop
  let track_gap = v(xdut.xmaster_a.track) - v(xdut.clk_p)
  meas tran track_high max track_gap from=4n to=$&stop
  meas tran drive_high max v(xdut.convert_out) from=4n to=$&stop
  meas tran drive_low min v(xdut.convert_out) from=4n to=$&stop
  meas tran supply_high max v(vdd) from=4n to=$&stop

  * clock gates, tail drains, converter and output inverter
  let stress = clock_high
  let stress = stress*(stress ge track_high) + track_high*(track_high gt stress)
  let stress = stress*(stress ge pre_clk_high) + pre_clk_high*(pre_clk_high gt stress)
  let stress_low = supply_high - pre_clk_low
  let stress = stress*(stress ge stress_low) + stress_low*(stress_low gt stress)
  let stress = stress*(stress ge drive_high) + drive_high*(drive_high gt stress)
  let stress_low = supply_high - drive_low
  let stress = stress*(stress ge stress_low) + stress_low*(stress_low gt stress)
  let stress_before = $stress_all
  let stress = stress*(stress ge stress_before) + stress_before*(stress_before gt stress)
  set stress_all = "$&stress"

  let idd_ma = -idd*1e3
  let pre_clk_swing = pre_clk_high - pre_clk_low
  let clock_swing = clock_high - clock_low
  let f_ghz = f/1e9
  let amplitude_v = $aset
  echo "f_ghz_$end = $&f_ghz"
  echo "tank_amplitude_v_$end = $&amplitude_v"
  if bad31 = 0
    echo "n31_$end = $&n31"
    echo "ratio_div3_$end = $&longest31"
    echo "shortest31_$end = $&shortest31"
    echo "div3_periods_$end = $&threes31"
  end
  if bad32 = 0
    echo "n32_$end = $&n32"
  end
  if bad_div2 = 0
    echo "ratio_div2_$end = $&mean_div2"
  end
  echo "idd_ma_$end = $&idd_ma"
  echo "pre_clk_swing_v_$end = $&pre_clk_swing"
  echo "clock_swing_v_$end = $&clock_swing"
  * reset clears the analysis time, so each run prints its own
  rusage time
  let index = $index + 1
  set index = "$&index"
end

echo "stress_v = $stress_all"
.endc

.end
