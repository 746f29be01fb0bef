# Swallow counter: div_p and div_n skew

## What failed

div_n was div_p through one more inverter, so it lagged by 56 ps at tt, and for those 56 ps both detector inputs were high.

## Fix

div_p and div_n now come from two flops of the same design, clocked together, one taking div and the other its complement. At each edge one flop's output falls and the other's rises. A TSPC output falls one stage after the clock and rises two stages after it, so matched flops alone left 12 to 17 ps. We narrowed the falling path of the output stage (1.3 um against a 3 um pull-up) until the two delays match, and put cross-coupled inverters (0.5/1 um) across the flop outputs and across div_p and div_n. The skew then depends on the flops' own clock edge, so they have a copy of the count clock through their own NAND and inverter.

Each output drives the detector's input inverter (3/6 um in the testbench) and 5 fF of wire.

| Run (swallow_counter testbench, schematic) | Skew, larger edge |
|---|---|
| tt | 1.1 ps |
| fast | 0.8 ps |
| slow, 2.4 GHz | 2.4 ps |

The skew depends on the output flops finishing their edge inside the count clock pulse. At the slow corner and 2.75 GHz the pulse is too short (see the note on the divide-by-2/3 front end) and the counter does not divide there.

## With the prescaler's stiffer pre_clk

The prescaler's pre_clk now rises faster and stays high for a shorter time (177 ps at the slow top in this testbench, pre_clk_high_top_ps). With it the skew missed at slow, at -3.52 ps at the 5.21 GHz top and -1.34 ps at 4.8 GHz, while tt gave -0.77 ps and fast -0.98 to -1.13 ps.

The testbench takes four terms in each case: r_p - n_fall and p_fall - n_rise, at N = 32 and N = 31. At every corner div_p rose before div_n fell and div_n rose before div_p fell. The flop output that falls (one stage after the clock) still beats the one that rises (two stages after it), and the cross-coupled inverters only narrow that. The worst term was r_p - n_fall at N = 31 at the slow top:

| Slow, before the change | r_p - n_fall, N = 32 | p_fall - n_rise, N = 32 | r_p - n_fall, N = 31 | p_fall - n_rise, N = 31 |
|---|---|---|---|---|
| 5.21 GHz | -1.94 ps | +1.87 ps | -3.52 ps | +1.84 ps |
| 4.8 GHz | -0.84 ps | +0.78 ps | -1.34 ps | +0.88 ps |

A run of the slow top with the flop nodes saved showed that the output clock pulse is not what cuts the edge. The n flop's second node at N = 31 is fully discharged 52 ps after out_clock rises, and out_clock stays high for another 150 ps. At that edge enable rises only 9 ps before clock (57 ps at N = 32), so out_clock rises 98 ps after clock against 82 ps, with the same 28 ps edge. The extra 1.6 ps of that one term comes with this late enable, and we have not traced it further.

We moved the skew back with the drivers. A wider pull-down in xdrive_p and xdrive_n brings the falling output earlier and holds the rising one back, which raises both r_p - n_fall terms and lowers both p_fall - n_rise terms by about the same amount. Each attempt changed only the drivers' wn (wp stays 3u) and was run in the swallow_counter testbench at slow, attempt 3 at every corner (schematic):

| Attempt | Drivers' wn | slow, 5.21 GHz terms | slow, 4.8 GHz terms | div skew |
|---|---|---|---|---|
| 1 | 1.6u | +1.42, -1.51, -0.16, -1.54 ps | +2.43, -2.54, +1.98, -2.59 ps | -2.59 ps (slow) |
| 2 | 1.75u | +5.83, -5.91, +4.26, -5.95 ps | +6.74, -6.99, +6.43, -6.98 ps | -6.99 ps (slow) |
| 3 | 1.565u | +0.29, -0.37, -1.29, -0.40 ps | +1.33, -1.41, +0.86, -1.41 ps | -1.41 ps (slow), +1.11 ps (tt), -0.49 ps (fast) |

The skew moves by about 3.3 ps for each 0.1u at slow. One width cannot centre every term, because the N = 31 rise term sits 1.6 ps below the others at the top and before the change the 4.8 GHz terms lay about 1 ps closer to zero than the top's. Attempt 3 puts the extremes at -1.41 and +1.33 ps, and it is the one in the netlist.

| swallow_counter testbench, attempt 3, schematic | tt | slow | fast |
|---|---|---|---|
| div skew, top | -1.07 ps | -1.29 ps | -0.17 ps |
| div skew, 4.8 GHz | +1.11 ps | -1.41 ps | -0.49 ps |
| div skew (row) | +1.11 ps | -1.41 ps | -0.49 ps |
| cpu_s | 88.2 | 200.4 | 98.4 |

Every other figure of the testbench (counts, modulus, mc margins, stress, restart cycles) is unchanged from the runs before the change at all three corners. The dco cycle figures moved by at most 0.0003 input periods, the counter supply by less than 0.1 uA and the div_p rise time, which no row reads, by at most 0.7 ps.
