# Detector memory from precharge and latch loading

A bang-bang detector should decide each edge on that edge alone. Ours leaned towards its last decision: after a few early decisions it still called early for a divider that was slightly late, and the same the other way. In the loop this acts as a dead zone and lengthens the runs of equal decisions in the tracking gear.

## Measuring it

The two-edge testbench (bbpd_memory) feeds the detector as the offset search does, through the reference buffer and the swallow counter's own edges, and steps the phase of the 150 MHz sine from edge to edge. Each run gives three edges with the divider about 20 ps ahead, a test edge, three edges with it about 20 ps behind and a second test edge. Each test brackets its own flip point on the skew measured at the pins until the bracket is 0.25 ps wide, starting from the flip point found last at the corner (see the note on the detector testbench time). The decision is the StrongARM's own, read from set_b and reset_b 400 ps after the clk edge.

The memory is half the flip point after late history minus the flip point after early history. It is positive when the detector repeats its last decision, as a dead zone would. For example, flip points of -1.70 ps after early history and +1.74 ps after late history give +1.72 ps.

## Cause

We found two causes, both in the output stage of the StrongARM:

- The 0.5/0.3 um precharge devices left set_b and reset_b short of vdd after the 3.3 ns low phase at slow. The node that had fallen recharged from vss and the other only from its dip, so the next decision started with a differential residue that favoured the last winner.
- The NAND SR latch loaded set_b and reset_b by its state, because the gate capacitance of a NAND input depends on what the other input and the output hold.

## Fix

The precharge devices on set_b and reset_b are twice as wide (1/0.3 um), and each node drives an inverter (0.5/1 um) into a latch of cross-coupled inverters set and reset by pull-downs. The inverters load both nodes equally whatever the latch holds. The first fix we tried (variant a below) made all four precharge devices 1.5/0.3 um and used a NOR latch. It removed the memory just as well, but the clk edge kicked left and right further above vdd through the wider devices, and the NOR latch's series nodes floated and were kicked as well (see the note on detector stress).

| bbpd_memory, schematic | tt | slow | fast |
|---|---|---|---|
| before, flip after early / late history | +0.72 / +2.15 ps | -1.70 / +1.74 ps | +0.25 / +1.31 ps |
| before, memory | +0.72 ps | +1.72 ps | about +0.53 ps |
| variant a, memory | -0.025 ps | -0.008 ps | -0.013 ps |
| present, flip after early / late history | +2.97 / +3.05 ps | +1.98 / +1.93 ps | +2.09 / +1.91 ps |
| present, memory | +0.040 ps | -0.025 ps | -0.088 ps |

The search at fast before the fix stopped after 10 runs with its late bracket 0.34 ps wide (1.14 to 1.48 ps), so that figure takes the middle of the bracket. Variant a ran by hand on the same deck. The present row ran on the present sizes, with the always-on devices widened for the offset and a later swallow counter, which moved the flip points while the memory stayed under 0.1 ps.

The fix moved the offset, and the always-on devices were widened to centre it again (see the note on the detector offset).

The fault bbpd_precharge_small puts the precharge devices on set_b and reset_b back at 0.5 um. By hand on the two-edge deck at slow it gave a memory of +1.07 ps (flip points +1.24 and +3.37 ps), so detector_memory catches it. Through the present two-edge testbench on a patched copy of the tree it gave +1.10 ps at slow and -0.02 ps at tt, where the earlier search gave +0.035 ps, so it is caught at slow only. It was not run at fast.
