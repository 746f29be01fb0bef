# Detector offset on the first edge and in steady state

The offset search (bbpd) and the block testbench decide on the first clean clk edge of each run, about 3.9 ns after the operating point. The two-edge testbench (bbpd_memory) decides its test edges after three earlier decisions, as the loop does. With the present sizes the two disagree by about 2 ps, while both have no memory to speak of:

| Present sizes, nominal, schematic | slow | tt |
|---|---|---|
| bbpd, first edge | -0.33 ps | +1.12 ps |
| bbpd_memory, flip after early / late history | +1.98 / +1.93 ps | +2.97 / +3.05 ps |

So in steady state the divider must lead by about 2 ps more than the first-edge figure says. The 30-sample row at slow (mean -0.05 ps, range -2.32 to +2.28 ps) is taken on the first edge, so with this shift the samples would reach about +4.3 ps in the loop. At tt the block testbench passes at +2.98 ps, a little below the steady-state flip point.

We have not confirmed the cause. Before the first edge the detector has sat in precharge since the operating point, about 0.6 ns longer than the 3.3 ns low phase it sees in steady state, and the tail charges through the input pair below threshold for the whole of that time. The counter's first divider edge after restart is also not its later edges. The reference buffer now starts settled, so it is not the cause (note "Detector testbenches: reference buffer not settled at the first edge").

The next step is to take the offset search on the fourth edge of a run, with the same eight-cycle start as the two-edge testbench, and to centre and run the 30 samples there.

That search does not fit the offset row's time. A run that stops after the fourth clk edge lasts about 25 ns of transient against 4.5 ns for the first edge, and the two-edge testbench's half runs, which stop there, took 18.3 to 18.8 CPU s each at slow. Three of them a sample would take about 1,650 CPU s for the 30 samples, against their budget of 15 CPU minutes, so the row is still taken on the first edge and the later edge has not been run over the samples.
