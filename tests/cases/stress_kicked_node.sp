Stress gathering on a known deck
* Inside the cell, inner spikes to 2.0 V at 1 ns (before the window) and to 1.6 V at 5 ns, 0.4 V
* past the 1.2 V rail, and dip falls to -0.45 V at 7 ns. The pin is inner through a 1k/1k divider,
* so it stays between 0.3 and 0.8 V after 2 ns.
vsupply vdd 0 1.2

.subckt kicked pin vss
vinner inner vss pwl(0 0.6 0.9n 0.6 1n 2.0 1.1n 2.0 1.2n 0.6 5n 0.6 5.1n 1.6 5.3n 1.6 5.4n 0.6)
vdip dip vss pwl(0 0.6 7n 0.6 7.1n -0.45 7.3n -0.45 7.4n 0.6)
rupper inner pin 1k
rlower pin vss 1k
.ends kicked

x1 pin 0 kicked

.control
set num_threads=1
tran 10p 10n
let supply = 1.2
.endc

.end
