Bang-bang detector offset search
vdd vdd 0 {vdd}
* reference buffer, counter and clock driver on their own supplies, out of idd
vdd_ref vdd_ref 0 {vdd}
vdd_div vdd_div 0 {vdd}
vdrv vdrv 0 {vdd}

.param pre_period=416.667p
* start of the reference sine, moved by the search
.param ref_delay=0.3n
* restart release, moved by whole pre_clk periods to bring the first divider edge near clk
.param restart_at=1.05n
* start of the fine-step window
.param fine=3.2n

* 150 MHz reference behind 50 ohm
* The sine starts at zero going negative, so the coupling capacitor holds its steady charge
* from the operating point and the first clean rising edge comes half a period later.
vosc osc 0 sin(0 0.4 150meg {ref_delay} 0 180)
xrsrc osc ref_in 0 rppd w=10u l=1.65u
xref ref_in clk vdd_ref 0 ref_buffer
* peak detector, logic and wire on ref_clk
cclk clk 0 25f

* 2.4 GHz pre_clk through a kit inverter pair
vpre pre_src 0 pulse(0 {vdd} 0 30p 30p {pre_period/2-30p} {pre_period})
xpre1_n pre_mid pre_src 0 0 sg13_lv_nmos w=1u l=0.13u
xpre1_p pre_mid pre_src vdrv vdrv sg13_lv_pmos w=2u l=0.13u
xpre2_n pre_clk pre_mid 0 0 sg13_lv_nmos w=2u l=0.13u
xpre2_p pre_clk pre_mid vdrv vdrv sg13_lv_pmos w=4u l=0.13u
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
* prescaler modulus input
cmc mc 0 5f
* wire to the detector
cdp d_p 0 5f
cdn d_n 0 5f

xdut clk d_p d_n early vdd 0 bbpd
cearly early 0 5f

* time steps of 4 ps from 100 ps before the clk edge to 200 ps after it
* Every corner of this source is a breakpoint, which pins the edges and the decision while
* the counter runs on steps of up to 40 ps (checked against a 1 ps run).
vfine fine_steps 0 pwl(0 0 {fine+0p} 0 {fine+4p} 1 {fine+8p} 0 {fine+12p} 1 {fine+16p} 0
+ {fine+20p} 1 {fine+24p} 0 {fine+28p} 1 {fine+32p} 0 {fine+36p} 1 {fine+40p} 0 {fine+44p} 1
+ {fine+48p} 0 {fine+52p} 1 {fine+56p} 0 {fine+60p} 1 {fine+64p} 0 {fine+68p} 1 {fine+72p} 0
+ {fine+76p} 1 {fine+80p} 0 {fine+84p} 1 {fine+88p} 0 {fine+92p} 1 {fine+96p} 0 {fine+100p} 1
+ {fine+104p} 0 {fine+108p} 1 {fine+112p} 0 {fine+116p} 1 {fine+120p} 0 {fine+124p} 1
+ {fine+128p} 0 {fine+132p} 1 {fine+136p} 0 {fine+140p} 1 {fine+144p} 0 {fine+148p} 1
+ {fine+152p} 0 {fine+156p} 1 {fine+160p} 0 {fine+164p} 1 {fine+168p} 0 {fine+172p} 1
+ {fine+176p} 0 {fine+180p} 1 {fine+184p} 0 {fine+188p} 1 {fine+192p} 0 {fine+196p} 1
+ {fine+200p} 0 {fine+204p} 1 {fine+208p} 0 {fine+212p} 1 {fine+216p} 0 {fine+220p} 1
+ {fine+224p} 0 {fine+228p} 1 {fine+232p} 0 {fine+236p} 1 {fine+240p} 0 {fine+244p} 1
+ {fine+248p} 0 {fine+252p} 1 {fine+256p} 0 {fine+260p} 1 {fine+264p} 0 {fine+268p} 1
+ {fine+272p} 0 {fine+276p} 1 {fine+280p} 0 {fine+284p} 1 {fine+288p} 0 {fine+292p} 1
+ {fine+296p} 0 {fine+300p} 1)
rfine fine_steps 0 1k

* Source stepping finds the operating point in about 200 iterations, gmin stepping in 1500.
.option klu noinit gminsteps=0

.control
set num_threads=1

* search on the pin skew, clk minus the d_p and d_n crossing, positive when the divider leads
* The first run finds the alignment, then four runs halve a 12 ps bracket around zero. A
* sample outside +-6 ps fails the search, and the row with it.
* Each decision is the StrongARM's, read from set_b and reset_b 400 ps after the clk edge.
set lower = -6
set upper = 6
set lower_found = 0
set upper_found = 0
set broken = 0
set delay = 0.3e-9
set restart_at = 1.05e-9
set stop = 5.2e-9
set fine = 3.2e-9
set pass = 0
repeat 5
  alterparam ref_delay = $delay
  alterparam restart_at = $restart_at
  alterparam fine = $fine
  reset
  tran 10p $stop 0 40p
  rusage time

  * sentinels, since a failed measure keeps no value here
  let supply = -1e9
  let clk_edge = -1e9
  let clk_fall = -1e9
  let dp_edge = -1e9
  let dn_edge = -1e9
  let div_edge = -1e9
  let set_v = -1e9
  let reset_v = -1e9
  meas tran supply find v(vdd) at=100p
  let half = supply/2
  meas tran clk_edge when v(clk)=$&half rise=1 from=2.5n
  meas tran clk_fall when v(clk)=$&half fall=1 from=$delay
  meas tran dp_edge when v(d_p)=$&half rise=1 from=$restart_at
  meas tran dn_edge when v(d_n)=$&half fall=1 from=$restart_at
  let search = dp_edge - 100p
  meas tran div_edge when v(d_p)=v(d_n) cross=1 from=$&search
  let read = clk_edge + 400p
  meas tran set_v find v(xdut.set_b) at=$&read
  meas tran reset_v find v(xdut.reset_b) at=$&read
  if (supply lt -1e8) or (clk_edge lt -1e8) or (clk_fall lt -1e8) or (dp_edge lt -1e8) or (dn_edge lt -1e8) or (div_edge lt -1e8) or (set_v lt -1e8) or (reset_v lt -1e8)
    set broken = 1
  end

  let skew = (clk_edge - div_edge)*1e12
  let early = reset_v gt set_v
  echo "run $pass: skew $&skew ps, early $&early"

  if $pass eq 0
    * restart moved by whole periods, so the divider edge lands just after the first clean clk edge
    let lag = clk_edge - $delay
    let shift = floor((lag + 350p - div_edge)/416.667p + 0.5)
    let shift = shift*(shift gt 0)
    let next_restart = $restart_at + shift*416.667p
    let first_div = div_edge + shift*416.667p
    set lag = "$&lag"
    set first_div = "$&first_div"
    set restart_at = "$&next_restart"
    let next_delay = first_div + ($lower + $upper)/2*1e-12 - lag
  else
    if early
      if skew le $lower
        set broken = 1
      end
      if skew lt $upper
        set upper = "$&skew"
        set upper_found = 1
      end
    else
      if skew ge $upper
        set broken = 1
      end
      if skew gt $lower
        set lower = "$&skew"
        set lower_found = 1
      end
    end
    * the skew follows the reference start one to one
    let next_delay = $delay + (($lower + $upper)/2 - skew)*1e-12
  end
  let next_stop = next_delay + $lag + 450p
  set delay = "$&next_delay"
  set stop = "$&next_stop"
  let next_fine = next_delay + $lag - 100p
  set fine = "$&next_fine"
  let pass_count = $pass + 1
  set pass = "$&pass_count"
end

* supply current, last run
* The charge runs from the clk fall to the decision, one precharge and one evaluation, so over a
* reference period it gives the mean current less the flop's share on the falling edge.
let from = clk_fall - 50p
meas tran charge integ i(vdd) from=$&from to=$&read
let idd_ma = -charge/6.6667e-9*1e3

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
if $broken eq 0
  echo "div_skew_ps = $&div_skew_ps"
  echo "idd_ma = $&idd_ma"
  echo "stress_v = $&stress_v"
  echo "inner_peak_v = $&inner_peak_v"
  if ($lower_found eq 1) and ($upper_found eq 1)
    echo "offset_ps = $&offset_ps"
  else
    echo "offset search failed: no flip inside +-6 ps"
  end
else
  echo "offset search failed: a run lost its measures"
end
.endc

.end
