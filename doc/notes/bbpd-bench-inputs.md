# Detector testbench inputs

The detector testbenches take d_p and d_n from the swallow counter's own output stage, with pre_clk from a kit inverter pair at 2.4 GHz and P = 16, S = 0 (N = 32), and clk from the reference buffer driven by a 150 MHz, 0.4 V sine behind 50 ohm. Both the offset search (bbpd) and the block testbench (bbpd_block) use the same set-up, described here.

## Start of a run

A run is kept short because the counter costs about 2.5 ms a Newton iteration. The reference buffer's coupling capacitor would need about 40 ns to settle from a wrong charge, so the sine starts at zero going negative. The operating point then leaves the capacitor with its steady charge, clk falls within a few hundred ps, and the first clean rising edge of clk comes half a reference period after the sine starts. Restart is held over the first pre_clk edges, so the first divider edge comes a fixed number of cycles after its release.

The first run of each testbench finds the alignment. It measures the reference buffer's delay and the counter's first edge, then moves the restart release by whole pre_clk periods and the sine start by the rest, so that the divider edge lands on the first clean clk edge. Every later run measures the skew at the pins again.

| Run | bbpd | bbpd_block |
|---|---|---|
| 1 | alignment | alignment |
| 2 | skew about 0 | skew about +3 ps |
| 3 | bisection of a 12 ps bracket | +3 ps again, corrected |
| 4 | bisection | -3 ps, decision read |
| 5 | bisection | +3 ps, decision read |

The offset search once took a 16 ps bracket and one more run, at 37 to 59 CPU seconds a sample. Its bracket is now +-6 ps, which still holds every sample that can meet the 4 ps row, and the alignment run stops at 5.2 ns instead of 6 ns. A sample now takes 30 to 34 CPU seconds at tt, and the last bracket is about 0.75 ps wide. A sample outside +-6 ps fails the search.

Near zero skew the slope of the skew against the sine start differs from one by up to about 13 %, probably because the detector's kickback reaches both clk and the counter's outputs. With a one-to-one correction from a run at -6 ps, the block testbench once landed at +1.85 ps for an aim of +3 ps. It now corrects each start by the slope through its last two runs.

The skew is clk at half the supply minus the crossing of d_p and d_n, positive when the divider leads. The offset is the middle of the last bracket, and it is printed only when both ends were seen by a run and no run lost a measure.

## Reading the decision

A read of the SR latch output at a fixed 300 ps after the clk edge biased a hand-run search at slow by several ps, because near the flip the latch output was still moving then. The offset search now takes the StrongARM's own decision, the sign of reset_b minus set_b 400 ps after the clk edge, when the losing side has long recovered. The block testbench reads early 300 ps after the clk fall that retimes it, and it fails unless early is within 10 % of a rail by then.

Every threshold comes from the supply measured in the run. A measure that fails keeps no value in a .control block, so each is preset to -1e9 and checked. A preset of -1 would not do, since set_b and reset_b can undershoot below zero.

## Operating point

Gmin stepping took about 1500 iterations on this netlist, and source stepping about 200, so the testbenches set gminsteps=0.

## Supply current and stress

The offset search prints idd_ma from the detector's charge between the clk fall and the decision, which holds one precharge and one evaluation, spread over one reference period. The block testbench integrates a full reference period. stress_v is taken on the detector's pins after start-up. The StrongARM's inner nodes are printed apart as inner_peak_v, because the clk edge kicks them above the supply for a few ps through the tail and the precharge devices, up to 1.33 V at tt and 1.43 V at fast.

## Results with the counter of the time

The counter was being redesigned for matched complementary outputs while these testbenches were written, and the offset moved with its output skew, by about 0.3 ps for each ps while d_n led d_p. Runs at tt with the earlier detector sizes (see the note on the detector offset):

| Counter output skew, d_n fall minus d_p rise | Offset at tt |
|---|---|
| -7.1 ps | +4.25 ps |
| -2.6 ps | +2.82 ps |
| +2.0 ps | +2.31 ps |

With the last version, the offset was +1.79 ps at fast (skew +0.9 ps). At slow that version gave no divider edge within 16 ns, so both testbenches fail at slow until the counter divides there.
