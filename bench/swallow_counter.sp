Swallow counter testbench
.option rshunt=1e9

* pre_clk comes from the prescaler itself, driven at the tank's own amplitude, because the
* converter's duty at the slow corner is what the counter's flops have to tolerate.
.param freq=4.8g tank_amplitude=0.4 tank_common=0.6

vdd32 vdd32 0 {vdd}
vdd31 vdd31 0 {vdd}
vdrive vdrive 0 {vdd}
vreference vreference 0 {vdd}

* tank, 20 ohm a side, about the tank's own impedance at 5 GHz
vtank_p tank_p 0 sin({tank_common} {tank_amplitude} {freq} 0 0 0)
vtank_n tank_n 0 sin({tank_common} {tank_amplitude} {freq} 0 0 180)
rsource32_p tank_p in32_p 20
rsource32_n tank_n in32_n 20
rsource31_p tank_p in31_p 20
rsource31_n tank_n in31_n 20

* cml_bias, a beta-multiplier reference and a 50 uA diode of the prescaler unit for each prescaler
xpcore1 pgate pgate vreference vreference sg13_lv_pmos w=4u l=1u
xpcore2 ngate pgate vreference vreference sg13_lv_pmos w=4u l=1u
xncore1 ngate ngate 0 0 sg13_lv_nmos w=4u l=2u
xncore2 pgate ngate degen 0 sg13_lv_nmos w=4u l=2u m=4
xrdegen degen 0 0 rppd w=0.5u l=26.75u
xcmpgate pgate vreference cap_cmim w=20u l=20u
xpstart kick 0 vreference vreference sg13_lv_pmos w=0.15u l=10u
xnsense kick ngate 0 0 sg13_lv_nmos w=1u l=1u
xnkick pgate kick 0 0 sg13_lv_nmos w=0.5u l=0.5u
xpcml32 cml_bias32 pgate vreference vreference sg13_lv_pmos w=4u l=1u m=8
xncml32 cml_bias32 cml_bias32 0 0 sg13_lv_nmos w=2u l=0.26u
xcmcml32 cml_bias32 0 cap_cmim w=18u l=18u
xpcml31 cml_bias31 pgate vreference vreference sg13_lv_pmos w=4u l=1u m=8
xncml31 cml_bias31 cml_bias31 0 0 sg13_lv_nmos w=2u l=0.26u
xcmcml31 cml_bias31 0 cap_cmim w=18u l=18u

* restart from a logic output, released at 1.5 ns
vrestart_raw restart_raw 0 pwl(0 0 1.5n 0 1.55n {vdd})
xrestart_n restart restart_raw 0 0 sg13_lv_nmos w=0.5u l=0.13u
xrestart_p restart restart_raw vdrive vdrive sg13_lv_pmos w=1u l=0.13u

* N = 32 (P = 16, S = 0) and N = 31 (P = 15, S = 1)
vhigh high 0 {vdd}
vlow low 0 0
xprescaler32 in32_p in32_n mc32 pre_clk32 cml_bias32 vdrive 0 prescaler
xdut32 pre_clk32 high low low low low low low low restart mc32 div32_p div32_n vdd32 0 swallow_counter
xprescaler31 in31_p in31_n mc31 pre_clk31 cml_bias31 vdrive 0 prescaler
xdut31 pre_clk31 low high high high high low low high restart mc31 div31_p div31_n vdd31 0 swallow_counter
.nodeset v(xprescaler32.qa_p)={vdd} v(xprescaler32.qa_n)={vdd-0.4} v(xprescaler32.ma_p)={vdd-0.4} v(xprescaler32.ma_n)={vdd}
.nodeset v(xprescaler32.mb_p)={vdd} v(xprescaler32.mb_n)={vdd-0.4} v(xprescaler32.qb_p)={vdd-0.4} v(xprescaler32.qb_n)={vdd}
.nodeset v(xprescaler31.qa_p)={vdd} v(xprescaler31.qa_n)={vdd-0.4} v(xprescaler31.ma_p)={vdd-0.4} v(xprescaler31.ma_n)={vdd}
.nodeset v(xprescaler31.mb_p)={vdd} v(xprescaler31.mb_n)={vdd-0.4} v(xprescaler31.qb_p)={vdd-0.4} v(xprescaler31.qb_n)={vdd}

* loads of the top level
* pre_clk: a 2u/4u inverter for the band counter's clock input (no smaller than it) and 8 fF of
* wire; mc: 2 fF of wire besides the prescaler; div: the detector's input inverters and 5 fF of
* wire.
xband32_n band32 pre_clk32 0 0 sg13_lv_nmos w=2u l=0.13u
xband32_p band32 pre_clk32 vdrive vdrive sg13_lv_pmos w=4u l=0.13u
xband31_n band31 pre_clk31 0 0 sg13_lv_nmos w=2u l=0.13u
xband31_p band31 pre_clk31 vdrive vdrive sg13_lv_pmos w=4u l=0.13u
cw_band32 band32 0 2f
cw_band31 band31 0 2f
cw_pre_clk32 pre_clk32 0 8f
cw_pre_clk31 pre_clk31 0 8f
cw_mc32 mc32 0 2f
cw_mc31 mc31 0 2f
xdiv32_p_n d32_n div32_p 0 0 sg13_lv_nmos w=3u l=0.13u
xdiv32_p_p d32_n div32_p vdrive vdrive sg13_lv_pmos w=6u l=0.13u
xdiv32_n_n d32_p div32_n 0 0 sg13_lv_nmos w=3u l=0.13u
xdiv32_n_p d32_p div32_n vdrive vdrive sg13_lv_pmos w=6u l=0.13u
xdiv31_p_n d31_n div31_p 0 0 sg13_lv_nmos w=3u l=0.13u
xdiv31_p_p d31_n div31_p vdrive vdrive sg13_lv_pmos w=6u l=0.13u
xdiv31_n_n d31_p div31_n 0 0 sg13_lv_nmos w=3u l=0.13u
xdiv31_n_p d31_p div31_n vdrive vdrive sg13_lv_pmos w=6u l=0.13u
cw_div32_p div32_p 0 5f
cw_div32_n div32_n 0 5f
cw_div31_p div31_p 0 5f
cw_div31_n div31_n 0 5f
cw_d32_p d32_p 0 2f
cw_d32_n d32_n 0 2f
cw_d31_p d31_p 0 2f
cw_d31_n d31_n 0 2f

.control
set num_threads=1

* corner from the supply
* A deck sees no corner name, so the supply tells the corners apart, and a crossing of supply and
* process would be misread. The top is the prescaler testbench's Class-C top (1.05 times the
* highest frequency that band search visits), at the Class-C amplitude of coarse code 48 (32 at
* fast, where the search stays below it). The second case is the 4.80 GHz channel. Each case
* gives frequency, amplitude, common mode and the largest time step in input periods.
* The top at slow keeps 0.02 of an input period. There x is at mid-supply on the first pre_clk
* rise after the load, and coarser steps resolve it the other way round from runs at 0.02 and 0.01.
let supply_op = @vdd32[dc]
if supply_op < 1.17
  set values = ( 5.21e9 0.440 0.57 0.02 4.8e9 0.382 0.60 0.07 )
else
  if supply_op < 1.23
    set values = ( 5.27e9 0.458 0.56 0.07 4.8e9 0.405 0.59 0.07 )
  else
    set values = ( 5.10e9 0.436 0.54 0.07 4.8e9 0.436 0.54 0.07 )
  end
end

set top = 1
set index = 0
foreach case top channel
  let position = $index*4 + 1
  set fset = $values[$&position]
  let position = position + 1
  set aset = $values[$&position]
  let position = position + 1
  set cset = $values[$&position]
  let position = position + 1
  set stepset = $values[$&position]
  alterparam freq=$fset
  alterparam tank_amplitude=$aset
  alterparam tank_common=$cset
  reset
  let f = $fset
  let step = $stepset/f
  let stop = 5.5e-9 + 70/f
  let check = 1.6e-9 + 64/f
  stop when time > $&check
  tran $&step $&stop
  * the transient opens a new plot, so f, stop and check are set again there
  let f = $fset
  let stop = 5.5e-9 + 70/f
  let check = 1.6e-9 + 64/f
  meas tran supply find v(vdrive) at=1n
  let half = supply/2

  * end of the run
  * The run pauses every 0.2 ns from the earliest possible third div_p rise and ends once both
  * counters have given it, so stop only caps a counter that never gets there.
  let ended = 0
  while ended < 1
    let third32 = -1
    let third31 = -1
    meas tran third32 when v(div32_p)=$&half rise=3 td=1.6n
    meas tran third31 when v(div31_p)=$&half rise=3 td=1.6n
    let ended = (third32 gt 0)*(third31 gt 0) + (check gt stop)
    if ended < 1
      let check = check + 0.2n
      delete all
      stop when time > $&check
      resume
    end
  end
  delete all
  let settled_high = 0.9*supply
  let settled_low = 0.1*supply
  * mc must settle within 150 ps of the pre_clk edge (prescaler testbench at 5.4 GHz)
  let mc_need_ps = 150

  * first three div_p rises after restart
  let r32_1 = -1
  let r32_2 = -1
  let r32_3 = -1
  let r31_1 = -1
  let r31_2 = -1
  let r31_3 = -1
  meas tran r32_1 when v(div32_p)=$&half rise=1 td=1.6n
  meas tran r32_2 when v(div32_p)=$&half rise=2 td=1.6n
  meas tran r32_3 when v(div32_p)=$&half rise=3 td=1.6n
  meas tran r31_1 when v(div31_p)=$&half rise=1 td=1.6n
  meas tran r31_2 when v(div31_p)=$&half rise=2 td=1.6n
  meas tran r31_3 when v(div31_p)=$&half rise=3 td=1.6n

  * pre_clk rises in each of the first two division periods, and in the restart interval
  * A missing edge leaves a count of 100, so a stopped counter cannot pass.
  let edges = vector(5)
  let from = vector(5)
  let until = vector(5)
  let from[0] = r32_1
  let until[0] = r32_2
  let from[1] = r32_2
  let until[1] = r32_3
  let from[2] = r31_1
  let until[2] = r31_2
  let from[3] = r31_2
  let until[3] = r31_3
  meas tran restart_clock when v(pre_clk31)=$&half rise=1 td=1.55n
  * half an input period before the restart clock, so that a coarse step cannot miss its edge
  let from[4] = restart_clock - 0.5/f
  let until[4] = r31_1
  let j = 0
  while j < 5
    let count = 0
    let k = 1
    let start = from[j]
    let finish = until[j]
    let missing = (start lt 0) + (finish lt 0)
    if missing > 0
      let count = 100
      let k = 60
    end
    while k < 60
      let edge = -1
      if j < 2
        meas tran edge when v(pre_clk32)=$&half rise=$&k td=$&start
      else
        meas tran edge when v(pre_clk31)=$&half rise=$&k td=$&start
      end
      let outside = (edge lt 0) + (edge gt finish)
      if outside > 0
        let k = 60
      else
        let count = count + 1
        let k = k + 1
      end
    end
    let edges[j] = count
    let j = j + 1
  end

  * the worse of the first two periods at the top, the second at the low end
  if $top = 1
    let period32_top_cycles = edges[0]*(abs(edges[0] - 16) ge abs(edges[1] - 16)) + edges[1]*(abs(edges[1] - 16) gt abs(edges[0] - 16))
    let period31_top_cycles = edges[2]*(abs(edges[2] - 15) ge abs(edges[3] - 15)) + edges[3]*(abs(edges[3] - 15) gt abs(edges[2] - 15))
  else
    let period32_low_cycles = edges[1]
    let period31_low_cycles = edges[3]
  end
  let restart31_cycles = edges[4]
  let dco32_cycles = (r32_3 - r32_2)*f
  let dco31_cycles = (r31_3 - r31_2)*f

  * mc in the second period at N = 31, none at N = 32
  let mc31_up = -1
  let mc31_down = -1
  meas tran mc31_up when v(mc31)=$&half rise=1 td=$&r31_2
  meas tran mc31_down when v(mc31)=$&half fall=1 td=$&mc31_up
  let after = mc31_down + 50p
  meas tran mc31_extra max v(mc31) from=$&after to=$&r31_3
  meas tran mc32_peak max v(mc32) from=$&r32_2 to=$&r32_3
  let mc32_peak_share = mc32_peak/supply

  * mc after the pre_clk edge that launched it (the last rise before mc crosses half supply)
  meas tran mc_up_settled when v(mc31)=$&settled_high rise=1 td=$&mc31_up
  meas tran mc_down_settled when v(mc31)=$&settled_low fall=1 td=$&mc31_down
  * pre_clk rises at least two input periods apart
  let search = mc31_up - 2/f
  meas tran clock_up when v(pre_clk31)=$&half rise=1 td=$&search
  let search = mc31_down - 2/f
  meas tran clock_down when v(pre_clk31)=$&half rise=1 td=$&search
  let mc31_share = (mc31_down - mc31_up)/(clock_down - clock_up) + 10*(mc31_extra gt half)
  let mc_rise_ps = (mc_up_settled - clock_up)*1e12
  let mc_fall_ps = (mc_down_settled - clock_down)*1e12
  let mc_settle_ps = mc_rise_ps*(mc_rise_ps ge mc_fall_ps) + mc_fall_ps*(mc_fall_ps gt mc_rise_ps)
  let mc_margin_ps = mc_need_ps - mc_settle_ps

  * div_p against div_n at half supply, both edges, second period
  let search = r32_2 - 150p
  meas tran n32_fall when v(div32_n)=$&half fall=1 td=$&search
  meas tran p32_fall when v(div32_p)=$&half fall=1 td=$&r32_2
  let search = p32_fall - 150p
  meas tran n32_rise when v(div32_n)=$&half rise=1 td=$&search
  let search = r31_2 - 150p
  meas tran n31_fall when v(div31_n)=$&half fall=1 td=$&search
  meas tran p31_fall when v(div31_p)=$&half fall=1 td=$&r31_2
  let search = p31_fall - 150p
  meas tran n31_rise when v(div31_n)=$&half rise=1 td=$&search
  let skew = vector(4)
  let skew[0] = (r32_2 - n32_fall)*1e12
  let skew[1] = (p32_fall - n32_rise)*1e12
  let skew[2] = (r31_2 - n31_fall)*1e12
  let skew[3] = (p31_fall - n31_rise)*1e12
  let skew_high = vecmax(skew)
  let skew_low = vecmin(skew)
  let div_skew = skew_high*(abs(skew_high) ge abs(skew_low)) + skew_low*(abs(skew_low) gt abs(skew_high))

  * pre_clk high time and its lowest level, N = 31, second period
  meas tran pre_clk_low_level min v(pre_clk31) from=$&r31_2 to=$&r31_3
  meas tran pre_clk_high_level max v(pre_clk31) from=$&r31_2 to=$&r31_3
  meas tran high_start when v(pre_clk31)=$&half rise=2 td=$&r31_2
  meas tran high_end when v(pre_clk31)=$&half fall=1 td=$&high_start
  let pre_clk_high_ps = (high_end - high_start)*1e12

  if $top = 1
    let mc32_top_peak = mc32_peak_share
    let mc31_top_cycles = mc31_share
    let dco31_top_cycles = dco31_cycles
    let dco32_top_cycles = dco32_cycles
    let mc_rise_top_ps = mc_rise_ps
    let mc_fall_top_ps = mc_fall_ps
    let mc_settle_top_ps = mc_settle_ps
    let mc_margin_top_ps = mc_margin_ps
    let div_skew_top_ps = div_skew
    let pre_clk_high_top_ps = pre_clk_high_ps
    let pre_clk_low_top_v = pre_clk_low_level
    let restart31_top_cycles = restart31_cycles

    * div_p rise time
    meas tran p10 when v(div31_p)=$&settled_low rise=2 td=1.6n
    meas tran p90 when v(div31_p)=$&settled_high rise=2 td=1.6n
    let div_rise_ps = (p90 - p10)*1e12

    * counter supply over the second period at N = 31
    meas tran idd avg i(vdd31) from=$&r31_2 to=$&r31_3
    let idd_ma = -idd*1e3

    * stress after restart: the largest voltage from any node of the counter, its pins and
    * every internal node of its cells, to either rail
    set stress_nodes = ( )
    set stress_nodes = ( $stress_nodes pre_clk31 mc31 div31_p div31_n xdut31.at_one xdut31.clock xdut31.clock_b xdut31.count_clock xdut31.count_clock_b xdut31.div )
    set stress_nodes = ( $stress_nodes xdut31.div_b xdut31.enable xdut31.enable_b xdut31.first xdut31.first0_next xdut31.first1 xdut31.first1_next xdut31.first2 xdut31.first2_next xdut31.first3 )
    set stress_nodes = ( $stress_nodes xdut31.first3_next xdut31.half1 xdut31.half2 xdut31.half3 xdut31.half_next xdut31.hold xdut31.hold2 xdut31.hold2_b xdut31.hold_b xdut31.latch_clock_b )
    set stress_nodes = ( $stress_nodes xdut31.load xdut31.load_b xdut31.mc_early_b xdut31.mc_hold xdut31.mc_keep xdut31.out_clock xdut31.out_clock_b xdut31.out_n_b xdut31.out_p_b xdut31.p1_b )
    set stress_nodes = ( $stress_nodes xdut31.p2_b xdut31.p3_b xdut31.p4_b xdut31.round1 xdut31.round2 xdut31.round3 xdut31.round4 xdut31.s0_b xdut31.s1_b xdut31.s2_b )
    set stress_nodes = ( $stress_nodes xdut31.second xdut31.second0_next xdut31.second1 xdut31.second1_next xdut31.second2 xdut31.second2_next xdut31.second_flag xdut31.second_half xdut31.second_next xdut31.stretch )
    set stress_nodes = ( $stress_nodes xdut31.stretch_b xdut31.stretch_next xdut31.sync_n xdut31.t1_b xdut31.t2_b xdut31.t3_b xdut31.two xdut31.two_b xdut31.v0 xdut31.v0_b )
    set stress_nodes = ( $stress_nodes xdut31.v0_dyn xdut31.v0_next xdut31.v1 xdut31.v1_b xdut31.v1_dyn xdut31.v1_next xdut31.v2 xdut31.v2_b xdut31.v2_dyn xdut31.v2_next )
    set stress_nodes = ( $stress_nodes xdut31.v3 xdut31.v3_b xdut31.v3_dyn xdut31.v3_next xdut31.x xdut31.x_b xdut31.x_hold xdut31.xcount_clock_b.mid xdut31.xdiv_b.mid xdut31.xdiv_b.stack )
    set stress_nodes = ( $stress_nodes xdut31.xenable_b.foot xdut31.xenable_b.stack xdut31.xfirst0_flop.first xdut31.xfirst0_flop.foot xdut31.xfirst0_flop.second xdut31.xfirst0_flop.stack xdut31.xfirst0_flop.tail xdut31.xfirst0_next.mid_ab xdut31.xfirst0_next.mid_cd xdut31.xfirst0_next.top )
    set stress_nodes = ( $stress_nodes xdut31.xfirst1_flop.first xdut31.xfirst1_flop.foot xdut31.xfirst1_flop.second xdut31.xfirst1_flop.stack xdut31.xfirst1_flop.tail xdut31.xfirst1_next.mid_ab xdut31.xfirst1_next.mid_cd xdut31.xfirst1_next.top xdut31.xfirst2_flop.first xdut31.xfirst2_flop.foot )
    set stress_nodes = ( $stress_nodes xdut31.xfirst2_flop.second xdut31.xfirst2_flop.stack xdut31.xfirst2_flop.tail xdut31.xfirst2_next.mid_ab xdut31.xfirst2_next.mid_cd xdut31.xfirst2_next.top xdut31.xfirst3_flop.first xdut31.xfirst3_flop.foot xdut31.xfirst3_flop.second xdut31.xfirst3_flop.stack )
    set stress_nodes = ( $stress_nodes xdut31.xfirst3_flop.tail xdut31.xfirst3_next.mid xdut31.xhalf1.mid xdut31.xhalf3.mid xdut31.xhalf_flop.first xdut31.xhalf_flop.foot xdut31.xhalf_flop.second xdut31.xhalf_flop.stack xdut31.xhalf_flop.tail xdut31.xhalf_next.mid )
    set stress_nodes = ( $stress_nodes xdut31.xhalf_next.top xdut31.xload_b.mid xdut31.xmc_early.first xdut31.xmc_early.foot xdut31.xmc_early.mid_ab xdut31.xmc_early.mid_cd xdut31.xmc_early.second xdut31.xmc_early.tail xdut31.xmc_early.top xdut31.xmc_early.top_ab )
    set stress_nodes = ( $stress_nodes xdut31.xmc_flop.first xdut31.xmc_flop.foot xdut31.xmc_flop.second xdut31.xmc_flop.stack xdut31.xmc_flop.tail xdut31.xn_flop.first xdut31.xn_flop.foot xdut31.xn_flop.second xdut31.xn_flop.stack xdut31.xn_flop.tail )
    set stress_nodes = ( $stress_nodes xdut31.xone_flop.first xdut31.xone_flop.foot xdut31.xone_flop.second xdut31.xone_flop.stack xdut31.xone_flop.tail xdut31.xout_clock_b.mid xdut31.xp_flop.first xdut31.xp_flop.foot xdut31.xp_flop.second xdut31.xp_flop.stack )
    set stress_nodes = ( $stress_nodes xdut31.xp_flop.tail xdut31.xround1.mid1 xdut31.xround1.mid2 xdut31.xround2.mid xdut31.xround2.stack xdut31.xround3.mid xdut31.xround3.top xdut31.xround4.mid1 xdut31.xround4.mid2 xdut31.xsecond0_flop.first )
    set stress_nodes = ( $stress_nodes xdut31.xsecond0_flop.foot xdut31.xsecond0_flop.second xdut31.xsecond0_flop.stack xdut31.xsecond0_flop.tail xdut31.xsecond0_next.mid_ab xdut31.xsecond0_next.mid_cd xdut31.xsecond0_next.top xdut31.xsecond1_flop.first xdut31.xsecond1_flop.foot xdut31.xsecond1_flop.second )
    set stress_nodes = ( $stress_nodes xdut31.xsecond1_flop.stack xdut31.xsecond1_flop.tail xdut31.xsecond1_next.mid_ab xdut31.xsecond1_next.mid_cd xdut31.xsecond1_next.top xdut31.xsecond2_flop.first xdut31.xsecond2_flop.foot xdut31.xsecond2_flop.second xdut31.xsecond2_flop.stack xdut31.xsecond2_flop.tail )
    set stress_nodes = ( $stress_nodes xdut31.xsecond2_next.mid xdut31.xsecond_flop.first xdut31.xsecond_flop.foot xdut31.xsecond_flop.second xdut31.xsecond_flop.stack xdut31.xsecond_flop.tail xdut31.xsecond_next.mid_ab xdut31.xsecond_next.mid_cd xdut31.xsecond_next.top xdut31.xstretch_flop.first )
    set stress_nodes = ( $stress_nodes xdut31.xstretch_flop.foot xdut31.xstretch_flop.second xdut31.xstretch_flop.stack xdut31.xstretch_flop.tail xdut31.xstretch_next.mid xdut31.xsync1.first xdut31.xsync1.foot xdut31.xsync1.second xdut31.xsync1.stack xdut31.xsync1.tail )
    set stress_nodes = ( $stress_nodes xdut31.xsync2.first xdut31.xsync2.foot xdut31.xsync2.second xdut31.xsync2.stack xdut31.xsync2.tail xdut31.xsync3.first xdut31.xsync3.foot xdut31.xsync3.second xdut31.xsync3.stack xdut31.xsync3.tail )
    set stress_nodes = ( $stress_nodes xdut31.xt1_b.mid_ab xdut31.xt1_b.mid_cd xdut31.xt1_b.top xdut31.xt2_b.mid_ab xdut31.xt2_b.mid_cd xdut31.xt2_b.top xdut31.xt3_b.mid_ab xdut31.xt3_b.mid_cd xdut31.xt3_b.top xdut31.xtwo_b.mid1 )
    set stress_nodes = ( $stress_nodes xdut31.xtwo_b.mid2 xdut31.xtwo_b.mid3 xdut31.xv0_flop.first xdut31.xv0_flop.foot xdut31.xv0_flop.second xdut31.xv0_flop.stack xdut31.xv0_flop.tail xdut31.xv0_next.mid_ab xdut31.xv0_next.mid_cd xdut31.xv0_next.top )
    set stress_nodes = ( $stress_nodes xdut31.xv1_flop.first xdut31.xv1_flop.foot xdut31.xv1_flop.second xdut31.xv1_flop.stack xdut31.xv1_flop.tail xdut31.xv1_next.mid_ab xdut31.xv1_next.mid_cd xdut31.xv1_next.top xdut31.xv2_flop.first xdut31.xv2_flop.foot )
    set stress_nodes = ( $stress_nodes xdut31.xv2_flop.second xdut31.xv2_flop.stack xdut31.xv2_flop.tail xdut31.xv2_next.mid_ab xdut31.xv2_next.mid_cd xdut31.xv2_next.top xdut31.xv3_flop.first xdut31.xv3_flop.foot xdut31.xv3_flop.second xdut31.xv3_flop.stack )
    set stress_nodes = ( $stress_nodes xdut31.xv3_flop.tail xdut31.xv3_next.mid_ab xdut31.xv3_next.mid_cd xdut31.xv3_next.top xdut31.xx_flop.first xdut31.xx_flop.foot xdut31.xx_flop.mid xdut31.xx_flop.second xdut31.xx_flop.stack xdut31.xx_flop.tail )
    set stress_nodes = ( $stress_nodes xdut31.xx_flop.top xdut31.xy_flop.first xdut31.xy_flop.foot xdut31.xy_flop.second xdut31.xy_flop.stack xdut31.xy_flop.tail xdut31.xy_next.mid1 xdut31.xy_next.mid2 xdut31.xzero2.mid xdut31.xzero2_b.mid )
    set stress_nodes = ( $stress_nodes xdut31.xzero3.mid1 xdut31.xzero3.mid2 xdut31.xzero3_b.mid1 xdut31.xzero3_b.mid2 xdut31.y xdut31.y_next xdut31.zero2 xdut31.zero2_b xdut31.zero3 xdut31.zero3_b )
    * stress over the listed nodes
    * A node that is not in the plot leaves its sentinel, and then no stress_v is printed, so a
    * misspelled or empty list cannot pass.
    let stress_window = time ge 2n
    let stress_high = 0
    let stress_low = 0
    let stress_count = 0
    let stress_missing = 0
    foreach node $stress_nodes
      let node_peak = -1e3
      let node_trough = 1e3
      let node_peak = vecmax(v($node)*stress_window - 1e3*(1 - stress_window))
      let node_trough = vecmin(v($node)*stress_window + 1e3*(1 - stress_window))
      if node_peak < -100
        let stress_missing = stress_missing + 1
      else
        let stress_count = stress_count + 1
        let node_low = supply - node_trough
        if node_peak > stress_high
          let stress_high = node_peak
          set high_node = $node
        end
        if node_low > stress_low
          let stress_low = node_low
          set low_node = $node
        end
      end
    end
    let stress_ready = (stress_count gt 0)*(stress_missing eq 0)
    print stress_count stress_missing
    if stress_ready > 0
      let stress_v = stress_high*(stress_high ge stress_low) + stress_low*(stress_low gt stress_high)
      echo "stress above vss at $high_node, below vdd at $low_node"
      print stress_v
    else
      echo "stress not taken: the node list is empty or names a node that is not in the plot"
    end

    * top-case figures

    print period32_top_cycles period31_top_cycles dco32_top_cycles dco31_top_cycles mc32_top_peak mc31_top_cycles
    print mc_rise_top_ps mc_fall_top_ps mc_settle_top_ps mc_margin_top_ps
    print div_skew_top_ps div_rise_ps restart31_top_cycles idd_ma
    let f_top_ghz = f/1e9
    print pre_clk_high_top_ps pre_clk_low_top_v f_top_ghz
    set skew_top = "$&div_skew_top_ps"
  else
    let mc32_low_peak = mc32_peak_share
    let mc31_low_cycles = mc31_share
    let dco31_low_cycles = dco31_cycles
    let dco32_low_cycles = dco32_cycles
    let mc_rise_low_ps = mc_rise_ps
    let mc_fall_low_ps = mc_fall_ps
    let mc_settle_low_ps = mc_settle_ps
    let mc_margin_low_ps = mc_margin_ps
    let div_skew_low_ps = div_skew
    let pre_clk_high_low_ps = pre_clk_high_ps
    let pre_clk_low_low_v = pre_clk_low_level
    let div_skew_top_ps = $skew_top
    let div_skew_ps = div_skew_top_ps*(abs(div_skew_top_ps) ge abs(div_skew_low_ps)) + div_skew_low_ps*(abs(div_skew_low_ps) gt abs(div_skew_top_ps))

    print period32_low_cycles period31_low_cycles dco32_low_cycles dco31_low_cycles mc32_low_peak mc31_low_cycles
    print mc_rise_low_ps mc_fall_low_ps mc_settle_low_ps mc_margin_low_ps
    print div_skew_low_ps div_skew_ps restart31_cycles
    print pre_clk_high_low_ps pre_clk_low_low_v
  end
  * reset clears the analysis time, so each run prints its own
  rusage time
  set top = 0
  let index = $index + 1
  set index = "$&index"
end
.endc

.end
