# Band map from bit runs

The dco_bands bench needs both ends of all 64 coarse bands in both modes at every corner. A tank transient
with the fine bank and the bias block costs about 25 s, so 256 direct runs a corner would take close to two
hours. We run twelve band edges a mode instead and build the map from them. Each run holds its codes, with
the bias block at current code 12 (4.0 mA), offset code 4 and target 5. The two end bands first run for 24 ns
from a differential charge kick (so that the core sets its own common mode). Every edge of the map is then a
4 ns run that starts at amplitude from their state, and its frequency is taken from the rising zero crossings
of the differential tank voltage after 1 ns (note "Band map bench time").

Band k is the k-th band down from the top. The redesigned core raises its frequency with the coarse code, so
band k is code 63 - k there, and the bench finds the direction from its first two runs.

| Run (band, fine) | Use |
|---|---|
| (0, 0) | top of the range, f_high |
| (1, 0), (2, 0), (4, 0), (8, 0), (16, 0), (32, 0) | one coarse bit each |
| (0, 63) | fine range at the top |
| (63, 0), (63, 63) | fine range at the bottom, f_low |
| (31, 63), (15, 63) | checks at the carries into bits 5 and 4 |

The map is built in 1/f^2, which is the tank capacitance to within the coil's constant, so the coarse bits add
there. Each bit alone matches the LSB times its weight to within about 4 %, but the plain sum of the six bits
misses the run at band 63 by about 40 MHz in both modes at slow. The tank's own capacitance grows as its
amplitude falls, from about 0.72 V at the top of the range to 0.48 V at the bottom in Class-B at slow, and
the amplitude follows the whole tank rather than any one bit. We therefore bend the sum by a term in the bent
value, y = x + k y^2, where x is the sum of the bit capacitances. k is chosen so that every single-bit run and
the run at band 63 are met exactly. The fine range in 1/f^2 is interpolated linearly between its two measured
ends. A bend of more than a quarter across the range is taken for a broken run and stops the bench.

The direct runs at the bottoms of bands 31 and 15 are not used to build the map. Their difference from the
map is printed (carry_error_classc_mhz, carry_error_classb_mhz) and held to 3 MHz, about a tenth of the fine
range, and then they replace the mapped values, so the two carries that meet a measured bit are judged on
direct runs. On a synthetic tank with the same bend, one bit step wrong by a factor of 2 either stops the map
or misses one of the two checks by at least 6 MHz.

The overlap of bands k and k + 1 is the part of band k + 1 above the bottom of band k, as a share of the
narrower band, and a gap counts as negative. The bench prints the least value over the 63 pairs and the
pair where it falls, the fine unit and band step of the band nearest 4.80 GHz, and f_low and f_high.

## Carry check in Class-B at slow

The first map bent the sum as y = x - q x^2, a quadratic in the summed bit capacitance. On the 430 um pair its
check read 3.06 MHz in Class-B at slow, against 3 MHz, with the direct run at the bottom of band 31 above the
map. To find the cause we reran the bench's own decks at slow for 40 ns instead of 16 ns (about 75 CPU s
each), read them from 32 to 40 ns, and added direct runs at the tops of bands 15 and 31. The miss at the
bottom of band 31 has three parts, where a positive figure is a direct run above the map:

| Bottom of band 31, slow, schematic | Class-C | Class-B |
|---|---|---|
| Top of band 31, settled runs, bend in x | +1.88 MHz | +3.22 MHz |
| Top of band 31, settled runs, bend in y | +0.56 MHz | +1.33 MHz |
| Fine range at band 31, settled runs | -1.68 MHz | -0.90 MHz |
| Bottom of band 31, bend in x, settled / bench | +0.18 / -0.67 MHz | +2.30 / +3.06 MHz |
| Bottom of band 31, bend in y, settled / bench | -1.13 / -2.14 MHz | +0.43 / +1.35 MHz |

The largest part was the form of the bend. Taking the bit runs as equal units, the extra capacitance grows with
about the 2.3rd power of the band number in both modes, and a quadratic in x cannot follow that. The bend in y
is the same one-parameter fit from the same runs, and it halves the error at the tops of bands 15 and 31 in
both modes. A cubic in x overshoots (-3.5 MHz at the top of band 31 in Class-B), and an amplitude term for the
switched-off units alone did no better than the quadratic in x.

The second part is the fine range. In 1/f^2 it grows from band 0 to band 63 by 12 % in Class-C and by 20 % in
Class-B, but not along a straight line. Most of the growth comes between bands 0 and 31, and in
Class-C the range at band 31 already exceeds the one at band 63. The straight line between the two ends
therefore places the bottom of band 31 too high by 0.9 to 1.7 MHz. In Class-C this part used to cancel most
of the error of the bend, which is why only Class-B failed. Neither a line in amplitude nor one in band number
fits both modes, and a third fine run in the middle of the range would cost about 50 CPU s a corner.

The third part is settling. In Class-B at slow the frequency at band 0 settles with a time constant of about
9 ns, and it still rises by about 2 MHz every 2 ns while the bench reads it. The run there reads 7.8 MHz
below its settled value and the run at band 63 is settled, so the 12 to 16 ns window adds about 0.9 MHz to
the check at band 31. Reading after 32 ns would need runs of 40 ns, about 2.5 times the bench's CPU time.
The early reading errs on the safe side for both ends of the range (f_high reads 5.037 against a settled
5.045 GHz in Class-B, and f_low 4.306 against 4.304 GHz in Class-C). The bench now starts every run at
amplitude, which removes this part (note "Band map bench time").

## Results

| dco_bands, schematic | tt, Class-C | tt, Class-B | slow, Class-C | slow, Class-B | fast, Class-C | fast, Class-B |
|---|---|---|---|---|---|---|
| Least overlap (band pair) | 58.4 % (0) | 58.7 % (0) | 46.7 % (62) | 46.4 % (62) | 64.9 % (0) | 68.9 % (7) |
| f_low | 4.445 GHz | 4.360 GHz | 4.304 GHz | 4.256 GHz | 4.550 GHz | 4.375 GHz |
| f_high | 5.225 GHz | 5.024 GHz | 5.185 GHz | 5.045 GHz | 5.194 GHz | 4.928 GHz |
| Fine unit near 4.80 GHz | 0.434 MHz | 0.418 MHz | 0.438 MHz | 0.397 MHz | 0.457 MHz | 0.473 MHz |
| Band step near 4.80 GHz | 8.3 MHz | 10.9 MHz | 14.1 MHz | 13.0 MHz | 9.5 MHz | 9.2 MHz |
| Carry check error | 1.83 MHz | 0.79 MHz | 2.80 MHz | 1.99 MHz | 0.88 MHz | 0.10 MHz |
| CPU time, both modes | 419 s | | 459 s | | 486 s | |

Every overlap holds 20 % with room, and the worst corner is slow at 46.4 %. The tightest check is Class-C at
slow, at 2.80 MHz against 3 MHz. The band step at tt in Class-C is the step across the carry into bit 5,
because the band nearest 4.80 GHz is now band 31.
