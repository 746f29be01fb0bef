# Trim decided before the amplitude settled

We ran the start-up sequencer as it stood (rtl/livlo_logic.sv before the top-current trim, with only its ports renamed) against the new tb_trim cases. In the case where Class-C tops out at 0.50 V and the amplitude lags the code by an 8-cycle dead time and an 8-cycle lag, it handed over to BAND in its first trim cycle, locked in Class-C below the 0.75 V target and left trim_fail clear. The same run failed 20 of the 43 checks of tb_trim, and every normal trim ended at the top code instead of the lowest one holding amp_high.

There were two causes. TRIM took amp_high at any cycle, so the amplitude that the core still had from Class-B was read as the Class-C amplitude. HAND_OVER only waited and never looked at amp_high again, so a stale decision was never corrected. The old testbench model also had the amplitude falling with the code, the opposite of the core's slope, and no lag at all, so neither fault could show.

We now search the top current in both directions, one code per decision, and take each decision only after TRIM_SETTLE cycles without a change of code or mode. HAND_OVER waits one more settling time and checks amp_high at its end, and resumes the search upwards at most twice. The testbench model has the amplitude rising with the code along a table of three placeholder curves, behind an 8-cycle first-order lag. tests/rtl/trim_early_decision.patch puts back both faults on a copy of rtl/, and run.sh requires the 0.50 V case to fail with it.

The settling wait of 32 cycles (213 ns) is a placeholder. It has to cover four time constants of the top-current bias and the peak detector together, and the figure will come from the core and bias benches, which we have not run here.
