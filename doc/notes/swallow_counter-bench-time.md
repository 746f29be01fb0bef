# Swallow counter testbench: CPU time

The swallow_counter testbench took 229 CPU s at tt and 269 CPU s at slow here, and 208 to 346 s a corner in a whole CI run. It runs two transients (the corner's Class-C top and the 4.8 GHz channel), each with both chains (prescaler and counter at N = 32 and at N = 31), about 1,190 MOS in all.

## Where the time goes

Every step of the old run was set by the largest time step, 0.02 of an input period (4,963 points over 18.8 ns at the tt top), and a 4 ns run at a step of 0.05 took about 4 Newton iterations a point. The run time is then points times devices, and the matrix solver hardly matters:

| Run at tt (same cells) | Analysis CPU s | mc margin top / 4.8 GHz | div skew | stress |
|---|---|---|---|---|
| old testbench, step 0.02 of an input period | 228.6 | 31.08 / 29.58 ps | -0.77 ps | 1.7190 V |
| KLU in place of the sparse solver | 231.5 | identical | identical | identical |
| step 0.05 | 136.4 | 31.18 / 29.82 ps | -0.83 ps | 1.7190 V |
| step 0.10 | 79.5 | 31.99 / 31.32 ps | -1.26 ps | 1.7188 V |
| step 0.10, trtol 1 | 161.3 | 31.55 / 30.23 ps | -0.79 ps | 1.7191 V |
| step 0.10, trtol 3 | 120.7 | 31.45 / 30.20 ps | -0.98 ps | 1.7190 V |
| step 0.07, run ends at the third div_p rise (kept) | 69.9 | 31.58 / 30.06 ps | -0.80 ps | 1.7194 V |

At 0.10 the mc rise came 7.7 ps early and the skew moved by 0.5 ps, so that step is too coarse. A tighter trtol only adds points at every edge, and costs as much as a finer step.

## What we changed

- Each case carries its own largest step in the corner table: 0.07 of an input period, except the top at slow, which keeps 0.02 (see the note on x at the first load).
- The run pauses every 0.2 ns from the earliest possible third div_p rise and ends once both counters have given it. The old fixed stop ran 1 to 2.9 ns past the last measure. The fixed stop stays as a cap, and a counter that never gives its third rise still voids the run through the measures that need it. The pause measures (third32, third31) are in the bench's may_fail.
- The supply for the corner table is read from the source, so the operating point before the first case is gone.
- The stress figure is taken with two vector operations per node over a window from 2 ns, in place of two measures per node. A node missing from the plot, or an empty list, now leaves no stress_v (see the note on the internal nodes).
- The restart interval's pre_clk edges are counted from half an input period before the restart clock. The old start 1 ps before it missed that edge whenever a time point fell in between (4 in place of 5 at tt at a 0.05 step, and 6 in place of 7 at the slow top in the old testbench itself).

## Checked against the old testbench

Both testbenches ran by hand on the same netlists (the counter as it is, and the prescaler before the change to its output converter), with the headers that signoff writes (schematic):

| Figure | tt, old | tt, new | slow, old | slow, new |
|---|---|---|---|---|
| period, period_31 (top) | 16, 15 | 16, 15 | 16, 16 | 16, 16 |
| period_low, period_31_low | 16, 15 | 16, 15 | 16, 15 | 16, 15 |
| modulus_31, modulus_32 | 0.9630, 0.0361 | 0.9631, 0.0358 | 0.9389, 0.0283 | 0.9389, 0.0283 |
| modulus at 4.8 GHz (mc31, mc32) | 0.9648, 0.0346 | 0.9659, 0.0336 | 0.9650, 0.0305 | 0.9658, 0.0301 |
| mc margin, top / 4.8 GHz | 31.08 / 29.58 ps | 31.58 / 30.06 ps | -14.02 / -14.41 ps | -14.02 / -14.52 ps |
| stress, every node | 1.7190 V | 1.7194 V | 1.6211 V | 1.6211 V |
| div skew, top / 4.8 GHz | -0.65 / -0.77 ps | -0.74 / -0.80 ps | -1.00 / -0.97 ps | -1.00 / -0.97 ps |
| restart interval, top / 4.8 GHz | 5 / 5 | 5 / 5 | 6 / 6 | 7 / 6 |
| analysis CPU s | 228.6 | 70.9 | 268.6 | 175.2 |

The other printed figures moved by at most 0.007 input periods (dco cycles), 0.7 ps (pre_clk high time), 2.5 mV (pre_clk low level) and 0.7 uA (counter supply). The div_p rise time, which no row reads, moved by 2.6 ps at tt.

The slow corner stays over 120 CPU s because its top keeps the fine step, and that case alone takes about 124 CPU s.

## With the prescaler as it is now

Runs of signoff sim with the prescaler's new output converter (schematic, on a loaded machine):

| Figure | tt | slow | fast |
|---|---|---|---|
| period, period_31 | 16, 15 | 16, 15 | 16, 15 |
| period_low, period_31_low | 16, 15 | 16, 15 | 16, 15 |
| modulus_31, modulus_32 | 0.961, 0.038 | 0.957, 0.037 | 0.972, 0.032 |
| mc margin, top / 4.8 GHz | 36.27 / 35.69 ps | -1.98 / -3.48 ps | 59.60 / 58.89 ps |
| stress | 1.952 V | 1.629 V | 2.077 V |
| div skew | -0.77 ps | -3.52 ps (top) | -1.13 ps |
| cpu_s | 90.7 | 180 | 103.5 |

The old testbench on the same netlists at slow (by hand) gave the same counts, mc margin (-1.98 ps) and div skew (-3.52 ps) at the top to the last printed digit, so that skew comes with the new converter and not with the testbench. At 4.8 GHz it gave an mc margin of -2.71 ps against -3.48 ps here (mc settling 152.7 against 153.5 ps), a skew of -1.26 against -1.34 ps, and 5 restart cycles against 6 (counted from another start, as above).

With these netlists, a run of the tt top at the 0.02 step gave a stress of 1.953 V and an mc margin of 35.21 ps, against 1.952 V and 36.27 ps at 0.07.
