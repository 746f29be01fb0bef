# peak_detector: comparator decisions pulled by the latch state

The first comparator had its NAND latch on the StrongARM nodes directly. With 1 mV of input and a common mode at or below 0.5 V it resolved the wrong way whenever the latch held the opposite result.

At a low common mode the input pair carries little current, so the StrongARM integrates slowly and a small difference in load on its two nodes decides. The NAND inputs load those nodes by an amount that depends on the state the latch holds.

We now put an inverter on each StrongARM node and drive the latch from the inverters. Both inverters sit in the same state while the comparator evaluates, so the two nodes see the same load. In a scratch run both comparators then decided correctly at plus and minus 1 mV from the opposite previous state, over common modes of 0.35 to 0.65 V.
