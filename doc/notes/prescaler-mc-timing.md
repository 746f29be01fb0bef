# Modulus control timing

mc is gated into the second slave, which tracks during the second half of the second input period after ma rises. A period that begins when ma rises (the pre_clk rising edge) is three input periods long if mc_low is low while that slave tracks, and two if it is high.

The mc pulse from the counter lasts one pre_clk period and follows each pre_clk edge by the same delay D, measured from ma rising through the converter, the counter and the level shifter. Its rising edge must reach the slave before the window of its own period closes, at 2 input periods. Its falling edge must clear before the window of the next period opens, 1.5 input periods after that period starts. The second condition is the tighter one, so D must stay below 1.5 input periods (273 ps at 5.5 GHz, 366 ps at 4.1 GHz).

| Case, slow corner, 4.1 GHz | ma to pre_clk | pre_clk to mc | mc to mc_low | D | Division period |
|---|---|---|---|---|---|
| converter with two inverters, mc through two inverters | 185 ps | 95 ps | 160 ps | 440 ps | 32 at N = 31 |
| one inverter, mc straight to the steering pair | 130 ps | 115 ps | 65 ps | 310 ps | 31 at N = 31 |

With D between 1.5 and 2 input periods both its own period and the next one are stretched, so N = 31 gave 32. We now drive the steering pair's on side from mc itself and its off side from mc_b, and the converter has one inverter. These delays were measured in scratch runs of the prescaler testbench with the swallow counter as it stood at the time.

pre_clk is now high for one input period and low for one or two. The counter must clock from that waveform and keep mc within the window above.

Since the fix of the late divide-by-3 edge, a cut-down prescaler testbench (N = 31 chain, schematic) at the slow top gives 190 ps from the clock crossing to pre_clk, 98 ps from pre_clk to mc and 58 ps from mc to mc_low in Class-C (346 ps in all, 357 ps before), and 195, 99 and 58 ps in Class-B (351 ps, 364 ps before).
