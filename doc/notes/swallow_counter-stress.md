# Swallow counter: dynamic nodes above vdd at the fast corner

## What failed

At the fast corner (1.26 V) mc reached 1.36 V and x 1.34 V after restart, over the 1.32 V limit of the thin-oxide devices. Both are TSPC outputs that float while their clock is low. When the clock falls, the flop's second node precharges to vdd, and the output PMOS (gate on second) turns off with the output still high. Its channel charge and its gate overlap go into the floating output, which then sits above vdd until the keeper pulls it back.

## What we tried

Runs by hand of the swallow_counter testbench circuit, N = 31, fast at 2.75 GHz and slow at 2.4 GHz:

| Change | mc peak, fast | x peak, fast | mc settle, slow 2.4 GHz |
|---|---|---|---|
| as before | 1.36 V | 1.34 V | 146 ps up, 167 ps down |
| mc keeper PMOS 0.5u/0.13u, x keeper 0.3u/0.13u | 1.33 V | 1.33 V | 154 ps up, 175 ps down |
| mc keeper PMOS 1u/0.13u, x keeper 0.6u/0.13u | 1.31 V | 1.32 V | 171 ps up, 207 ps down |

A keeper strong enough to hold the output under 1.32 V fights the next falling edge, and mc then misses its 150 ps at the slow corner. We kept the original weak mc keeper and added the x keeper (0.6u/0.13u PMOS from x_b), which brings x to 1.32 V and costs nothing at 2.4 GHz slow.

## Fix

The keeper's pull-up on mc is now 1u/0.13u in series with a 1u/0.13u PMOS whose gate is pre_clk, and the one on x is the same with clock in place of pre_clk. The keeper then clamps the output at vdd while the clock is low, which is when the lift happens, and is cut off while the clock is high, when the output may be falling. In repro runs at the slow corner (see the note on the wrong count at slow) mc settled 198 ps after pre_clk with the weak keeper and 195 ps with the gated one, so the gated keeper costs no mc timing.

In the swallow_counter testbench at the fast corner (schematic, 221 CPU s), mc now peaks at 1.312 V and x at 1.305 V. The largest stress is now count_clock's undershoot to -0.059 V, 1.319 V from vdd against the 1.32 V limit. With a 6u/24u count_clock inverter it was -0.063 V (1.323 V), so its pull-down is 8u.
