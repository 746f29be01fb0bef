# Band hops set off by phase slewing

In the first closed-loop testbench, a channel just outside the preset band hopped twice instead of once. While the integrator sat pinned at its clamp in the wrong band, the phase error ran away by more than two DCO cycles. After the first hop the loop had the right band but had to slew all that phase back, which held the integrator pinned outside the window for another 32 cycles and caused a second, wrong hop.

A band hop now pulses restart as well, so the divider realigns to the reference and the loop starts the new band with a small phase error. The behavioural loop in tests/rtl/tb_common.svh models the restart by setting the phase error to a tenth of a DCO cycle. With that change the slow and fast preset bands of tests/rtl/tb_lock.sv each hop once and lock.
