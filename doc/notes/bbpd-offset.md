# Detector offset from the StrongARM decision time

The first detector fed d_p and d_n straight into a 2 um StrongARM pair. With rail-to-rail data that switches within 30 ps, the StrongARM keeps integrating the inputs until its latch has committed, about 54 ps after the clk edge at tt. Early then read 1 for a divider edge up to 54 ps late. Making the tail, pair and latch twice as wide only moved this by 7 ps.

We put a matched data buffer in front of the pair to delay the data by about as much as the decision time. Two inverters a side brought the offset to about +4 ps at tt and -2 ps at slow in a single-edge search, but the multi-cycle testbench then showed a second fault: when the data swaps during evaluation, the pair device on the losing side turns off, so its output stops near 0.5 V and the SR latch reads it as a marginal low. Early came out 0 for a divider that led by 10 ps.

Two always-on devices from left and right to the tail now let the losing side fall fully. They also shorten the decision time, so the data buffer became a single crossed inverter (in_p driven from d_n, in_n from d_p). With 1 um always-on devices the two-cycle offset search gave +14 ps at tt. At 0.5 um the decision is slower again. Without mismatch the search then gives +1.17 ps at tt, +0.01 ps at the slow corner and +0.14 ps at the fast corner.

Note that the offset moves with the buffer's edge rate as much as with its delay, and a search on a single edge from the operating point disagrees with the two-cycle search by several ps. Any resize must be checked with the two-cycle search at tt and slow.

Three mismatch samples at the slow corner gave +2.63, -0.53 and -2.29 ps. That spread is larger than the pair's voltage offset alone would give, so the crossed buffers and the latch probably contribute too. Upsizing them will move the offset without mismatch again, so it must be retuned with the search afterwards.
