# Prescaler at the slow-cold crossing

At ss, -40 C, 1.14 V with wcs passives the divider chain did not divide. With the whole analog top and codes held, N = 31 counted 32 input periods in Class-C and Class-B never toggled div_p. The block benches showed the same: at N = 31 the prescaler stretched twice, and the swallow counter completed no division period at all.

## Cause

The prescaler takes every current from cml_bias, a beta multiplier. Its 50 uA unit is far from constant over temperature. Into a 2u/0.26u unit at 0.6 V it gives 59.4 uA at slow (125 C) and 32.2 uA at the crossing. The bias block and the block testbenches' own reference give the same figure to within 0.01 uA at both temperatures (hand runs in build/divider/biascheck, schematic), so the benches see the bias that the chip sees.

Plain CMOS is as fast at the crossing as at slow (a fan-out-of-4 ring gives 105 ps against 110 ps in hand runs, schematic), so the damage is in the two parts of the prescaler that are sized by that current.

- The modulus level shift. mc_low came from a 400 uA tail (8 units) into a 5.6-square rppd. At the crossing it fell only to 0.72 V against the NOR reference at 0.87 V, so the modulus slave took its decision by 0.15 V. qb then rose only part way, the first master half toggled, and pre_clk gave a runt pulse (0.85 V) in the period after the stretch. That is the double stretch that turns N = 31 into 32.
- The converter. With 12 units the tail carried about 390 uA, and the mirror-load output took 110 to 140 ps to cross. In Class-B at 4.42 GHz pre_clk was high for 190 ps of its 452 ps period and reached 1.09 V, and the counter's buffered clock was high for only 125 to 140 ps, after which mc never rose. At both tops the prescaler divided by 3 beside the N = 32 counter, whose mc should stay low.

These waveforms come from the prescaler testbench netlist at the crossing (build/divider/w0_cb and w1_cc, schematic).

## Fix

- mc now switches a divider of two rppd (5.6 and 5.2 squares) at mc_low. While mc is high mc_low sits at about 0.45 of vdd, a ratio that follows the supply and not cml_bias. At the crossing mc_low now falls to 0.51 V against the reference at 0.87 V, and at slow to 0.53 V against 0.84 V (build/divider/wf_cc and wf_hot, schematic). The divider draws current only while mc is high, one pre_clk cycle in each division period, where the tail ran all the time, so the converter's extra 400 uA is paid for (5.52 mA against 5.56 mA at tt). The inverter that drove the tail's off side is gone, so mc also carries less load.
- The converter tail is 20 units (1 mA nominal, about 640 uA at the crossing). Its pair and mirror are 10u in two fingers, and the output device is 12.5u, a 1:1.25 mirror. The inverter is unchanged (4u/12u in two fingers).

pre_clk at the crossing is now high for 217 ps of 452 ps at 4.42 GHz in Class-C (one input period is 226 ps), and the counter's clock for 195 ps.

The band counter testbench carries a copy of the prescaler's output stage. In the prescaler the converter changed from a 12-unit tail, 6u pair, 6u mirror and 9u output device to a 20-unit tail, 10u pair, 10u mirror and 12.5u output device, all two fingers. The 4u/12u inverter that drives pre_clk is unchanged.

## Attempts

All attempts were run on scratch copies of the prescaler testbench at the crossing, with the crossing's own amplitudes: Class-C 0.375 V a side at a common mode of 0.59 V, Class-B 0.21 V a side at 0.37 V, at 4.42 GHz and at the slow tops (5.21 GHz in Class-C, 5.09 GHz in Class-B). A dash means that the chain gave no division period in the run.

| Attempt | Class-C 4.42 GHz, n31 | Class-C 5.21 GHz | Class-B 4.42 GHz | Class-B 5.09 GHz | Run |
|---|---|---|---|---|---|
| Before | 31.9995 | divides by 3 with mc low | dash | divides by 3 with mc low | cross_pre_orig |
| 1. Divider level shift only | 30.9996 | divides by 3 with mc low | dash | divides by 3 with mc low | cpre_v1 |
| 2. Also a 20-unit converter, 1:1.5 mirror | 30.9995 | dash | 30.9979 | divides by 3 with mc low | cpre_v2 |
| 3. As 2 with a 1:1 mirror | 30.9997 | 30.9993 | 30.9994 | dash, pre_clk high 260 ps of 393 ps | cpre_v3 |
| 4. As 2 with a 1:1.25 mirror (kept) | 30.9995 | 30.9996 | 30.9988 | 30.9985 | cross_pre_final |
| 5. As 2 with a 1:1.35 mirror | 30.9996 | no figure, n32 31.9995 | 30.9986 | divides by 3 with mc low | cpre_v5 |

Attempts 1 to 3 and 5 ran with the bench's earlier run length. In attempt 4 the first run (cpre_v4) gave the right count at both tops but no figure, because the run ended before the pre_clk edge that the bench reads after the third div_p rise. At the crossing the second div_p rise comes up to 1.2 ns later than at the corners (10.82 ns against 9.64 ns in Class-B at the top), so the prescaler testbench now runs 82 input periods after its first 2 ns instead of 76.

## Results at the crossing

Prescaler testbench at the crossing's amplitudes (schematic, build/divider/cross_pre_final, 219 CPU s):

| Case | n31 | n32 | Divide by 2 | Divide by 3 | pre_clk swing | Prescaler current |
|---|---|---|---|---|---|---|
| Class-C, 4.42 GHz | 30.9995 | 31.9996 | 1.99995 | 3.0092 | 1.215 V | 4.02 mA |
| Class-C, 5.21 GHz | 30.9996 | 31.9996 | 1.99997 | 3.0312 | 1.192 V | 4.01 mA |
| Class-B, 4.42 GHz | 30.9988 | 31.9988 | 1.99991 | 3.0033 | 1.182 V | 3.14 mA |
| Class-B, 5.09 GHz | 30.9985 | 31.9983 | 1.99995 | 3.0367 | 1.143 V | 3.15 mA |

Before, the same bench gave n31 = 31.9995 in Class-C at 4.42 GHz and no count in the other three cases (cross_pre_orig, 199 CPU s).

Swallow counter testbench at the crossing, pre_clk from the prescaler at 0.375 V a side (schematic, build/divider/csw_v4, 149 CPU s): 16 and 15 pre_clk cycles a division period at 5.21 and 4.8 GHz, mc high for 0.947 of a cycle at N = 31 and at most 0.052 of the supply at N = 32, mc margin 1.21 and 0.43 ps, div_skew -1.18 ps, counter current 1.72 mA. Before, no division period was completed (cross_sw_orig, 164 CPU s).

## Results at the corners

Block testbenches, with the prescaler testbench's longer run in the runs after, schematic. Runs before are in build/divider/base_tt, base_slow and base_fast, and after in build/divider/new1_tt, new1_slow and new1_fast.

| Row | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| prescaler_divide_by_3 (Class-C, 4.42 GHz) | 2.9988 | 3.0015 | 2.9994 | 3.0077 | 2.9990 | 3.0004 |
| prescaler_divide_by_3_classb | 2.9923 | 2.9959 | 2.9950 | 3.0074 | 2.9969 | 2.9984 |
| prescaler_divide_by_3_top | 3.0068 | 3.0134 | 2.9918 | 3.0308 | 2.9999 | 3.0036 |
| prescaler_divide_by_3_top_classb | 2.9977 | 3.0037 | 2.9940 | 3.0285 | 2.9982 | 3.0021 |
| prescaler_stress | 1.225 V | 1.229 V | 1.162 V | 1.165 V | 1.283 V | 1.284 V |
| Prescaler current, Class-C 4.42 GHz | 5.56 mA | 5.52 mA | 4.77 mA | 4.68 mA | 6.43 mA | 6.41 mA |
| swallow_counter_mc_margin | 36.3 ps | 46.0 ps | -1.98 ps | 12.2 ps | 59.6 ps | 70.1 ps |
| swallow_counter_mc_margin_low | 35.7 ps | 44.6 ps | -3.48 ps | 15.2 ps | 58.9 ps | 69.2 ps |
| swallow_counter_div_skew | 1.11 ps | -1.07 ps | -1.41 ps | -1.85 ps | -0.49 ps | -0.76 ps |
| Counter current | 1.95 mA | 1.96 mA | 1.67 mA | 1.75 mA | 2.09 mA | 2.10 mA |

Every n31, n32 and divide-by-2 row holds at every corner, as do the swallow counter's period and modulus rows. The mc margin at slow is now met. At the slow top mc settles 138 ps up and 131 ps down after pre_clk, against 141 and 152 ps before. mc no longer drives the old level shift's inverter, and pre_clk's edges are stiffer. The swallow counter's stress figure is unchanged in kind (1.72, 1.62 and 2.07 V at tt, slow and fast, against 1.95, 1.63 and 2.08 V before).

CPU seconds before and after: prescaler 241 and 230 at tt, 226 and 205 at slow, 259 and 228 at fast, and swallow counter 115 and 82, 239 and 162, 112 and 94.

## Still missed

The divide-by-3 rows at the top now miss at tt (3.0134) and at slow (3.0308 and 3.0285), and at the crossing's tops (3.0312 and 3.0367). Every count is exact. The stretched period ends 3 to 6 ps late and the one after it is as much short, which is the pre_clk edge timing of the note "Prescaler: late pre_clk edge after a divide-by-3 period". The 1:1.5 mirror that set that edge before does not count at the Class-B top at the crossing (attempt 2).

Short runs of the slow top in Class-C (5.21 GHz, 0.440 V a side, scratch copies of the prescaler testbench at slow, build/divider/s_*) tried to bring the edge back:

| Change to the kept netlist | Divide by 3 |
|---|---|
| None | 3.0308 |
| Converter pair and mirror 6u, output 7.5u | 3.0310 |
| Converter pair and mirror 8u, output 10u | 3.0285 |
| Converter tail 24 units | 3.0328 |
| mc divider lower resistor 4.4 squares | 3.0321 |
| mc divider lower resistor 6.4 squares | 3.0275 |
| Inverter pull-down 3u | 3.0453 |
| Lower resistor 6.4 squares and inverter pull-down 6u | 3.0213 |
| As above with a 1:1.35 mirror | 3.0176 (n31 31.005) |
| Lower resistor 6.4 squares and inverter pull-down 8u | no count |
| Lower resistor 6.4 squares, inverter 6u/16u | 3.0215 |
| Lower resistor 7.6 squares and inverter pull-down 6u | 3.0153 |
| As above with a 1:1.35 mirror | 3.0106 (n31 31.005) |

A shallower mc_low and a stronger pull-down each move the late edge back a little, but a shallower mc_low gives back the modulus slave's margin that the fix is for (by the resistor ratio, 7.6 squares would put mc_low near 0.57 of vdd, about 0.2 V below the reference at the crossing), and a larger mirror ratio loses the Class-B top at the crossing. The miss stands after these attempts, with the kept netlist's figures above. None of these variants was run at the crossing or at tt and fast.

## Divide-by-3 edge after the crossing fix

This section follows up the misses listed under "Still missed". The netlist is unchanged, because no variant held every divide-by-3 row at tt, slow and fast together with every count at the crossing. The variant that came closest at the corners misses one row there by 0.0003 input periods but loses the count at the crossing in Class-B at the top. Its figures are given below.

### Where the late edge comes from

We timed the pre_clk rises of the second division period at N = 31 at the slow top in Class-C (5.21 GHz, 0.440 V a side) with the fix's netlist, from the prescaler testbench's netlist with waveforms saved (build/edge/w0, schematic). That run reads 3.0311, like the bench.

| Slow top, Class-C, schematic | Divide-by-2 edge | Edge that ends the divide-by-3 period |
|---|---|---|
| ma crossing, after the clock | 0.45 input periods | 0.47 input periods |
| ma to convert_out | 44.8 ps | 45.4 ps |
| convert_out to pre_clk | 61.2 ps | 62.5 ps |
| ma lowest level before the edge (differential) | -0.47 V | -0.60 V |
| convert_out highest level before the edge | 1.087 V | 1.139 V |

About 4 ps of the 6 ps come from the first master and about 2 ps from the converter and inverter. ma does not reach its full swing within one input period. After the two low periods of a divide-by-3 it starts 0.13 V deeper and crosses later. The 10u converter pair of the fix loads ma with more gate than the 6u pair before it, which makes this worse. convert_out, in turn, sits 50 mV higher after two periods and takes longer to fall.

### Attempts

The first two attempts and the sweep were run on scratch copies of the prescaler testbench with one case each (build/edge/case.sh), at slow (125 C) or at the crossing with its own amplitudes. The third was run through the block testbenches at tt, slow and fast and at the crossing. All figures are from the schematic.

| Attempt | Slow top, Class-C | Crossing, Class-B top (5.09 GHz) | Runs |
|---|---|---|---|
| Fix as it is | 3.0308 | 3.0367 | b0_stc, b0_cbt |
| 1. Push-pull converter: 16-unit tail, 8u pair, an 8u PMOS diode on each side, a 10u PMOS pull-up, and the other side's current turned through a 10u PMOS into a 4u/4u NMOS mirror for the pull-down | no count, pre_clk swing 1.044 V, 5.28 mA against 4.84 mA | no count, pre_clk swing 0.728 V, 3.53 mA against 3.15 mA | c1_stc, c1_cbt |
| 2. Pair 6u, mirror unchanged (10u/12.5u) | 3.0161 | 3.0118 (n31 30.9979) | va_stc, va_cbt |
| 3. Pair 5u, mirror 13u/16.25u (1:1.25) | 3.0086 | see below | vm_stc, fin_*, cross_pre |

The push-pull converter was too slow through its two mirrors at the slow corner and cost about 0.45 mA. Between attempts 2 and 3 we swept the pair and the mirror size at the slow top in Class-C. The slow low end in Class-B, which moves the other way, is given where it was run.

| Pair | Mirror diode and output device | Slow top, Class-C | Slow low end, Class-B | Runs |
|---|---|---|---|---|
| 10u | 10u and 12.5u (fix) | 3.0308 | 3.0074 | b0_stc, build/divider/new1_slow |
| 6u | 10u and 12.5u | 3.0161 | | va_stc |
| 5u | 10u and 12.5u | 3.0129 | | vg_stc |
| 6u | 8u and 10u | 3.0210 | | vh_stc |
| 6u | 12u and 15u | 3.0132 | | vk_stc |
| 5u | 12u and 15u | 3.0100 | | vj_stc |
| 5u | 13u and 16.25u | 3.0086 | 2.9903 | vm_stc, vm_slb |
| 5u | 14u and 17.5u | 3.0072 | 2.9896 | vl_stc, pre_slow |
| 6u | 14u and 17.5u | | 2.9919 | vn_slb |
| 10u | 10u and 15u (1:1.5) | the transient stopped without converging | | vb_stc |
| 6u | 10u and 15u (1:1.5) | n31 34.998 | | vf_stc |

A smaller pair and wider mirror devices at the same ratio both move the late edge back, the first because ma is loaded less and the second most likely because convert_out comes closer to vdd within one period. They also move the low end in Class-B early, where the period after the stretch ends before three input periods, so the top at slow and the low end at tt cannot both be met with these two sizes alone. With the 14u/17.5u mirror (pre_tt, pre_slow, pre_fast) the low end in Class-B read 2.98956 at both tt and slow.

### Best variant, attempt 3

Prescaler testbench, schematic, runs build/edge/fin_tt, fin_slow and fin_fast (255, 251 and 265 CPU s), against the fix as it is (build/divider/new1_*).

| Row | tt | slow | fast |
|---|---|---|---|
| prescaler_divide_by_3 | 2.99711 (3.0015) | 2.99495 (3.0077) | 2.99817 (3.0004) |
| prescaler_divide_by_3_classb | 2.98973, missed (2.9959) | 2.99031 (3.0074) | 2.99583 (2.9984) |
| prescaler_divide_by_3_top | 3.00538 (3.0134) | 3.00857 (3.0308) | 2.99992 (3.0036) |
| prescaler_divide_by_3_top_classb | 2.99459 (3.0037) | 3.00061 (3.0285) | 2.99795 (3.0021) |
| n31, four cases | 30.9993 to 30.9998 | 30.9994 to 30.9996 | 30.9995 to 30.9997 |
| n32, four cases | 31.9992 to 32.0027 | 31.9994 to 31.9996 | 31.9994 to 31.9997 |
| Divide by 2, four cases | 1.99993 to 1.99998 | 1.99995 to 1.99997 | 1.99994 to 1.99996 |
| prescaler_stress | 1.229 V | 1.163 V | 1.283 V |
| Prescaler current, four cases | 5.02 to 5.68 mA | 4.20 to 4.70 mA | 6.08 to 6.39 mA |

The prescaler draws 5.44 mA against 5.52 mA with the fix at tt, Class-C 4.42 GHz.

At the crossing (build/edge/cross_pre, 246 CPU s) this variant fails in Class-B at the 5.09 GHz top. The chain gives no n31 or n32 count, the mean pre_clk period with mc held low reads 2.875 input periods, and pre_clk swings only 1.07 V. Most likely the 5u pair no longer switches the 640 uA tail fully from the small master swing there, which we did not check with waveforms. The other three cases count (n31 30.9994, 30.9994 and 30.9989, n32 31.9994, 31.9994 and 31.9989), with divide-by-3 figures of 3.0016, 3.0143 and 2.9887 in Class-C at 4.42 and 5.21 GHz and Class-B at 4.42 GHz.

The swallow counter testbench with this variant met every row except the stress row at tt and fast (build/edge/sw_tt and sw_fast, 92 and 125 CPU s): mc margin 44.8 and 43.2 ps at tt, 67.5 and 68.5 ps at fast, div_skew -1.11 and -0.80 ps, stress 1.95 and 2.08 V (missed as before). At slow its transient stopped at the operating point (timestep too small at in31_p, build/edge/sw_slow), so no slow figure was obtained. The swallow counter was not run at the crossing with any variant.

Of the variants run at the crossing, only attempt 2 (6u pair) held the Class-B top there, and it was run only at the slow top in Class-C and at that one crossing case. A next step would be the 6u pair with a wider mirror at the same ratio, checked at the crossing first.

### The 6u pair with wider mirrors

We then ran the 6u pair with wider mirrors at the same 1:1.25 ratio, and a 7u pair, on single-case copies of the prescaler testbench (build/lead/sweep, schematic):

| Pair | Mirror diode and output device | Slow top, Class-C | Slow low end, Class-B | Crossing, Class-B top |
|---|---|---|---|---|
| 6u | 12u and 15u | 3.0132 | 2.9938 | n32 31.84, no n31 |
| 6u | 13u and 16.25u | 3.0119 | 2.9927 | no count |
| 7u | 13u and 16.25u | 3.0154 | 2.9953 | no count |

The 6u pair with the fix's 10u/12.5u mirror (attempt 2) was also run through the block testbenches (build/lead/va_slow and va_fast) and at the crossing in all four cases (build/lead/sweep/r_va_crossall). At slow it gave 2.9995, 2.9960, 3.0161 and 3.0094 (C low, B low, C top, B top), at fast every row met, and at the crossing every count held (divide by 3 up to 3.0199). Its tt run stopped at the operating point (timestep too small, build/lead/va_tt), which was not looked into. So the committed netlist stays the fix as described above, and the divide-by-3 rows at the top stand as misses at tt and slow, with every count exact.
