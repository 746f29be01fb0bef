# Detector testbench inputs

The detector testbenches take d_p and d_n from the swallow counter's own output stage at P = 16, S = 0 (N = 32), and clk from the reference buffer driven by a 150 MHz, 0.4 V sine behind 50 ohm. Both the offset search (bbpd) and the block testbench (bbpd_block) use the same set-up, described here.

## pre_clk

pre_clk comes from a copy of the prescaler's output inverter (4u/8u), loaded with the band counter's clock inverter and 8 fF of wire as at the top level. Its input is a trapezoid that copies the prescaler's CML-to-CMOS node, which we recorded from the real prescaler in hand-run decks at 4.8 GHz. The corner is told apart by its supply. At slow the tank is 0.41 V a side around 0.68 V, as in the loop's transistor run, and at tt and fast 0.375 V a side around 0.6 V, as in the prescaler testbench.

| Corner | Converter node, low to high | Converter high at mid-swing | pre_clk high at half supply, prescaler | pre_clk rise and fall, 10 to 90 % |
|---|---|---|---|---|
| slow | 0.12 to 1.00 V | 194 ps | 225 ps | 113 and 96 ps |
| tt | 0.12 to 1.16 V | 207 ps | 201 ps | 82 and 68 ps |
| fast | 0.15 to 1.26 V | 213 ps | 190 ps | 70 and 58 ps |

The pre_clk period is 417 ps. The slow row was taken with the reworked counter as load and the others with the earlier counter, whose clock input was smaller. The trapezoid has 156 ps rising and 128 ps falling ramps and starts high, so pre_clk is low at the operating point.

## No divider edge at slow

The earlier testbenches drove pre_clk from a 1u/2u then 2u/4u inverter pair with a 50 % pulse, and at slow the counter gave no edge at all. The counter's clock buffer was then skewed to lengthen the low phase of its internal clock, and with pre_clk high for only 209 ps its internal clock stayed a runt that peaked at 0.97 V, so the 2/3 stage never evaluated. The drive strength was not the cause. That counter's window at slow was narrow, as these hand-run decks show (counter at slow, prescaler output inverter, 4 ps steps):

| pre_clk high and low at half supply | Internal clock peak | Divider edge |
|---|---|---|
| 205 and 212 ps | 0.90 V | none |
| 225 and 191 ps | 1.10 V | yes |
| 243 and 174 ps | 1.17 V | yes |
| 266 and 151 ps | 1.18 V | none |
| 293 and 124 ps | stuck high | none |

The counter has since been reworked with a balanced clock buffer. Behind the real prescaler with the loop's tank at slow it divides by 32 (pre_clk high for 225 ps). With pre_clk copied from a 0.30 V tank instead (251 ps high under the larger clock input) it gave no edge in 10 ns, so the slow corner must keep the loop's tank.

## Start of a run

A run is kept short because the counter costs about 2.5 ms a Newton iteration. The reference buffer's coupling capacitor would need about 40 ns to settle from a wrong charge, so the sine starts at zero going negative and the buffer's gate node starts from an initial condition at its settled value (see the note on the reference buffer at the first edge). The first clean rising edge of clk comes half a reference period after the sine starts. Restart is held over the first pre_clk edges, so the first divider edge comes a fixed number of cycles after its release.

The first run takes its sine start, restart release and time-step window from a table for the corner, so that the divider edge lands near the clk edge and the run already counts. With mismatch at slow the first run lands within about 10 ps of its aim (sigma over 30 samples, mean -13 ps before the slow entry was moved by that much). A run whose skew is more than 30 ps off realigns the restart release by whole pre_clk periods and the sine start by the rest, at the cost of one run. The table must be refreshed when the reference buffer's delay or the counter's latency changes, or every sample pays that run. With later versions of the reworked counter, some mismatch samples at slow gave their first edge 0.55 ns early, and after the realignment no edge came before the end of the run, so those samples failed loudly.

The skew is clk at half the supply minus the crossing of d_p and d_n, positive when the divider leads. Each run measures it again. The last d_p rise and d_n fall before the end of the run are used, because one mismatch sample at slow (seed 2 of a 3-sample run) gave a 100 ps pulse on d_p 0.8 ns after restart, with d_n still high. In that sample div fell 47 ps before an out_clock edge during the load after restart, and the d_p output flop's dynamic node then fell while out_clock was high. This is the counter's and does not reach the decision, which comes 1.6 ns later.

## Offset search

The offset search brackets the flip point until the bracket is 1 ps wide, eight runs at most, starting from zero skew and stepping out from it (see the note on the detector testbench time). Each start is corrected by the slope of the skew against the sine start through the last two runs. The decision is the StrongARM's own, the sign of reset_b minus set_b 400 ps after the clk edge.

The earlier search had two faults. Its alignment run measured the edges outside the fine time-step window, so the next run landed up to 6.5 ps from its aim (-6.5 ps for an aim of 0 at tt), and one of its four halvings was lost. And four halvings of a -6 to +6 ps bracket reach at most 5.25 ps, less after landing errors, so samples above about 4.5 ps got no offset at all (5 of 30 at tt). The present search has no fixed reach, and a flip point far from zero costs more runs.

## Block testbench

The block testbench aims at -3 ps and then +3 ps, and keeps a run when it lands within 0.5 ps of its aim. Each of its runs goes on to 300 ps after the next clk fall, where early is read and must lie within 10 % of a rail. It needs four runs at each corner.

## Failing runs

A measure that fails keeps no value in a .control block, so each is preset to a sentinel and checked. Any lost measure, a search that does not close or a decision against the bracket by more than 0.5 ps now ends ngspice with exit code 1 and a line that says what was lost. The earlier testbenches marked the run as broken and went on with the sentinels as start times, so at slow one run asked for a 119 ns transient and the next for a negative one.

## Cost

| Run (schematic, one thread) | CPU a sample |
|---|---|
| bbpd, slow, earlier testbench, no divider edge | about 90 s |
| bbpd, tt nominal, earlier testbench | 34.5 s (5 runs) |
| bbpd, slow, 30 mismatch samples | 17.6 to 34.7 s, mean 27.5 s (4 to 6 runs) |
| bbpd, nominal, slow, tt and fast | 33.3, 34.9 and 47.2 s (6 runs) |
| bbpd_block, nominal, slow, tt and fast | 28.0, 34.3 and 36.9 s (4 runs) |

The machine was shared with other simulations, which moves these by up to about 20 %. About a third of a short run is the fine time-step window (see the note on time steps) and half a second is the operating point.

## Operating point

Gmin stepping took about 1500 iterations on this netlist, and source stepping about 200, so the testbenches set gminsteps=0. The converter trapezoid starts high, so pre_clk is low at the operating point. Starting it low left the counter's flops evaluating, and at fast the operating point then failed.

## Supply current and stress

With the settled start, clk is low from the operating point to its first rising edge, so the single-edge testbenches see no clk fall before their decision. The two-edge testbench (bbpd_memory) now prints idd_ma instead, over a whole reference period between two later edges of its last run. stress_v is taken on the detector's pins after start-up. The StrongARM's inner nodes are printed apart as inner_peak_v, because the clk edge kicks them above the supply for a few ps through the tail and the precharge devices. The two-edge testbench takes bbpd_stress over every node of the detector (see the note on detector stress).
