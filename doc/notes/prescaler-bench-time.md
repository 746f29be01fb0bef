# Prescaler bench time

The prescaler testbench runs four transients a corner (both modes, low end and top), each with two prescalers and two swallow counters for 2 ns plus 76 input periods. With 50 points an input period and ngspice's sparse solver it took 446 to 541 CPU s a corner, and the fault prescaler_modulus_drain runs it again at every corner. It now takes 20 points an input period and KLU, and reads its corner's supply from the source (`@vdd[dc]`) where it used to run an operating point for it.

The stop cannot move earlier. The 16th pre_clk edge after the second div_p edge, which the longest-period search needs, comes 84 ps before the stop at the slow top in Class-C.

## Check against the tighter run

We ran the kept prescaler at every corner with the new deck through `signoff sim`, and the same assembled deck by hand with the old step and solver (0.02/f, sparse). Differences are the new run less the old. Other runs shared the machine, so the times are not exact. A second run of the new deck at all three corners, with a heavier load on the machine, gave the same figures in 263, 222 and 231 CPU s (tt, slow, fast), and the same deck at tt with the planted fault took 253 CPU s.

| Schematic | tt | slow | fast |
|---|---|---|---|
| cpu_s, 0.02/f and sparse | 446 | 541 | 540 |
| cpu_s, 0.05/f and KLU | 201 | 189 | 183 |
| Largest change of ratio_div3 (window 0.02) | -0.00036 | -0.00115 (top, Class-C) | -0.00015 |
| Largest change of n31 and n32 (window 0.1) | 0.0001 | 0.0002 | 0.0001 |
| Largest change of ratio_div2 (window 0.02) | 0.00001 | 0.00001 | 0.00001 |
| Change of stress_v (limit 1.32 V) | -2.5 mV | -0.5 mV | +0.5 mV |
| Largest change of idd_ma | +0.003 mA | +0.006 mA | +0.006 mA |

The coarser step reads the longest divide-by-3 period up to 0.0012 input periods short, under 6 % of the rows' window. It moves the counts and ratio_div2 by at most 0.2 % of their windows and stress_v by at most 2.5 mV. A cut-down deck (N = 31 chain at the slow top, Class-C) gave the trend with the step: 2.99285 at 0.02/f, 2.99232 at 0.04/f, 2.99184 at 0.05/f, 2.99081 at 0.06/f and 2.98922 at 0.08/f, while its CPU time fell only from 46 to 23 s, so we stopped at 0.05/f. KLU alone gave the same figures as the sparse solver to five digits in that deck, 19 % faster.

Skipping gmin stepping in the operating point (`gminsteps=0`) cut its iterations from about 3,400 to 450 in the cut-down deck but failed outright in two of the four transients at slow in the whole testbench, so the deck keeps the default.
