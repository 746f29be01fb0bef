Bang-bang detector memory
vdd vdd 0 {vdd}
* reference buffer, counter and clock driver on their own supplies
vdd_ref vdd_ref 0 {vdd}
vdd_div vdd_div 0 {vdd}
vdrv vdrv 0 {vdd}

* first run at each corner, told apart by its supply
* The sine start puts the first clk edge about 20 ps after the counter's first edge, so that
* the first three edges find the divider ahead. A run that lands far off realigns both.
.param ref_delay={(vdd < 1.17 ? 0.2461n : vdd < 1.23 ? 0.2228n : 0.2226n) + 20p}
.param restart_at=1.4667n
.param clk_lag={vdd < 1.17 ? 3.666n : vdd < 1.23 ? 3.561n : 3.466n}
.param period=6.666667n
.param edge_0={ref_delay + clk_lag}
.csparam ref_delay_start={ref_delay}
.csparam restart_start={restart_at}
.csparam clk_lag_start={clk_lag}

* first aim of both test edges, and where the first run lands them against it, in ps
* The aim is the flip point that the last full search found at the corner. Refresh these
* when the detector or its inputs change, since a flip point further away costs more runs.
.param flip_guess={vdd < 1.17 ? 1.955 : vdd < 1.23 ? 3.03 : 1.99}
.param landing_3={vdd < 1.17 ? -0.62 : vdd < 1.23 ? 0.09 : 1.50}
.param landing_7={vdd < 1.17 ? -1.00 : vdd < 1.23 ? -0.62 : 0.79}
.csparam flip_guess_start={flip_guess}
.csparam landing_3_start={landing_3}
.csparam landing_7_start={landing_7}

* sine delay in ps, edge by edge
* Edges 0 to 2 keep the divider ahead, edge 3 is the first test, edges 4 to 6 keep it behind
* and edge 7 is the second test. Each step ramps over the 3.7 ns between the edges.
.param shift_3=-20
.param shift_4=-40
.param shift_5=-40
.param shift_6=-40
.param shift_7=-20
vshift sine_shift 0 pwl(0 0 {edge_0+2*period+1.5n} 0 {edge_0+3*period-1.5n} {shift_3}
+ {edge_0+3*period+1.5n} {shift_3} {edge_0+4*period-1.5n} {shift_4}
+ {edge_0+4*period+1.5n} {shift_4} {edge_0+5*period-1.5n} {shift_5}
+ {edge_0+5*period+1.5n} {shift_5} {edge_0+6*period-1.5n} {shift_6}
+ {edge_0+6*period+1.5n} {shift_6} {edge_0+7*period-1.5n} {shift_7})

* 150 MHz reference behind 50 ohm, phase-stepped
* It starts at zero going negative, as the offset search's sine does.
bosc osc 0 v = time > {ref_delay} ? -0.4*sin(2*pi*150e6*(time - {ref_delay} - v(sine_shift)*1e-12)) : 0
xrsrc osc ref_in 0 rppd w=10u l=1.65u
xref ref_in clk vdd_ref 0 ref_buffer
* The coupling capacitor starts with the charge that it holds in steady state. From a plain
* operating point the switching first stage pumps it by 20 to 35 mV, and clk then moves by
* 60 to 100 ps over the next 15 cycles, which would part edge 7 from edge 3.
.ic v(xref.gate)={vdd < 1.17 ? 0.5376 : vdd < 1.23 ? 0.562 : 0.5868}
* peak detector, logic and wire on ref_clk
cclk clk 0 25f

* pre_clk from the prescaler's output inverter, 2.4 GHz
* The converter trapezoid copies the prescaler's CML-to-CMOS node at 4.8 GHz, as in the offset
* search. Keep its duty, since the counter's window at slow is narrow.
.param pre_period=416.667p
.param converter_low={vdd < 1.17 ? 0.123 : vdd < 1.23 ? 0.122 : 0.153}
.param converter_high={vdd < 1.17 ? 1.004 : vdd < 1.23 ? 1.163 : 1.256}
.param converter_width={vdd < 1.17 ? 194p : vdd < 1.23 ? 207p : 213p}
vconvert convert 0 pulse({converter_high} {converter_low} 0 128p 156p
+ {pre_period - converter_width - 142p} {pre_period})
xdrive_n pre_clk convert 0 0 sg13_lv_nmos w=4u l=0.13u
xdrive_p pre_clk convert vdrv vdrv sg13_lv_pmos w=8u l=0.13u
* band counter clock input and wire
xband_n band_clock pre_clk 0 0 sg13_lv_nmos w=2u l=0.13u
xband_p band_clock pre_clk vdrv vdrv sg13_lv_pmos w=4u l=0.13u
cpre pre_clk 0 8f

vrestart restart 0 pwl(0 {vdd} {restart_at} {vdd} {restart_at+50p} 0)

* N = 32 (P = 16, S = 0)
vp4 p4 0 {vdd}
vp3 p3 0 0
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 0
vs2 s2 0 0
vs1 s1 0 0
vs0 s0 0 0
xcounter pre_clk p4 p3 p2 p1 p0 s2 s1 s0 restart mc d_p d_n vdd_div 0 swallow_counter
* prescaler modulus input and wire
cmc mc 0 2f
* wire to the detector
cdp d_p 0 5f
cdn d_n 0 5f

xdut clk d_p d_n early vdd 0 bbpd
cearly early 0 5f

* time steps of 8 ps from 100 ps before each test edge to 200 ps after it
.param window_3={edge_0 + 3*period + shift_3*1p - 100p}
.param window_7={edge_0 + 7*period + shift_7*1p - 100p}
vfine fine_steps 0 pwl(0 0 {window_3+0p} 0 {window_3+8p} 1 {window_3+16p} 0 {window_3+24p} 1
+ {window_3+32p} 0 {window_3+40p} 1 {window_3+48p} 0 {window_3+56p} 1 {window_3+64p} 0
+ {window_3+72p} 1 {window_3+80p} 0 {window_3+88p} 1 {window_3+96p} 0 {window_3+104p} 1
+ {window_3+112p} 0 {window_3+120p} 1 {window_3+128p} 0 {window_3+136p} 1 {window_3+144p} 0
+ {window_3+152p} 1 {window_3+160p} 0 {window_3+168p} 1 {window_3+176p} 0 {window_3+184p} 1
+ {window_3+192p} 0 {window_3+200p} 1 {window_3+208p} 0 {window_3+216p} 1 {window_3+224p} 0
+ {window_3+232p} 1 {window_3+240p} 0 {window_3+248p} 1 {window_3+256p} 0 {window_3+264p} 1
+ {window_3+272p} 0 {window_3+280p} 1 {window_3+288p} 0 {window_3+296p} 1 {window_7+0p} 0
+ {window_7+8p} 1 {window_7+16p} 0 {window_7+24p} 1 {window_7+32p} 0 {window_7+40p} 1
+ {window_7+48p} 0 {window_7+56p} 1 {window_7+64p} 0 {window_7+72p} 1 {window_7+80p} 0
+ {window_7+88p} 1 {window_7+96p} 0 {window_7+104p} 1 {window_7+112p} 0 {window_7+120p} 1
+ {window_7+128p} 0 {window_7+136p} 1 {window_7+144p} 0 {window_7+152p} 1 {window_7+160p} 0
+ {window_7+168p} 1 {window_7+176p} 0 {window_7+184p} 1 {window_7+192p} 0 {window_7+200p} 1
+ {window_7+208p} 0 {window_7+216p} 1 {window_7+224p} 0 {window_7+232p} 1 {window_7+240p} 0
+ {window_7+248p} 1 {window_7+256p} 0 {window_7+264p} 1 {window_7+272p} 0 {window_7+280p} 1
+ {window_7+288p} 0 {window_7+296p} 1)
rfine fine_steps 0 1k

* Source stepping finds the operating point in about 200 iterations, gmin stepping in 1500.
.option klu noinit gminsteps=0

.control
set num_threads=1

* Each run gives three edges with the divider about 20 ps ahead, a test edge, three edges
* with it about 20 ps behind and a second test edge. Each test brackets its own flip point on
* the skew it measures, clk minus the d_p and d_n crossing, until the bracket is 0.25 ps wide.
* The first run aims both tests at the guess from the table. A test with one end of its
* bracket aims 0.2 ps past it, twice at that step and then at twice the last step, and a test
* with both ends halves its bracket. Once the late test is done, a run stops after the early one.
* State lives in the constants plot, made before the first run, so that it outlives each run.
* No state vector may share a node's name, since the run's own vector of that name hides it.
let period = 6.666667e-9
let delay = ref_delay_start
let restart_at = restart_start
let lag = clk_lag_start
let guess = flip_guess_start
let shifts = vector(8)*0
let base = vector(8)*0
let aim = vector(8)*0
let edges = vector(8)*0
let skews = vector(8)*0
let calls = vector(8)*0
let lower = vector(2)*0
let upper = vector(2)*0
let lower_found = vector(2)*0
let upper_found = vector(2)*0
let step = vector(2)*0 + 0.2
let last_shift = vector(2)*0
let last_skew = vector(2)*0
let have_last = vector(2)*0
let done = vector(2)*0
let stress_v = -1
let idd_ma = -1
let narrow = 0
let pass = 0
let edge_count = 8
set worst_node = none

* first aims, on the table's start
let aim[0] = 20
let aim[1] = 20
let aim[2] = 20
let aim[3] = guess
let aim[4] = -20
let aim[5] = -20
let aim[6] = -20
let aim[7] = guess
let base = vector(8)*0 + 20 - delay*1e12
let base[3] = base[3] + landing_3_start
let base[7] = base[7] + landing_7_start

while (narrow eq 0) and (pass lt 12)

  * shifts for this run from the last run's base
  let k = 3
  while k lt 8
    let shifts[k] = aim[k] - base[k] - delay*1e12
    let k = k + 1
  end
  let edge_0 = delay + lag
  let window_3 = edge_0 + 3*period + shifts[3]*1e-12 - 100p
  let window_7 = edge_0 + 7*period + shifts[7]*1e-12 - 100p
  alterparam ref_delay = $&delay
  alterparam restart_at = $&restart_at
  alterparam edge_0 = $&edge_0
  let shift_3 = shifts[3]
  let shift_4 = shifts[4]
  let shift_5 = shifts[5]
  let shift_6 = shifts[6]
  let shift_7 = shifts[7]
  alterparam shift_3 = $&shift_3
  alterparam shift_4 = $&shift_4
  alterparam shift_5 = $&shift_5
  alterparam shift_6 = $&shift_6
  alterparam shift_7 = $&shift_7
  alterparam window_3 = $&window_3
  alterparam window_7 = $&window_7
  reset
  let stop = window_7 + 600p
  if edge_count eq 4
    let stop = window_3 + 600p
  end
  tran 10p $&stop 0 40p
  rusage time

  * edges and decisions; a failed measure keeps no value here, hence the sentinels
  let supply = -1e9
  meas tran supply find v(vdd) at=100p
  if supply lt 0
    echo "bbpd_memory: run $&pass lost the supply"
    quit 1
  end
  let half = supply/2
  set skew_line = ""
  set call_line = ""
  let k = 0
  while k lt edge_count
    let clk_edge = -1e9
    let dp_edge = -1e9
    let div_edge = -1e9
    let set_v = -1e9
    let reset_v = -1e9
    let search = delay + 2.5n + k*period
    meas tran clk_edge when v(clk)=$&half rise=1 from=$&search
    if clk_edge lt 0
      echo "bbpd_memory: run $&pass lost clk edge $&k"
      quit 1
    end
    let from = clk_edge - 3n
    if k eq 0
      let from = restart_at
    end
    let to = clk_edge + 500p
    * the last rise, since the counter can glitch once after restart at slow
    meas tran dp_edge when v(d_p)=$&half rise=last from=$&from to=$&to
    if dp_edge lt 0
      echo "bbpd_memory: run $&pass lost the divider edge near clk edge $&k"
      quit 1
    end
    let search = dp_edge - 100p
    meas tran div_edge when v(d_p)=v(d_n) cross=1 from=$&search
    let read = clk_edge + 400p
    meas tran set_v find v(xdut.set_b) at=$&read
    meas tran reset_v find v(xdut.reset_b) at=$&read
    if (div_edge lt 0) or (set_v lt -1e8) or (reset_v lt -1e8)
      echo "bbpd_memory: run $&pass lost the crossing or the decision at clk edge $&k"
      quit 1
    end
    let edges[k] = clk_edge
    let skews[k] = (clk_edge - div_edge)*1e12
    let calls[k] = reset_v gt set_v
    let skew_now = skews[k]
    let call_now = calls[k]
    set skew_line = "$skew_line $&skew_now"
    set call_line = "$call_line $&call_now"
    let k = k + 1
  end
  let lag = edges[0] - delay
  echo "run $&pass: skews$skew_line ps"
  echo "run $&pass: early$call_line"

  if abs(skews[0] - 20) gt 30
    * realign: restart by whole pre_clk periods, then the sine start by the rest
    let moved = floor((edges[0] + 50p - (edges[0] - skews[0]*1e-12))/416.667p + 0.5)
    let next_restart = restart_at + moved*416.667p
    if next_restart lt 0.6n
      let moved = moved + ceil((0.6n - next_restart)/416.667p)
      let next_restart = restart_at + moved*416.667p
    end
    let first_div = edges[0] - skews[0]*1e-12 + moved*416.667p
    let next_delay = first_div + 20p - lag
    if next_delay lt 50p
      let next_restart = next_restart + 416.667p
      let next_delay = next_delay + 416.667p
    end
    echo "run $&pass: realigned"
    let restart_at = next_restart
    let delay = next_delay
    let base = vector(8)*0 + 20 - delay*1e12
    let have_last = vector(2)*0
  else

    * history that landed far from 20 ps does not count; history that did must decide its way
    let history = 1
    let k = 0
    while k lt edge_count
      if (k ne 3) and (k ne 7)
        let target = 20 - 40*(k gt 3)
        if abs(skews[k] - target) gt 5
          let history = 0
        end
      end
      let k = k + 1
    end
    * History that missed takes new shifts for every edge. Once it counts, its shifts stay, so
    * that only the test edges move from run to run.
    if history eq 0
      let k = 0
      while k lt edge_count
        let base[k] = skews[k] - shifts[k] - delay*1e12
        let k = k + 1
      end
      let have_last = vector(2)*0
    end
    let k = 0
    while (k lt edge_count) and (history eq 1)
      if (k ne 3) and (k ne 7) and (calls[k] ne (k lt 3))
        let skew_now = skews[k]
        echo "bbpd_memory: run $&pass, edge $&k at $&skew_now ps decided against its history"
        quit 1
      end
      let k = k + 1
    end

    * stress over every node of the detector after start-up, and the supply current over the
    * reference period from edge 5 to edge 6, both from the first run that counts
    if (history eq 1) and (stress_v lt 0)
      let after = time gt 2.5n
      foreach node clk d_p d_n early xdut.in_p xdut.in_n xdut.tail xdut.left xdut.right xdut.set_b xdut.reset_b xdut.decision xdut.decision_b xdut.set xdut.reset xdut.clk_b xdut.xflop.master xdut.xflop.master_b xdut.xflop.master_keep xdut.xflop.slave xdut.xflop.slave_b xdut.xflop.slave_keep
        let top = vecmax(v($node)*after)
        let bottom = vecmin(v($node)*after + supply*(1 - after))
        let node_stress = (top + supply - bottom + abs(top - supply + bottom))/2
        if node_stress gt stress_v
          let stress_v = node_stress
          set worst_node = $node
        end
      end
      let from = edges[5] - 50p
      let to = edges[6] - 50p
      let charge = 1e9
      meas tran charge integ i(vdd) from=$&from to=$&to
      if charge gt 1e8
        echo "bbpd_memory: run $&pass lost the supply charge"
        quit 1
      end
      let idd_ma = -charge/(to - from)*1e3
    end

    if history eq 1
      let side = 0
      while side*4 + 3 lt edge_count
        let k = 3 + 4*side
        let skew = skews[k]
        * a decision against a found bracket end by more than the landing error means the
        * detector is not monotonic here
        if calls[k]
          if lower_found[side] and (skew lt lower[side] - 0.5)
            echo "bbpd_memory: run $&pass, edge $&k early at $&skew ps, below a late test"
            quit 1
          end
        else
          if upper_found[side] and (skew gt upper[side] + 0.5)
            echo "bbpd_memory: run $&pass, edge $&k late at $&skew ps, above an early test"
            quit 1
          end
        end
        let inside = ((lower_found[side] eq 0) or (skew gt lower[side])) and ((upper_found[side] eq 0) or (skew lt upper[side]))
        if inside and calls[k]
          let upper[side] = skew
          let upper_found[side] = 1
        end
        if inside and (calls[k] eq 0)
          let lower[side] = skew
          let lower_found[side] = 1
        end

        * Repeated decisions disagree within about 0.2 ps of the flip point. An early test at
        * most 0.25 ps below a late one, or the other way round, closes the bracket on the two.
        if (inside eq 0) and calls[k] and lower_found[side] and (skew le lower[side]) and (skew ge lower[side] - 0.25)
          let upper[side] = lower[side]
          let lower[side] = skew
          let upper_found[side] = 1
        end
        if (inside eq 0) and (calls[k] eq 0) and upper_found[side] and (skew ge upper[side]) and (skew le upper[side] + 0.25)
          let lower[side] = upper[side]
          let upper[side] = skew
          let lower_found[side] = 1
        end
        if lower_found[side] and upper_found[side]
          let aim[k] = (lower[side] + upper[side])/2
          if upper[side] - lower[side] le 0.25
            let done[side] = 1
          end
        else
          if upper_found[side]
            let aim[k] = upper[side] - step[side]
          else
            let aim[k] = lower[side] + step[side]
          end
          if pass gt 0
            let step[side] = step[side]*2
          end
        end

        * the next shift by the slope of skew against shift over the last two runs
        let slope = 1
        if have_last[side] and (abs(shifts[k] - last_shift[side]) gt 0.05)
          let slope = (skews[k] - last_skew[side])/(shifts[k] - last_shift[side])
        end
        if (slope lt 0.5) or (slope gt 2)
          let slope = 1
        end
        let last_shift[side] = shifts[k]
        let last_skew[side] = skews[k]
        let have_last[side] = 1
        let base[k] = aim[k] - shifts[k] - (aim[k] - skew)/slope - delay*1e12
        let side = side + 1
      end
      if done[0] and done[1]
        let narrow = 1
      end
      let edge_count = 8 - 4*done[1]
    end

    * The next sine start puts edge 0 back on 20 ps if it is more than 2 ps off. Leave it
    * otherwise, since moving it moves where the test edges land by up to 0.1 ps.
    if abs(skews[0] - 20) gt 2
      let delay = delay + (20 - skews[0])*1e-12
    end
  end
  let pass = pass + 1
end

if narrow eq 0
  let early_lower = lower[0]
  let early_upper = upper[0]
  let late_lower = lower[1]
  let late_upper = upper[1]
  echo "bbpd_memory: search did not close in $&pass runs (after early history $&early_lower to $&early_upper ps, after late history $&late_lower to $&late_upper ps)"
  quit 1
end

* figures
let flip_early_ps = (lower[0] + upper[0])/2
let flip_late_ps = (lower[1] + upper[1])/2
let memory_ps = (flip_late_ps - flip_early_ps)/2
let bracket_ps = vecmax(upper - lower)
echo "bbpd_memory: worst node for stress $worst_node"
echo "flip_early_ps = $&flip_early_ps"
echo "flip_late_ps = $&flip_late_ps"
echo "memory_ps = $&memory_ps"
echo "bracket_ps = $&bracket_ps"
echo "stress_v = $&stress_v"
echo "idd_ma = $&idd_ma"
.endc

.end
