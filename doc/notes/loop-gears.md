# Gears of the loop filter

The logic resets to the two gears below, and the loop bench writes no gain word in its preload, so every settling and transistor run verifies the reset values.

| Gear | kp (fine units) | ki (sixteenths of a unit) | GAIN word |
|---|---|---|---|
| acquisition | 8 | 1 | 0x0108 |
| tracking | 2 | 1 | 0x0102 |

The first reset values of the logic (acquisition kp 8 and ki 16, that is one unit a cycle) let the integral path outweigh the proportional one for a large step. From a start error E the proportional path alone slews the phase by kp g a cycle, where g is the phase step of one fine unit held for one reference cycle (g = unit / f_DCO / f_ref, 0.44 ps at tt with a 0.32 MHz unit). The error therefore reaches zero after about n = E / (kp g) cycles, while the integrator has walked ki n away from the channel's code. When that walk is larger than kp the DCO is still off frequency after the code flips at the crossing, and the loop overshoots and rings. At fast the first loop walked about one unit a cycle for 25 cycles before its first crossing, reached -65 ps from 110.7 ps and was still ringing when the hold window opened.

With ki at 1/16 the walk over the slew is at most about 2 units for the largest start we allow (110 ps) at the smallest g of any corner (0.40 ps, a 0.29 MHz unit), against a proportional step of 8 units, so the first crossing is damped at every corner's measured fine unit. The integrator still follows a preset that is off by a unit or two, because the proportional path holds the error near zero while the integrator moves the mean code. The tracking gear's proportional step is 2 units rather than 1 (see below).

We chose the values with a phase-domain sketch of the filter (the register map's rules with one cycle of decision latency, outside the project) over start errors of 60 to 110 ps, g from 0.40 to 1.0 ps and preset errors of up to one unit either way. It gave a first crossing within 36 cycles and at most 19 ps of error past zero, against 39 ps at the reset values. The settling runs at every corner are the check.

## Tracking gear

With kp at 1 in the tracking gear the settling runs at tt (new core, counter with matched outputs) held
within a few picoseconds of zero but never asserted lock in 400 cycles. The detector's decisions came in
runs of 8 to 9 cycles, and the lock detector wants a sign change at least once every 8 cycles. A
phase-domain sketch of the filter with one cycle of latency gives runs of at most 5 cycles for an ideal
detector, and 8 to 11 cycles with 1 to 2 ps of hysteresis, so the detector's own memory sets the run
length. We doubled the tracking gear's proportional step. The next settling runs at tt locked after 163 and
164 cycles and held 5.0 and 9.9 ps peak to peak (channels 32 and 31).
