# Core bench time

The core bench took 196, 220 and 271 CPU s at tt, slow and fast in the last whole CI run, against 150 s a
corner. It simulated 97 to 121 ns of tank at 1.8 to 2.1 CPU s a ns, with the step held at 4 ps (52 points a
period) by the maximum step rather than by the error control. A 5 ps step cut the points by 20 % but the
CPU time by only 10 %, and moved the frequency by 3.5 MHz, so we kept 4 ps and cut the simulated time.

## Where the time went

Each of the two transients (Class-C, then Class-B) started from the operating point, where the tank is at
rest and ct sits at 0.81 V at tt. Once the tank swings, ct falls to about 0.62 V within 2 ns, and the top
device's gate-drain capacitance drags top_bias down by 30 mV. The top current then runs at up to 5 mA
against 3.6 mA, and top_bias recovers with a time constant of about 5 ns. A run of the core at code 10 from
the operating point (tt, schematic) read these windows:

| Time from start | 4 ns | 10 ns | 16 ns | 22 ns | 31 ns | 61 ns |
|---|---|---|---|---|---|---|
| Amplitude (V) | 1.090 | 0.910 | 0.803 | 0.772 | 0.763 | 0.761 |
| Core current (mA) | 5.09 | 4.17 | 3.75 | 3.64 | 3.61 | 3.59 |
| ct (V) | 0.625 | 0.622 | 0.636 | 0.640 | 0.640 | 0.636 |

So the old bench spent 14 ns on each start, and its Class-C search then needed up to eight windows at fast,
because the first window read high and the first jump of the code landed on a code that the falling
amplitude still passed.

## What the bench does now

ct is preset with .ic to its running level for the mode and corner (0.63, 0.645 and 0.585 V in Class-C at
tt, slow and fast, 0.38, 0.41 and 0.36 V in Class-B), and a 0.3 pC kick starts the tank near its swing.
The same run at code 10 with the preset read 0.770 V at 9 ns, 0.763 V at 13 ns and 0.760 V from 20 ns
on, at 3.60 mA. The Class-B run at code 9 was within 4 mV of its 30 ns amplitude after 10 ns.

The Class-C search starts one code under the code that the trim reached at the corner, so it usually reads
one fail, one pass and the held pass. The step waits, the 16-period windows and the top of the range are as
before. Class-B starts one code under the Class-C code, where its current is within 1 % of Class-C's at
every corner, and is read in again after alterparam and reset so that its own ct preset applies. Its first
window is read 10 ns after its start, and the next 8 ns after a one-code step. The reset restarts
ngspice's analysis time, so the bench prints the Class-C part's time before it, and cpu_s adds both.

The Class-B current search and the equal-current reading are in bench/dco_core_classb_step.inc and
bench/dco_core_equal_current.inc, which the bench includes and tests/test_dco_core_equal_current.py runs
on a table of known values. The reading now stops the run unless both Class-B windows were measured and
their currents bracket the Class-C current, where the old lines would have extrapolated.

## Against the old bench

Both benches were run by signoff sim (schematic). At tt both trim to code 10. At fast the new bench trims
to code 3, where the old one trimmed to code 4 (see the note on the fast trim), so fast is compared twice:
as run, and with the target raised to 0.79 V so that it trims to code 4 too. That copy of the deck was run
with ngspice in a copy of the fast run's folder.

| Figure | tt old | tt new | fast old | fast new, code 4 | fast new, as run |
|---|---|---|---|---|---|
| Trim code | 10 | 10 | 4 | 4 | 3 |
| Class-C amplitude (V) | 0.758 | 0.764 | 0.814 | 0.831 | 0.780 |
| Class-C current (mA) | 3.579 | 3.613 | 2.815 | 2.879 | 2.704 |
| Amplitude per mA, Class-C (V/mA) | 0.2119 | 0.2115 | 0.2891 | 0.2888 | 0.2883 |
| Class-B codes read | 8, 9 | 9, 8 | 3, 4 | 3, 4 | 2, 3 |
| Class-B amplitude at equal current (V) | 0.650 | 0.656 | 0.659 | 0.671 | 0.646 |
| Amplitude per mA, Class-B (V/mA) | 0.1816 | 0.1815 | 0.2342 | 0.2331 | 0.2389 |
| Ratio at equal current | 1.167 | 1.165 | 1.234 | 1.239 | 1.207 |
| Conduction, Class-C (deg) | 148.5 | 147.8 | 132.9 | 132.9 | 134.2 |
| Conduction, Class-B (deg) | 171.3 | 173.8 | 165.2 | 164.9 | 164.3 |
| Narrowing (deg) | 22.8 | 26.0 | 32.3 | 32.0 | 30.1 |
| ct, Class-C (V) | 0.639 | 0.630 | 0.583 | 0.574 | 0.583 |
| Frequency at coarse 32, Class-C (GHz) | 4.8216 | 4.8204 | 4.8869 | 4.8854 | 4.8852 |
| Top of the range (GHz) | 5.2280 | 5.2252 | 5.2396 | 5.2361 | 5.2393 |
| stress_v (V) | 1.260 | 1.249 | 1.239 | 1.233 | 1.222 |
| cpu_s | 170.9 | 113.7 | 252.2 | 134.7 | 97.8 |

At the same code the ratio moved by 0.002 and 0.004, the stress by 11 and 6 mV (against 1.32 V), the
frequencies by 1 to 4 MHz and the Class-C conduction by under 1 degree. The Class-C amplitude moved by
+6 mV at tt and +17 mV at fast code 4. Neither bench reads a settled code, so these shifts come from the
history before the window, and the settled amplitude at tt code 10 (0.761 V after 61 ns from the
operating point) lies between the two.

The narrowing moved by +3.2 degrees at tt. That is within the angle's own spread. A Class-B run at tt held
at code 9 and then code 8, read every 4 ns over 16 periods, gave 170.0 to 174.9 degrees at code 9 and 172.1
to 173.0 degrees at code 8, with no trend, so one window reads the Class-B angle to about ±2.5 degrees.
The two benches' values (171.3 and 173.8) bracket that run's mean of about 172.6.

ct has a slow tail that neither bench waits for. From the operating point it read 0.640 V at 25 ns and was
still falling 0.14 mV a ns at 61 ns, so the printed ct now sits near the preset. The amplitude hardly
depends on it (0.761 V in the long run, 0.760 V with the preset).

At slow the new bench trims to code 17 as before and prints 0.759 V (0.766 V before), a ratio of 1.140
(1.148), a narrowing of 17.3 degrees (17.9) and a stress of 1.234 V (1.243), in 113 CPU s. The slow figures
of the old bench come from the core bench note of the Class-C direction, not from a run made here.

## Time

| Corner | Old bench, CI | Old bench, here | New bench, here |
|---|---|---|---|
| tt | 196 | 170.9 | 113.7, 119.6 |
| slow | 220 | 208 (the Class-C direction note) | 113.0, 112.2 |
| fast | 271 | 252.2 | 97.8, 101.5 |

CPU s from the bench's own cpu_s, two runs of the same deck for the new bench, on a machine shared with
other runs. Each corner now takes about 2 minutes of wall time here. The whole CI ran the old bench 6 to
15 % slower than our own runs of it, which would put the new one at about 110 to 140 s.
