# Swallow counter: wrong count at slow behind the real prescaler

In the loop bench's transistor run at the slow corner, the divider chain does not hold N = 31 (P = 15, S = 1) at 4.65 GHz. The tank swings about 0.41 V a side around 0.68 V, pre_clk swings rail to rail, and the prescaler divides by 2 with an occasional divide-by-3, but the swallow counter gives 18, 16, 15, 17, 13, 14, 14, 14 and 14 pre_clk cycles per div_p period where 15 is right. The loop's phase error then runs away by about 450 ps a cycle.

We reproduced this outside the loop in a short hand-run deck: the prescaler and the swallow counter on one 1.14 V supply (through 0.5 ohm), the loads of the top level on pre_clk, div_p and div_n, the slow corner's models, and a 4.65 GHz sine of 0.41 V a side through 20 ohm a side in place of the tank. Over 30 ns (61 CPU s) the counter gave 15, 17 and 17 pre_clk cycles per period (29.9, 35.0 and 35.0 input periods). pre_clk is high for about 230 ps of its 442 ps period there, as in the loop (about 222 ps high and 142 ps low).

The counter testbench divides N = 31 and 32 correctly at slow at 2.4 GHz, because it drives pre_clk from a 50 % pulse through an inverter pair, and the prescaler testbench drives its counter with the tank at 0.30 V a side around 0.6 V. Neither sees the real prescaler's duty, so no testbench row catches this fault yet.

The cause has not been found. The first suspect is the counter's TSPC flops, which precharge while pre_clk is low, so the short low phase may be too short at slow. A shared supply alone is not the cause, since the deck's stiff supply still fails. The next step is to record the count, the count clock and the modulus flop in that deck, and then either correct the prescaler output's duty or make the counter tolerate it. Once the deck divides by 31, the counter testbench must take pre_clk with the real duty.
