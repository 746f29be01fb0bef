# Step control of the transistor run

The transistor run keeps ngspice's step control as it comes for a deck with XSPICE devices: reltol 1e-3 and trtol 1, with the time step capped at 1/50 of a DCO period. Note that trtol is 1 and not the default of 7. As soon as a deck holds an XSPICE device (here the bridges and d_cosim), ngspice lowers trtol to 1 for the whole circuit and says so in the log ("Reducing trtol to 1 for xspice 'A' devices"). An `.option trtol` does not undo this. Only the control variable xtrtol does (`set xtrtol=7` before the tran line). The tank runs of the characterisation hold no XSPICE device and run at trtol 7.

This lower trtol is why the transistor run takes about 79 points a DCO period against the cap of 50. The settling runs run at trtol 1 as well, but their only transistors are the reference buffer and the detector, and they sit at the cap (50.5 points a period), so it costs them nothing.

## Trials

Every trial below was checked against the run at the bench's own setting on the same deck, and none was kept.

The first trial, on the transistor run of the first preloaded bench (16.5 cycles at tt, N = 31, acquisition kp 12 and ki 1/16, tracking kp 1 and ki 1/16), set reltol 2e-3 and `.option trtol=10`. ngspice overrode that trtol to 1, so the trial changed reltol alone. Its entry came one DCO period late, so the error slewed from +208 ps through zero and settled near -40 ps.

| Run | Time points | Points a DCO period | CPU s |
|---|---|---|---|
| reltol 1e-3 | 39,424 | 70 | 1,278 |
| reltol 2e-3 | 33,131 | 60 | 1,081 |

| Cycle | reltol 1e-3 (ps) | reltol 2e-3 (ps) | Difference (ps) |
|---|---|---|---|
| 0 | 26.50 | 27.25 | 0.75 |
| 1 | 206.65 | 208.37 | 1.72 |
| 2 | 175.74 | 178.36 | 2.62 |
| 3 | 147.18 | 150.59 | 3.41 |
| 4 | 120.88 | 125.18 | 4.30 |
| 5 | 96.22 | 101.39 | 5.17 |
| 6 | 72.99 | 79.02 | 6.02 |
| 7 | 51.74 | 58.20 | 6.46 |
| 8 | 32.13 | 39.29 | 7.15 |
| 9 | 10.10 | 20.18 | 10.08 |
| 10 | -11.16 | -1.57 | 9.59 |
| 11 | -30.86 | -20.50 | 10.36 |
| 12 | -33.87 | -39.05 | -5.19 |
| 13 | -34.71 | -40.91 | -6.20 |
| 14 | -35.28 | -40.59 | -5.32 |
| 15 | -35.62 | -40.06 | -4.43 |
| 16 | -35.77 | -39.31 | -3.54 |

The looser run drifted about 0.7 ps a cycle from the other, a frequency error of about 20 ppm in the integrated tank, and reached 10.4 ps at cycle 11, half of the 20 ps hold limit.

The second trial gave back trtol 7 with `set xtrtol=7`. We reran the deck of the transistor run of the bench at tt (schematic, the run of the timing comparison in the note on the transistor runtime) by hand, with nothing else changed, so both runs had the same reference phase and preload. The trial reached the cap of 50 points a period and saved 29 % of the run's CPU.

| Run | Time points | Points a DCO period | CPU s | Cycles |
|---|---|---|---|---|
| trtol 1 (bench) | 32,888 | 78.9 | 902 | 13 |
| trtol 7 | 22,415 | 50.1 | 638 | 14 |

| Cycle | trtol 1 (ps) | trtol 7 (ps) | Difference (ps) |
|---|---|---|---|
| 0 | 29.84 | 32.83 | 2.99 |
| 1 | 22.16 | 27.71 | 5.55 |
| 2 | 8.28 | 17.65 | 9.38 |
| 3 | -3.69 | 6.17 | 9.86 |
| 4 | -14.34 | -3.36 | 10.98 |
| 5 | -24.79 | -12.04 | 12.75 |
| 6 | -26.45 | -20.42 | 6.03 |
| 7 | -26.80 | -19.84 | 6.96 |
| 8 | -26.92 | -18.03 | 8.90 |
| 9 | -26.82 | -16.00 | 10.83 |
| 10 | -26.47 | -13.78 | 12.69 |
| 11 | -25.96 | -11.33 | 14.63 |
| 12 | -25.27 | -8.64 | 16.63 |

The error drifted about 2 ps a cycle, so the DCO ran some 300 ppm slower in the trial. The crossing moved from cycle 3 to cycle 4 and the overshoot from 26.9 to 20.4 ps. Count errors (0), sign errors (0) and the analog power (25.52 against 25.50 mW) did not move. Trapezoidal integration runs an oscillator slow by about (2 pi / points a period)^2 / 12, 0.13 % at 50 points a period, so any step control that takes fewer points in the tank's period moves the DCO's free-running frequency, and the loop sees that as a frequency step. We therefore keep trtol 1.

A third probe raised chgtol from 1e-14 to 1e-13 on the pre-run of the same deck (11.7 ns). It took 4,750 time points against 4,805, so the charge tolerance does not set the step here, and it was not taken further.
