# Transistor run entered one pre_clk cycle off

With the prescaler's new output converter, the loop bench at tt refused its transistor run: it entered at -411.7 ps of phase error against the 25 ps that its pre-run had placed. The run then logged 25 cycles without reaching TRACK, with no count or sign error.

The two runs had started the prescaler in opposite phases. Their first pre_clk edges came at 0.508 ns in the pre-run and 0.742 ns in the run, one DCO period apart, and the first div_p edge after restart at 3.650 and 3.220 ns, one pre_clk cycle (two DCO periods, 430 ps) apart. The prescaler's latches have no balanced operating point, so each run took whichever state its operating point found, and the run's operating point differs from the pre-run's in its fine code and reference phase. The restart is then taken on another pre_clk edge, and the division period that the pre-run measured no longer holds.

| Loop bench at tt (schematic) | First pre_clk edge | First div_p edge after restart | Entry |
|---|---|---|---|
| pre-run, latches from the operating point | 0.508 ns | 3.650 ns | |
| run, latches from the operating point | 0.742 ns | 3.220 ns | -411.7 ps, refused |
| pre-run, latches preset | 0.518 ns | 3.436 ns | |
| run, latches preset | | | +22.8 ps, 15 cycles, 3 in TRACK |

## Fix

The transistor runs and their pre-runs now preset the eight latch outputs of the prescaler (.ic, one state for every run, as the prescaler testbench does with .nodeset), so every run starts its divide-by-2 in the same phase. The entry at tt then came within 2.2 ps of its place.

In the product the prescaler's phase at power-up is not defined either. The restart that follows re-times div_p to the reference to within one pre_clk cycle, and the loop acquires from there.
