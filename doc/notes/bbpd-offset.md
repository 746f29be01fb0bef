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

The deck behind these tables drives d_p and d_n from matched kit inverters, and on it the present sizes give a mean of +1.65 ps and a sigma of 0.82 ps over 30 samples at tt. The offset testbench takes d_p and d_n from the swallow counter's own outputs and clk from the reference buffer (see the note on the detector testbench inputs). Its 30-sample run at tt, with the counter version of the time, gave +0.21 to +6.51 ps, a mean of +3.33 ps and a sigma of 1.52 ps, so 11 samples were over 4 ps (nominal run +2.31 ps). The extra spread is not correlated with the counter's output skew, which varied from -1.4 to +6.2 ps over the samples. With mismatch left in the detector alone (mm_ok=0 on the counter and the reference buffer, hand-run, 12 samples at tt) the spread stayed at a sigma of 1.61 ps and a mean of +3.30 ps, so it is the detector's own mismatch, about twice as sensitive with the counter's output edges as with plain inverters. Part of it is the search's last bracket, which is up to 1 ps wide. The likely cause is the edge shape at d_p and d_n, which the counter's cross-coupled output inverters and the detector's 12 fF of buffer gate both slow down, and it is the next thing to work on. The slow corner, where the row is judged, could not be run, because that counter version gives no divider edge at slow.

| Offset testbench, no mismatch | tt | fast |
|---|---|---|
| present sizes | +2.31 ps | +1.79 ps |
