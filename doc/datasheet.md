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
whole CI run of commit 471aecf on a clean clone (`signoff run signoff/livlo.toml`, corners tt: tt, 1.2 V,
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

The bench finds the lowest current code that reaches 0.75 V in Class-C at coarse code 32, as the logic's
trim does, and then runs Class-B at the same measured core current, interpolated between the two Class-B
codes whose currents bracket it. Class-B keeps its gates at ct, the conventional bias, because it is the
fallback's best design (note "Class-B stays conventional"). Conduction is the share of the period in which
one pair device's channel current exceeds 10 % of its peak, times 360.

| Figure | tt | slow | fast |
|---|---|---|---|
| Current code reached by the trim | 10 | 17 | 4 |
| Class-C amplitude (differential peak) / core current | 0.758 V / 3.58 mA | 0.766 V / 5.24 mA | 0.814 V / 2.82 mA |
| Class-B code at equal current | 8.61 | 15.51 | 3.05 |
| Class-B amplitude at equal current | 0.650 V | 0.668 V | 0.659 V |
| Amplitude per mA, Class-C over Class-B | 1.17 | 1.15 | 1.23 |
| Conduction, Class-C / Class-B | 148.5° / 171.3° | 169.1° / 187.0° | 132.9° / 165.2° |
| Conduction narrowing | 22.8° | 17.9° | 32.3° |
| ct, vb in Class-C | 0.639 / 0.305 V | 0.645 / 0.339 V | 0.583 / 0.257 V |
| Largest thin-oxide voltage after start-up (row dco_stress) | 1.26 V | 1.24 V | 1.24 V |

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
| | divide by 2 on pre_clk, both modes, low end and top | 1.99997 to 2.00001 | 1.99999 to 2.00003 | 1.99996 to 1.99999 | prescaler |
| | longest pre_clk period at N = 31 (window 2.99 to 3.01), C low / B low / C top / B top | 3.004 / 2.997 / 3.023 / 3.011 | 3.013 / 3.012 / 3.045 / 3.051 | 3.002 / 3.000 / 3.007 / 3.005 | prescaler |
| | largest thin-oxide voltage | 1.22 V | 1.16 V | 1.28 V | prescaler |
| swallow_counter | pre_clk cycles a period at N = 32 / 31 at the top frequency | 16 / 15 | 16 / 16 | 16 / 15 | swallow_counter |
| | mc margin at the top / at 4.8 GHz | +31.1 / +29.6 ps | -14.0 / -14.4 ps | +53.8 / +54.4 ps | swallow_counter |
| | div_p against div_n skew | -0.77 ps | -1.00 ps | -0.72 ps | swallow_counter |
| | largest node voltage, every internal node | 1.72 V | 1.62 V | 1.79 V | swallow_counter |
| band_counter | 300-cycle count at 2.75 GHz / largest node voltage | exact / 1.51 V | exact / 1.40 V | exact / 1.54 V | band_counter |
| lo_buffer | swing at the mixer port from 0.30 V a side / stress | 1.132 V pp / 1.26 V | 0.945 V pp / 1.23 V | 1.188 V pp / 1.30 V | lo_buffer |
| peak_detector | amp_high / amp_alive thresholds at target 5 | 0.754 / 0.314 V | 0.748 / 0.288 V | 0.767 / 0.334 V | peak_detector |
| ref_buffer | ref_clk rise into 70 fF | 21.6 ps | 29.8 ps | 15.7 ps | ref_buffer |
| bbpd | decision with the divider 3 ps ahead / behind | early / late | early / late | early / late | bbpd_block |
| | memory, flip point after late less after early history, halved | +0.025 ps | +0.028 ps | +0.065 ps | bbpd_memory |
| | largest node voltage with decision history | 1.37 V | 1.27 V | 1.53 V | bbpd_memory |
| | offset over 30 mismatch samples | | -1.97 to +2.21 ps | | bbpd |
| bias | top current at codes 0 and 31 | 2.04 / 6.47 mA | 2.31 / 7.31 mA | 2.12 / 6.67 mA | bias |
| spur | reference spur at 150 MHz | -106.0 dBc | | | spur |

The detector's memory was +0.72, +1.72 and about +0.53 ps at tt, slow and fast before its precharge and
latch were mended (bench bbpd_memory on the earlier detector, note "Detector memory from precharge and latch
loading").

## Closed loop (bench loop, schematic)

The loop bench first measures the tank with its real loads at the corner and finds the coarse band and
fine code of both channels. One pre-run of the whole top at channel 31's code measures the DCO's own
frequency there and corrects the code. The transistor run has every analog block on transistors and the
logic in ngspice through d_cosim. It is entered at N = 31 with about +25 ps of phase error, is refused if
the DCO enters more than 2 fine units off frequency, shifts gear after 8 cycles of ACQUIRE and runs three
or four cycles in TRACK. The settling runs, one a channel, take the analog top from ip/livlo.spice with the
tank and dividers swapped for behavioural models fitted at the corner (the bias block, peak detector and LO
buffer bound to stand-ins), the reference buffer and detector on transistors, and run from about 80 ps
until a 32-cycle hold follows lock. The logic runs at its reset gears: acquisition kp 8 and ki 1/16,
tracking kp 2 and ki 1/16. The bench writes no gain word.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| channel 31 / 32 coarse code | 21 / 34 | 29 / 40 | 13 / 29 | characterisation |
| fine unit / band step at 4.80 GHz | 0.49 / 12.0 MHz | 0.46 / 14.2 MHz | 0.53 / 10.1 MHz | characterisation |
| phase error at the entry, smaller channel | 79.8 ps | 82.1 ps | 77.7 ps | settling runs |
| cycles to lock, both channels | 129 | 129 | 129 | settling runs |
| phase error peak to peak over the hold, N = 32 / N = 31 | 11.1 / 11.1 ps | 7.9 / 7.1 ps | 5.5 / 11.8 ps | settling runs |
| mean phase error over the hold, N = 32 / N = 31 | -3.3 / -3.2 ps | -0.8 / -1.2 ps | -2.1 / -1.7 ps | settling runs |
| longest run of equal decisions in the hold, N = 32 / N = 31 | 5 / 6 | 5 / 4 | 4 / 6 | settling runs |
| DCO error at the tank's code, corrected by the pre-run | +8.3 units | +16.5 units | -0.2 units | pre-run |
| entry frequency error (refused above 2 units) | +0.49 units | +1.36 units | -0.21 units | transistor run |
| phase error at the transistor entry | 24.4 ps | 25.7 ps | 22.9 ps | transistor run |
| first crossing, overshoot after it | cycle 4, 15.4 ps | cycle 4, 11.8 ps | cycle 4, 10.7 ps | transistor run |
| cycles logged, of them in TRACK | 15, 3 | 14, 3 | 13, 3 | transistor run |
| cycles whose DCO count is not 31 | 0 | 0 | 0 | transistor run |
| wrong-way moves with more than 5 ps of error | 0 | 0 | 0 | transistor run |
| power, analog supplies | 21.3 mW | 20.4 mW | 22.6 mW | transistor run |
| power, logic (synthesised, OpenSTA at the corner's Liberty, estimate) | 7.5 mW | 5.9 mW | 9.5 mW | scripts/logic_power.sh |
| power, total | 28.8 mW | 26.3 mW | 32.1 mW | transistor run and estimate |
| CPU seconds of the bench | 1,276 | 1,261 | 1,230 | |

The transistor runs use trtol 3 with the step capped at 1/40 of a DCO period. At trtol 7 the fast run
stopped on a fine-bank varactor node (note "Transistor run stopped at fast with a time step too small").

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
| Prescaler divide-by-3 figure | the longest pre_clk period at N = 31 reads up to 3.051 input periods at slow (window 2.99 to 3.01) while every count is exact; it reflects where pre_clk's edges fall | prescaler |
| Swallow counter at slow | the first period after a restart at N = 31 has 16 pre_clk cycles (the second is exact), and mc settles 164 ps after pre_clk (margin -14 ps) | swallow_counter |
| Counter and detector stress | internal nodes reach 1.79 V (swallow counter), 1.54 V (band counter) and 1.53 V (detector) at fast against 1.32 V | swallow_counter, band_counter, bbpd_memory |
| Detector offset on the first edge | the offset search decides on the first clk edge, about 2 ps below the flip point in steady state | bbpd_memory, bbpd |
| Reference buffer stress | 1.336 V at fast, no row holds it | ref_buffer |
| Settling runs | the bias block, peak detector and LO buffer are stand-ins there (3.7 times the CPU on transistors) | loop |
| Class-B on transistors at slow | the one recorded run drifted off frequency and was refused | make loop-classb-slow |
| Range margin | 98 MHz at the top (Class-B, fast) and 70 MHz at the bottom (Class-C, fast), against the 100 MHz planned | dco_bands |
| CI CPU | 211 CPU minutes against the 150-minute aim | whole CI run of 471aecf |
| Model, noise, jitter, lock time, layout, flow, crossings | not built or not run | |
