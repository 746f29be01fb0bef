# Prescaler: divide-by-3 figure and pre_clk edge timing

The prescaler_divide_by_3 rows take the longest pre_clk period in one division period at N = 31, in input periods, and ask for 2.99 to 3.01. At tt the figure misses by a few picoseconds while the division is exact.

| prescaler testbench, tt (schematic) | 4.1 GHz | 5.5 GHz |
|---|---|---|
| Longest period (ratio_div3) | 2.99227 | 3.01489 |
| Shortest period (shortest31) | 1.99994 | 1.98563 |
| Input periods per division period (n31) | 31.0005 | 30.9674 |

This run drives the tank at 0.40 V a side through 20 ohm (71 CPU s). With the earlier bench drive (0.375 V through 150 ohm, 72 CPU s) the figures were 2.98979 and 3.01091.

At 5.5 GHz the stretched period is 2.7 ps long and the period after it 2.6 ps short, so the two add up to 5.0005 input periods. The edge that ends the stretched period is late. That edge follows a low phase of two input periods instead of one. The count is unaffected (n31 and n32 hold at every corner where the chain divides), and div_p is launched at the same point of every division period.

The row's window is 1.8 ps at 5.5 GHz and 2.4 ps at 4.1 GHz, less than this edge-to-edge variation of pre_clk, so the figure reports pre_clk edge timing more than the division ratio. We have left the row's measure as it is. The sum of the stretched period and the one after it would measure the division itself.

The late edge came from the converter not settling within one input period, from the counter's clock buffer kicking pre_clk just before it rises in divide-by-2, and from the modulus slave's shallow qb. All three are mended, and the rows are met at every corner (note "Prescaler: late pre_clk edge after a divide-by-3 period").
