# Class-C core: the lv pair fed from the centre tap

The core is now an lv NMOS cross-coupled pair with its sources at vss, fed from vdd by a PMOS current
source into the coil centre tap (ct), which carries 9.6 pF of MIM. The gates are AC-coupled from the
opposite drains and biased through 3 kohm from a gate-bias node. In Class-C that node is vb, which a
level shift holds below ct by a fixed offset. In Class-B it is ct itself. The top current is the
amplitude knob that the trim moves.

| Part | Size | Why |
|---|---|---|
| Pair | 2 x 430 um lv NMOS (w=5u ng=2 m=86), l=0.13u | narrow conduction at 0.75 V, and its capacitance places the coarse range |
| Gate coupling | 4.8 pF MIM a side | 0.85 of the swing onto the gates |
| Gate bias | 3 kohm rppd a gate | about 3 % of the tank Q |
| Top source | 1280 um lv PMOS, l=0.26u, with a 12.5 um diode in the core | 102.4 times the bias block's DAC current |
| Level shift | 5.6 kohm rppd from ct to vb, 40/1 um NMOS sink from shift_bias | 0.34 V at offset code 3, 56 uA |
| Mode select | transmission gates from the gate-bias node to vb or ct | carry no DC |
| Coarse bank | 63 equal units, unchanged | |

The pair's own average current sets vb near the gate bias it needs, and the offset sets ct above it.
The offset is therefore a headroom setting, as the table below shows, and the current sets the
amplitude.

## Short runs before the build

These runs were made on a quick deck outside the project, with the coil, the core, the fine bank as it
stood that day and the AC-coupled inputs of the prescaler, LO buffer and peak detector. The first runs
fed the top diode and a shift diode from ideal currents, the later ones from the bias block. Each run
starts in its own mode from its own operating point, with a 4 fC kick across the tank, and figures are
taken over the last 5 ns of 40 ns.

The first sizes (a 240 um pair, no centring) put the tank at 5.5 GHz, where Class-C looked good (141 to
145 degrees, 257 to 274 ohm of amplitude per current at tt). With the tank brought back to 4.7 GHz by a
0.27 pF centring MIM the same pair ran at 183 degrees against 190 in Class-B, with 190 against 176 ohm.
The coil's loss is in series, so the tank's parallel resistance falls with the square of frequency, and
a 240 um pair then needs most of its gate swing as overdrive. A 480 um pair with 4.8 pF of coupling gave
153 degrees against 175 at tt and needed no centring MIM. At 640 um the tank fell to 4.36 GHz and
conduction widened to 165 degrees.

Operating point against the offset, Class-C, 480 um pair:

| Corner, top current set | Offset ct - vb (V) | Amplitude (V) | Current (mA) | Ohm | Conduction (deg) | ct (V) | Drain trough (V) | Largest Vdg (V) |
|---|---|---|---|---|---|---|---|---|
| tt, 3.5 mA | 0.29 | 0.728 | 3.60 | 203 | 153.5 | 0.61 | 0.19 | 0.97 |
| tt, 3.5 mA | 0.39 | 0.714 | 3.52 | 203 | 153.1 | 0.69 | 0.28 | 1.05 |
| tt, 3.5 mA | 0.48 | 0.700 | 3.44 | 204 | 150.3 | 0.78 | 0.38 | 1.13 |
| slow, 5 mA | 0.33 | 0.689 | 4.93 | 140 | 175.7 | 0.68 | 0.27 | 0.97 |
| slow, 5 mA | 0.44 | 0.674 | 4.80 | 140 | 174.3 | 0.78 | 0.38 | 1.06 |
| slow, 5 mA | 0.54 | 0.652 | 4.62 | 141 | 172.6 | 0.87 | 0.49 | 1.15 |

Class-B at the same settings gave 0.666 V at 3.86 mA (173 ohm, 175 degrees, ct 0.38 V) at tt and 0.647 V
at 5.27 mA (123 ohm, 190 degrees, ct 0.40 V) at slow. The offset moves ct and the trough one for one and
leaves the amplitude per mA alone, and at slow a larger offset costs top current because the top source
loses headroom. A larger offset also raises the drain-gate stress volt for volt.

Against current (bias block, offset code 3, figures from the core bench and two step runs):

| Corner | Current code | Core current (mA) | Class-C amplitude (V) |
|---|---|---|---|
| tt | 4 | | 0.541 |
| tt | 8 | | 0.671 |
| tt | 12 | 3.92 | 0.796 |
| tt | 20 | | 1.019 |
| slow | 4 | | 0.392 |
| slow | 19 | 5.53 | 0.773 |
| slow | 20 | 5.69 | 0.792 |
| fast | 1 | 2.37 | 0.646 |
| fast | 4 | 2.88 | 0.804 |
| fast | 5 | 3.02 | 0.835 |
| fast | 20 | | 1.227 |

The amplitudes without a current were taken at 22 ns and read up to 5 % high.

Start-up in Class-B from rest, with the 4 fC kick at 1 ns:

| Corner | Current code | Current (mA) | 90 % of the amplitude at | Amplitude at 20 ns (V) |
|---|---|---|---|---|
| slow (ss, 1.14 V, 125 C) | 13 | 4.86 | 3.9 ns | 0.60 |
| slow and cold (ss, 1.14 V, -40 C) | 13 | 2.30 | 4.6 ns | 0.57 |
| slow | 8 | 3.98 | 4.8 ns | 0.51 |
| slow and cold | 8 | 1.84 | 5.5 ns | 0.46 |

Code 8 is the start code we recommend, because at fast it keeps the first Class-C step of the trim
within the stress limit (1.31 V at code 8 and coarse 63, 1.06 V of swing) and still starts the core at
slow and cold above amp_alive (about 0.3 V at target 5).

The stress at fast at the largest current code (31) and the top of the coarse range (code 63) is 1.71 V
drain to gate, with 1.48 V of swing at 6.9 mA. At the code that the trim holds at fast (4) and one code
above it, the same top code gives 0.99 V of swing and 1.25 V. The pair is therefore safe only while the
trim holds the amplitude near amp_high, which is what the review's fix (CR-5) asks of the trim.

These runs confirm the direction. Class-C conducts 16 to 27 degrees less than Class-B at equal current
code and gives 17 to 26 % more amplitude per mA at every corner (core bench below). Two things cost more than the review's
stand-in deck showed. The coil's temperature coefficient (see the note on the coil) makes the slow corner
need 5.5 mA, and the mode change from Class-B to Class-C settles slowly.

## Settling for the trim

After a change of one current code the amplitude settles within 3 ns at slow and 8 ns at fast, and ct
moves by 4 to 10 mV. After the switch from Class-B to Class-C the offset builds up with a time constant
of about 55 ns (the level-shift resistor times both coupling caps, see the note on the level shift).
At tt the amplitude was 3 % short of its final value 120 ns after the switch, with ct still 80 mV low. The
logic should wait at least 4 reference cycles after a code step and 36 cycles (240 ns) after the mode
switch before it reads amp_high.

## Core bench

The core bench runs the core with its coil, the fine bank, the AC-coupled inputs and the bias block at
offset code 3 and target 5. It finds the trim code (the lowest code that reaches 0.75 V) from two Class-C
probes at codes 4 and 20, runs both modes at that code at coarse 32, and runs Class-C one code higher at
coarse 63 for the stress at the top of the range. The conduction angle is the share of the period in
which one pair device's channel current exceeds 10 % of its peak, times 360.

The figures below are for the 430 um pair (see the note on the coarse range).

| Figure | tt | slow | fast |
|---|---|---|---|
| Current code | 11 | 17 | 4 |
| Class-C amplitude (V) and current (mA) | 0.806, 3.78 | 0.762, 5.20 | 0.855, 2.91 |
| Class-B amplitude (V) and current (mA) | 0.714, 4.08 | 0.695, 5.52 | 0.715, 3.14 |
| Amplitude per mA, Class-C over Class-B | 1.22 | 1.16 | 1.29 |
| Conduction, Class-C and Class-B (deg) | 146.5, 172.4 | 169.1, 186.9 | 132.2, 152.9 |
| Narrowing (deg) | 25.9 | 17.8 | 20.7 |
| ct, vb, gate DC in Class-C (V) | 0.634, 0.298, 0.292 | 0.648, 0.340, 0.338 | 0.585, 0.253, 0.253 |
| Drain trough in Class-C (V) | 0.17 | 0.20 | 0.10 |
| ct in Class-B (V) | 0.389 | 0.412 | 0.365 |
| Frequency at coarse 32, Class-C and Class-B (GHz) | 4.824, 4.693 | 4.740, 4.624 | 4.888, 4.737 |
| Top of the range, code 63 (GHz) and swing (V) | 5.227, 1.03 | 5.189, 1.00 | 5.238, 1.03 |
| stress_v (V) | 1.29 | 1.25 | 1.28 |

The conduction is averaged over 16 periods. With the 480 um pair the slow narrowing was 16.2 degrees, and
the smaller pair raised it to 17.8. The stress rose by 0.01 to 0.03 V, and at every corner it is set at
the top of the range.

A corner takes about 40 s of ngspice analysis time (the bench's cpu_s) and about 2.8 CPU minutes for the
whole process, because each of the five runs reloads the circuit.

## Band coverage

In Class-B the pair runs into triode at its drain trough, whose capacitance holds the Class-B tank 150 to
250 MHz below the Class-C one. With the 430 um pair the dco_bands bench puts the top of the range at
4.926 GHz in Class-B at fast and the bottom at 4.543 GHz in Class-C at fast, which are the tightest ends
(see the note on the coarse range).
