Bang-bang detector offset search
vdd vdd 0 {vdd}
* reference buffer, counter and clock driver on their own supplies
vdd_ref vdd_ref 0 {vdd}
vdd_div vdd_div 0 {vdd}
vdrv vdrv 0 {vdd}

* first run at each corner, told apart by its supply
* The sine start and the restart release put the counter's first edge near the first clean clk
* edge, so the first run already counts in the search. Mismatch moves
* the first run's skew with a sigma of about 10 ps at slow. A run that lands far off realigns
* both.
.param ref_delay={vdd < 1.17 ? 0.2461n : vdd < 1.23 ? 0.2228n : 0.2226n}
.param restart_at=1.4667n
.param clk_lag={vdd < 1.17 ? 3.666n : vdd < 1.23 ? 3.561n : 3.466n}
.param fine={ref_delay + clk_lag - 100p}

* 150 MHz reference behind 50 ohm
* The sine starts at zero going negative, so the coupling capacitor holds its steady charge
* from the operating point and the first clean rising edge comes half a period later.
vosc osc 0 sin(0 0.4 150meg {ref_delay} 0 180)
xrsrc osc ref_in 0 rppd w=10u l=1.65u
xref ref_in clk vdd_ref 0 ref_buffer
* The coupling capacitor starts with its steady charge, as the loop's reference buffer has it.
* From a plain operating point the switching first stage pumps it by 20 to 35 mV, and the first
* clk edge then comes 60 to 100 ps early with another edge shape.
.ic v(xref.gate)={vdd < 1.17 ? 0.5376 : vdd < 1.23 ? 0.562 : 0.5868}
* peak detector, logic and wire on ref_clk
cclk clk 0 25f

* pre_clk from the prescaler's output inverter, 2.4 GHz
* Its input copies the prescaler's CML-to-CMOS node at 4.8 GHz (levels, edges and duty, hand-run
* prescaler at each corner, schematic, the loop's 0.41 V tank at slow). At slow that node tops
* out at 1.0 V and pre_clk is high for 225 ps of 417 ps at half supply, against 201 ps at tt and
* 190 ps at fast. Keep the duty, since the counter's window at slow is narrow.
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

* time steps of 8 ps from 100 ps before the clk edge to 200 ps after it
* Every corner of this source is a breakpoint, which pins the edges and the decision while
* the counter runs on steps of up to 40 ps. A 4 ps grid moved the slow offset by less than the
* last bracket and cost a third more.
vfine fine_steps 0 pwl(0 0 {fine+0p} 0 {fine+8p} 1 {fine+16p} 0 {fine+24p} 1 {fine+32p} 0
+ {fine+40p} 1 {fine+48p} 0 {fine+56p} 1 {fine+64p} 0 {fine+72p} 1 {fine+80p} 0 {fine+88p} 1
+ {fine+96p} 0 {fine+104p} 1 {fine+112p} 0 {fine+120p} 1 {fine+128p} 0 {fine+136p} 1
+ {fine+144p} 0 {fine+152p} 1 {fine+160p} 0 {fine+168p} 1 {fine+176p} 0 {fine+184p} 1
+ {fine+192p} 0 {fine+200p} 1 {fine+208p} 0 {fine+216p} 1 {fine+224p} 0 {fine+232p} 1
+ {fine+240p} 0 {fine+248p} 1 {fine+256p} 0 {fine+264p} 1 {fine+272p} 0 {fine+280p} 1
+ {fine+288p} 0 {fine+296p} 1)
rfine fine_steps 0 1k

* Source stepping finds the operating point in about 200 iterations, gmin stepping in 1500.
.option klu noinit gminsteps=0

.control
set num_threads=1

* search on the pin skew, clk minus the d_p and d_n crossing, positive when the divider leads
* The flip point is bracketed until the bracket is 1 ps wide, eight runs at most. Each run aims
* at zero skew while zero lies more than a step inside what is known of the bracket, and else a
* step in from the end nearer zero, never past the middle. The step is 0.9 ps for three runs and
* then doubles. It is short of 1 ps so that a run landing a little wide still closes the
* bracket. Each decision is the StrongARM's, read from set_b and reset_b 400 ps after the clk
* edge. Any lost measure ends the bench at once.
set lower = 0
set upper = 0
set lower_found = 0
set upper_found = 0
set step = 0.9
set aim = 0
set narrow = 0
set pass = 0
set last_delay = 0
set last_skew = 0
set have_last = 0
set steps_taken = 0
while ($narrow eq 0) and ($pass lt 8)

  * present start, release and window
  let sine = @vosc[sin]
  let delay = sine[3]
  let release = @vrestart[pwl]
  let restart_at = release[2]
  let steps = @vfine[pwl]
  let window = steps[2]
  let stop = window + 600p
  if $pass eq 0
    * one more pre_clk period, in case the counter's first edge has moved
    let stop = stop + 416.667p
  end
  tran 10p $&stop 0 40p
  rusage time

  * sentinels, since a failed measure keeps no value here
  let supply = -1e9
  let clk_edge = -1e9
  let dp_edge = -1e9
  let dn_edge = -1e9
  let div_edge = -1e9
  meas tran supply find v(vdd) at=100p
  let half = supply/2
  let search = delay + 2.5n
  meas tran clk_edge when v(clk)=$&half rise=1 from=$&search
  * the last edges, since the counter can glitch once after restart at slow
  meas tran dp_edge when v(d_p)=$&half rise=last from=$&restart_at
  meas tran dn_edge when v(d_n)=$&half fall=last from=$&restart_at
  if (supply lt 0) or (clk_edge lt 0) or (dp_edge lt 0) or (dn_edge lt 0)
    echo "bbpd: run $pass lost the clk or divider edges (restart at $&restart_at s, stop $&stop s)"
    quit 1
  end
  let search = dp_edge - 100p
  meas tran div_edge when v(d_p)=v(d_n) cross=1 from=$&search
  if div_edge lt 0
    echo "bbpd: run $pass found no d_p and d_n crossing"
    quit 1
  end
  let skew = (clk_edge - div_edge)*1e12
  let lag = clk_edge - delay
  let read = clk_edge + 400p

  if abs(skew) gt 30
    * realign: restart by whole periods, then the sine start by the rest
    let shift = floor((clk_edge + 50p - div_edge)/416.667p + 0.5)
    let next_restart = restart_at + shift*416.667p
    if next_restart lt 0.6n
      let shift = shift + ceil((0.6n - next_restart)/416.667p)
      let next_restart = restart_at + shift*416.667p
    end
    let first_div = div_edge + shift*416.667p
    let next_delay = first_div + $aim*1e-12 - lag
    if next_delay lt 50p
      let next_restart = next_restart + 416.667p
      let next_delay = next_delay + 416.667p
    end
    echo "run $pass: skew $&skew ps, realigned (clk lag $&lag s, divider edge $&div_edge s)"
    set have_last = 0
  else
    let set_v = -1e9
    let reset_v = -1e9
    meas tran set_v find v(xdut.set_b) at=$&read
    meas tran reset_v find v(xdut.reset_b) at=$&read
    if (set_v lt -1e8) or (reset_v lt -1e8)
      echo "bbpd: run $pass lost the decision"
      quit 1
    end
    let early = reset_v gt set_v
    echo "run $pass: skew $&skew ps, early $&early, clk lag $&lag s"

    * a decision against the bracket by more than the landing error means the detector is not
    * monotonic here
    if early
      if ($lower_found eq 1) and (skew lt $lower - 0.5)
        echo "bbpd: early at $&skew ps, below a late run at $lower ps"
        quit 1
      end
    else
      if ($upper_found eq 1) and (skew gt $upper + 0.5)
        echo "bbpd: late at $&skew ps, above an early run at $upper ps"
        quit 1
      end
    end
    if (($lower_found eq 0) or (skew gt $lower)) and (($upper_found eq 0) or (skew lt $upper))
      if early
        set upper = "$&skew"
        set upper_found = 1
      else
        set lower = "$&skew"
        set lower_found = 1
      end
    end

    * the skew follows the sine start nearly one to one; take the slope through the last two runs
    let slope = 1
    if $have_last eq 1
      let moved = (delay - $last_delay)*1e12
      if abs(moved) gt 0.5
        let slope = (skew - $last_skew)/moved
      end
      if (slope lt 0.5) or (slope gt 2)
        let slope = 1
      end
    end
    * next aim
    let low_end = -1e3
    let high_end = 1e3
    if $lower_found eq 1
      let low_end = $lower
    end
    if $upper_found eq 1
      let high_end = $upper
    end
    if (low_end + $step lt 0) and (high_end - $step gt 0)
      let next_aim = 0
    else
      if abs(low_end) lt abs(high_end)
        let next_aim = low_end + $step
        if next_aim gt (low_end + high_end)/2
          let next_aim = (low_end + high_end)/2
        end
      else
        let next_aim = high_end - $step
        if next_aim lt (low_end + high_end)/2
          let next_aim = (low_end + high_end)/2
        end
      end
      let taken = $steps_taken + 1
      set steps_taken = "$&taken"
      if taken ge 3
        let next_step = 2*$step
        set step = "$&next_step"
      end
    end
    set aim = "$&next_aim"
    let next_delay = delay + ($aim - skew)/slope*1e-12
    let next_restart = restart_at
    set last_delay = "$&delay"
    set last_skew = "$&skew"
    set have_last = 1
    if ($lower_found eq 1) and ($upper_found eq 1) and ($upper - $lower le 1)
      set narrow = 1
    end
  end

  let next_fine = next_delay + lag - 100p
  alterparam ref_delay = $&next_delay
  alterparam restart_at = $&next_restart
  alterparam fine = $&next_fine
  reset
  let pass_count = $pass + 1
  set pass = "$&pass_count"
end

if $narrow eq 0
  echo "bbpd: offset search did not close in $pass runs (lower $lower ps found $lower_found, upper $upper ps found $upper_found)"
  quit 1
end

* stress on the pins after start-up
let after = time gt 2.5n
let high = (v(clk) + v(d_p) + abs(v(clk) - v(d_p)))/2
let high = (high + v(d_n) + abs(high - v(d_n)))/2
let high = (high + v(early) + abs(high - v(early)))/2
let low = (v(clk) + v(d_p) - abs(v(clk) - v(d_p)))/2
let low = (low + v(d_n) - abs(low - v(d_n)))/2
let low = (low + v(early) - abs(low - v(early)))/2
let top = vecmax(high*after)
let bottom = vecmin(low*after + supply*(1 - after))
let stress_v = (top + supply - bottom + abs(top - supply + bottom))/2

* StrongARM nodes, which the clk edge kicks above the supply for a few ps
let inner = (v(xdut.left) + v(xdut.right) + abs(v(xdut.left) - v(xdut.right)))/2
let inner = (inner + v(xdut.set_b) + abs(inner - v(xdut.set_b)))/2
let inner = (inner + v(xdut.reset_b) + abs(inner - v(xdut.reset_b)))/2
let inner = (inner + v(xdut.in_p) + abs(inner - v(xdut.in_p)))/2
let inner = (inner + v(xdut.in_n) + abs(inner - v(xdut.in_n)))/2
let inner_peak_v = vecmax(inner*after)

* figures
let div_skew_ps = (dn_edge - dp_edge)*1e12
let offset_ps = ($lower + $upper)/2
let bracket_ps = $upper - $lower
echo "div_skew_ps = $&div_skew_ps"
echo "stress_v = $&stress_v"
echo "inner_peak_v = $&inner_peak_v"
echo "bracket_ps = $&bracket_ps"
echo "offset_ps = $&offset_ps"
.endc

.end
