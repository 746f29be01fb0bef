# Prescaler at the slow corner

The first prescaler toggled at 3 GHz but not at 4.2 GHz or above at the slow corner (ss, 1.14 V, 125 C). Its latches ran 300 uA into 1.67 kohm and about 40 fF, a 67 ps time constant against a 93 ps half period. The tail, clock pair and data pair were stacked three high, which left the data pair and the tails in triode at 1.14 V, and the force device that made the divide-by-3 decision won only about 60/40 of the shared tail.

We rebuilt the divider around a two-high latch. The clock devices are the tails themselves, so each latch has a clock device at vss and a data or hold pair above it. The loads are 600 ohm, and the data and hold pairs are 12u wide so that their overdrive stays near 0.15 V. With 8u/6u pairs the hold pair's loop gain fell below one at the slow corner and the latches settled into a small-signal oscillation of about 80 mV instead of switching.

The gates are proper CML gates. A NOR latch compares each input with the common mode of qa, taken through two 20 kohm resistors. The first master computes not (qa or qb), and the second slave computes mb and mc, where mc arrives as a CML level (mc_low) from a steered 400 uA tail.

| Corner | Tank swing a side | 4.1 GHz | 5.5 GHz |
|---|---|---|---|
| tt | 0.375 V | N = 31 and 32 | N = 31 and 32 |
| slow | 0.30 V | N = 31 and 32 | divides by 2 with mc low, N not reached |
| fast | 0.375 V | N = 31 and 32 | N = 31 and 32 |

These come from the prescaler testbench with mc and the division period from the swallow counter. At the slow corner we also ran 4.9, 5.05, 5.2 and 5.35 GHz. At 4.9 GHz N = 32 held (32.02) but N = 31 gave 30.84, because the modulus delay (about 310 ps, measured at 4.1 GHz) has reached one and a half input periods (306 ps, see the note on modulus control timing). Above that the counter completed no division period within the run. With mc held low the prescaler still divides by 2 at 5.5 GHz (pre_clk periods of 2.01 input periods), but pre_clk then swings only from 0.45 to 1.15 V, since its high and low phases are each 182 ps. So at the slow corner the range that works with the counter is 4.1 GHz to somewhat below 4.9 GHz, and the top of the band search range is not closed there.

The prescaler testbench now drives the tank at its own amplitude at each corner (0.41 V a side at slow, 0.40 V at tt, 0.43 V at fast) through 20 ohm. At slow (schematic, 62 CPU s) N = 31 and 32 hold at 4.1 GHz (30.98 and 32.00 input periods), and at 5.5 GHz the chain completes no division period although pre_clk swings from -0.02 to 1.08 V. In repro runs of the prescaler and the counter at slow (see the note on the swallow counter's wrong count at slow) N = 31 held from 4.1 to 4.9 GHz, and at 5.2 GHz the counter stopped with mc high. pre_clk was then high for about 240 ps of a 385 ps period, so the counter's clock low phase was too short as well. The top of the band search range (about 5.2 GHz at slow) is still not closed.

We also drew the latches (12u at ng=4, the 8u clock devices at ng=2), the converter, the output driver and the mc steering pair in fingers, with the widths kept. The current fell from 4.77 to 4.46 mA at slow and from 5.91 to 5.53 mA at fast (prescaler testbench, schematic; tt not run), because the split tails are weaker at the same bias. The division held at both corners, but prescaler_divide_by_3 fell to 2.9876 at slow and 2.98564 at fast, against 2.99332 and 2.9921 before. The stretched period ends about 3 ps early and the next one is as much longer, so the count is exact and only the edge timing moved. The prescaler was left single-finger. The attempt is described with the counter's in the note on the swallow counter's wrong count at slow.

The chain now counts at slow up to the corner's top frequency in both modes (note "Swallow counter at the top of band search, slow corner", and the note on the Class-B amplitude for the couplers).
