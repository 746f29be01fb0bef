# Transistor run stopped at fast with a time step too small

The loop bench at fast stopped when its transistor run failed at 49.47 ns: "Timestep too small; time = 4.94677e-08, timestep = 6.72043e-24: trouble with node xtop.xfine.xunit30.channel". The node is the channel of a fine-bank unit's NQS varactor (rfmode=1). The failure came just after the reference edge at 49.33 ns, where the detector made its first change of decision and the logic moved the fine code by the proportional step, so 16 units of the bank switched at once (code 16 to 32) through the 100 ps bridge edges. The run was at trtol 7 with the step capped at 1/40 of a DCO period (note "Step control of the transistor run"), and the same switching at tt and slow (16 and 15 units at once) ran through at those settings on the same tree.

Because the bench exits non-zero on a failed simulation, no row of the loop bench printed at fast. The two settling runs at fast had already finished, and their cycle tables, read with the bench's own settling_figures, give:

| Settling run at fast | Hold (ps) | Mean (ps) | Start (ps) | Lock at cycle | Longest run in the hold |
|---|---|---|---|---|---|
| N = 31 | 6.85 | -2.50 | 78.3 | 129 | 4 |
| N = 32 | 10.94 | -2.36 | 76.4 | 129 | 5 |

These figures were not printed by the bench, so they sign off nothing. The transistor run had logged 7 cycles by then, at 58 ms a time point against 36 ms at tt.

## Fix

The same deck at fast ran through at trtol 3 (26,879 time points, 669 CPU s, hand run of the failed deck). A
run with the sparse solver in place of KLU was far slower and was stopped, and runs at trtol 1 and with
gear integration were stopped once trtol 3 had passed. The transistor runs and their pre-run now use trtol 3
at every corner, with the step cap of 1/40 of a DCO period kept. The loop bench then met every loop row at
slow (1,307 CPU s, entry error +1.36 units) and fast (1,290 CPU s, entry error -0.21 units, hold 11.8 ps).
tt was not rerun at trtol 3 before the whole CI run.
