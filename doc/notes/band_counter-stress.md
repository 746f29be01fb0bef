# Band counter: clock gate above vdd at the fast corner

## What failed

The gated clock comes from a NOR3 with clear at the vdd end of its PMOS stack, enable_b in the middle and clock_b at the output. At the fast corner gated reached 1.41 V, over the 1.32 V limit. When clock_b rises at the end of a pulse, the 6 um output PMOS turns off into gated before the 1 um NMOS pulls it down. The node between the enable_b and clock_b PMOS (mid2) is worse. While the gate is shut, enable_b holds that node floating, and clock_b pumps it to 1.52 V. clock_b itself reaches 1.33 V.

## What we tried

Runs by hand of the band_counter testbench circuit, 300-cycle window at 2.75 GHz:

| Change | Fast | Slow |
|---|---|---|
| as before | gated 1.41 V, mid2 1.52 V, 300 counts | 300 counts |
| clock_b at the vdd end of the stack | gated 1.25 V, stack 1.38 V, 300 counts | 68 counts |
| clock_b NMOS 3 um | gated 1.39 V, mid2 1.52 V | 300 counts, window 2 short |
| NAND3 on pre_clk, enable and clear_n, then an inverter | gated 1.32 V, NAND output 1.37 V | 151 counts |
| flop output and clear into a static NOR2, NAND2 on pre_clk, inverter with 2 um NMOS, clock_b inverter 1.5u/1.5u | 300 counts, stress 1.34 V (NAND output 1.34 V, clock_b 1.32 V, gated 1.32 V) | 301 counts, stress 1.22 V |

The last one removes the floating node, because no clock drives a PMOS stack, but the NAND output and clock_b are still lifted above vdd by the rising pre_clk (by up to 0.08 V at fast), and one extra pulse passes at slow. None of these both counts at slow and stays within 1.32 V at fast, so the circuit is unchanged. The testbench now includes both nodes of the NOR3's PMOS stack in stress_v, so the stress row shows the pumped node.

## Status

Runs of the band_counter testbench (schematic), unchanged circuit:

| Corner | Count | stress_v | CPU |
|---|---|---|---|
| tt | 300 of 300 | 1.35 V | 37 s |
| slow | 300 of 300 | 1.28 V | 35 s |
| fast | 300 of 300 | 1.52 V | 44 s |

The stress row fails at tt and fast on the pumped node of the NOR3's PMOS stack. What remains to be tried is a gate whose stack has no node left floating while it is shut (a clamp on that node while enable_b is high), with a slower turn-off into gated, sized again for the pulse at the slow corner.
