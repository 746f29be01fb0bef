# Swallow counter: divide-by-2/3 front end

## What failed

The lean counter (a 5-bit synchronous down counter that loads P at 1, with mc registered from a rippled compare of the count with S) divided correctly at 2.4 GHz at tt but not at 2.7 GHz, and not at 2.4 GHz at the slow corner. Its next-state paths ran through three to four gates after a flop, and mc came from a flop behind the clock buffer, 205 to 249 ps after the pre_clk edge. The prescaler wants mc settled within about 150 ps.

## The redesign

Only a small 2/3 stage now runs every pre_clk cycle. Its state is x (the first cycle of a stage cycle), y (the third cycle, when the stage stretches) and neither. The x flop carries its gate, not ((x + y) hold_b), in its first stage, so the loop that sets the top rate is one TSPC flop. A 4-bit down counter of P/2 steps once a stage cycle on a gated clock, so its logic has at least two pre_clk cycles. The stage stretches once a period when P is odd, so a period is P pre_clk cycles. The window for mc is two short shift registers loaded with ceil(S/2) and floor(S/2) at each load, one for the first halves of stage cycles and one for the second halves.

mc is decided two cycles ahead in a flop on the buffered clock and passed through one last flop that runs on pre_clk itself, with a keeper, so no buffer sits between pre_clk and mc. The same restart synchroniser holds the 2/3 stage at x, where the count clock runs every cycle and the count loads P/2. The first div_p edge comes five pre_clk cycles after the first pre_clk rise that samples restart, for any P.

The mc window covers S cycles of every period for S up to P - 4 (even P) or P - 5 (odd P), that is every S from P = 12 up. While restart is held, mc is high when S is 1 or more; the first full period after the first div_p edge is already exact.

## Hazards we met on the way

- The clock buffer stretched the slow corner's short low phase (about 140 ps of pre_clk) to about 110 ps, too short for the TSPC flops to precharge and for the x flop's first stage to rise. Both buffer stages are now skewed to lengthen the low phase.
- x first drove about 30 fF through an inverter into every mux, so the x loop took 290 ps at tt. The flops that need x in one cycle now take it straight, and the count and its decodes moved to the count clock.
- A TSPC output dips while its second node discharges when the output stays high. On mc that dip crossed half supply, so the mc flop discharges its second node through wide devices and keeps a narrow output stage, with the clocked device at the foot.
- Any decode between the count flops and a single-cycle path (the load, the stretch) was too slow at the slow corner. Those are now registered one count step early (at_one and stretch come straight from flops).

## The mc output stage at the slow corner

At 2.4 GHz and the slow corner mc fell 167 ps after the pre_clk rise, over the 150 ps that the prescaler allows. The pull-down of the mc flop's output stage was two 1.2 um NMOS in series. It is now two 2 um NMOS, and the pull-up is 3.4 um to keep the rise within budget against the larger drain load. Widening the second node's discharge path as well (4 um) put more load on pre_clk, whose edge is about 90 ps at the slow corner, and slowed the rise to 166 ps, so that path stays at 3 um.

## Status

Runs of the swallow_counter testbench (schematic), N = 32 and 31 at 2.75 and 2.4 GHz:

| Corner | Periods | mc margin, 2.75 / 2.4 GHz | div skew | Result |
|---|---|---|---|---|
| fast | 16 and 15 at both | 71 / 71 ps | 0.8 ps | passes, except stress (mc 1.36 V) |
| tt | 16.001 and 15.004 at 2.75 GHz, 16 and 15 at 2.4 GHz | 44 / 44 ps | 1.1 ps | passes, stress 1.29 V |
| slow, 2.4 GHz | 16.000 and 15.000 | 7.6 ps (142 ps up, 141 ps down) | 2.4 ps | passes |
| slow, 2.75 GHz | no div_p edge after restart | | | fails |

At the slow corner and 2.75 GHz the counter does not divide. The clock buffer delays pre_clk by about 130 to 170 ps there, so clock barely reaches 0.2 V in its short low phase, the x flop's output does not settle within a cycle, and the enable latch (about 160 ps from clock falling to enable) passes x only as the next high phase starts. A stronger clock buffer (3u/10u and 20u/24u) restores the low phase and the count clock, but the periods are still wrong (17.2 cycles at N = 31) and it loads pre_clk further. A wider enable latch loads x, which then fails to discharge within its cycle. What remains is a shorter x loop (less load on x, an enable flop of its own that takes x's next-state value) together with a sharper pre_clk, which depends on the prescaler's output stage.

These figures come from the earlier testbench, which drove pre_clk with a 50 % pulse. The testbench now takes pre_clk from the prescaler, and the note on the wrong count at slow has the figures since then.
