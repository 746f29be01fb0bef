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
| spur | reference spur at 150 MHz | -107.2 dBc | | | spur |

LOOP_SECTION
