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
| latch 6/4 um, tail 12 um, always-on 1.2 um (present) | +0.88 ps | -1.37 ps | |

Eight samples at slow on that deck gave a sigma of 1.05 ps for the present sizes, as for the earlier ones. The always-on width is a strong knob at every corner (1, 1.25 and 1.5 um gave -3.7, +1.5 and +3.3 ps at tt on the offset testbench), and the tail width moves slow more than tt.

| Offset testbench, no mismatch | tt | slow | fast |
|---|---|---|---|
| earlier sizes | +2.31 ps | no divider edge | +1.79 ps |
| present sizes | +1.45 ps | no divider edge | +1.32 ps |

| Offset testbench, 30 samples at tt | Range | Mean | Sigma |
|---|---|---|---|
| earlier sizes | +0.21 to +6.51 ps | +3.33 ps | 1.52 ps |
| latch 8/4 um, tail 10 um, always-on 1.2 um | -2.81 to +2.61 ps | +0.03 ps | 1.25 ps |
| present sizes, 25 samples found | -0.33 to +4.27 ps | +2.28 ps | 1.39 ps |

Five samples of the present sizes at tt lay above the search's reach (about +4.5 ps), so tt now carries a positive offset of about +2.5 ps on average. We accepted this to centre slow, where the row is judged.

At tt the offset testbench reads about 0.75 ps above the kit-inverter deck for both sets of sizes, so we expect the present sizes near -0.6 ps at slow without mismatch. The detector's gate load is unchanged on d_p and d_n (about 12 fF a side), and the 12 um tail adds about 2 fF on clk.

The slow corner, where the row is judged, could not be run on the offset testbench, because the swallow counter gives no divider edge at slow in the version we ran against.
