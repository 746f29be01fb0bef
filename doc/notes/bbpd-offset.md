# Detector offset from the StrongARM decision time

The first detector fed d_p and d_n straight into a 2 um StrongARM pair. With rail-to-rail data that switches within 30 ps, the StrongARM keeps integrating the inputs until its latch has committed, about 54 ps after the clk edge at tt. Early then read 1 for a divider edge up to 54 ps late. Making the tail, pair and latch twice as wide only moved this by 7 ps.

We put a matched data buffer in front of the pair to delay the data by about as much as the decision time. Two inverters a side brought the offset to about +4 ps at tt and -2 ps at slow in a single-edge search, but the multi-cycle testbench then showed a second fault: when the data swaps during evaluation, the pair device on the losing side turns off, so its output stops near 0.5 V and the SR latch reads it as a marginal low. Early came out 0 for a divider that led by 10 ps.

Two always-on devices from left and right to the tail now let the losing side fall fully. They also shorten the decision time, so the data buffer became a single crossed inverter (in_p driven from d_n, in_n from d_p). With 1 um always-on devices the two-cycle offset search gave +14 ps at tt. At 0.5 um the decision is slower again.

Note that the offset moves with the buffer's edge rate as much as with its delay, and with the tail width. Any resize must be checked at tt and slow, and the tail width is the knob that centres the offset afterwards.

## Mismatch

The 30-sample mismatch run at slow then gave -3.60 to +4.38 ps, one sample over the 4 ps limit. The spread comes from the whole integration window rather than from the pair's voltage offset, because every device that carries current before the latch commits shifts the decision time. We ran the offset search on a hand-run deck with kit-inverter drivers at slow, twelve samples with mismatch in one group of devices at a time (mm_ok=0 on the others):

| Group with mismatch | Offset sigma, ps |
|---|---|
| always-on devices, 0.5/0.13 um | 0.82 |
| input buffers | 0.42 |
| latch nmos | 0.42 |
| tail, SR latch, clock inverter, flop | 0.46 |
| input pair | 0.27 |
| latch pmos, precharge | about 0.3, each with one sample near -4 ps |

Setting the kit's length and width mismatch to zero did not shrink the spread, so the threshold and mobility terms dominate and area is the cure. We quadrupled the area of the always-on devices at the same ratio (1/0.26 um), doubled the widths of the buffers, the pair and the latch, and lengthened the precharge devices to 0.3 um, which also weakens them while clk rises. With a 16 um tail the larger devices gave +2.9 to +3.8 ps at the three corners, and with 8 um -2.5 ps at slow. A 10 um tail centres the slow corner.

| Hand-run deck, no mismatch | tt | slow | fast |
|---|---|---|---|
| first sizes | +0.46 ps | -0.67 ps | +0.02 ps |
| present sizes | +1.57 ps | -0.46 ps | +1.54 ps |

| Hand-run deck, 30 samples at slow | Mean | Sigma | Range |
|---|---|---|---|
| first sizes | -0.82 ps | 1.56 ps | -4.12 to +2.37 ps |
| present sizes | -0.55 ps | 1.01 ps | -2.38 to +1.59 ps |

The data buffers now load each of d_p and d_n with about 12 fF of gate instead of 6 fF.

The deck behind these tables drives d_p and d_n from matched kit inverters, and on it those sizes gave a mean of +1.65 ps and a sigma of 0.82 ps over 30 samples at tt.

## With the counter's own edges

The offset testbench takes d_p and d_n from the swallow counter's own outputs and clk from the reference buffer (see the note on the detector testbench inputs). With the sizes above, its 30-sample run at tt gave +0.21 to +6.51 ps, a mean of +3.33 ps and a sigma of 1.52 ps, so 11 samples were over 4 ps (nominal run +2.31 ps, fast +1.79 ps). The spread stayed the same with mismatch in the detector alone, and it did not follow the counter's output skew. The counter's edges are slow: d_p rises in 58 ps and d_n falls in 44 ps (20 to 80 %) into the 12 fF buffer gate and 5 fF of wire.

We ran the testbench at tt with mismatch in one group of detector devices at a time (mm_ok=0 on the rest, the counter and the reference buffer), six samples a group:

| Group with mismatch | Offset range, ps |
|---|---|
| input buffers | +1.9 to +3.1 |
| always-on devices | +2.2 to +3.1 |
| input pair and tail | +2.2 to +4.4 |
| latch and precharge | +1.9 to +5.6 |

The latch now dominates, because it starts to regenerate while in_p and in_n are still swapping. Doubling the latch widths at the same length took the two worst samples from +5.6 and +4.6 ps to within 1.1 ps of the nominal run. Part of what is left is the search's last bracket, which is about 0.75 ps wide.

We first tried sharper inputs instead: two inverters a side from d_p and d_n (1.5/3 um, then 2/4 and 4/8 um, crossed) and a two-stage clock buffer in front of the tail. This halved the load on d_p and d_n and gave 35 to 41 ps edges there, but the extra stages add their own delay mismatch, and eight samples at tt spread from -5.0 to +4.0 ps (sigma 3.0 ps). We dropped it.

The wider latch slows the decision at slow more than at tt. On the kit-inverter deck, with 8/4 um latch devices and a 10 um tail, slow came out 3.5 ps below tt. A wider tail and a narrower latch nmos close the gap again:

| Kit-inverter deck, no mismatch | tt | slow | fast |
|---|---|---|---|
| earlier sizes | +1.57 ps | -0.46 ps | +1.54 ps |
| latch 8/4 um, tail 10 um, always-on 1.2 um | -2.32 ps | -5.80 ps | -1.62 ps |
| latch 6/4 um, tail 12 um, always-on 1.2 um | +0.88 ps | -1.37 ps | |

Eight samples at slow on that deck gave a sigma of 1.05 ps for these sizes, as for the earlier ones. The always-on width is a strong knob at every corner (1, 1.25 and 1.5 um gave -3.7, +1.5 and +3.3 ps at tt on the offset testbench), and the tail width moves slow more than tt.

| Offset testbench, no mismatch | tt | slow | fast |
|---|---|---|---|
| earlier sizes | +2.31 ps | no divider edge | +1.79 ps |
| latch 6/4 um, tail 12 um, always-on 1.2 um | +1.45 ps | no divider edge | +1.32 ps |

| Offset testbench, 30 samples at tt | Range | Mean | Sigma |
|---|---|---|---|
| earlier sizes | +0.21 to +6.51 ps | +3.33 ps | 1.52 ps |
| latch 8/4 um, tail 10 um, always-on 1.2 um | -2.81 to +2.61 ps | +0.03 ps | 1.25 ps |
| latch 6/4 um, tail 12 um, always-on 1.2 um, 25 samples found | -0.33 to +4.27 ps | +2.28 ps | 1.39 ps |

Five samples of those sizes at tt lay above the search's reach (about +4.5 ps, see the note on the testbench inputs), so tt carried a positive offset of about +2.5 ps on average. We accepted this to centre slow, where the row is judged.

At tt the offset testbench read about 0.75 ps above the kit-inverter deck for both sets of sizes. All the runs above had the counter driven by a 50 % pre_clk, which gives no divider edge at slow, and the reference buffer of the time.

## A sharper clk edge

With pre_clk as the prescaler gives it (see the note on the testbench inputs) the offset testbench runs at slow. The reference buffer was then being resized for its rise-time row, and its clk edge into the detector at slow went from 64 ps to 29 ps (10 to 90 %, hand-run deck). The sharper edge starts the StrongARM's evaluation sooner after clk crosses half supply, while the data still comes through the same buffer, so the divider must lead by more:

| Offset testbench, no mismatch, always-on 1.2/0.26 um | tt | slow |
|---|---|---|
| 64 ps clk edge at slow | +1.66 ps | +0.27 ps |
| 29 ps clk edge at slow | +7.24 ps | +7.61 ps |

Three mismatch samples at slow gave +7.1 ps, +9.1 ps and a third above +11.3 ps, beyond the search. We re-centred with the always-on devices, keeping their area near 0.3 um2 or above by lengthening them, since their mismatch was the largest share of the spread:

| Always-on devices | slow | tt |
|---|---|---|
| 1.2/0.26 um | +7.61 ps | +7.24 ps |
| 0.9/0.26 um | +3.25 ps | |
| 0.7/0.26 um | +1.79 ps | |
| 0.9/0.34 um | +2.52 ps | +1.87 ps |
| 1/0.44 um | -1.93 ps | +0.70 ps |
| 1/0.6 um | -5.74 ps | |

These are hand runs of the offset testbench with the detector swapped, schematic, no mismatch, with the other sizes of the time (input buffer 3/6 um, tail 12 um, latch nmos 6 um) and the counter then committed. The offset falls steeply with the devices' strength, and 1 against 0.6 um of channel moved slow by 3.8 ps. With 1/0.44 um the offset testbench gave +0.28 ps at fast.

With 1/0.44 um, three mismatch samples at slow gave -0.98, -0.79 and +1.02 ps, and the 30-sample run at slow -3.83 to +2.73 ps (mean -0.87 ps, sigma 1.48 ps), which met the row. The block testbench passed at all three corners.

## The reworked counter

The swallow counter was then reworked for its miscount at slow (balanced clock buffer, count and output clock gates skewed for a fast rise), and the offset moved with its output edges. With the sizes above the offset testbench gave -1.32 ps at slow, +2.89 ps at tt and +0.67 ps at fast. tt was now too close to the block testbench's +3 ps, so we looked for sizes that move tt and slow apart by less. These are hand runs of the offset testbench, schematic, no mismatch. The counter changed twice more during them, which moves a row by up to about 1 ps.

| Input buffer, tail, always-on, latch nmos | slow | tt | fast |
|---|---|---|---|
| 3/6, 12, 1/0.44, 6 um | -1.32 ps | +2.89 ps | +0.67 ps |
| 3/6, 18, 1/0.44, 6 um | +1.19 ps | +4.08 ps | |
| 4/8, 12, 1/0.44, 6 um | -0.20 ps | +2.85 ps | |
| 4/8, 12, 1/0.44, 8 um | -0.74 ps | +1.12 ps | +0.87 ps |
| 4/8, 15, 1/0.44, 8 um | +0.47 ps | +2.49 ps | +1.16 ps |
| 4/8, 16, 1/0.44, 10 um | -3.01 ps | -0.47 ps | |
| 4/8, 15, 0.9/0.34, 10 um | -1.67 ps | +0.02 ps | |
| 4/8, 20, 0.9/0.34, 10 um | +1.20 ps | +0.91 ps | |

A wider latch nmos lowers every corner, tt more than slow at first. A longer always-on channel pulls slow down more than tt, and a wider tail lifts slow more than tt. The present sizes are 4/8, 17, 0.9/0.34 and 10 um.

| 30 samples at slow, offset testbench | Range | Mean | Sigma |
|---|---|---|---|
| 3/6, 12, 1/0.44, 6 um, counter then committed | -3.83 to +2.73 ps | -0.87 ps | 1.48 ps |
| 4/8, 12, 1/0.44, 8 um, reworked counter | -4.48 to +1.72 ps | -1.57 ps | 1.63 ps |
| 4/8, 19, 0.9/0.34, 10 um (present), reworked counter | -2.56 to +4.78 ps | +0.77 ps | 2.01 ps |

The last run misses the row by one sample (+4.78 ps, sample 24), and the shorter always-on devices widened the spread. A tail of about 17 um would move slow down by about 1.2 ps and centre that run, but it was not run over 30 samples. Two later 30-sample runs went onto later versions of the counter and measured the counter rather than the detector. In them d_p rose 35 ps before d_n fell in some samples (sample 1), d_p gave no edge near clk in others (sample 4, a last rise at 2.1 ns), and several searches found no flip within 10 ps. Two directions are left untried: always-on devices of the same strength and twice the area, and a tail and latch sized so that a longer always-on channel no longer parts slow from tt.

With the present sizes and the latest counter, the offset testbench gave -0.76 ps at slow, +0.75 ps at tt and +1.25 ps at fast (nominal, schematic), and the block testbench passed at every corner:

| Block testbench, schematic | slow | tt | fast |
|---|---|---|---|
| skew_m3_ps, early_m3 | -3.00 ps, 0 | -3.00 ps, 0 | -3.17 ps, 0 |
| skew_p3_ps, early_p3 | +3.13 ps, 1 | +3.48 ps, 1 | +2.53 ps, 1 |
| idd_ma | 0.0370 mA | 0.0282 mA | 0.0378 mA |

The larger latch, input buffer and tail cost supply current. On the offset testbench at slow, idd_ma rose from 0.0234 mA with the sizes before this rework (sharper clk, counter then committed) to 0.0331 mA with the present ones (latest counter), so the detector now draws about 10 uA more. This must be won back, for example with a narrower latch pmos, before the sizes are final.

## After the memory fix

The memory fix (note "Detector memory from precharge and latch loading") put an inverter on set_b and reset_b, doubled their precharge devices and replaced the NAND latch. The testbenches also began to start the reference buffer settled (note "Detector testbenches: reference buffer not settled at the first edge"). Together these moved the slow offset down, and the tail had lost most of its pull on it:

| bbpd, nominal, schematic | slow | tt | fast |
|---|---|---|---|
| tail 19 um, always-on 0.9/0.34 um | -2.44 ps | -0.04 ps | -0.26 ps |
| tail 21 um, always-on 0.9/0.34 um | -2.23 ps | | |
| tail 19 um, always-on 1/0.34 um | -1.16 ps | | |
| tail 19 um, always-on 1.05/0.34 um | -1.81 ps | | |
| tail 19 um, always-on 1.2/0.34 um | +0.78 ps | | |
| tail 19 um, always-on 1.1/0.3 um | +0.78 ps | | |

The search's last bracket is 0.6 to 0.8 ps wide, so single runs differ by up to that much (1 and 1.05 um above). The always-on width is the knob again, at about 10 ps a um.

| bbpd, 30 samples at slow, schematic | Range | Mean | Sigma | CPU in all |
|---|---|---|---|---|
| always-on 1/0.34 um | -3.07 to +0.97 ps | -1.14 ps | 1.02 ps | 1154 s |
| always-on 1.1/0.34 um (present) | -2.32 to +2.28 ps | -0.05 ps | 1.04 ps | 1202 s |

Both meet the row, and the present sizes also meet the mean plus and minus three sigma (-3.17 to +3.07 ps). The spread is half that of the last run before the fix (sigma 2.01 ps). We have not split the change between the settled reference start and the latch buffer.
