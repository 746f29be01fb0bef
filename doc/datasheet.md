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
there are no model, noise or extracted figures. The block figures come from `signoff sim` runs of each
bench at the three corners (tt: tt, 1.2 V, 27 °C; slow: ss, 1.14 V, 125 °C; fast: ff, 1.26 V, -40 °C)
made while the blocks were designed; the whole CI run of the landed commit repeats them.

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

The bench finds the lowest current code that reaches 0.75 V in Class-C and runs both modes at that code
at coarse code 32. Conduction is the share of the period in which one pair device's channel current
exceeds 10 % of its peak, times 360.

| Figure | tt | slow | fast |
|---|---|---|---|
| Current code reached by the trim | 11 | 17 | 4 |
| Class-C amplitude (differential peak) / core current | 0.806 V / 3.78 mA | 0.762 V / 5.20 mA | 0.855 V / 2.91 mA |
| Class-B amplitude / core current | 0.714 V / 4.08 mA | 0.695 V / 5.52 mA | 0.715 V / 3.14 mA |
| Amplitude per mA, Class-C over Class-B | 1.22 | 1.16 | 1.29 |
| Conduction narrowing, Class-C against Class-B | 25.9° | 17.8° | 20.7° |
| ct, vb in Class-C | 0.634 / 0.298 V | 0.648 / 0.340 V | 0.585 / 0.253 V |
| Largest thin-oxide voltage after start-up | 1.29 V | 1.25 V | 1.28 V |

## Bands (bench dco_bands, schematic, whole CI run of commit 3ed4a31)

| Figure | tt C | tt B | slow C | slow B | fast C | fast B | Limit |
|---|---|---|---|---|---|---|---|
| Least overlap of adjacent bands | 54.7 % | 56.8 % | 44.9 % | 45.3 % | 63.0 % | 67.5 % | at least 20 % |
| Carry check, map against a direct run | 0.83 | 0.34 | 2.14 | 1.35 | 0.67 | 0.10 MHz | at most 3 MHz |
| Lowest frequency | 4.447 | 4.353 | 4.306 | 4.256 | 4.543 | 4.369 GHz | at most 4.62 GHz |
| Highest frequency | 5.220 | 5.012 | 5.186 | 5.037 | 5.177 | 4.926 GHz | at least 4.83 GHz |

The fine unit near 4.8 GHz is 0.41 to 0.45 MHz and the band step 10 to 13 MHz (bench fine_bank and the
loop bench's characterisation).

## Other blocks (schematic)

Figures are from the whole CI run of commit 3ed4a31 unless a row names another run.

| Block | Figure | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| prescaler | divides N = 31 and 32 with the counter at 4.1 GHz / 5.5 GHz | yes / yes | yes / no (about 4.8 GHz at most) | yes / yes | prescaler |
| | current (runs by hand of the same netlist) | 5.30 mA | 4.77 mA | 5.91 mA | prescaler |
| swallow_counter | N = 31 and 32 behind the real prescaler at 5.5 GHz / 4.8 GHz | yes / yes | no / yes (run by hand) | yes / yes | swallow_counter |
| | div_p against div_n skew | -0.76 ps | void | -0.75 ps | swallow_counter |
| band_counter | 300-cycle count at 2.75 GHz / largest node voltage | exact / 1.51 V | exact / 1.40 V | exact / 1.54 V | band_counter |
| lo_buffer | swing at the mixer port from 0.30 V a side | 1.132 V pp | 0.945 V pp | 1.188 V pp | lo_buffer |
| | current | 5.80 mA | 4.98 mA | 6.40 mA | lo_buffer |
| peak_detector | amp_high / amp_alive thresholds at target 5 | 0.754 / 0.314 V | 0.748 / 0.288 V | 0.767 / 0.334 V | peak_detector |
| ref_buffer | ref_clk rise into 70 fF | 21.6 ps | 29.8 ps | 15.7 ps | ref_buffer |
| bbpd | offset without mismatch, inputs from the counter (runs by hand) | +0.75 ps | -0.76 ps | +1.25 ps | bbpd |
| | offset over 30 mismatch samples | | -2.82 to +4.37 ps | | bbpd |
| bias | top current at codes 0 and 31 | 2.04 / 6.47 mA | 2.31 / 7.31 mA | 2.12 / 6.67 mA | bias |
| spur | reference spur at 150 MHz | -110.1 dBc | | | spur |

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
| channel 31 / 32 coarse code | 20 / 33 | 27 / 38 | 12 / 27 | characterisation |
| fine unit / band step at 4.80 GHz | 0.49 / 12.6 MHz | 0.45 / 15.1 MHz | 0.52 / 10.2 MHz | characterisation |
| phase error at the entry, smaller channel | 83.2 ps | N = 31: 82.5 ps | 78.0 ps | settling runs |
| cycles to lock, slower channel | 166 | N = 31: 249; N = 32: no lock flag | 173 | settling runs |
| phase error peak to peak over the hold, worse channel | 10.9 ps | N = 31: 11.2 ps | 6.4 ps | settling runs |
| mean phase error over the hold, worse channel | -2.7 ps | N = 31: 0.8 ps | -2.1 ps | settling runs |
| phase error at the transistor entry | 26.3 ps | 26.0 ps | 26.1 ps | transistor run |
| cycles whose DCO count is not 31 | 0 | 0 | 0 | transistor run |
| wrong-way moves with more than 5 ps of error | 0 | 0 | 0 | transistor run |
| overshoot after the first crossing | 21.7 ps | 30.6 ps | 24.0 ps | transistor run |
| power, analog supplies | 20.9 mW | 20.2 mW | 21.8 mW | transistor run |
| power, logic (synthesised, OpenSTA at the corner's Liberty, estimate) | 7.1 mW | 5.7 mW | 9.0 mW | scripts/logic_power.sh |
| power, total | 28.0 mW | 25.8 mW | 30.8 mW | transistor run and estimate |
| CPU seconds of the bench | 1,916 | 2,292 | 2,100 | |

Every figure in this table comes from the whole CI run of commit 3ed4a31. At slow the settling run at
N = 32 held its phase error within about 8 ps of zero from cycle 40 to 401, but the lock flag never
asserted, so the bench refused it and printed no lock, start or mean figure at slow (note "Loop: no lock
flag at slow in the track gear").

The whole loop on transistors at tt (`make loop-transistors`, commit f3f5465, schematic, N = 32) entered
at 80.1 ps, declared lock at cycle 178 and held 8.39 ps peak to peak with a mean of -3.33 ps over its
32-cycle hold, with no count or sign errors in 214 cycles (11,756 CPU s). The blocks have changed since, and it has
not been run again.

The plot below is made by scripts/plot_lock.py from the per-cycle records of an earlier run by hand of
the bench at tt, with the same gears, an earlier version of the blocks and a transistor run four cycles shorter. The shaded bands
are the hold windows.

![Lock transient at tt](lock_transient.png)

## Known limits

| Item | State | Run |
|---|---|---|
| Lock flag at slow | at N = 32 the track gear's limit cycle keeps one detector sign for 9 to 17 cycles, longer than the lock detector's 8-cycle window | loop, whole CI run |
| Dividers at slow | the prescaler and counter divide N = 31 and 32 up to about 4.8 GHz, short of the 5.2 GHz that the band search reaches and the 5.5 GHz of the rows; mc margin -44.6 ps at 4.8 GHz | prescaler, swallow_counter |
| Detector offset | 30 samples at slow gave -2.82 to +4.37 ps, one outside 4 ps | bbpd |
| Band counter stress | internal nodes of its two TSPC cells reach 1.40 to 1.54 V | band_counter |
| Reference buffer stress | 1.336 V at fast, no row holds it | ref_buffer |
| Range margin | 96 MHz at the top (Class-B, fast) and 77 MHz at the bottom (Class-C, fast), against the 100 MHz planned | dco_bands |
| Power budget | the prescaler draws about 5.3 mA against its 2.5 mA line; the total is inside the 50 mW row | prescaler, loop |
| Model, noise, jitter, lock time, layout, flow, crossings | not built or not run | |
