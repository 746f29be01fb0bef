# Mutations of the loop bench's measurements

The loop bench's measurements live in analysis/lock.py (with the edge and count helpers of analysis/edges.py and analysis/loop.py), and the behavioural tank and dividers in bench/behavioural/. Each of the seven mutations below was applied to a copy of the work tree, and `python3 -m pytest -q tests` was run on the copy. The unchanged tree passes (138 tests).

| Mutation | Where | Tests that fail |
|---|---|---|
| power halved | supply_power_mw | test_power_is_weighted_by_time |
| falling edge of div_p taken for the rising | divider_rising | test_divider_rising_takes_the_rising_edge_of_a_57_percent_duty, test_divider_fit, test_divider_counts_and_duty |
| fine unit over 16 instead of 32 | fine_unit | test_fine_unit |
| sign of the entry lead | reference_shift | test_reference_shift_gives_the_lead |
| sign of the sign-error test | sign_errors | test_sign_errors_follow_the_integrator |
| count over the first interval only | count_errors_between | test_count_errors_over_every_interval |
| sign of the behavioural DCO's fine term | dco.spice | test_fine_code_lowers_the_frequency |

Every mutation made pytest exit with 1. The behavioural tests run ngspice on the behavioural tank and divider (about a second each), so they fail when ngspice is missing, as a check that cannot run must.

The frozen loop is kept as tests/cases/loop_frozen_cycles.txt: the settling run at tt at N = 32 with kp = ki = 0 in both gears, 401 cycles from 83.4 ps of start error. Its last 32 cycles hold 8.6 ps peak to peak around +10.6 ps, which a peak-to-peak figure alone would pass. The run was made once by hand through the bench's own settling run with both GAIN words written as zero (486 CPU s, 649,081 points). The error never crosses zero and lock is never asserted, so the bench refuses the run ("the error never crossed zero in 401 cycles"), and test_frozen_loop_record_is_refused checks that the judging code refuses the record.

## Mutants that survived the first cases

A later mutation run found seven more mutants that the tests let through (the design review's RC-4): a hold that starts before the first crossing, lock cycles that need not be consecutive, a hold shifted by one cycle, the hold start taken as the cycles to lock, a stall counted as a turn and the runt filter at half width. Recorded cycle tables with lock before the crossing, a chattering lock flag and a hold whose figures change with a one-cycle shift now kill them, with a stall and a plateau at the turn and a 1.2 ns runt. tests/test_lock_mutants.py applies each mutant of tests/faults/lock_mutants.toml to a copy of analysis/lock.py in memory and checks that its named test fails, so the list is rerun by make test.
