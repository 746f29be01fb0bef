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

## Status

Runs of the swallow_counter bench (N = 32 and 31 at 2.75 and 2.1 GHz, schematic):

| Corner | Periods | mc margin | div skew | Result |
|---|---|---|---|---|
| tt | 16 and 15 at 2.75 and 2.1 GHz | 33 ps | 1.1 ps | passes |
| fast | 16 and 15 at 2.75 and 2.1 GHz | 61 ps | 0.7 ps | passes |
| slow, 2.1 GHz (the bench's deck by hand) | 16 and 15 | -9 ps | 2.0 ps | mc settles at 159 ps |
| slow, 2.75 GHz | one div_p edge after restart, then none | | | fails |

At the slow corner and 2.75 GHz the count clock pulse is late and narrow (about 90 ps against 150 ps elsewhere after a stretch), because enable reaches its gate only as the high phase of clock starts. The count and the output flops then miss or half-take a pulse. The next step is an enable that is ready half a cycle earlier (a flop of its own that takes x's next-state value, rather than a latch on x), which gives the count clock the whole high phase.
