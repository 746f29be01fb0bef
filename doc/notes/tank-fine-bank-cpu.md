# Fine bank simulation time

With rfmode=1 the kit switches the lv varactor to its NQS model, which is several times slower than the
plain PSP model. In the first bank (two varactors a unit, 128 in all) the fine bank took about 80 % of the
transient time of the whole tank.

Each unit now has one varactor, on tank_p for even units and on tank_n for odd ones, so the bank has 64 NQS
devices. Even so, the fine bank is still about three quarters of the CPU time of a tank run. The unit
imbalance at an odd code is one varactor swing (about 0.6 fF) on one side of a 2.3 pF tank.

The default SPARSE solver is about twice as slow as KLU on this netlist, so our tank benches set
`.option klu`. KLU only breaks .noise, and the tank benches run none.
