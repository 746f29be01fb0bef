# Class-C amplitude against vb

We expected the usual Class-C curve, in which the amplitude grows as vb falls from the top code and then
collapses. With the hv pair at 1.2 V it only falls. A pair scan with 360 to 600 um of hv width gave the
same shape. The pair needs about 1 V of gate-source voltage at its current peaks, so as vb falls the tail
node falls with it, the tail device leaves saturation and the core current drops (3.95 mA in Class-B,
3.58 mA at vb = 0.92 V, 3.29 mA at vb = 0.85 V). More width would buy headroom, but 480 um already uses
most of the fixed-capacitance budget.

| vb (DAC code) | Amplitude, V differential peak | Core current, mA | Tail node, V |
|---|---|---|---|
| 1.2 V (Class-B) | 0.825 | 3.95 | 0.48 |
| 0.92 V (31) | 0.745 | 3.58 | 0.24 |
| 0.86 V (28) | 0.686 | 3.29 | 0.18 |

These are coarse 32, fine 32 runs at tt with the final pair. The code 28 row was run before the last change
to the fine-bank varactor, which moved the frequency by under 0.1 %.

We therefore run Class-C at the top code, 31, which gives 0.745 V at tail code 4. Oscillation continues
well below it (0.52 V at 0.70 V in a pair-only scan). Note that a trim that starts at the top code and steps
down until the amplitude passes the target will hand over at once when the target is met at the top code,
or will never meet it if it is not. The tail code is the knob that moves this amplitude.
