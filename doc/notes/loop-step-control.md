# Step control of the transistor run

The transistor run keeps ngspice's default step control (reltol 1e-3, trtol 7) with the time step capped at 1/50 of a DCO period. We tried a looser setting once and checked it against the default on the same deck.

The deck was the transistor run at tt of the first preloaded bench, 16.5 reference cycles with every analog block on transistors and the logic in d_cosim (N = 31, acquisition kp 12 and ki 1/16, tracking kp 1 and ki 1/16). The loose run set reltol 2e-3 and trtol 10. Its entry came one DCO period late because the divider's first period after a restart runs long, so the error slewed from +208 ps through zero and settled near -40 ps, which exercises both the slew and the limit cycle.

| Run | Time points | Points a DCO period | CPU s |
|---|---|---|---|
| default (reltol 1e-3, trtol 7) | 39,424 | 70 | 1,278 |
| loose (reltol 2e-3, trtol 10) | 33,131 | 60 | 1,081 |

| Cycle | Default (ps) | Loose (ps) | Difference (ps) |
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

The loose run drifts about 0.7 ps a cycle from the default, which is a frequency error of about 20 ppm in the integrated tank, and reaches 10.4 ps at cycle 11. That is half of the 20 ps hold limit, so it is not well under the figures judged, and it saved only 16 % of the points. We therefore keep the default tolerances. At the default the run already takes 70 points a DCO period against the cap of 50, so step control no longer dominates the cost as it did in the first loop (148 a period). The time is now saved by running fewer cycles: the logic is preloaded before the first reference edge, the run enters in lock, and it stops two cycles after the detector's first turn.
