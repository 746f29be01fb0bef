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

## Bands (bench dco_bands, schematic)

| Figure | tt C | tt B | slow C | slow B | fast C | fast B | Limit |
|---|---|---|---|---|---|---|---|
| Least overlap of adjacent bands | 54.7 % | 56.9 % | 44.9 % | 45.8 % | 63.0 % | 67.5 % | at least 20 % |
| Lowest frequency | 4.447 | 4.353 | 4.306 | 4.256 | 4.543 | 4.369 GHz | at most 4.62 GHz |
| Highest frequency | 5.220 | 5.012 | 5.186 | 5.037 | 5.177 | 4.926 GHz | at least 4.83 GHz |

The fine unit near 4.8 GHz is 0.41 to 0.45 MHz and the band step 10 to 13 MHz (bench fine_bank and the
loop bench's characterisation).

## Other blocks (schematic)

| Block | Figure | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| prescaler | divides by 2 and by 3 with the counter, 4.1 to 5.5 GHz | yes | to about 4.9 GHz | yes | prescaler |
| | current | 5.17 mA | 4.54 mA | 5.60 mA | prescaler |
| swallow_counter | N = 31 and 32 at 2.75 GHz / 2.4 GHz | yes / yes | no / yes | yes / yes | swallow_counter |
| | div_p against div_n skew | 1.1 ps | 2.4 ps | 0.8 ps | swallow_counter |
| band_counter | 300-cycle count at 2.75 GHz | exact | exact | exact | band_counter |
| lo_buffer | swing at the mixer port from 0.30 V a side | 1.048 V pp | 0.877 V pp | 1.085 V pp | lo_buffer |
| | current | 9.96 mA | 8.71 mA | 10.88 mA | lo_buffer |
| peak_detector | amp_high / amp_alive thresholds at target 5 | 0.754 / 0.314 V | 0.748 / 0.288 V | 0.767 / 0.334 V | peak_detector |
| ref_buffer | ref_clk rise into its load | 35.4 ps | 50.3 ps | 25.5 ps | ref_buffer |
| bbpd | offset without mismatch, inputs from the counter | +1.45 ps | not measured | +1.32 ps | bbpd |
| bias | top current at codes 0 and 31 | 2.04 / 6.47 mA | 2.31 / 7.31 mA | 2.12 / 6.67 mA | bias |
| spur | reference spur at 150 MHz | -103.8 dBc (whole CI run) | | | spur |

## Closed loop (bench loop, schematic)

The loop bench first measures the tank with its real loads at the corner and finds the coarse band and
fine code of both channels. The transistor run has every analog block on transistors and the logic in
ngspice through d_cosim. It is entered in lock at N = 31 with about +25 ps of phase error, and runs until
the first zero crossing and the overshoot after it show. The settling runs, one a channel, have the tank
and dividers behavioural and fitted at the corner (the dividers from the transistor run's own div_p and
div_n), the reference buffer and detector on transistors, and run from about 80 ps until a 32-cycle hold
follows lock. Both runs write the gears in the logic's preload: acquisition kp 8 and ki 1/16, tracking kp 2
and ki 1/16.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| channel 31 / 32 coarse code | 20 / 33 | 27 / 38 | 12 / 27 | characterisation, whole CI run |
| fine unit / band step at 4.80 GHz | 0.49 / 12.6 MHz | 0.45 / 15.1 MHz | 0.52 / 10.2 MHz | characterisation |
| phase error at the entry, smaller channel | 80.2 ps | no lock | 81.7 ps | settling runs |
| cycles to lock, slower channel | 162 | no lock | 165 | settling runs |
| phase error peak to peak over the hold, worse channel | 10.2 ps | no lock | 11.7 ps | settling runs |
| mean phase error over the hold, worse channel | -5.1 ps | no lock | -3.2 ps | settling runs |
| cycles whose DCO count is not 31 | 0 | refused | 0 | transistor run |
| wrong-way moves with more than 5 ps of error | 0 | refused | 0 | transistor run |
| overshoot after the first crossing | 26.9 ps | refused | 20.4 ps | transistor run |
| power, analog supplies | 25.5 mW | | 26.6 mW | transistor run |
| power, logic (synthesised, OpenSTA at the corner's Liberty, estimate) | 7.1 mW | | 9.0 mW | scripts/logic_power.sh |
| power, total | 32.7 mW | | 35.6 mW | transistor run and estimate |
| CPU seconds of the bench | 1,585 (by hand) | 2,063 | 1,434 | whole CI run at slow and fast |

The tt column comes from the loop bench of the landed code run by hand at tt (`signoff sim`), because
in the whole CI run of commit 2cee5d8 the tt transistor run stopped four cycles after the detector
turned, before the phase error had turned, and was refused (it now runs eight). The slow and fast columns
come from that CI run. At slow the transistor run
entered at 33.4 ps and its divider did not hold N = 31, and the settling runs fitted to it never crossed
zero.

The whole CI run of commit f3f5465 gave the same design these figures: at tt a hold of 10.2 ps, a mean
of -5.1 ps, no count or sign errors and 32.7 mW (1,633 CPU s), and at fast a hold of 14.9 ps, a mean of
-3.4 ps, no count or sign errors and 35.6 mW (1,765 CPU s). At slow it was refused as before (2,256 CPU s).

The whole loop on transistors at tt (`make loop-transistors`, commit f3f5465, schematic, N = 32) entered
at 80.1 ps, declared lock at cycle 178 and held 8.39 ps peak to peak with a mean of -3.33 ps over its
32-cycle hold, with no count or sign errors in 214 cycles (11,756 CPU s).

The plot below is made by scripts/plot_lock.py from the per-cycle records of an earlier run by hand of
the bench at tt, with the same blocks and gears and a transistor run four cycles shorter. The shaded bands
are the hold windows.

![Lock transient at tt](lock_transient.png)

## Known limits

| Item | State | Run |
|---|---|---|
| Lock at slow | the divider does not hold N = 31 in the transistor run, so no lock row is met at slow | loop, whole CI run |
| Swallow counter at slow | divides N = 31 and 32 at 2.4 GHz but gives no div_p edge at 2.75 GHz | swallow_counter |
| Prescaler at slow | divides with the counter only up to about 4.9 GHz | prescaler |
| Detector offset | not measured at slow (no divider edge in its bench); at tt 30 samples gave -0.33 to +4.27 ps with 5 beyond the search | bbpd |
| Counter stress | mc at 1.36 V at fast; the band counter's clock gate at 1.35 V at tt and 1.52 V at fast | swallow_counter, band_counter |
| Reference buffer | 50.3 ps rise at slow against the 40 ps row | ref_buffer |
| Range margin | 96 MHz at the top (Class-B, fast) and 77 MHz at the bottom (Class-C, fast), against the 100 MHz planned | dco_bands |
| Power budget | LO buffer about 10 mA and prescaler 5.2 mA, over their budget lines; total inside the 50 mW row | lo_buffer, prescaler, loop |
| Model, noise, jitter, lock time, layout, flow, crossings | not built or not run | |
