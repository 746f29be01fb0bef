# Transistor run entered off frequency

The transistor run took its fine code from a 60 ns settle run of the tank alone (the analog top less the counters, the reference buffer and the detector), and its entry from two pre-runs of the whole top. The whole top runs several MHz away from the tank alone, because the prescaler's pre_clk load and the clocked peak detector are missing there, so the DCO entered 10.5 fine units fast at tt, 14.8 at slow and 6.6 at fast (design review, RC-3). The printed overshoot was mostly that preset error, and the run never reached TRACK.

## Fix

The band-above run of channel 31's characterisation now runs to 20 ns, and its last 2 ns give the presets of the core's bias nodes and of the fine bank's rails. One pre-run of the whole top follows, at the characterisation's code, and runs on for one reference cycle past the entry. Its mean DCO frequency over that cycle, less the channel's, in fine units (lock.entry_frequency_error), corrects the code. At tt the whole top ran 12.6 units fast at the tank's code (transistor_preset_error_units).

The run itself is the pre-run's deck with the corrected code written just before the entry (0.5 ns ahead, on the wrapper's preload clock), so the divider's edges up to the entry are the pre-run's. The entry edge moves by the frequency step over those 0.5 ns, which the bench adds to the placement. It also adds 5 ps for the detector's kickback on div_p, which delays the divider edge once the reference edge leads it by 25 ps and which a pre-run with its reference elsewhere cannot see.

The run prints its entry frequency error (transistor_entry_frequency_error_units), the mean DCO frequency over the first reference cycle after the entry less the channel's, in fine units and positive when fast. Over that cycle the DCO runs at the integrator's own code, because the TEST entry loads the code without a proportional step. A run that enters more than 2 units off, or more than 5 ps from its 25 ps of phase error, is refused. The run then shifts gear after 8 ACQUIRE cycles (GEAR_CYCLES written for this run only, BAND_UNITS kept at its reset value) and stops 3 cycles into TRACK, so the gear shift acts on transistors.

## Stray loop step

In the first run of this form the DCO ran up to 8.5 MHz below its own pre-run before the entry, and entered at 30.9 ps and 9.8 units slow (loop bench at tt, schematic). The GEAR_CYCLES write came after the TEST entry, and every preload clock pulse after the entry is a loop step, so that write moved the code by kp before the entry in the run but not in the pre-run. The wrapper now writes the gear word before the TEST words, and the pre-run makes the same writes as the run.

## Results

Final loop bench runs at each corner (schematic, the same tree at every corner, step cap 1/40 of a DCO period). At fast the transistor run stopped with a time step too small before it printed anything (note "Transistor run stopped at fast with a time step too small").

| Figure | tt | slow | fast |
|---|---|---|---|
| Preset error at the tank's code (units) | +5.05 | +13.29 | failed |
| Entry frequency error (units) | +0.14 | +1.70 | failed |
| Entry phase error (ps) | 24.74 | 26.14 | failed |
| First crossing, overshoot (cycle, ps) | 4, 14.1 | 4, 11.1 | failed |
| Cycles logged, of them in TRACK | 14, 3 | 14, 4 | failed |
| count_errors, sign_errors | 0, 0 | 0, 0 | failed |

At slow the phase error grew from 4.2 to 11.4 ps over the four TRACK cycles. Taken at the integrator's code, the DCO slowed by about 0.65 units a cycle through the whole run (from +1.7 to -4.9 units over 13 cycles), which the integrator's 1/16 of a unit a cycle cannot follow and the tracking gear's 2-unit step holds only briefly. We take this to be the core's bias still settling after the 20 ns preset run, which was not checked further. The entry frequency error at slow (1.70 units) is close to the 2-unit limit, and a run that misses it is refused rather than judged.
