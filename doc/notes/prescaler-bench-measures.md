# Prescaler bench: first period after restart, and its CPU time

## First division period

The prescaler bench took n31 and n32 from the first division period after restart. At slow, Class-B's amplitude and 4.42 GHz, that period read 30.94 to 30.95 input periods at N = 31 with the larger couplers (hand runs of the previous bench deck), against a row of 30.95 to 31.05. The first div_p edge after restart leaves later than later ones (note "Swallow counter: wrong count at slow behind the real prescaler"), so the first period is up to about 25 ps short although it holds 15 pre_clk cycles. The bench now takes both counts from the second division period, and its run is long enough for three div_p edges (2 ns plus 76 input periods, with restart released at 1.2 ns).

The divide-by-2 figure is taken on pre_clk of the N = 32 chain, over 16 periods from 6 ns. Taken from 2 ns it read 2.0625 at slow (one divide-by-3 period in 16) while the counts of the same run were exact, because the counter's mc has not settled that soon after restart.

## CPU time

`reset` clears ngspice's analysis time, and the bench printed `rusage time` once at the end, so cpu_s held only the last of its transients. The earlier figures of 137 to 157 CPU s were therefore the 5.5 GHz run alone. Both divider benches now print the time after every transient, and cpu_seconds.py adds them up.

| cpu_s, schematic | tt | slow | fast |
|---|---|---|---|
| prescaler (four transients) | 514 | 564 | 458 |
| swallow_counter (two transients) | 291 | 336 | 317 |
| Both | 805 | 900 | 775 |

Each transient takes 100 to 170 CPU s on this machine while other runs share it. Both benches simulate two prescalers and two counters for three division periods, and together they take 13 to 15 CPU minutes a corner, most of the 15 minutes that the CI budget in the architecture's "After the corners" gives all the block benches together. The prescaler bench's Class-C top case repeats the circuit of the counter bench's top case, so merging the two is the first saving to make.

The prescaler bench has since moved to a coarser step and KLU (note "Prescaler bench time").
