# Band counter: gated clock at the slow corner

## What failed

At the slow corner and 2.75 GHz the band counter counted 151 of a 300-cycle window, so bit 0 toggled on every other pre_clk cycle. The gated clock comes from a NOR3 whose pull-up is three 3 um PMOS in series, fed by a 1u/2u clock inverter. Its high pulse did not reach the bit-0 flop's switching level in every cycle.

## Fix

The clock inverter is now 2u/4u and the NOR3 has 6 um PMOS and 1 um NMOS. The counter then counts 300 of 300 at every corner and holds the count until the read, 14.8 ns after the window closes, with pre_clk still running.

## Bench

The bench now runs at 2.75 GHz with pre_clk from the prescaler's output stage (2u/2u then 3u/6u) and keeps pre_clk running through the hold, as the prescaler does during the band search. A full 128-cycle reference window (about 2350 counts) would take several CPU minutes a corner, so the window is 300 cycles. Bits 9 to 11 are the same static ripple stage as bits 1 to 8 at a lower rate, and are not reached by this window.

| Corner | Count | Supply while counting | CPU |
|---|---|---|---|
| tt | 300 of 300 | 0.31 mA | 85 s |
| slow | 300 of 300 | 0.27 mA | 36 s |
| fast | 300 of 300 | 0.34 mA | 99 s |

## Later changes

The NOR3 and the 2u/4u clock inverter have since given way to a NAND2 gate that passes the low phase of pre_clk, and the bench now drives pre_clk from the prescaler's converter and output inverter. The note "Band counter: clock gate above vdd at the fast corner" has the reasons and the present figures.
