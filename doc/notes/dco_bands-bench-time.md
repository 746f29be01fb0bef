# Band map bench time

The band map bench took 657 to 730 CPU s a corner on this machine and over 1,750 s on a slower one, where it
was stopped at its 30-minute limit (design review RC-9). Its budget is 10 CPU minutes a corner. Nearly all of
it went on 24 tank transients of 16 ns, each started from the operating point with a charge kick and read
after 12 ns. Most of every run was spent waiting for the tank to settle, and it still had not. At fast the
Class-C top of the range rose by about 3 MHz a nanosecond while the old bench read it, and by 0.4 MHz a
nanosecond at 28 ns.

## Starting at amplitude

The bench now runs the two end bands of each mode (codes 0 and 63 at fine code 0) from the kick for 24 ns
and reads the tank's state over the last 6 ns. Every band edge of the map, the two ends included, is then a
run of 4 ns that starts from that state and is read from 1 ns on. A run between the ends starts from a blend
of the two end states, weighted by its band number (band 32 takes about half of each). The switch nodes of a coarse
unit take the values of the end run in which their bit is in the same state.

The state is taken at the positive peaks of the coil's differential current. There the inductors carry no
differential voltage, so an operating point with tank_p and tank_n held by `.ic` drives the settled
differential current (31 mA at the top of the range at tt) through the coil's resistance. The bench reads that
resistance from the run itself (1.50 ohm at tt, 2.07 ohm at slow, 1.11 ohm at fast), so the coil's
temperature coefficient needs no copy in the bench. Every node that reaches its DC level through a capacitor
(the tank, the pair's gates, the fine bank's rails and the coarse switch nodes) is held as well, and ct, vb,
the gate bias and the bias lines are held at their own values.

Two things had to be got right before the preset runs agreed with long runs. Both were found on copies of
the Class-C decks at tt, with presets from 40 ns runs.

| Preset, Class-C, tt, schematic | Top of the range (code 63) | Bottom (code 0) |
|---|---|---|
| 40 ns kick run, read from 36 to 40 ns | 5224.97 MHz | 4469.69 MHz |
| Current source released, nodes at their cycle means | 5208.2 to 5211.2 MHz | 4461.1 to 4461.7 MHz |
| Current source released, state at the current peak | 5217.3 to 5218.1 MHz | not run |
| Tank and coupled nodes held, ct left free | 5221.9 to 5222.8 MHz | 4472.3 to 4474.4 MHz |
| Island moved by the common-mode coil voltage (the bench) | 5225.1 to 5225.3 MHz | 4469.7 to 4470.0 MHz |

Each preset run lasted 6 or 8 ns, and its range is that of its readings from 0.5, 1, 1.5 ns and so on to
its end.

A current source released at a zero crossing puts the coil's resistive drop (92 mV at the top) across the
tank in the operating point, and so across every coupling capacitor. The common-mode current of the coil still
changes at the current peak, and its inductive voltage (23 to 55 mV at tt) cannot appear in an operating
point. With the tank and ct both held, that voltage lands on ct's 9.6 pF, and the amplitude starts 5 % high.
We therefore move the tank and every node coupled to it by the same amount, so that ct keeps its value and
the tank sits at the coil's resistive drop from it. Only the small capacitance from that island to ground then
carries the error, and the amplitude starts within 0.5 % of the settled one.

A single settled run in the middle of the range was not enough. Presets from band 32 read the top 3 to 4 MHz
low and the bottom 4 to 7 MHz low, drifting back over the run, so both ends are settled.

At the end of a kick run the fine bank's bias node and rails, the top mirror's gate and the pair's gates
still drift. At fast the fine bank's bias was still 5 mV below its operating point at 28 ns. A first version
of the bench read its state from 32 ns kick runs without any correction and took the two ends from those runs,
and its carry checks at fast read 5.8 MHz (Class-C) and 6.7 MHz (Class-B) against 3 MHz. The state is
therefore moved to the DC level that each of these nodes must reach: the mean of each rail equals the fine
bank's bias, the mean of each gate equals the core's gate bias, the coarse switch nodes average to 0 V, and
the bias lines return to their operating point before the kick. The ends now run again from that state, like
every other edge, and the checks at fast read 0.88 and 0.10 MHz.

## Step and tolerance

We checked the 4 ps step against tighter runs of the same preset deck at the top of the range, Class-C, tt.

| Run from the same state, read from 1 ns | Top of the range | Time points a nanosecond |
|---|---|---|
| 4 ps step, default tolerances (the bench) | 5225.2 MHz | 253 |
| 4 ps step, reltol 1e-4 | 5227.7 MHz | 491 |
| 2 ps step | 5231.4 MHz | 504 |
| 1 ps step | 5233.0 MHz | 1,005 |

The difference goes with the square of the step, as the trapezoidal rule's frequency error does. Extrapolated
to a zero step, the top reads 5233.5 MHz, so the bench reads about 8 MHz (0.16 %) low at 5.2 GHz and about
5 MHz low at 4.47 GHz. The old bench had the same step and the same error. The error scales every band edge
by almost the same factor, so it moves the overlap by well under 0.1 % and the carry checks by about 0.01 MHz.
It makes f_high read low, which is on the safe side, and f_low read about 5 MHz low, which is small against
its margin. A 2 ps step would double the bench's time, so we keep 4 ps.

## Checks against long runs

Each value is a band edge of the bench against a kick run of the same deck held for 40 or 56 ns and read
over its last 4 ns. The long runs were still moving by 0.1 to 0.5 MHz every 4 ns at the end.

| Band edge, schematic | Long run | Old bench | Bench |
|---|---|---|---|
| tt, Class-C, band 0 | 5224.97 MHz (40 ns) | 5220.40 MHz | 5224.93 MHz |
| tt, Class-C, band 63 | 4469.69 MHz (40 ns) | 4471.43 MHz | 4469.79 MHz |
| tt, Class-C, band 32 | 4809.11 MHz (40 ns) | 4810.76 MHz | 4809.44 MHz |
| tt, Class-C, band 0 at fine 63 | 5190.33 MHz (40 ns) | 5189.10 MHz | 5190.20 MHz |
| tt, Class-B, band 0 | 5024.87 MHz (56 ns) | 5012.37 MHz | 5023.86 MHz |
| slow, Class-C, band 32 | 4709.50 MHz (56 ns) | 4711.79 MHz | 4708.19 MHz |
| slow, Class-C, band 31 at fine 63 | 4695.23 MHz (56 ns) | 4698.34 MHz | 4693.20 MHz |
| slow, Class-B, band 0 | 5045.28 MHz (56 ns) | 5036.73 MHz | 5045.31 MHz |
| slow, Class-B, band 32 | 4629.23 MHz (56 ns) | 4625.20 MHz | 4628.22 MHz |
| slow, Class-B, band 31 at fine 63 | 4617.11 MHz (56 ns) | 4613.82 MHz | 4616.34 MHz |
| fast, Class-C, band 0 | 5192.53 MHz (56 ns) | 5176.93 MHz | 5193.57 MHz |
| fast, Class-C, band 32 | 4853.19 MHz (56 ns) | 4840.87 MHz | 4853.30 MHz |
| fast, Class-B, band 0 | 4931.77 MHz (56 ns) | 4925.81 MHz | 4928.03 MHz |
| fast, Class-B, band 32 | 4641.23 MHz (56 ns) | 4634.36 MHz | 4638.32 MHz |

The old bench read up to 16 MHz, more than a band step, away from the long runs. The bench stays within
0.4 MHz of them at tt in Class-C and 1.0 MHz in Class-B, within 2.0 MHz at slow (a seventh of the 14 MHz band
step there) and within 1.1 MHz in Class-C at fast. Class-B at fast is the exception, at 2.9 to 3.7 MHz low,
about 0.4 of its 9.2 MHz band step, where the old bench was 6 to 7 MHz low. A preset run there still rises
by about 0.3 MHz a nanosecond, so some slow state of the Class-B core is not yet preset. We tried moving each
coupled node by its measured share of the tank's swing in place of the whole shift, and Class-B at fast then
read 2.7 MHz high with its gates 3 mV below their bias, so we kept the whole shift. The errors at slow are in
the middle of the range, where the linear blend of the two end states is least exact. The figures of the map
moved from the old bench by about as much as the old bench's own error (up to 16.7 MHz in f_high in Class-C
at fast).

## Results

| dco_bands, schematic | tt, old | tt | slow, old | slow | fast, old | fast |
|---|---|---|---|---|---|---|
| Least overlap, Class-C (band pair) | 54.7 % (0) | 58.4 % (0) | 44.9 % (62) | 46.7 % (62) | 63.0 % (7) | 64.9 % (0) |
| Least overlap, Class-B (band pair) | 56.8 % (7) | 58.7 % (0) | 45.3 % (62) | 46.4 % (62) | 67.5 % (0) | 68.9 % (7) |
| f_low, Class-C | 4.4471 GHz | 4.4448 GHz | 4.3058 GHz | 4.3037 GHz | 4.5430 GHz | 4.5501 GHz |
| f_high, Class-C | 5.2204 GHz | 5.2249 GHz | 5.1862 GHz | 5.1854 GHz | 5.1769 GHz | 5.1936 GHz |
| f_low, Class-B | 4.3528 GHz | 4.3603 GHz | 4.2559 GHz | 4.2559 GHz | 4.3695 GHz | 4.3745 GHz |
| f_high, Class-B | 5.0124 GHz | 5.0239 GHz | 5.0367 GHz | 5.0453 GHz | 4.9258 GHz | 4.9280 GHz |
| Carry check error, Class-C | 0.83 MHz | 1.83 MHz | 2.14 MHz | 2.80 MHz | 0.67 MHz | 0.88 MHz |
| Carry check error, Class-B | 0.34 MHz | 0.79 MHz | 1.35 MHz | 1.99 MHz | 0.10 MHz | 0.10 MHz |
| Fine unit near 4.80 GHz, Class-C | 0.434 MHz | 0.434 MHz | 0.406 MHz | 0.438 MHz | 0.427 MHz | 0.457 MHz |
| Band step near 4.80 GHz, Class-C | 11.9 MHz | 8.3 MHz | 13.9 MHz | 14.1 MHz | 9.4 MHz | 9.5 MHz |
| Fine unit near 4.80 GHz, Class-B | 0.401 MHz | 0.418 MHz | 0.383 MHz | 0.397 MHz | 0.453 MHz | 0.473 MHz |
| Band step near 4.80 GHz, Class-B | 10.8 MHz | 10.9 MHz | 12.9 MHz | 13.0 MHz | 9.3 MHz | 9.2 MHz |
| CPU, both modes | 657 s | 419 s | 718 s | 459 s | 730 s | 486 s |
| Wall time, two runs at a time | 10:58 (one at a time) | 3:40 | 12:02 (one at a time) | 4:07 | 12:24 (one at a time) | 4:17 |

All runs were made on this machine while it was loaded (load average about 7 on 8 cores). The channel band
at tt moved from 32 to 31 in Class-C, so its band step is now the step across the carry into bit 5, which the
old map also gave as 9.3 MHz. The tightest row is the carry check in Class-C at slow, at 2.80 MHz against
3 MHz.
