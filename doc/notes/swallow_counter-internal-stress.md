# Swallow counter: internal nodes past the rails

The swallow_counter testbench used to take its stress figure from seven outer nodes (clock, count_clock, x, mc, div_p, div_n and pre_clk). The band counter's bench found kicks of up to 0.3 V past a rail on the internal nodes of its TSPC cells, so the counter's bench now takes the figure over its four pins and all 286 nodes of the counter at N = 31, internal nodes of every cell included, from 2 ns (after restart) to the end of the top-frequency run. It also prints the nodes where the highest and the lowest voltage were found, and how many nodes it measured (290 with the pins).

Each node's peak and trough come from the saved vector, from 2 ns to the end of the run. A node that is not in the plot, or an empty list, leaves the sentinel in place, and then the testbench prints no stress_v, so the row fails rather than passing on a missed node. tests/test_swallow_stress.py runs the testbench's own lines on a small deck (a node inside a subcircuit driven 0.4 V past the rail, a pin behind a divider, a node dipping 0.45 V below vss) and checks the figure, both orders of the node list, and an empty or misspelled list.

## What it shows

| swallow_counter testbench, schematic, counter of the top-frequency note's attempt 3 | tt | slow | fast |
|---|---|---|---|
| Stress, largest voltage from a node to either rail | 1.719 V | 1.621 V | 1.794 V |
| Node furthest above vss | second_half | second_half | second_half |
| Node furthest below vdd | first1 | first1 | first1 |

With the outer nodes only, the same counter's figure was 1.333 V at fast (attempt 1, mc's dip to -73 mV). second_half is the output of a full-rate TSPC flop and first1 the output of a count-clock TSPC flop of the mc window. Both float while their clock is low and drive only one or two small gates, so the precharge of the flop's second node and the clock edge couple into them through the output stage's gate overlap and lift or pull them well past the rails.

## Still open

A keeper on each floating output (as on x and mc), or static flops where the timing allows, would hold these nodes. The band counter found that static flops lost counts at slow there, and this counter has less timing room than the band counter, so the change has to be made flop by flop with the slow corner's counts checked each time. It has not been made.

## With the prescaler's new output converter

Runs of the swallow_counter testbench (schematic) give 1.952, 1.629 and 2.077 V at tt, slow and fast. The highest node above vss is still second_half. The lowest below vdd is now xzero3.mid2 at tt and fast, between the series PMOS of the three-input NOR that decodes a count of zero, and still first1 at slow. The tt top gave 1.953 V at the finer step too, so the rise is not the coarser step's.
