# Fine bank range too short at the slow corner

The first fine bank gave adjacent coarse bands only 18 % of overlap at the slow corner (band step 17.1 MHz
against about 21 MHz of fine range), under the specification's 20 %. Its varactor gates sat at 0.6 V, close
to the lv threshold, so an on unit left inversion over the lower part of every swing and lost much of its
capacitance. The hot, slow device made this worse, which is why the range shrank at slow while the MIM coarse
step grew. The varactor was also drawn at l = 0.15 um, where the model's effective channel is so short that
the swing is mostly a fixed overlap term: at slow, w from 0.15 to 0.2 um added only 6 % of tuning range.

We raised the gate bias to 5/8 of vdd (0.75 V at tt), which keeps an on unit strongly inverted over the
swing, and drew the varactor at l = 0.2 um, which adds about half again to its swing. The unit count, the
rfmode=1 lv varactor, the MIM coupling and the coarse LSB are unchanged. A small-signal C-V sweep of one
varactor at 4.8 GHz shows the two steps:

| Swing of one varactor, fF (on less off) | gate at 0.6 V | gate at 0.75 V |
|---|---|---|
| w 0.15, l 0.15 um, ss, 125 C | 0.57 | 0.63 |
| w 0.15, l 0.20 um, ss, 125 C | | 0.96 |

The ratio that sets the overlap is the fine range (63 units) over one coarse step, since both scale with f^3.
We measured it in an oscillator standing in for the new core (the coil, an lv pair of 160 um fed at the
centre tap with 4 mA, a fixed MIM, one coarse cell of the present core and the fine bank), with the rails
preset at their bias and steps taken within one run:

| Stand-in oscillator, 4.3 to 4.5 GHz | tt, unit | tt, range over step | slow, unit | slow, range over step |
|---|---|---|---|---|
| first bank | 0.18 MHz | 1.23 | 0.14 MHz | 0.91 |
| 0.75 V bias, l 0.15 um | 0.24 MHz | 1.60 | 0.19 MHz | 1.22 |
| 0.75 V bias, l 0.20 um (this bank) | 0.35 MHz | 2.35 | 0.28 MHz | 1.84 |

A range of 1.84 steps is 46 % of overlap, against the 30 % that we aim at for the worst corner. The fast
corner of the stand-in did not run (its oscillator stopped).

On the redesigned core, with the bias block at current code 12 (4.0 mA) and coarse code 32, the fine_bank
bench gives:

| fine_bank bench, schematic | tt | slow | fast |
|---|---|---|---|
| Tank frequency at fine 16 | 4.693 GHz | 4.599 GHz | 4.737 GHz |
| Tank amplitude, differential peak | 0.79 V | 0.59 V | 1.07 V |
| fine_unit_mhz, rails settled | 0.449 | 0.408 | 0.409 |
| fine_unit_early_mhz, 0.5 to 1.8 ns after the step | 0.463 | 0.424 | 0.383 |
| stress_v | 1.09 V | 0.96 V | 1.24 V |
| Bank supply | 0.103 mA | 0.087 mA | 0.121 mA |
| CPU time | 85 s | 66 s | 73 s |

At fast the unit is no larger than at slow, because 4 mA gives that corner the largest swing, and the troughs
of the rail then reach below the threshold of an on unit. The overlap of the coarse bands is in the dco_bands
bench, in the note "Band map from bit runs".

The larger unit raises the loop's gain by the same factor, so the loop's gears must be set from the measured
unit at each corner.

Stress stays within the limit at the three corners. The on unit sees the rail's peak over its grounded
channel. The rail's bias is a fixed share of vdd (0.79 V at fast), so the margin shrinks with amplitude: the
1.24 V at fast comes with 1.07 V of differential amplitude. At coarse 63 and fast, where 4 mA gives 1.2 V of
amplitude, a run of the same deck read 1.27 V. A trimmed Class-C core runs well below that amplitude.
