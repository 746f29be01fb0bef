# Class-B on transistors at slow

The Class-B fallback runs at start current code 8 in every state of the logic, and at slow its tank swings only about 0.26 V a side there, where the prescaler used to miscount (design review, RC-6). `make loop-classb-slow` runs the loop bench's transistor run in Class-B at slow: the characterisation in Class-B at code 8, one pre-run of the whole top, then 12 reference cycles from an entry at 25 ps and N = 31, with every analog block on transistors. It is not part of CI. It ran once, with the prescaler's 300 fF clock couplers in the tree.

## Result

| Figure | Class-B, slow, schematic |
|---|---|
| Band, fine code (characterisation) | 31, 41.9 |
| Fine unit | 0.443 MHz |
| Amplitude at the band-above run (differential peak) | 0.499 V |
| Preset error at the tank's code | -20.3 units |
| Entry phase error | 27.9 ps |
| Entry frequency error | -1.60 units |
| Cycles logged | 13 |
| count_errors | 0 |
| sign_errors | 0 |
| Analog power | 18.1 mW |
| CPU, whole target | 827 s (transistor run 540 s, pre-run 110 s) |

The dividers counted exactly 31 DCO cycles in every one of the 13 cycles, and the fine code never moved the wrong way. The run was refused for its entry response, because the phase error never crossed zero: it went from 27.9 ps to 241 ps.

## Why the error ran away

The DCO slowed by about 2.4 MHz a reference cycle throughout the run, from 4.6505 GHz in the second cycle to 4.6242 GHz in the thirteenth, while the amplitude fell from 0.576 to 0.516 V. That is far more than the acquisition gear's proportional step of 8 units (3.5 MHz), so the loop could not hold the phase. The Class-B core's presets come from a 20 ns run of the tank at the same codes, as in Class-C, and the falling amplitude says that the core had not settled by then in Class-B. We did not check the cause further. So this run shows that the dividers count at N = 31 in Class-B at slow and that the detector's decisions are right, but not that the loop holds in Class-B there. A Class-B preset run as long as the core's own settling time in Class-B is the next step.
