# Prescaler: late pre_clk edge after a divide-by-3 period

The prescaler_divide_by_3 rows missed once the top frequency moved above 5 GHz. At slow the longest pre_clk period at N = 31 read 3.0132 and 3.0119 at the low end (Class-C, Class-B) and 3.0449 and 3.0510 at the top, and 3.0232 and 3.0111 at the tt top, against 2.99 to 3.01. The counts were exact. The rising edge of pre_clk that ends the divide-by-3 period was late, and the period after it short by about as much.

## Cause

We cut the prescaler testbench down to the N = 31 chain at the slow top in Class-C (5.21 GHz, 0.440 V a side) and timed every pre_clk rising edge of the second division period through the chain: from the clock crossing to the first master (ma), from ma to the converter output, and from there to pre_clk. The cut-down deck reads the same 3.0449 as the testbench.

| Slow top, Class-C, schematic | Divide-by-2 edge | Edge before the stretched period | Edge after it |
|---|---|---|---|
| Clock to ma crossing | 66.9 ps | 66.9 ps | 66.7 ps |
| ma to convert_out | 46.8 ps | 47.0 ps | 51.3 ps |
| convert_out to pre_clk | 76.2 ps | 73.9 ps | 78.4 ps |
| ma_p low level before the edge | 0.567 V | 0.566 V | 0.496 V |
| convert_out high level before the edge | 1.009 V | 1.009 V | 1.132 V |

The master was on time. Three things moved the edge.

- Nothing after the master settled within one input period (192 ps), and pre_clk is low for one period in divide-by-2 and two after a divide-by-3 period. After two periods ma_p sat 70 mV lower and convert_out 120 mV higher, so the converter took 4.5 ps longer to turn.
- From the waveforms, the counter's clock buffer couples its first inverter's rising output back onto pre_clk about 60 to 120 ps after pre_clk falls. In divide-by-2 that kick lands just before the next rising edge and lifts pre_clk's foot, which makes the edge early. It is missing after the long low phase (2.2 ps late) and larger in the cycle before the stretch (2.3 ps early).
- Once the converter was faster, a third part showed. In divide-by-2 qb stays low, but its 6u mc_low input only just outweighs the 12u reference device, so qb sat only about 0.15 V below the reference. The first master therefore woke 1 to 2.5 ps later after qa fell (qb shallow) than after qb fell (qa deep), most in Class-B.

## Attempts

Each attempt was run on the cut-down deck at the slow top, and the kept one then in the prescaler testbench at every corner.

| Attempt | Slow top Class-C | Slow top Class-B | Note |
|---|---|---|---|
| Every latch, converter and inverter device as two fingers with a shared drain | 3.0212 | | Clock to pre_clk 172 ps, from 190 ps |
| Also a 1:1.5 converter mirror and a 3u/12u inverter, then the modulus slave's mc_low input at 12u | 3.0055 | 2.9875, then 3.0138 with the 12u input | The 12u input removed the master's part, the kick was left |
| As above with a 4u/12u inverter (kept) | 2.9929 | 2.9946 | tt top 3.0071 and 2.9978, fast top 3.0000 and 2.9983 |

Short runs of single changes on the cut-down deck at the slow top also showed what does not work. A 12u/12u mirror left pre_clk at 1.02 V and the counter stopped. A 900 uA converter helped nothing with single-finger devices and stopped the counter with fingered ones. So did a 3u/12u inverter on the 1:1 mirror, whose weak pull-down stretched pre_clk's high phase to 253 ps, and a 6u/12u inverter read 3.0256. A 200 uA pair driven from qa on the converter output (pre-emphasis) stretched pre_clk's high phase to 240 ps and the counter stopped. A 1:1.25 mirror read 3.0318 in Class-B. With the 6u input, MIM loads on qb (2u and 3u square) made the master's part worse (2.9858 and 2.9834 in Class-B). A second inverter after a swapped converter, which puts pre_clk's rising edge on the mirror's slow side, left the counter stuck in divide-by-3.

## Fix

The kept netlist draws every prescaler latch device as two fingers (halving the drain area on the latch outputs), widens the modulus slave's mc_low input to 12u, draws the converter in two fingers with a 9u output device on the 6u mirror, and uses a 4u/12u inverter in two fingers. The 1:1.5 mirror brings convert_out up within one period, and the 12u pull-up holds pre_clk's rise against the kick.

The modulus path gains time. In the cut-down deck at the slow top, clock to pre_clk stays at 190 ps in Class-C (194.7 ps against 188.5 ps in Class-B), pre_clk to mc falls from 110 to 98 ps (117 to 99 ps in Class-B) because the stiffer edge drives the counter's clock buffer faster, and mc to mc_low stays at 58 ps. From the clock to mc_low that is 346 ps against 357 ps before (351 against 364 ps in Class-B). pre_clk's high phase is 189 ps against 208 ps before, and the counts hold at every corner.

## Results

Bench prescaler, schematic, with the deck of the note "Prescaler bench time". Every count and divide-by-2 figure is within 0.0007 input periods of its value, and stress_v is 1.225, 1.162 and 1.283 V at tt, slow and fast.

| Longest pre_clk period at N = 31 (shortest in brackets) | tt | slow | fast |
|---|---|---|---|
| Low end, Class-C | 2.99875 (1.99784) | 2.99937 (1.99868) | 2.99897 (1.99696) |
| Low end, Class-B | 2.99234 (1.99992) | 2.99504 (1.99846) | 2.99694 (1.99872) |
| Top, Class-C | 3.00675 (1.99122) | 2.99179 (1.99335) | 2.99987 (1.99532) |
| Top, Class-B | 2.99766 (1.99921) | 2.99399 (1.99329) | 2.99820 (1.99678) |
| idd_ma | 5.13 to 5.81 | 4.41 to 4.92 | 6.15 to 6.46 |

The prescaler draws 5.13 to 5.81 mA at tt against 5.4 to 6.0 mA before. The smallest margins are 0.0018 input periods at the slow top in Class-C and 0.0023 at the tt low end in Class-B, 0.35 and 0.5 ps. The coarser step of the bench reads these figures up to 0.0012 low.
