# livlo datasheet

livlo synthesises the 4.65 GHz and 4.80 GHz local oscillator of a transceiver from a 150 MHz reference on
IHP SG13G2. The DCO is an lv NMOS cross-coupled pair fed from vdd by a PMOS current source into the coil's
centre tap, with a 6-bit MIM coarse bank and a 64-unit varactor fine bank. Its gates are AC-coupled and
biased a fixed offset below the centre tap, which puts the pair in Class-C; in Class-B the gate bias is the
centre tap. The logic trims the top current against a peak detector. The DCO is divided by a CML 2/3
prescaler and a pulse-swallow counter, a StrongARM bang-bang detector compares the divided clock with the
buffered reference, and a two-gear PI filter in the logic drives the fine bank from its register.

Every figure below names the run that made it. "Schematic" means the hand-written netlists under ip/ with
estimated wire loads. Nothing is drawn or extracted yet, and the model and noise budget are not built, so
there are no model, noise or extracted figures. Unless a table says otherwise, the figures come from the
whole CI run of commit 327ea6d on a clean clone (`signoff run signoff/livlo.toml`, corners tt: tt, 1.2 V,
27 °C; slow: ss, 1.14 V, 125 °C; fast: ff, 1.26 V, -40 °C).

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_in | in | 150 MHz reference, AC-coupled (about 1 pF) |
| lo_p, lo_n | out | LO to the mixer port, CML, loaded by 150 fF and 2 kΩ a side |
| vdd_dco | supply | tank, coarse and fine banks |
| vdd_div | supply | prescaler and counters |
| vdd_lo | supply | LO buffer |
| vdd_aux | supply | reference buffer, detector, bias, peak detector |
| vss | ground | |

The logic's ports and registers are in doc/registers.md.

## DCO core, both modes (bench dco_core, schematic)

The bench finds the lowest current code at which its own amplitude measure reaches 0.75 V in Class-C at
coarse code 32, and then runs Class-B at the same measured core current, interpolated between the two
Class-B codes whose currents bracket it. Class-B keeps its gates at ct, the conventional bias, because it
is the fallback's best design (note "Class-B stays conventional"). Conduction is the share of the period
in which one pair device's channel current exceeds 10 % of its peak, times 360.

| Figure | tt | slow | fast |
|---|---|---|---|
| Lowest code reaching 0.75 V (bench measure) | 10 | 17 | 3 |
| Class-C amplitude (differential peak) / core current | 0.764 V / 3.61 mA | 0.759 V / 5.19 mA | 0.780 V / 2.70 mA |
| Class-B code at equal current | 8.78 | 15.19 | 2.05 |
| Class-B amplitude at equal current | 0.656 V | 0.666 V | 0.646 V |
| Amplitude per mA, Class-C over Class-B | 1.17 | 1.14 | 1.21 |
| Conduction, Class-C / Class-B | 147.8° / 173.8° | 169.8° / 187.1° | 134.2° / 164.3° |
| Conduction narrowing | 26.0° | 17.3° | 30.1° |
| ct, vb in Class-C | 0.630 / 0.302 V | 0.643 / 0.339 V | 0.583 / 0.262 V |
| Largest thin-oxide voltage after start-up (row dco_stress) | 1.25 V | 1.23 V | 1.22 V |

The logic's trim reads the peak detector's amp_high with every block loading the tank, and it stops at a
higher code and current than the first row. At tt and fast, amp_high turns on at 0.768 and 0.787 V
(bench peak_detector, schematic), above the second row's amplitude even on this bench's lighter load. The
trim's own codes have not been run, so the loop bench and row dco_stress use the first row's codes (see
Known limits).

The bench starts ct near its running level and the tank near its swing, and starts its search one code
below the code it ends on at each corner (note "Core bench time"). At fast its search now ends at code 3,
which the earlier bench read as a fail 5 ns after a step (note "Trim code at fast").

## Bands (bench dco_bands, schematic)

| Figure | tt C | tt B | slow C | slow B | fast C | fast B | Limit |
|---|---|---|---|---|---|---|---|
| Least overlap of adjacent bands | 58.4 % | 58.7 % | 46.7 % | 46.4 % | 64.9 % | 68.9 % | at least 20 % |
| Carry check, map against a direct run | 1.83 | 0.79 | 2.80 | 1.99 | 0.88 | 0.10 MHz | at most 3 MHz |
| Lowest frequency | 4.445 | 4.360 | 4.304 | 4.256 | 4.550 | 4.375 GHz | at most 4.62 GHz |
| Highest frequency | 5.225 | 5.024 | 5.185 | 5.045 | 5.194 | 4.928 GHz | at least 4.83 GHz |

Every tank run starts from the settled state of the two end bands of its mode (note "Band map bench time").
Long runs of the same decks put the map within 2 MHz of settled at tt and slow and within 1.1 MHz in
Class-C at fast. In Class-B at fast the map reads 2.9 to 3.7 MHz low, about 0.4 of a band step. The fine
unit near 4.8 GHz is 0.46 to 0.53 MHz and the band step 10 to 14 MHz (the loop bench's characterisation).

## Other blocks (schematic)

The prescaler and swallow counter run in both modes at each mode's own tank amplitude at the codes the
logic uses, from 4.42 GHz up to the corner's top frequency, which is at least 1.05 times the highest that
band search visits: 5.27, 5.21 and 5.10 GHz in Class-C and 5.12, 5.09 and 5.06 GHz in Class-B at tt, slow
and fast.

| Block | Figure | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| prescaler | input periods a division period, N = 31 / 32, both modes, low end and top | exact (30.9996 to 32.0002) | exact | exact | prescaler |
| | divide by 2 on pre_clk, both modes, low end and top | 1.99995 to 1.99999 | 1.99997 to 1.99999 | 1.99995 to 1.99998 | prescaler |
| | longest pre_clk period at N = 31 (window 2.99 to 3.01), C low / B low / C top / B top | 3.001 / 2.996 / 3.013 / 3.004 | 3.008 / 3.007 / 3.031 / 3.028 | 3.000 / 2.998 / 3.004 / 3.002 | prescaler |
| | supply current, Class-C, low end / top | 5.52 / 5.76 mA | 4.68 / 4.84 mA | 6.41 / 6.44 mA | prescaler |
| | largest thin-oxide voltage | 1.23 V | 1.16 V | 1.28 V | prescaler |
| swallow_counter | pre_clk cycles a period at N = 32 / 31 at the top frequency | 16 / 15 | 16 / 15 | 16 / 15 | swallow_counter |
| | mc margin at the top / at 4.8 GHz | +46.0 / +44.6 ps | +12.2 / +15.2 ps | +70.1 / +69.2 ps | swallow_counter |
| | div_p against div_n skew | -1.07 ps | -1.85 ps | -0.76 ps | swallow_counter |
| | largest node voltage, every internal node | 1.72 V | 1.62 V | 2.07 V | swallow_counter |
| band_counter | 300-cycle count at 2.75 GHz / largest node voltage | exact / 1.43 V | exact / 1.36 V | exact / 1.52 V | band_counter |
| lo_buffer | swing at the mixer port from 0.30 V a side / stress | 1.132 V pp / 1.26 V | 0.945 V pp / 1.23 V | 1.188 V pp / 1.30 V | lo_buffer |
| peak_detector | amp_high / amp_alive thresholds at target 5 | 0.768 / 0.301 V | 0.748 / 0.295 V | 0.787 / 0.294 V | peak_detector |
| ref_buffer | ref_clk rise into 70 fF | 21.6 ps | 29.8 ps | 15.7 ps | ref_buffer |
| bbpd | decision with the divider 3 ps ahead / behind | early / late | early / late | early / late | bbpd_block |
| | memory, flip point after late less after early history, halved | -0.003 ps | +0.013 ps | +0.018 ps | bbpd_memory |
| | largest node voltage with decision history | 1.39 V | 1.27 V | 1.54 V | bbpd_memory |
| | offset over 30 mismatch samples | | -2.15 to +2.23 ps | | bbpd |
| bias | top current at codes 0 and 31 | 2.04 / 6.47 mA | 2.31 / 7.31 mA | 2.12 / 6.67 mA | bias |
| spur | reference spur at 150 MHz | -106.0 dBc | | | spur |

The prescaler's converter carries 20 cml_bias units, because a unit falls to 32 uA at the slow-cold
crossing. Its divide-by-3 period at the top frequency ends 3 to 6 ps late at tt and slow, with every count
exact (note "Prescaler at the slow-cold crossing"). The detector's memory was +0.72, +1.72 and
about +0.53 ps at tt, slow and fast before its precharge and
latch were mended (bench bbpd_memory on the earlier detector, note "Detector memory from precharge and latch
loading").

## Slow-cold crossing (schematic)

The whole analog top runs at ss, -40 °C and 1.14 V with wcs passives, its codes held at coarse 33 and fine
43, and counts DCO cycles between div_p edges at N = 31 and then N = 32, in Class-C at current code 26 and
in Class-B at start code 8. The figure is the period furthest from N of the two read after each restart.

| Figure | Class-C | Class-B |
|---|---|---|
| DCO cycles a division period, N = 31 / N = 32 | 31 / 32 | 31 / 32 |
| differential peak, mean after 5 ns | 0.744 V | 0.435 V |
| DCO frequency | 4.719 GHz | 4.677 GHz |
| CPU seconds, both runs | 711 | |

The peak detector testbench runs at the same crossing on a clean 4.8 GHz sine. At target 5, amp_high turns
on at 0.715 V and amp_alive at 0.282 V (bench peak_detector, schematic).

## Closed loop (bench loop, schematic)

The loop bench first measures the tank with its real loads at the corner and finds the coarse band and
fine code of both channels. One pre-run of the whole top at channel 31's code measures the DCO's own
frequency there and corrects the code. The transistor run has every analog block on transistors and the
logic in ngspice through d_cosim. It is entered at N = 31 with about +25 ps of phase error, is refused if
the DCO enters more than 2 fine units off frequency, shifts gear once ACQUIRE has settled (GEAR_CYCLES 8
for this run) and runs three or four cycles in TRACK. Every transistor run presets the prescaler's latches,
so the pre-run and the run start the divide-by-2 in the same phase (note "Transistor run entered one
pre_clk cycle off"). The settling runs, one a channel, take the analog top from ip/livlo.spice with the
tank and dividers swapped for behavioural models fitted at the corner (the bias block, peak detector and LO
buffer bound to stand-ins), the reference buffer and detector on transistors, and run from about 80 ps
until a 32-cycle hold follows lock. The logic runs at its reset gears: acquisition kp 8 and ki 1/16,
tracking kp 2 and ki 1/16. The bench writes no gain word.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| channel 31 / 32 coarse code | 21 / 34 | 28 / 39 | 13 / 29 | characterisation |
| fine unit / band step at 4.80 GHz | 0.50 / 12.1 MHz | 0.46 / 13.9 MHz | 0.54 / 10.3 MHz | characterisation |
| phase error at the entry, smaller channel | 79.4 ps | 77.1 ps | 77.9 ps | settling runs |
| cycles to lock, both channels | 129 | 129 | 129 | settling runs |
| phase error peak to peak over the hold, N = 32 / N = 31 | 9.2 / 11.1 ps | 10.4 / 10.7 ps | 5.8 / 11.2 ps | settling runs |
| mean phase error over the hold, N = 32 / N = 31 | -2.4 / -2.5 ps | +0.7 / -0.7 ps | -1.0 / -0.4 ps | settling runs |
| longest run of equal decisions in the hold, N = 32 / N = 31 | 5 / 6 | 5 / 6 | 4 / 6 | settling runs |
| DCO error at the tank's code, corrected by the pre-run | +13.6 units | +20.5 units | +7.6 units | pre-run |
| entry frequency error (refused above 2 units) | -0.12 units | +1.80 units | +0.34 units | transistor run |
| phase error at the transistor entry | 24.3 ps | 23.7 ps | 22.7 ps | transistor run |
| first crossing, overshoot after it | cycle 4, 16.8 ps | cycle 4, 7.9 ps | cycle 4, 16.4 ps | transistor run |
| cycles logged, of them in TRACK | 15, 3 | 13, 4 | 16, 3 | transistor run |
| cycles whose DCO count is not 31 | 0 | 0 | 0 | transistor run |
| wrong-way moves with more than 5 ps of error | 0 | 0 | 0 | transistor run |
| power, analog supplies | 20.6 mW | 20.1 mW | 21.6 mW | transistor run |
| power, logic (synthesised, OpenSTA at the corner's Liberty, estimate) | 7.5 mW | 5.9 mW | 9.5 mW | scripts/logic_power.sh |
| power, total | 28.1 mW | 26.0 mW | 31.1 mW | transistor run and estimate |
| CPU seconds of the bench | 1,303 | 1,256 | 1,505 | |

The transistor runs use trtol 5 at tt and slow and trtol 3 at fast, with the step capped at 1/40 of a DCO
period, and the tank runs take the same cap. At fast the run stopped on a fine-bank varactor node at
trtol 7 and again at trtol 5 (notes "Transistor run stopped at fast with a time step too small" and "Step
control of the transistor run"). The preset error grew because the tank runs now take the coarser cap,
and the pre-run takes it into the code.

`make loop-classb-slow` ran ten or more cycles on transistors in Class-B at slow once, during the repairs
with the prescaler's 300 fF couplers in place, and has not been rerun on the landed tree: 13 cycles with no count or sign error, entered 27.9 ps and -1.60 units off, but refused,
because the DCO slowed about 2.4 MHz a cycle from its presets and the phase error ran to 241 ps (note
"Class-B transistor run at slow").

The whole loop on transistors at tt (`make loop-transistors`, commit f3f5465, schematic, N = 32) entered
at 80.1 ps, declared lock at cycle 178 and held 8.39 ps peak to peak with a mean of -3.33 ps over its
32-cycle hold, with no count or sign errors in 214 cycles (11,756 CPU s). The blocks and the logic have
changed since, and it has not been run again.

The plot below is made by scripts/plot_lock.py from the per-cycle records of an earlier run by hand of
the bench at tt, with an earlier version of the blocks and logic and a shorter transistor run. The shaded
bands are the hold windows.

![Lock transient at tt](lock_transient.png)

## Known limits

| Item | State | Run |
|---|---|---|
| Prescaler divide-by-3 at the top | the stretched period ends late, 3.013 at tt and 3.031 and 3.028 at slow against 3.01, with every count exact | prescaler |
| Swallow counter at slow | x is still near mid-supply on the first pre_clk rise after the load at the top, so the first period after restart is decided by a race | swallow_counter |
| Counter and detector stress | internal nodes reach 2.08 V (swallow counter), 1.57 V (band counter) and 1.54 V (detector) at fast against 1.32 V | swallow_counter, band_counter, bbpd_memory |
| Detector offset on the first edge | the offset search decides on the first clk edge, about 2 ps below the flip point in steady state | bbpd_memory, bbpd |
| Reference buffer stress | 1.336 V at fast, no row holds it | ref_buffer |
| Settling runs | the bias block, peak detector and LO buffer are stand-ins there (3.7 times the CPU on transistors) | loop |
| Class-B on transistors at slow | the one recorded run drifted off frequency and was refused | make loop-classb-slow |
| Peak detector at ff, 1.26 V, 125 °C | amp_high first turns on at 0.85 V, above the 0.80 V of its window; this is not a corner of the rows (hand run, schematic) | peak_detector |
| Trim code on the loaded tank | not run; the loop bench, and row dco_stress one code up, use the lower codes at which bench dco_core's own measure reaches 0.75 V, so the current, power and stress at the trim's code are not measured | dco_core, loop |
| Channel far outside the coarse range, or DIVIDER override far from the channel | the band search aims at the CTRL channel, and lock can be reported with the DCO far off; range_fail covers only a channel just outside the range | logic (read from the RTL) |
| Range margin | 98 MHz at the top (Class-B, fast) and 70 MHz at the bottom (Class-C, fast), against the 100 MHz planned | dco_bands |
| CI CPU | 190 CPU minutes against the 150-minute aim, and the loop bench 1,256 to 1,505 CPU s a corner against 1,200 | whole CI run of 327ea6d |
| Model, noise, jitter, lock time, layout, flow, other crossings | not built or not run; of the crossings only slow-cold has rows (divider_crossing, peak_detector) | |
