# Class-B stays conventional

Class-B is the fallback's core. It is the same pair with its gates biased at ct through the mode switches,
so it runs as a conventional cross-coupled LC oscillator near the edge of voltage limiting. We keep it
that way. Class-B is the fallback's best conventional design, and it is never weakened to flatter Class-C,
for example by a lower gate bias, a smaller pair or a lower current than its own best. The core bench's
narrowing and amplitude-per-mA rows only show that the Class-C bias does what it should. The comparison
that counts is the oscillator figure of merit from the noise budget at equal measured core current (the
specification's stretch row), and the noise budget is not built yet.

For the same reason we left out a Class-B gate tap 90 mV below ct, although it raised the top of the
coarse range in Class-B at fast by 68 MHz (see the note on the coarse range). It would have made the
fallback part Class-C.

## Equal current in the core bench

The current code does not give equal current in the two modes. At tt the earlier bench drew 3.78 mA in
Class-C and 4.08 mA in Class-B at the same code, which flattered Class-C's amplitude per mA. The bench
therefore takes the Class-C run's measured core current and runs Class-B at two neighbouring codes whose
currents bracket it. Every Class-B figure is then read on the line between those two codes at the Class-C
current. For example, at tt Class-C at code 10 draws 3.58 mA, Class-B draws 3.54 mA at code 8 and
3.60 mA at code 9, and Class-B is read at code 8.61.

| Core bench, schematic | tt | slow | fast |
|---|---|---|---|
| Class-C code and measured current (mA) | 10, 3.58 | 17, 5.24 | 4, 2.82 |
| Class-B codes read and their currents (mA) | 8, 9: 3.54, 3.60 | 15, 16: 5.19, 5.29 | 3, 4: 2.81, 2.97 |
| Class-B code at equal current | 8.61 | 15.51 | 3.05 |
| Amplitude, Class-C and Class-B (V) | 0.758, 0.650 | 0.766, 0.668 | 0.814, 0.659 |
| Amplitude per mA, Class-C over Class-B | 1.167 | 1.148 | 1.234 |
| Conduction, Class-C and Class-B (deg) | 148.5, 171.3 | 169.1, 187.0 | 132.9, 165.2 |
| Narrowing (deg) | 22.8 | 17.9 | 32.3 |

The table comes from the earlier form of the core bench. The present bench (see the note on the core
bench time) reads Class-B at codes 9 and 8 at tt, 16 and 15 at slow and 2 and 3 at fast, and gives ratios
of 1.165, 1.140 and 1.207 and narrowings of 26.0, 17.3 and 30.1 degrees. One window reads the Class-B
angle to about ±2.5 degrees.

The margin at slow (17.3 degrees against the row's 15) is thin, and only the noise budget will show
what the narrower conduction buys.
