# Detector stress at the clk edge

The offset search and the block testbench take their stress figure on the detector's pins and print the StrongARM's inner nodes apart, over a single decision. The two-edge testbench (bbpd_memory) runs eight decisions with the divider 20 ps ahead and behind, and takes bbpd_stress over every node of the detector (pins, StrongARM, latch buffer, latch and flop) after start-up, in the first run of its search that counts. Several nodes go well past a rail there.

## Cause

Every rising clk edge kicks left, right, set_b and reset_b above vdd. While clk is low these nodes sit at vdd through the precharge devices. As clk rises in about 20 ps, the precharge devices turn off and their channel charge and gate-drain capacitance push the nodes up, while the tail's gate-drain capacitance lifts the tail and, through the input pair, left and right. With the divider about 20 ps ahead, in_p rises during the same edge and adds its own coupling into left. The nodes then float until the decision pulls them down. At tt the peak on left came at the first clk edge of the run and again at each edge with the divider ahead (1.46 V for variant a below). The single-edge testbenches stop 500 ps after their one decision and miss most of this.

The NAND SR latch added a second fault. Its series nodes floated whenever the outer device was off, and the gate edges kicked them past a rail (qb_mid down to -0.23 V at tt).

## Runs

| bbpd_memory, schematic, stress_v (worst node) | tt | slow | fast |
|---|---|---|---|
| before | 1.430 V (latch qb_mid, left 1.360 V) | 1.329 V (latch qb_mid) | |
| variant a, precharge 1.5/0.3 um on all four nodes, NOR latch | 1.463 V (left) | 1.344 V (left) | 1.583 V (left) |
| variant b, precharge 1/0.3 um on set_b and reset_b only, latch of cross-coupled inverters | 1.382 V (left) | | 1.526 V (left) |
| variant b with always-on devices at 1.1 um and a later swallow counter | 1.501 V (left) | 1.393 V (left) | 1.583 V (left) |
| present, commit 12310b4 | 1.373 V (left) | 1.266 V (in_p) | 1.526 V (left) |

The search at fast before the fix stopped without a figure, and the variant rows were hand runs of the same deck. The present latch has no series nodes. Left is the worst node at tt and fast (in_p at slow, where the row is now met), and at fast it sits 0.27 V above the 1.26 V supply, where the specification's 1.32 V leaves 60 mV for any kick. The rise from variant b to the present sizes at tt came with two changes at once (wider always-on devices and a new counter), and we have not split it.

## Open

The row is not met. The kick comes from the clk edge on the precharge devices and the tail, so it scales with the StrongARM's own clock coupling and the edge rate that the reference buffer was sharpened for. Narrower precharge devices on left and right lowered it (1.46 to 1.38 V at tt). A neutralising capacitor from in_n to left and from in_p to right, against the pair's gate-drain coupling, is the next step and has not been run.
