# Loop: no lock flag at slow in the track gear

At the slow corner the settling run at N = 32 tracks the reference but never asserts lock. After the gear shift its phase error stays within about 8 ps of zero from cycle 40 to the end of the run at cycle 401, with no count or sign error, yet the lock detector never counts its 128 good cycles, so the bench refuses the run. The settling run at N = 31 at the same corner locked at cycle 249 (hold 11.2 ps peak to peak, mean 0.8 ps). Both come from the whole CI run of commit 3ed4a31 (schematic, loop bench at slow, 2,292 CPU s).

The lock detector asks for a detector sign change within every 8 cycles. In the track gear (kp 2 units, ki 1/16 unit) at the slow corner's fine unit (0.45 MHz), the proportional step moves the phase by only about 1.25 ps a reference cycle, and the integrator ramps nine sixteenths up and down around a code of 18.5. The limit cycle then holds one sign for 9 to 17 cycles at a time (longest runs in the record: 17, 17, 10, 10), so good_count is cleared every few dozen cycles.

Two fixes were open at the time. Either the track gear's proportional step grows at the corners where the fine unit is small, which shortens the limit cycle at some cost in hold jitter, or the lock detector's sign window grows to 16 cycles, which the logic's lock tests would have to follow. Both need the loop bench at every corner.

## Since then

The detector's memory has been mended, and the lock detector now judges the balance of decisions over 64-cycle windows together with the integrator's range. In the loop bench at slow on that tree (schematic) both settling runs asserted lock at cycle 129, the earliest that two good windows allow, and held 8.09 ps (N = 31) and 7.52 ps (N = 32) with means of -2.20 and -0.80 ps.

| Settling run at slow | Longest run in the hold | Mean run in the hold | Longest run after cycle 40 |
|---|---|---|---|
| N = 31 | 5 | 2.67 | 6 |
| N = 32 | 3 | 2.29 | 6 |

Before the mend the runs at N = 32 were 9 to 17 cycles long.
