# Closed loop on transistors too slow for CI

The plan expected the closed loop on transistors (80 reference cycles, 50 steps a DCO period) to take 15 to 25 minutes. The first whole top had 1,466 MOS devices, 181 rppd and 153 MIM. A static run of it took 28 ms a Newton iteration at 3.5 iterations a time point, so 80 cycles (146,000 points) would take about four hours. PSP costs about 12 us a device and iteration here, and the fine bank's NQS varactors (rfmode=1) about three times that, while the kit's resistors and MIM cost about 1 us.

Two changes followed. The first swallow and band counters (615 and 338 devices) were redesigned at 229 and 220 devices, which removes about a third of the load, but the whole loop would still take about two and a half hours. The loop bench therefore takes the specification's two-run form at every corner: a settling run of 80 cycles with the tank and dividers behavioural (fitted at the corner) and the reference buffer and detector on transistors, and ten cycles from the entry with every analog block on transistors, which give the count and sign figures and the power.

The first transistor run still took 1,406 CPU s at tt and 2,051 s at fast, because it ran 16 cycles to measure 10 and step control near the counters' edges took it to about 148 points a DCO period. The present run is preloaded, entered in lock and stopped two cycles after the detector's first turn, which is about 8 reference cycles. It runs at about 70 points a DCO period with ngspice's default step control (see the note on step control). The whole closed loop on transistors, from a phase error to a settled 32-cycle hold, needs at least 170 cycles because the lock detector counts 128, which at the present speed is about three CPU hours at tt.
