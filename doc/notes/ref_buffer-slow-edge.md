# Reference buffer rise time at slow

At every corner the reference buffer gives these edges into its 40 fF load (ref_buffer testbench, thresholds at 10 % and 90 % of the corner's supply):

| Corner | Rise | Fall | Duty | Delay |
|---|---|---|---|---|
| tt | 35.4 ps | 27.9 ps | 49.7 % | 273 ps |
| slow | 50.3 ps | 39.9 ps | 49.8 % | 401 ps |
| fast | 25.5 ps | 20.7 ps | 49.6 % | 164 ps |

The rise misses 40 ps at slow. A run with a 0.5 ps maximum step gave 50.2 ps, so the figure is not a step-size effect. The output follows the fifth stage closely: at slow the fifth stage falls in 43 ps (10 to 90 %), and the output's own rise begins as that fall ends, with a slow last 10 % while the output pmos runs out of drain voltage.

We tried these changes at slow, none of which reached 40 ps:

| Change from the present chain | Rise at slow |
|---|---|
| output 12/30 um, fifth 8/14 um, fourth 4.5/8 um | 55.0 ps |
| stages three to five 1.3 to 1.7 times wider | 46.5 ps |
| as above, output pmos 28 um, fifth nmos 14 um | 48.8 ps |
| every stage from the third 1.8 times wider | 56.8 ps |
| output 7/16 um | 46.8 ps |
| stages skewed for the rising output edge | 48.0 ps |
| output pmos 32 or 44 um, fifth nmos 10 um | 52.1, 55.1 ps |
| wider stages three to five with output 7/16 um | 44.0 ps |
| eight stages at a taper of 1.6, output 10/22 or 14/28 um | 47.0, 52.8 ps |

A wider output stage loads the fifth stage and slows its fall by more than it gains, and a smaller one is limited by the load. The chain is kept as it was, and the row stays open at slow. The best found, wider stages three to five with a 7/16 um output, is a starting point for further work. Note also that the detector alone now loads ref_clk with about 25 fF of gate by its gate area, so with the top level's 20 fF of wire the real load is above 40 fF.

## Split output

We then split the fifth stage into two pre-drivers, one for the output pmos gate and one for the output nmos gate, and ran the testbench at slow only:

| Pre-drivers (pmos gate, nmos gate), output | Rise at slow | Fall at slow |
|---|---|---|
| 6/6 and 2.5/4.4 um, output 8/24 um | 50.2 ps | 46.3 ps |
| 12/4 and 2.5/4.4 um, fourth pmos 9 um | 49.3 ps | 54.3 ps |
| 12/8 and 5/4 um, fourth 5/9 um | 46.2 ps | 47.2 ps |
| as above, pmos pre-driver nmos 18 um, output pmos 36 um | 49.5 ps | 53.2 ps |

Probing the internal nodes showed why. The pmos gate now falls in 32 to 40 ps, but the nmos gate falls later and reaches 10 % only after the output has passed its own 10 % point, so the output nmos is still conducting and fights the pmos through the rise. A wider output pmos only adds to that overlap. The next step is a non-overlapping driver in which the nmos gate is pulled low strongly and ahead of the pmos gate (for example from an earlier tap of the chain), with the pmos gate pulled high ahead of the nmos gate for the falling edge. None of these runs was repeated at tt or fast, and the chain in the netlist is still the original one.
