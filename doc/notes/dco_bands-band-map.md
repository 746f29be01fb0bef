# Band map from bit runs

The dco_bands bench needs both ends of all 64 coarse bands in both modes at every corner. A tank transient
with the fine bank and the bias block costs about 25 s, so 256 direct runs a corner would take close to two
hours. We run twelve transients a mode instead and build the map from them. Each run holds its codes from the
operating point, with the bias block at current code 12 (4.0 mA), offset code 4 and target 5, starts the tank
with a differential charge kick (so that the core sets its own common mode), runs 16 ns and takes the
frequency from the rising zero crossings of the differential tank voltage after 12 ns. The core's centre tap
settles in about 15 ns, and an 8 ns run read up to 4 MHz away from the settled frequency at tt.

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
there. On the redesigned core each bit alone matches the LSB times its weight to within about 4 %, but the plain sum of the six bits
misses the run at band 63 by 27 MHz in Class-C and 16 MHz in Class-B at tt, and by up to 43 MHz at slow. The
tank's own capacitance moves with its amplitude, which falls from about 1.06 V at the top of the range to
0.66 V at the bottom in Class-C at tt. We therefore bend the sum by one quadratic term, y = x - q x^2, with q
chosen so that every single-bit run and the run at band 63 are met exactly. The fine range in 1/f^2 is
interpolated linearly between its two measured ends. A bend of more than a quarter across the range is taken
for a broken run and stops the bench.

The direct runs at the bottoms of bands 31 and 15 are not used to build the map. Their difference from the
map is printed (carry_error_classc_mhz, carry_error_classb_mhz) and held to 3 MHz, about a tenth of the fine
range, and then they replace the mapped values, so the two carries that meet a measured bit are judged on
direct runs.

The overlap of bands k and k + 1 is the part of band k + 1 above the bottom of band k, as a share of the
narrower band, and a gap counts as negative. The bench prints the least value over the 63 pairs and the
pair where it falls, the fine unit and band step of the band nearest 4.80 GHz, and f_low and f_high.

| dco_bands, schematic | tt, Class-C | tt, Class-B | slow, Class-C | slow, Class-B | fast, Class-C | fast, Class-B |
|---|---|---|---|---|---|---|
| Least overlap (band pair) | 55.9 % (0) | 57.4 % (1) | 44.7 % (62) | 44.8 % (62) | 62.4 % (0) | 67.2 % (7) |
| f_low | 4.349 GHz | 4.260 GHz | 4.212 GHz | 4.163 GHz | 4.445 GHz | 4.274 GHz |
| f_high | 5.073 GHz | 4.876 GHz | 5.038 GHz | 4.898 GHz | 5.035 GHz | 4.789 GHz |
| Fine unit near 4.80 GHz | 0.427 MHz | 0.399 MHz | 0.427 MHz | 0.377 MHz | 0.427 MHz | 0.441 MHz |
| Band step near 4.80 GHz | 11.7 MHz | 10.6 MHz | 13.2 MHz | 12.1 MHz | 9.8 MHz | 9.0 MHz |
| Carry check error | 0.14 MHz | 0.86 MHz | 1.01 MHz | 2.57 MHz | 1.84 MHz | 0.11 MHz |
| CPU time, both modes | 577 s | | 561 s | | 601 s | |

Every overlap holds 20 % with room, and the worst corner is slow at 44.7 %. In Class-B at fast the range tops
out at 4.789 GHz, under the 4.83 GHz that the specification asks for. The Class-B tank runs 150 to 250 MHz below
the Class-C one at every corner (its centre tap sits near 0.4 V against 0.6 V), and at fast no band holds
4.80 GHz in Class-B, so the fine unit and step in that column are those of band 0.
