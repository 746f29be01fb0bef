# Step control of the transistor run

The transistor run and its pre-run now run at trtol 7 (`set xtrtol=7`) with the time step capped at 1/40 of a DCO period. The settling runs take the same cap with the trtol of 1 that ngspice sets in a deck with XSPICE devices. Note that an `.option trtol` does not undo that lower trtol, because ngspice overrides it for the whole circuit as soon as a deck holds an XSPICE device ("Reducing trtol to 1 for xspice 'A' devices"). Only the control variable xtrtol does.

Trapezoidal integration runs an oscillator slow by about (2 pi / points a period)^2 / 12, so every step setting moves the DCO's free-running frequency. That used to rule out any looser setting, because the transistor run took its code from tank runs made at other settings. Its code now comes from its own pre-run at the same settings (note "Transistor run entered off frequency"), so the offset drops out, and what is left to check is the divider's timing and the loop's response.

## Checks against tighter runs

We reran the transistor pre-run deck of the loop bench at tt (schematic, the run that met every row at tt) by hand at three settings, with nothing else changed. The frequency error is over the first reference cycle after the entry, at the characterisation's code.

| Setting | Time points | Points a DCO period | Divider edge 2 (ns) | Frequency error (units) | Counts |
|---|---|---|---|---|---|
| trtol 1, cap 1/50 | 7,195 | 82 | 9.45604 | +15.89 | 31, 31 |
| trtol 7, cap 1/50 | 4,362 | 50 | 9.45916 | +12.62 | 31, 31 |
| trtol 7, cap 1/40 | 3,496 | 40 | 9.46569 | +5.05 | 31, 31 |

Between the caps of 1/50 and 1/40 the DCO moved by 7.6 units (3.7 MHz), against 7.0 units from the formula, and the divider's second edge by 6.5 ps, which is the same frequency step over the 9 ns before it. The pre-run takes both into the code and the entry, so the run enters as it would at the tighter setting. The counts are exact at every setting.

The settling run at N = 31 of the same bench was rerun by hand at a cap of 1/40, with the behavioural tank's offset fitted again at that cap (it moved by 3.44 MHz) and the same entry.

| Setting | Time points | CPU s | Hold (ps) | Mean (ps) | Lock at cycle | Longest run | Mean run |
|---|---|---|---|---|---|---|---|
| cap 1/50 (bench) | 261,729 | 243 | 4.81 | -2.36 | 129 | 3 | 2.13 |
| cap 1/40 | 211,513 | 199 | 8.17 | -2.93 | 129 | 4 | 2.91 |

The errors of the two runs differed by up to 9.9 ps in a cycle (3.1 ps rms) once the limit cycle had started, and the hold moved from 4.81 to 8.17 ps, while the mean, the cycle of lock and the sign and count figures stayed. The hold of a bang-bang limit cycle depends on where in its cycle the 32-cycle window falls, and at the cap of 1/50 the two channels of the same bench run already held 4.81 and 9.66 ps. We therefore take the cap of 1/40 for the settling runs too, and read a hold as good to a few picoseconds. The settling runs then cost about 225 CPU s each at tt against 245 to 250.

## Earlier trials

Every trial below was checked against the run at the bench's own setting on the same deck, and none was kept at the time, because the code then came from runs at other settings.

The first trial, on the transistor run of the first preloaded bench (16.5 cycles at tt, N = 31, acquisition kp 12 and ki 1/16, tracking kp 1 and ki 1/16), set reltol 2e-3 and `.option trtol=10`. ngspice overrode that trtol to 1, so the trial changed reltol alone. Its entry came one DCO period late, so the error slewed from +208 ps through zero and settled near -40 ps.

| Run | Time points | Points a DCO period | CPU s |
|---|---|---|---|
| reltol 1e-3 | 39,424 | 70 | 1,278 |
| reltol 2e-3 | 33,131 | 60 | 1,081 |

| Cycle | reltol 1e-3 (ps) | reltol 2e-3 (ps) | Difference (ps) |
|---|---|---|---|
| 0 | 26.50 | 27.25 | 0.75 |
| 1 | 206.65 | 208.37 | 1.72 |
| 2 | 175.74 | 178.36 | 2.62 |
| 3 | 147.18 | 150.59 | 3.41 |
| 4 | 120.88 | 125.18 | 4.30 |
| 5 | 96.22 | 101.39 | 5.17 |
| 6 | 72.99 | 79.02 | 6.02 |
| 7 | 51.74 | 58.20 | 6.46 |
| 8 | 32.13 | 39.29 | 7.15 |
| 9 | 10.10 | 20.18 | 10.08 |
| 10 | -11.16 | -1.57 | 9.59 |
| 11 | -30.86 | -20.50 | 10.36 |
| 12 | -33.87 | -39.05 | -5.19 |
| 13 | -34.71 | -40.91 | -6.20 |
| 14 | -35.28 | -40.59 | -5.32 |
| 15 | -35.62 | -40.06 | -4.43 |
| 16 | -35.77 | -39.31 | -3.54 |

The looser run drifted about 0.7 ps a cycle from the other, a frequency error of about 20 ppm in the integrated tank, and reached 10.4 ps at cycle 11, half of the 20 ps hold limit.

The second trial gave back trtol 7 with `set xtrtol=7`. We reran the deck of the transistor run of the bench at tt (schematic, the run of the timing comparison in the note on the transistor runtime) by hand, with nothing else changed, so both runs had the same reference phase and preload. The trial reached the cap of 50 points a period and saved 29 % of the run's CPU.

| Run | Time points | Points a DCO period | CPU s | Cycles |
|---|---|---|---|---|
| trtol 1 (bench) | 32,888 | 78.9 | 902 | 13 |
| trtol 7 | 22,415 | 50.1 | 638 | 14 |

| Cycle | trtol 1 (ps) | trtol 7 (ps) | Difference (ps) |
|---|---|---|---|
| 0 | 29.84 | 32.83 | 2.99 |
| 1 | 22.16 | 27.71 | 5.55 |
| 2 | 8.28 | 17.65 | 9.38 |
| 3 | -3.69 | 6.17 | 9.86 |
| 4 | -14.34 | -3.36 | 10.98 |
| 5 | -24.79 | -12.04 | 12.75 |
| 6 | -26.45 | -20.42 | 6.03 |
| 7 | -26.80 | -19.84 | 6.96 |
| 8 | -26.92 | -18.03 | 8.90 |
| 9 | -26.82 | -16.00 | 10.83 |
| 10 | -26.47 | -13.78 | 12.69 |
| 11 | -25.96 | -11.33 | 14.63 |
| 12 | -25.27 | -8.64 | 16.63 |

The error drifted about 2 ps a cycle, so the DCO ran some 300 ppm slower in the trial. The crossing moved from cycle 3 to cycle 4 and the overshoot from 26.9 to 20.4 ps. Count errors (0), sign errors (0) and the analog power (25.52 against 25.50 mW) did not move. At 50 points a period the trapezoidal error is 0.13 %, so the looser run's DCO sat at another frequency, and with the code taken from other runs the loop saw that as a frequency step. We therefore kept trtol 1 then.

A third probe raised chgtol from 1e-14 to 1e-13 on the pre-run of the same deck (11.7 ns). It took 4,750 time points against 4,805, so the charge tolerance does not set the step here, and it was not taken further.

## Transistor run at trtol 5, tank runs at 1/40

To bring the loop bench inside its 20 CPU minutes a corner, the transistor run and its pre-run now take trtol 5 in place of 3 at tt and slow, and the tank runs that characterise the channels take the 1/40 cap of the other runs in place of 1/50. The tank runs' frequencies move with the cap as the formula above says, and the pre-run takes the difference into the code.

fast keeps trtol 3. A run at fast at trtol 5 with current code 4, made while the prescaler was being changed (which version of its netlist it read was not kept), went through (18,274 points against 21,968 at trtol 3, entry -0.44 units, no count or sign error). With the prescaler's new output stage and current code 3, the pre-run at fast at trtol 5 stopped at 5.09 ns: "Timestep too small; trouble with node xtop.xfine.xunit30.channel", the same varactor channel that stopped trtol 7 (note "Transistor run stopped at fast"). tt and slow ran through at trtol 7 before, and at trtol 5 now, so only fast goes back to trtol 3.

| Loop bench, whole CI runs (schematic) | trtol | Transistor run points | Points a DCO period | Cycles | Entry (units) | Counts, signs |
|---|---|---|---|---|---|---|
| tt, commit 471aecf | 3 | 24,870 | 52.0 | 15 | +0.49 | 0, 0 |
| tt, commit 0350d15 | 5 | 17,184 | 41.0 | 13 | +0.20 | 0, 0 |
| slow, commit 471aecf | 3 | 22,064 | 49.1 | 14 | +1.36 | 0, 0 |
| slow, commit 0350d15 | 5 | 16,985 | 40.4 | 13 | +1.80 | 0, 0 |
| fast, commit 471aecf | 3 | 21,968 | 52.8 | 13 | -0.21 | 0, 0 |
| fast, commit 0350d15 | 3 | 27,878 | 51.5 | 17 | +1.26 | 0, 0 |

Between the two commits the prescaler, the swallow counter's drivers and the current codes (tt 11 to 10, fast 4 to 3) changed too, so the cycle counts are not the step setting's alone. At fast the run now takes 17 cycles before the gear shift and three in TRACK, and the bench took 1,676 CPU s there.
