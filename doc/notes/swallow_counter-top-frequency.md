# Swallow counter at the top of band search, slow corner

The counter's top rows used to run at 5.5 GHz, which the loop never visits. They now run at the corner's Class-C top frequency, 1.05 times the highest frequency that band search visits: 5.27, 5.21 and 5.10 GHz at tt, slow and fast (see the note on the Class-B amplitude for the tank runs behind these). At slow the counter as it stood gave no division at 5.21 GHz, as it had at 5.5 GHz, and its mc margin at 4.8 GHz was -44.6 ps.

## What we changed

The counter now has the fingered full-rate devices from the earlier repro runs (note "Swallow counter: wrong count at slow behind the real prescaler"): the clock buffer (3u/9u at ng=2, then 14u/32u at ng=8), the count and output clock gates, the x flop's output stage, its precharge device (3u at ng=2), the enable latch's pull-up (4u/5u at ng=2) and the mc flop (5u second stage, 8u pull-up and 3u pull-down, all at ng=2). The keepers' pull-up clamps on x and mc are 2u, and mc's hold-down is 0.3u/0.13u. The prescaler stays single-finger.

## Attempts

Each attempt is one run of the swallow_counter testbench at slow and at fast (schematic). The top is 5.21 GHz at slow with 0.444 V a side, the second case 4.8 GHz with 0.387 V (the 100 fF couplers' amplitudes; the kept version was run again at 0.440 and 0.382 V, below).

| Attempt | Change | slow, N = 31 first two periods at the top | slow, mc margin top / 4.8 GHz | fast |
|---|---|---|---|---|
| 1 | the fingered counter, x precharge 4u, keeper clamps 2u | 16 and 15 cycles (second 31.0005 input periods) | -13.3 / -13.6 ps | every row but stress (1.333 V from mc's dip to -73 mV, outer nodes) |
| 2 | mc flop 6u / 10u / 4u, x precharge 3u | 16 and 15 cycles, mc settles 195 ps up and 469 ps down | top broken, 4.8 GHz 148 ps up and 139 ps down (rows void from a bench measure since listed in may_fail) | stress 1.336 V (outer nodes) |
| 3 | attempt 1 with x precharge 3u and a 0.3u/0.13u mc hold-down | 16 and 15 cycles (second 31.0003 input periods) | -13.7 / -14.4 ps | every row but stress (1.794 V, internal nodes) |

Attempt 3 is the one in the netlist. The counter now divides at 5.21 GHz at slow, and N = 31 holds from the second division period after restart on. The first period after restart still has 16 pre_clk cycles at the top, so swallow_counter_period_31 (the worse of the first two) misses, and mc settles 164 ps after pre_clk both ways against the row's 150 ps (margin -14.0 ps at 0.440 V a side). At 4.8 GHz both periods hold and mc settles in 146 ps up and 164 ps down (-14.4 ps).

| swallow_counter testbench, kept version, schematic | tt | slow | fast |
|---|---|---|---|
| Top frequency | 5.27 GHz | 5.21 GHz | 5.10 GHz |
| period, period_31 (top, worse of the first two) | 16, 15 | 16, 16 | 16, 15 |
| period_low, period_31_low (4.8 GHz, second period) | 16, 15 | 16, 15 | 16, 15 |
| modulus_31, modulus_32 | 0.963, 0.036 | 0.939, 0.028 | 0.971, 0.033 |
| mc margin, top and 4.8 GHz | +31.1, +29.6 ps | -14.0, -14.4 ps | +53.8, +54.4 ps |
| div skew | -0.77 ps | -1.00 ps | -0.72 ps |
| stress, every node (note on the internal nodes) | 1.719 V | 1.621 V | 1.794 V |
| cpu_s | 291 | 336 | 317 |

What remains at slow is mc's own delay. The mc flop is clocked by pre_clk itself, so what is left is its second stage and output stage into the prescaler's steering pair, and a faster stage lifts or dips mc at fast.
