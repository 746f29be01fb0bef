# Detector testbench time

In the last whole CI run the two-edge testbench (bbpd_memory) took 348, 263 and 359 CPU s at tt, slow and fast, and the offset search (bbpd) 27 to 50 CPU s a mismatch sample at slow, 1,093 s for the 30 samples. We aim at 150 CPU s a corner for the two-edge testbench, a share of the 15 CPU minutes a corner that the block testbenches have together, and at about 650 s for the 30 samples, inside their 15 CPU minutes. Both searches spent most of their runs halving a wide bracket, one run a halving, while nearly all of a run's time goes into the swallow counter. We now run fewer runs.

## Where a run's time goes

A two-edge run lasts about 51 ns of transient and takes about 4,160 time points at tt (12 ps on average), and an offset run about 4.5 ns and 460 points. The points are set by the truncation error at the counter's edges, not by the step limits. One two-edge run at tt (schematic, hand-run copy of the testbench) gave these:

| Transient, tt | Points | Skews of the test edges |
|---|---|---|
| tran 10p, maximum step 40p (the testbench) | 4161 | +0.16 and -0.67 ps |
| maximum step 100p | 4157 | +0.16 and -0.67 ps |
| print step 40p | 4159 | +0.16 and -0.67 ps |
| trtol=20 | 3334 | -3.58 and -4.51 ps |

A looser trtol cut a fifth of the points but moved the counter's edges, and so the skews, by about 4 ps, and the stress figure by 23 mV, so the step control stays as it was. In an offset run at slow the operating point takes about 0.55 s of 5.2 s, and the transient averages 3.7 Newton iterations a point.

## Two-edge testbench

The search keeps its figures and its 0.25 ps bracket, but starts where the answer is expected:

- The first run aims both test edges at a flip point from a table for the corner (1.955, 3.03 and 1.99 ps at slow, tt and fast), with a landing correction for each test edge, so that the first run lands within about 0.1 ps of it.
- A test with one end of its bracket aims 0.2 ps past it. If the flip point is further away, it aims 0.2 ps past the new end and then doubles the step each run. A test with both ends halves its bracket as before.
- The next shift of a test edge takes the slope of skew against shift from its last two runs (about 1.3 for the early test at slow).
- Once a run counts, its history edges keep their shifts, and edge 0 is only moved back to 20 ps when it is more than 2 ps off. Re-centring it and re-aiming the history every run moved the test edges by up to 0.1 ps, and the history edges at fast swung by about 1.4 ps from run to run.
- Once the late test is done, a run stops after the early test edge, at half the length.
- Stress and supply current come from the first run that counts. Over one run the stress differs from the peak over all runs by under 2 mV.

The table must be refreshed when the detector or its inputs change, since a flip point away from its entry costs runs. With the fault below, whose late flip point lies 1.5 ps above the slow entry, the search took nine runs.

Repeated decisions near the flip point do not agree to better than about 0.2 ps. At fast, after late history, the test decided late at 2.09 and 2.17 ps and early at 2.06, 2.07 and 2.15 ps in different runs. A test that decides early at most 0.25 ps below a late one, or the other way round, therefore closes its bracket on those two. Larger disagreements still end the testbench when they pass 0.5 ps. So memory_ps is good to about 0.1 ps with either search.

Where a test lands is not exact either. The early test at slow moves about 1.3 ps for each ps of shift, which the slope takes care of from the second run on. The late test at fast did not move at all in its second run in four runs out of four (aimed 0.2 ps up, landed 0.01 to 0.03 ps down), while the early test moved 0.15 ps, and in the third run it moved as aimed. We have not found the cause. Holding the fine windows still between runs did not change it. So at fast the late test mostly needs a third full run, where tt took two runs and slow two and a half.

| bbpd_memory, schematic | tt, before | tt, now | slow, before | slow, now | fast, now |
|---|---|---|---|---|---|
| flip after early history | 2.95 to 3.06 ps | 2.85 to 3.03 ps | 1.87 to 2.01 ps | 1.78 to 1.95 ps | 1.96 to 2.00 ps |
| flip after late history | 2.97 to 3.14 ps | 2.79 to 3.02 ps | 1.92 to 2.07 ps | 1.95 to 2.11 ps | 1.97 to 2.15 ps |
| memory_ps | +0.025 ps | -0.0175 ps | +0.0275 ps | +0.0825 ps | +0.040 ps |
| stress_v (worst node) | 1.3733 V (left) | 1.3729 V (left) | 1.2672 V (in_p) | 1.2661 V (in_p) | 1.5261 V (left) |
| idd_ma | 0.03211 mA | 0.03217 mA | 0.03043 mA | 0.03040 mA | 0.03452 mA |
| runs | 7 | 2 | 7 | 2 and a half run | 3 |
| cpu_s | 402.9 | 105.6 and 152.3 | 314.2 | 114.9 | 213.8 |

Every column ran through signoff sim on the same tree, with up to eight simulations sharing the machine, so a full run cost 37 to 76 CPU s (the last CI run's totals, over seven runs, give about 50 s at tt and 38 s at slow). The same two runs at tt took 105.6 s once and 152.3 s when repeated, so the run counts say more than the seconds. The bracket of each flip point is given in place of its middle. At tt and slow the new brackets overlap the earlier ones, and memory_ps moved by 0.04 and 0.055 ps, within what repeated decisions allow. The fast column was not run with the earlier search here (the last CI run gave +0.065 ps). At fast the testbench is still over its 150 s.

The fault bbpd_precharge_small (precharge devices on set_b and reset_b back at 0.5 um) still fails detector_memory through this testbench, at slow. On a patched copy of the tree it gave these:

| Fault bbpd_precharge_small, schematic | Flip points after early / late history | memory_ps | Runs, cpu_s |
|---|---|---|---|
| tt, earlier search | 2.94 / 3.01 ps | +0.035 ps | 7, 387.5 |
| tt, this search | 3.03 / 2.99 ps | -0.020 ps | 3, 174.1 |
| slow, this search | 1.245 / 3.445 ps | +1.10 ps | 9, 357.6 |

At tt the fault moves neither flip point by more than about 0.1 ps with either search, so detector_memory catches it at slow. It was not run at fast here.

## Offset search

The offset search keeps its 1 ps bracket and now allows eight runs. It starts from zero skew instead of halving -10 to +10 ps. Each run aims at zero skew while zero lies more than a step inside what is known of the bracket, and else a step in from the end nearer zero, never past the middle. The step is 0.9 ps for three runs and then doubles. A step of 0.95 ps left brackets of 1.00 ps after landing errors in three of 30 samples, each of which then took a run more. The first run still lands where mismatch puts it (up to about 34 ps from its aim, which realigns) and mostly counts as one far end only.

| bbpd, slow, schematic | Before: offset, bracket, runs, cpu_s | Now: offset, bracket, runs, cpu_s |
|---|---|---|
| sample 1 | +0.626 ps (+0.34 to +0.91), 6, 32.5 | +0.790 ps (+0.34 to +1.24), 3, 22.5 |
| sample 2 | -0.572 ps (-0.92 to -0.22), 5, 26.8 | -0.459 ps (-0.88 to -0.04), 3, 17.0 |
| sample 3 | -1.127 ps (-1.58 to -0.68), 5, 29.1 | -0.463 ps (-0.93 to +0.01), 3, 16.5 |
| sample 4 | -1.027 ps (-1.37 to -0.68), 6, 31.0 | -0.824 ps (-1.27 to -0.38), 4, 24.5 |

Both columns ran through signoff sim with the same seeds. No decision of one search contradicts the other's, and in every sample the two brackets overlap. The offsets still differ by 0.11 to 0.66 ps, because each search gives the middle of a bracket up to 1 ps wide and the two end on different runs. A figure within 0.1 ps of the earlier one would need a bracket of about 0.2 ps in both, which costs two or three runs more a sample.

| bbpd, 30 samples at slow, schematic | Range | Mean | Sigma | Runs a sample | CPU in all |
|---|---|---|---|---|---|
| earlier search, CI run of commit 471aecf | | | | | 1,093 s |
| this search | -2.09 to +2.27 ps | -0.07 ps | 1.13 ps | 3 to 6, mean 3.7 | 781 s |

The row is met, and so is the mean plus and minus three sigma (-3.45 to +3.31 ps). Fifteen samples closed in three runs, eleven in four and four in five or six. A run cost 4.6 to 10.7 CPU s with the machine fully loaded, so the 30 samples took 781 s against the 650 s aimed for. The earlier search took five or six runs on each of the four samples above.
