# Time steps in the detector testbenches

The first block testbench ran with a 2 ps maximum step and stopped with "Timestep too small" on the driver supply, exactly at a corner of the divider PWL while clk was high. The same deck ran with 1 ps and with 5 ps steps, so it was a step-control problem at that breakpoint and not a circuit fault.

Since the testbenches take the swallow counter's outputs, a 1 ps step over the whole run costs far too much, and a loose step moves the offset. On a hand-run deck with kit-inverter drivers at tt, the offset came out as follows.

| Maximum step | Offset |
|---|---|
| 1 ps | +1.106 ps |
| 2 ps | +1.118 ps |
| 5 ps | +1.126 ps |
| 10 ps | +1.001 ps |
| 20 ps | -1.536 ps |
| 40 ps | -0.931 ps |

The error comes both from the decision itself and from the interpolated edge times. A pulse source with a 2 ps period did not add time points, but a PWL source does, since every corner of a PWL is a breakpoint. The testbenches now place a PWL with a corner every 4 ps from 100 ps before the clk edge to 200 ps after it, on a 1 kohm load, and run with a 40 ps maximum step elsewhere. With it the same deck gave +1.112 ps at a 10, 20 and 40 ps maximum step.

With the counter, a 10 ps maximum step without the window gave an offset 0.8 ps above the 5 ps one at tt, so the window is needed there too.

The window's breakpoints cost about four time points each, and with the 4 ps grid the window held more than half of a run's points (634 against 303 without it, tt, hand-run deck). The testbenches now place a corner every 8 ps over the same span. On the offset testbench at slow without mismatch, the 4 ps grid gave a last bracket of -0.16 to +0.36 ps and the 8 ps grid -0.15 to +0.69 ps, with no decision that disagreed, while the 8 ps grid cost about a quarter less a run. Outside the window the counter's edges are not pinned, so its edge times move by a few ps with the window's position. That moves where a run lands, but not the skew that the run measures, since both edges fall inside the window.
