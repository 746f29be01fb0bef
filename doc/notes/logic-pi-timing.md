# PI step too deep for one cycle at the slow corner

The first PI filter computed the step as one serial chain: a base select (integrator, limit-cycle mean or hop), the ki add and clamp, the rounding, the kp add and clamp, and the thermometer decode, with early steering the first add. Synthesised to sg13g2_stdcell and timed in OpenSTA with the slow Liberty (1.08 V, 125 C), a 5 % late derate and no buffering, the worst register-to-register path was about 14 ns against the 6.67 ns period. early itself arrives only half a cycle before the edge that uses it, because the detector retimes it on the falling edge.

We rebuilt the step so that both outcomes are computed from flops and early only drives the final select. The kp and ki terms fold into one registered offset per gear and direction (code = clamp((integrator + 8 ± (ki + 16 kp)) >> 4), which equals the rounded, clamped integrator plus kp). The turning value stored at each sign change already carries the tracking step for the next sign change, and the hop request from the lock detector is registered. With the same setup the worst path then had 0.9 ns of positive slack before any buffering, and early, given an input delay of half a period, had 0.4 ns. The reset net (about 350 flops on one flop output) still fails recovery until the flow buffers it.
