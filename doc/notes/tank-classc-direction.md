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

These runs confirm the direction. At equal measured core current Class-C conducts 18 to 32 degrees less
than Class-B and gives 15 to 23 % more amplitude per mA at every corner (core bench below). Two things cost more than the review's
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
offset code 3 and target 5. Class-C runs at coarse 32 in one transient while the current code steps, as
the logic's trim does, until it finds the lowest code that holds 0.75 V. The same transient then steps to
one code higher at coarse 63 for the stress at the top of the range. Class-B runs in a second transient at
two neighbouring codes whose currents bracket the Class-C current, and its figures are read between them
at that current (see the note on Class-B). The conduction angle is the share of the period in which one
pair device's channel current exceeds 10 % of its peak, times 360, over 16 periods.

The amplitude follows a code step with a time constant of about 3.5 ns at tt. A run of the core alone at
code 11 stepped to code 10 at 36 ns was still 13 mV high 4 ns after the step and 3 mV high after 8 ns,
and a fresh start at code 11 took about 30 ns to come within 1 mV. The bench reads its search windows
4 ns plus 1 ns a code after each step, so a code within a few mV of 0.75 V can read either way. At fast
code 3 read 0.7499 V after a step up, and the trim went on to code 4. The figures below come from that
form of the bench, whose windows start 8 to 11 ns after their last code step, and 6 ns at the top of the
range. The bench now presets ct, starts near the code it ends on, trims to code 3 at fast and takes about
100 to 120 CPU s a corner (see the notes on the core bench time and on the fast trim).

| Figure, schematic | tt | slow | fast |
|---|---|---|---|
| Trim code | 10 | 17 | 4 |
| Class-C amplitude (V) and current (mA) | 0.758, 3.58 | 0.766, 5.24 | 0.814, 2.82 |
| Class-B codes read, and the code at equal current | 8 and 9, 8.61 | 15 and 16, 15.51 | 3 and 4, 3.05 |
| Class-B amplitude at equal current (V) | 0.650 | 0.668 | 0.659 |
| Amplitude per mA, Class-C and Class-B (V/mA) | 0.212, 0.182 | 0.146, 0.127 | 0.289, 0.234 |
| Amplitude per mA, Class-C over Class-B | 1.167 | 1.148 | 1.234 |
| Conduction, Class-C and Class-B (deg) | 148.5, 171.3 | 169.1, 187.0 | 132.9, 165.2 |
| Narrowing (deg) | 22.8 | 17.9 | 32.3 |
| ct, vb, gate DC in Class-C (V) | 0.639, 0.305, 0.305 | 0.645, 0.339, 0.336 | 0.583, 0.257, 0.260 |
| Drain trough in Class-C (V) | 0.20 | 0.19 | 0.12 |
| ct in Class-B (V) | 0.380 | 0.409 | 0.357 |
| Frequency at coarse 32, Class-C and Class-B (GHz) | 4.822, 4.721 | 4.739, 4.634 | 4.887, 4.766 |
| Top of the range, code 63 (GHz) and swing (V) | 5.228, 0.995 | 5.186, 1.002 | 5.240, 0.989 |
| stress_v (V), set at the top of the range | 1.260 | 1.243 | 1.239 |
| cpu_s | 202 | 208 | 284 |

At equal current code the earlier bench gave ratios of 1.22, 1.16 and 1.29 and narrowings of 25.9, 17.8
and 20.7 degrees, with Class-B drawing 0.2 to 0.3 mA more.

The earlier bench printed cpu_s = 48.7 at tt, but each of its five runs reset the circuit, which also
restarts ngspice's analysis timer, so cpu_s held only the last run. The whole process took 239 CPU s. The present bench never resets, so its cpu_s is the whole analysis. It simulates 95 to 125 ns of tank
at about 2.2 CPU s a ns, most of it in the fine bank, and that is set by the settling above.

## Band coverage

In Class-B the pair runs into triode at its drain trough, whose capacitance holds the Class-B tank 150 to
250 MHz below the Class-C one. With the 430 um pair the dco_bands bench puts the top of the range at
4.926 GHz in Class-B at fast and the bottom at 4.543 GHz in Class-C at fast, which are the tightest ends
(see the note on the coarse range).
