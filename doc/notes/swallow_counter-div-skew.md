# Swallow counter: div_p and div_n skew

## What failed

div_n was div_p through one more inverter, so it lagged by 56 ps at tt, and for those 56 ps both detector inputs were high.

## Fix

div_p and div_n now come from two flops of the same design, clocked together, one taking div and the other its complement. At each edge one flop's output falls and the other's rises. A TSPC output falls one stage after the clock and rises two stages after it, so matched flops alone left 12 to 17 ps. We narrowed the falling path of the output stage (1.3 um against a 3 um pull-up) until the two delays match, and put cross-coupled inverters (0.5/1 um) across the flop outputs and across div_p and div_n. The skew then depends on the flops' own clock edge, so they have a copy of the count clock through their own NAND and inverter.

Each output drives the detector's input inverter (1.5/3 um) and 5 fF of wire in the bench.

| Run (swallow_counter testbench, schematic) | Skew, larger edge |
|---|---|
| tt | 1.1 ps |
| fast | 0.8 ps |
| slow, 2.4 GHz | 2.4 ps |

The skew depends on the output flops finishing their edge inside the count clock pulse. At the slow corner and 2.75 GHz the pulse is too short (see the note on the divide-by-2/3 front end) and the counter does not divide there.
