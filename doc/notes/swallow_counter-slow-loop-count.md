# Swallow counter: wrong count at slow behind the real prescaler

In the loop bench's transistor run at the slow corner, the divider chain did not hold N = 31 (P = 15, S = 1) at 4.65 GHz. The tank swings about 0.41 V a side around 0.68 V, pre_clk swings rail to rail, and the prescaler divides by 2 with an occasional divide-by-3, but the swallow counter gave 18, 16, 15, 17, 13, 14, 14, 14 and 14 pre_clk cycles per div_p period where 15 is right.

## Repro deck

The deck holds the prescaler and the swallow counter on one 1.14 V supply through 0.5 ohm, the slow corner's models, the loads of the top level (a 2u/4u inverter and 8 fF on pre_clk, 2 fF on mc, the detector's 3u/6u input inverters and 5 fF on div_p and div_n), cml_bias from a 50 uA diode, and a sine of 0.41 V a side around 0.68 V through 20 ohm a side in place of the tank. Over 30 ns at 4.65 GHz (schematic, 223 CPU s at a 2 ps step) the counter gave 14 pre_clk cycles (29.0 input periods) per division period after the first. pre_clk was high for 227 to 233 ps of its 430 ps period.

The testbenches did not see this. The counter testbench drove pre_clk from a 50 % pulse, and the prescaler testbench drove the tank at 0.30 V a side.

## Cause

The counter's clock buffer was skewed to lengthen the low phase of clock, for a pre_clk that is high for longer than low at 5.5 GHz. At 4.65 GHz, where pre_clk is close to 50 %, it left clock high for only 165 ps and low for 265 ps. The x flop's output is a TSPC output that moves only while clock is high and floats while it is low. It drives about 30 fF, and its fall was slowed further by the 0.6u PMOS keeper from x_b, which stays on until x crosses the trip point of x_b. In that high phase x fell from 1.14 V to only 0.4 to 0.6 V and then floated there.

The enable latch read that level as high, so count_clock fired in a cycle where it should not, and the x flop's next state came from the same half level. The count then stepped twice in three cycles (6, 5, 4 in the record of the run) or a stage cycle was lost, and the periods came out at 14 instead of 15. The count flops themselves, at_one, load, stretch and mc took correct values from what they were given.

Once the buffer was balanced, two more paths showed up at 4.8 GHz. The high phase of clock after a divide-by-3 period is about 35 ps shorter than the others (153 against 190 ps), because the buffer's rising edge is 20 ps later after a long low phase, and x again stopped at 0.3 to 0.4 V there. The enable latch (0.7u NMOS) then passed x too late for the next high phase.

## Fix

| Change | Reason |
|---|---|
| Clock buffer 3.5u/7u, then 14u/32u | clock high for 190 ps of 430 at 4.65 GHz, against 165 before |
| x flop output stage 6u, its second stage 2.5u | x falls within the 150 ps high phase after a divide-by-3 period |
| keeper pull-ups on x and mc gated by clock and pre_clk | they clamp the lift above vdd while the clock is low and no longer fight a falling output |
| enable latch 2u/2.5u and 1.2u/1.5u, enable 2.5u/5u, its clock inverter 2u/4u | enable settles within the low phase |
| count_clock and out_clock gates skewed for a fast rise (NAND 12u/4u then 8u/24u, NAND 4u/1.5u then 2u/8u) | balanced gates delayed count_clock by 120 ps at slow and left the count flops a 120 ps pulse |

Repro runs at the slow corner with the final counter (schematic, 24 ns at a 4 ps step, 54 to 67 CPU s each):

| Tank frequency | pre_clk cycles (input periods), first and second division period after restart |
|---|---|
| 4.1 GHz | 15 (30.98), 15 (31.00) |
| 4.3 GHz | 15 (30.96), 15 (31.00) |
| 4.5 GHz | 15 (30.92), 15 (31.00) |
| 4.65 GHz | 15 (30.88), 15 (31.00) |
| 4.8 GHz | 15 (30.99), 15 (31.00) |
| 4.9 GHz | no division, the counter stops with mc high |

The first period after restart is up to 25 ps short because div_p leaves later after the first load than after later ones. It still holds 15 pre_clk cycles.

The swallow_counter testbench (N = 32 and 31, from the prescaler at 5.5 and 4.8 GHz) gives at slow, at 4.8 GHz, 16 and 15 cycles, 31.0001 input periods at N = 31, mc settled 184 ps (up) and 195 ps (down) after pre_clk, which is 45 ps over the 150 ps of the mc margin row although N = 31 holds, and a div skew of -1.27 ps (schematic, 188 CPU s). At 5.5 GHz it gives no div_p edge, so every row of the bench is void at slow. At tt and fast every row passes.

## Still open at slow

Above about 4.8 GHz at the slow corner the counter stops. The clock buffer's rising edge comes 170 to 180 ps after pre_clk's, against a high phase of pre_clk of about one input period (204 ps at 4.9 GHz), so clock only reaches 0.8 V and the x flop does not switch. mc then stays high, the prescaler divides by 3 for good, and the high phase of pre_clk is still one input period, so the chain does not recover. A balanced buffer (5u/7u, then 12u/34u) gave clock high 253 ps and low 177 ps at 4.65 GHz and broke the count there, so the buffer alone cannot close this. What remains is a lighter clock net (fewer flops on the full-rate clock) or a three-stage buffer, together with the prescaler's modulus delay (see the note on the prescaler at the slow corner).

The swallow_counter testbench now takes pre_clk from the prescaler itself, driven at the tank's amplitude of each corner, so it sees this duty.

### Devices drawn in fingers

In this kit's model a device drawn as one finger has a drain area of 0.34 um per um of width, against 0.19 um at an even finger count, and a split device is also weaker per micron. We redrew the full-rate devices in fingers (ng=2 to 8) and re-sized in repro runs at slow (schematic, 24 ns at a 4 ps step, 50 to 60 CPU s each). The fingered clock buffer alone brought clock to the rail at 4.9 GHz, with its rising edge 120 ps after pre_clk instead of 170 to 180 ps, but two more paths then failed, and each took a change:

| Change, cumulative | Result at slow |
|---|---|
| clock buffer (3.5u/7u ng=2, 14u/32u ng=8), count and out clock gates and the x flop's output stage in fingers | 4.9 GHz fails: the x flop's second node only precharges to 0.94 V and x pulls it down to 0.6 V through the output stage's gate overlap, so x stops at 0.3 V |
| x flop precharge 4u ng=2 (was 2u) | x falls to 0 V, but enable_b rises only to 0.67 V in a 150 ps low phase, so count_clock stays high |
| enable latch pull-up 4u/5u ng=2 (was 2u/2.5u) | N = 31 exact at 4.1, 4.65, 4.8 and 4.9 GHz, 5.2 GHz fails with clock low for about 100 ps (rising lag 97 ps, falling lag 166 ps) |
| first buffer stage 3u/9u ng=2 | lags 137 and 138 ps, N = 31 exact from 4.1 to 5.2 GHz (second and third periods 31.00), 5.5 GHz fails with clock at 0.9 V |
| mc flop 8u ng=2 pull-up, 3u ng=2 pull-down, 5u ng=2 second stage, prescaler in fingers | mc settles 142 to 147 ps up and 144 ps down at 4.8 GHz |

A wider first stage (3.5u/10u) or a wider second stage NMOS (20u) stopped clock at 5.2 GHz, and a 6u ng=2 driver NMOS in the prescaler or an 11u driver PMOS broke the count at 4.8 GHz through the pre_clk duty.

With all of these in place the benches gave (schematic):

| Row | slow | fast |
|---|---|---|
| swallow_counter_period, _31 (5.5 GHz) | 16, 16 (15 needed) | 16, 15 |
| swallow_counter_period_low, _31_low (4.8 GHz) | 16, 15 | 16, 15 |
| swallow_counter_mc_margin, _low | -91.0, +6.8 ps | +66.8, +66.0 ps |
| swallow_counter_stress | 1.203 V | 1.347 V (mc), x 1.339 V |
| prescaler_divide_by_3 | 2.9876 | 2.98564 |

The slow run took 150 and 155 CPU s for the two halves of the counter testbench and 121 CPU s for the prescaler testbench; the fast run 149 and 137 CPU s and 111 CPU s. The tt run was not made. Two rows that pass today failed at fast, so the circuits were left as they were. Hand runs of the fast testbenches located both faults. With the prescaler as it was and the new counter, prescaler_divide_by_3 gave 2.99163 and the _high row 3.00126, so the fingered prescaler moves the pre_clk edge after the stretched period by about 3 ps. With the old mc flop and the old x precharge the counter's stress fell to 1.3198 V (mc 1.318 V, x 1.310 V), and with a 3u ng=2 x precharge x reached 1.326 V. A faster precharge turns the output PMOS off harder and lifts the floating output further. That mixed version divided at 4.9 GHz at slow but not at 5.2 GHz.

What remains is to keep the x and mc lifts under 1.32 V at fast with the faster second stages (a stronger keeper during the low phase, or a smaller output PMOS with more fingers) and to find the prescaler change that moves the pre_clk edge.

The fingered counter is now in the netlist, with the prescaler single-finger, and the counter's top rows run at the corner's top of band search (note "Swallow counter at the top of band search, slow corner").
