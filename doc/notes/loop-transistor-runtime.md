# Closed loop on transistors too slow for CI

The plan expected the closed loop on transistors (80 reference cycles, 50 steps a DCO period) to take 15 to 25 minutes. The first whole top had 1,466 MOS devices, 181 rppd and 153 MIM. A static run of it took 28 ms a Newton iteration at 3.5 iterations a time point, so 80 cycles (146,000 points) would take about four hours. PSP costs about 12 us a device and iteration here, and the fine bank's NQS varactors (rfmode=1) about three times that, while the kit's resistors and MIM cost about 1 us.

Two changes followed. The first swallow and band counters (615 and 338 devices) were redesigned at 229 and 220 devices, which removes about a third of the load, but the whole loop would still take about two and a half hours. The loop bench therefore takes the specification's two-run form at every corner: a settling run of 80 cycles with the tank and dividers behavioural (fitted at the corner) and the reference buffer and detector on transistors, and ten cycles from the entry with every analog block on transistors, which give the count and sign figures and the power.

The first transistor run still took 1,406 CPU s at tt and 2,051 s at fast, because it ran 16 cycles to measure 10 and step control near the counters' edges took it to about 148 points a DCO period. The present run is preloaded, entered in lock and stopped two cycles after the detector's first turn, which is about 8 reference cycles. It runs at about 79 points a DCO period, with the trtol of 1 that ngspice sets in a deck with XSPICE devices (see the note on step control). The whole closed loop on transistors, from a phase error to a settled 32-cycle hold, needs at least 170 cycles because the lock detector counts 128, which at the present speed is about three CPU hours at tt.

## Run order

The bench used to run everything one after another. It now starts runs together where one does not need another's result. The reference buffer and the two codes of each band tried for channel 31 start at once, the settle run follows, and the transistor run then goes with channel 32's characterisation and the logic's power estimate beside it. Both settling runs start together once the transistor run has given the divider fit. At most three runs go at a time, and fewer on a machine with fewer cores. Each run works in its own subfolder of the corner's folder (characterise_31, settle, transistors, settling_32 and so on), so that the logic's files and the harness log of one run never meet another's. The cycle tables and loop_fit.json stay in the corner's folder. The CPU time of each run is that of its own ngspice process, and cpu_s is still the sum over every child of the bench.

The order does not change what is simulated. At tt the tank, reference and settle decks of the two forms below were the same line for line and gave the same time points and frequencies.

| Run at tt (schematic) | CPU s, serial form | CPU s, concurrent form |
|---|---|---|
| characterisation, 10 tank runs | 222 | 225 |
| reference buffer alone | 19 | 23 |
| settle | 127 | 119 |
| transistor pre-run | 125 | 123 |
| transistor run | 904 (13 cycles) | 778 (12 cycles) |
| settling_32 with its fit and pre-run | 256 | 267 |
| settling_31 with its fit and pre-run | 287 | 271 |
| bench, cpu_s | 1,945 | 1,811 |
| bench, wall | 1,976 s | 1,383 s |

Both were made with `signoff sim signoff/livlo.toml loop --corner tt` on a shared 8-core machine. Between the two runs the band counter's netlist changed, which moved the divider fit (delay 117.8 to 115.1 ps) and let the detector turn one cycle earlier in the transistor run, so that run logged 12 cycles rather than 13. The wall time is now set by characterisation of channel 31, the settle run, the transistor run and the slower settling run, in that order.

Samples of the running ngspice processes (perf) put about 60 % of the time in the PSP model's evaluation in both the transistor run and the settling runs. The transistor run takes about 79 points a DCO period because ngspice lowers trtol to 1 in a deck with XSPICE devices (see the note on step control). The settling runs sit at the cap of 50 points a period, and their cost is the reference buffer and detector evaluated at every point over about 200 cycles, a number set by the lock detector's 128 cycles and the 32-cycle hold. The settle run's frequency at tt came within 0.2 fine units of its final value by 36 ns and within 0.1 by 44 ns. We kept 60 ns because a shorter run moves the settled fine code and the slow corner was not checked.

## One pre-run

The settle run and the refined pre-run have since gone (notes "Transistor run entered off frequency" and "Settling runs that never read the analog top"). The transistor run and the settling runs now run at a step cap of 1/40 of a DCO period, and the transistor run at trtol 7 (note "Step control of the transistor run"). The settling runs take the divider fit from the transistor run's pre-run, so they run beside the transistor run rather than after it.

| Run at tt (schematic, tree of the final runs) | CPU s |
|---|---|
| characterisation, 6 tank runs | 151 |
| reference buffer alone | 19 |
| transistor pre-run | 129 |
| transistor run (14 cycles, 3 in TRACK) | 643 |
| settling_32 with its fit and pre-runs | 240 |
| settling_31 with its fit and pre-runs | 234 |
| bench, cpu_s | 1,421 |
| bench, wall | 883 s |

The bench is still about 220 CPU s over its budget of 1,200 at tt. The transistor run is most of it, and its length is set by the gear shift, which the logic makes only once the acquisition limit cycle has settled (cycle 11 at tt, although GEAR_CYCLES asks for 8).
