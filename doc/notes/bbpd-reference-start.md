# Detector testbenches: reference buffer not settled at the first edge

The detector testbenches start the 150 MHz sine at zero going negative, so that the operating point leaves the reference buffer's 1 pF coupling capacitor with the charge it holds at rest. The first two-edge runs showed that this is not the charge it holds while the sine runs. Once the first stage switches, the charge pumped through its gate capacitance moves the gate's mean by 20 to 35 mV, and the 40 kohm feedback then takes about 15 reference cycles to bring it back. In that time the clk edge drifts late by tens of ps.

We ran the reference buffer on its own with the detector as its load, on hand-run decks (schematic, no mismatch), and measured the lag of each clk edge behind the sine start:

| Corner | First edge | Edge 3 | Edge 19 |
|---|---|---|---|
| tt, plain operating point | 3483.6 ps | 3531.7 ps | 3561.0 ps |
| slow, plain operating point | 3607.7 ps | 3638.5 ps | 3664.8 ps |
| fast, plain operating point | 3368.1 ps | 3439.5 ps | 3468.4 ps |
| tt, gate started at 0.5687 V | 3546.3 ps | 3555.4 ps | 3560.8 ps |
| tt, gate started at 0.5621 V | 3561.4 ps | 3561.2 ps | 3560.9 ps |
| slow, gate started at 0.5414 V | 3656.4 ps | 3661.2 ps | 3665.2 ps |
| slow, gate started at 0.5360 V | 3669.0 ps | 3667.0 ps | 3665.3 ps |
| fast, gate started at 0.5968 V | 3446.0 ps | 3461.8 ps | 3468.4 ps |
| fast, gate started at 0.5880 V | 3465.8 ps | 3467.7 ps | 3468.5 ps |

The offset search and the block testbench decide on the first edge, so they measured the detector with a clk edge that the loop never gives it. In the two-edge testbench the drift parted the last test edge from the first by about 20 ps of lag.

The three testbenches now start the buffer's gate node with an initial condition at the value that leaves the first edge on the settled lag (0.562 V at tt, and 0.5376 and 0.5868 V at slow and fast, interpolated between the two runs above). With it the lag moves by under 0.6 ps over 20 edges at tt. The first-run tables were moved with it, since the first clk edge now comes 60 to 100 ps later. Mismatch moves the settled gate voltage by a few mV, which leaves a drift of a few ps over the first cycles. The two-edge testbench takes that out, because it measures the skew at every edge.
