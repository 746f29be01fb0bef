# Division count at the slow-cold crossing

The divider_crossing bench runs the whole analog top (ip/livlo.spice) on transistors at ss, -40 °C and 1.14 V with wcs passives, which its four rows select with `corners = ["slow"]` and `at = {temp = -40}`. The codes are held at coarse 33 and fine 43 (about 4.72 GHz), offset_code 3 and target 5. There is one transient a mode: Class-C at current code 26 and Class-B at start code 8. Each counts N = 31 after a restart, then N = 32 after P and S step and restart is pulsed again, so one start-up serves both ratios. The first period after each restart is not judged, and the figure is the one of the next two furthest from N. A div_p that gives too few edges prints 0.

The tank starts from node values that this bench's own deck reached after 23 ns, with a kick of 28.5 mV in Class-C and 17 mV in Class-B. The loop bench's 35 mV kick gave a first swing of 0.875 V here, because the coil's arms lose about a quarter of their resistance at -40 °C.

## The fault it was built for

On the netlists before the prescaler's mend (note "Prescaler at the slow-cold crossing") the bench read 32 at N = 31 in Class-C (every period 32), 32 at N = 32, and no div_p edge at all in Class-B (build run "today", schematic, 724 CPU s). With the mend it reads 31 and 32 in both modes.

## Step and cost

The bench takes the loop bench's 40 points a DCO period with its transistor settings (trtol 5 at slow).

| Points a period | Counts | Class-C frequency | CPU s |
|---|---|---|---|
| 30 | same | 4.7108 GHz | 664 |
| 40 (kept) | same | 4.7188 GHz | 724 to 959 |
| 60 | same | 4.7245 GHz | 1,128 |

These are hand runs of the bench on a loaded machine (schematic). The 30-point run was on the netlists before the mend, and the other two on the mended prescaler. 30 points saved only 8 % and pulled the frequency down, so we kept 40. The bench's CPU seconds vary with the load on the machine, which was not measured apart.

## Current code

Current code 26 settles at a 0.744 V mean differential peak in Class-C (0.714 V at the least during the early ringing), just under the trim's 0.75 V target, so the run is no easier on the dividers than the trim's own code. The bench runs no other code, so it does not show which code the trim would stop at there.
