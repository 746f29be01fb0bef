Design review
=============

The plan was reviewed before any circuit was designed, and the faults below came out of that review. A
second reading of the plan added four cases (SR-1 to SR-4), each worked by hand and not simulated at the
time. Each fault has a failing case, a severity, the fix that the design took, and the test or run that
covers it today. "Not yet covered" means that no test or run of the project exercises the fix yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The binary band search ends up to one band and one count from the channel, so the fine code can
       need more than 63 units and ACQUIRE has no exit.
     - Breaks lock
     - 128-cycle counts, a seventh count keeping the nearer band, band hops of BAND_UNITS when the
       integrator stays outside the window, a hop limit and a watchdog.
     - tests/rtl/tb_sequencer.sv (both channels at eight positions across a band), tests/rtl/tb_band_hop.sv
       (a hop at each corner's band step) and tests/rtl/tb_lock_cases.sv (cold starts at each corner's
       fine unit and band step with a wrapped phase). The model's lock time is not built.
   * - DR-2
     - A rising-edge retiming flop and a registered PI output give two cycles of latency, and the
       acquisition limit cycle then exceeds the hold row.
     - Breaks lock
     - The detector is retimed on the falling edge and the PI register drives the fine lines.
     - tests/rtl/tb_latency.sv, and tests/faults/latency_two.patch, which adds a stage and must make that
       test fail; the closed-loop bench (loop).
   * - DR-3
     - The transistor run could not reach lock from reset in its length, and ACQUIRE discarded the
       presets.
     - Breaks lock_tt
     - The TEST register loads state, mode, codes and integrator and enters ACQUIRE without restart.
       The transistor run enters at N = 31 with about 25 ps of error and runs three or four cycles into
       TRACK; the settling runs run until a 32-cycle hold follows lock.
     - tests/rtl/tb_test_entry.sv; the closed-loop bench (loop).
   * - DR-4
     - The Class-C amplitude target was out of reach and trimming in Class-B could not reach it.
     - Breaks Class-C
     - TRIM steps the gate bias down in Class-C from the top code; two peak-detector thresholds.
     - tests/rtl/tb_sequencer.sv (trim in the testbench's amplitude model); the peak detector and DCO
       benches at tt. The crossings are not yet run.
   * - DR-5
     - A failed trim left the core stopped and FALLBACK searched the band on a dead oscillator.
     - Breaks fallback
     - FALLBACK sets mode_b = 1, restores the top vb_code and re-enters START_B with a timeout.
     - tests/rtl/tb_fallback.sv. The model's fallback lock time is not built.
   * - DR-6
     - force_classb was not honoured after HAND_OVER.
     - Minor
     - force_classb skips TRIM and HAND_OVER and leaves trim_fail clear.
     - tests/rtl/tb_sequencer.sv.
   * - DR-7
     - The agreement figure could not see latency or gain.
     - Row measures the wrong thing
     - agreement_pct compares first crossing, overshoot and limit-cycle period.
     - Not yet covered: the model is not built.
   * - DR-8
     - Thin-oxide inputs on the tank saw 1.7 V.
     - Stress
     - Every tank input is coupled through MIM with an rppd bias near 0.6 V.
     - Each block bench prints its peak terminal voltages and stress_v at tt.
   * - DR-9
     - CI time did not close.
     - CI limit
     - A CPU table per bench; longer sweeps as make targets.
     - CI time is recorded with each landing.
   * - SR-1
     - The lock window of codes 8 to 55 is narrower than a band step at the permitted overlap, so some
       alignments hop back and forth without end.
     - Breaks lock
     - Lock and band hops are judged with the window 4 to 59.
     - tests/rtl/tb_lock.sv (window edges); tests/rtl/tb_sequencer.sv (eight positions across a band,
       at the testbench's 37 % overlap). A sweep of the channel across a whole band step at the permitted
       20 % overlap is not yet run. The same fault showed in the loop bench's own band pick, which first
       wanted the fine code inside 12 to 52: at the slow corner the band step is 50 units (about 20 %
       overlap) and no band qualified. The bench now accepts the lock window and takes the neighbouring
       band where that centres the code.
   * - SR-2
     - The divider restart that ACQUIRE relies on had no port and no defined phase.
     - Breaks lock from reset
     - swallow_counter has a restart input with a synchroniser and a stated first edge; the logic
       pulses it at ACQUIRE entry from BAND and at each band hop.
     - bench/swallow_counter.sp at tt. The restart over every corner and pre_clk phase, and the model's
       starting error, are not yet run.
   * - SR-3
     - The upper bits of a TSPC band counter lose their charge when hot, and the search then runs to
       the wrong band.
     - Breaks band search
     - Static flops for the slow upper bits.
     - bench band_counter at every corner (slow is 125 °C): a 300-cycle count read 14.8 ns after the
       window closes.
   * - SR-4
     - A lost oscillation in HAND_OVER, BAND or ACQUIRE never led to the Class-B fallback.
     - Breaks fallback
     - A lost amp_alive leads to FALLBACK from every state after START_B.
     - tests/rtl/tb_fallback.sv (oscillation stopped in each of those states).

Review of the first loop
------------------------

The first loop was read at the three corners after it landed. The faults below (LR-1 to LR-18) came out
of that reading, and CR-1 to CR-5 out of a review of the two directions for a real Class-C core. The
core took direction A (an lv pair fed from the centre tap), and the short runs that confirmed it are in
doc/notes/tank-classc-direction.md.

.. list-table::
   :header-rows: 1
   :widths: 8 34 10 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1, CR-1
     - The hv pair was not in Class-C (about 160 degrees, 208 against 209 ohm of amplitude per mA), and
       raising vb cannot help, because conduction is set by the pair's width, current and swing.
     - Breaks the Class-C technique
     - An lv pair of 430 um with its sources at vss, a PMOS top source into ct with 9.6 pF, gates
       AC-coupled through 4.8 pF and biased through 3 kohm.
     - bench dco_core at every corner: rows dco_conduction_narrowing and dco_amplitude_per_ma.
   * - CR-2, CR-3
     - Nothing saturated sets ct, so with a fixed vb ct drifts or the core dies, and the old DAC and the
       Class-B pull-up to vdd leave an lv core without a start.
     - No start, trim unstable
     - vb = ct - I x R inside the core (5.6 kohm, I from a threshold reference). Class-B ties the gate
       bias to ct. The top current is the trim knob.
     - bench dco_core prints ct, vb, gate bias and drain trough in both modes; bench bias rows on both
       DACs; Class-B start from rest at slow and at slow and cold by hand runs (the note on the Class-C
       direction). The cold start is not a CI row.
   * - CR-4
     - Class-C can give only about 1.2 times Class-B's amplitude per mA, so the FoM stretch row is at
       the edge of reach.
     - Expectation set
     - Class-C is held only to be no worse than Class-B in amplitude per mA. The FoM comes from the
       noise budget.
     - Row dco_amplitude_per_ma. fom_gain_db is not yet covered (no noise bench).
   * - CR-5
     - The pair's drain-gate voltage grows with amplitude, and at fast a large code or the top of the
       coarse range drives it past 1.32 V.
     - Stress at fast
     - The trim stops at the lowest code that holds amp_high, the start code is 8, and the offset
       follows the lv threshold.
     - Row dco_stress (Class-C one code above the bench's lowest code reaching 0.75 V at coarse 63,
       Class-B at equal current, every corner).
   * - LR-2
     - The trim walked down a curve that rises the other way, sampled amp_high before the bias settled,
       and never checked it again, so it could hand over below target.
     - Breaks calibration
     - TRIM searches the top current against amp_high after a settling wait (TRIM_SETTLE, 40 cycles),
       HAND_OVER checks amp_high again, and a ceiling bounds the code.
     - tests/rtl/tb_trim.sv with the measured curves of the three corners and an 8-cycle lag, the
       0.50 V cases at tt and fast, and tests/faults/trim_early_decision.patch, which run.sh must see
       caught.
   * - LR-3
     - The lock rows passed a loop whose gains were zero.
     - Lock rows measured nothing
     - The hold is judged only after the first zero crossing in TRACK with lock asserted, and the mean
       error in the hold window is printed.
     - The loop bench and tests/test_loop_lock.py with a recorded frozen-gain case that must be refused.
   * - LR-4
     - The settling run did not settle within 80 cycles.
     - lock_tt met on an unsettled loop
     - The settling run goes on until its hold window follows lock.
     - The loop bench's settling run at every corner.
   * - LR-5
     - The transistor run did not start in lock and measured a bias transient.
     - lock_sign unmeasured
     - TEST words before the first reference edge, core preset at its Class-C bias, divider restart,
       entry with 20 to 30 ps of error at N = 31.
     - The loop bench's transistor run at every corner.
   * - LR-6
     - The prescaler did not divide at slow above 4.2 GHz.
     - No divided clock at slow
     - Two-high CML latches with 600 ohm loads, clocked straight from the tank.
     - bench prescaler at every corner in both modes, from 4.42 GHz to the corner's top frequency (see
       RC-6 and RC-7), with the swallow counter driving mc.
   * - LR-7
     - The swallow counter failed at 2.7 GHz at tt and at 2.4 GHz at slow, and N = 31 was never run in
       the loop.
     - No lock at slow
     - A divide-by-2/3 stage every pre_clk cycle with a gated count clock, and mc decided two cycles
       ahead.
     - bench swallow_counter at every corner (N = 31 and 32 behind the real prescaler at the corner's
       top frequency and at 4.8 GHz, mc margin); the loop bench's transistor run at N = 31. At slow the
       first period after a restart at N = 31 is one pre_clk cycle long and the mc margin is -14 ps,
       which stay open in signoff/pending.
   * - LR-8
     - div_n was div_p through one more inverter, 56 ps of skew.
     - Detector gain undefined at lock
     - Two matched output flops with equal rise and fall delay.
     - Row swallow_counter_div_skew (at most 3 ps) at every corner; the detector benches take their
       inputs from the counter's output stage.
   * - LR-9
     - The least band overlap was 18 % at slow.
     - Breaks band_overlap at slow
     - A larger varactor unit (l = 0.2 um) biased at 5/8 of vdd, with a faster rail.
     - bench dco_bands at every corner in both modes.
   * - LR-10
     - The LO buffer gave 0.67 V pp at slow.
     - Misses its own row at slow
     - Three CML stages of fingered pairs with rppd loads and no cross-coupled loads.
     - bench lo_buffer at every corner from 0.30 V a side.
   * - LR-11
     - Benches biased blocks from stand-ins, read stress from t = 0, and hard-coded 1.2 V thresholds.
     - Corner figures untrustworthy
     - Bias from the bias block or its reference unit, stress after start-up, thresholds from the
       corner's vdd, mc from the counter.
     - Every block bench at every corner.
   * - LR-12
     - Seven mutations of the loop bench's measurements survived its tests.
     - A wrong figure passes
     - The measurements live in analysis/ with known-answer tests.
     - tests/test_loop*.py, tests/test_edges.py; doc/notes/loop-mutations.md records each mutation
       run.
   * - LR-13
     - The behavioural dividers were fitted to nothing.
     - Settling run sees another divider
     - Delay, duty and swing fitted at the corner from the transistor dividers in the same bench.
     - The loop bench's settling run.
   * - LR-14
     - CI took 43 to 105 minutes, with the fast transistor run as its critical path.
     - CI limit
     - Logic preloaded before the first reference edge, the reference buffer started in its steady
       state, one whole-top pre-run, settling runs beside the transistor run. See RC-9.
     - Every bench prints cpu_s; doc/notes/loop-step-control.md; the CI time in the README.
   * - LR-15, LR-16
     - force_classb is ignored outside START_B, and a channel outside the range loops for ever.
     - Hang, wrong mode
     - A change of force_classb restarts through START_B from every state after RESET. Three band
       searches in a row that end at coarse 0 or 63 set range_fail in STATUS and stop in STOPPED, for
       a channel just outside the range.
     - tests/rtl/tb_ctrl.sv (force_classb in each state, a channel above and below the range).
   * - LR-17
     - .ci/run installed only part of what the project uses and checked no tool.
     - A fresh machine fails
     - .ci/run installs every package the project imports and checks each tool and the PDK.
     - .ci/run.
   * - LR-18
     - At fast the acquisition overshot and was still swinging when the hold window opened.
     - Breaks lock at fast
     - Acquisition ki cut to 1/16 of a unit so that the proportional path dominates a large step, and
       the tracking gear's kp raised to 2. These are the logic's reset values (RC-2).
     - The loop bench's settling runs at every corner; doc/notes/loop-gears.md.

Review of the corners
---------------------

The corners were read again after they landed, with runs on copies: a two-edge run of the detector, a
phase-domain model of the logic's arithmetic, Icarus probes of the sequencer in TRACK, mutations of the
lock measurements, the divider decks at Class-B's own amplitude, held-out settling runs and a whole CI run
on a clean clone. The faults are RC-1 to RC-11.

.. list-table::
   :header-rows: 1
   :widths: 8 34 10 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC-1
     - At slow the N = 32 settling run never asserted lock. The detector's decisions came in runs of 9 to
       17 cycles where a memoryless detector gives 3 to 4, because the detector carried 0.72 ps (tt) and
       1.72 ps (slow) of its last decision: set_b and reset_b were not fully precharged, and the NAND
       SR latch loaded them by its state. The lock detector wanted a sign change every 8 cycles, and the
       watchdog tore a tracking loop down every 4,095 cycles. With history the detector's inner nodes
       reach well past the supply.
     - Lock at slow fails; the product drops a tracking loop
     - Wider precharge on set_b and reset_b, and a latch behind two inverters that load both nodes
       equally; offset re-centred with the tail. Lock is judged by the balance of decisions over 64-cycle
       windows with the integrator inside its window, and the watchdog in TRACK is cleared while the
       integrator stays inside.
     - Row detector_memory (bench bbpd_memory) at every corner and the fault bbpd_precharge_small;
       tests/rtl/tb_lock_cases.sv with the recorded slow run lengths, a frozen and a drifting loop, and
       the planted lock_sign_window, lock_window_only and watchdog_track patches; the loop bench's
       settling runs at slow, which lock at both channels with runs of at most 6 in the hold. Row
       bbpd_stress is not met (signoff/pending).
   * - RC-2
     - The logic reset to gears that the loop bench never ran (GAIN_ACQ 0x1008, GAIN_TRK 0x0101), the
       bench wrote its own, and BAND_UNITS reset to 40 against a measured band step of 20 to 34 units.
     - The shipped logic is unverified
     - Reset values 0x0108 and 0x0102 and BAND_UNITS 27; the loop bench writes no gain word.
     - The loop bench at every corner; tests/rtl/tb_registers.sv (every reset word);
       tests/rtl/tb_band_hop.sv with tests/faults/band_units_forty.patch.
   * - RC-3
     - The transistor run's preset came from the tank alone, so the DCO entered 10.5 (tt), 14.8 (slow)
       and 6.6 (fast) units fast, and the printed overshoot was mostly preset error. The run never
       reached TRACK.
     - Count and sign judged on a wrong entry
     - One whole-top pre-run sets the code. The run prints its entry frequency error in fine units,
       is refused above 2 units, and runs three or four cycles into TRACK.
     - The loop bench's transistor_entry_frequency_error_units at every corner; tests/test_loop_entry.py
       (entries of 6.6 and 14.8 units, as the old preset gave, are refused).
   * - RC-4
     - Seven of fourteen mutations of the lock measurements survived their tests.
     - The proof of lock can drift
     - Known-answer cases with lock asserted before the crossing, a chattering lock flag, a hold whose
       figures change with a shift of one cycle, a plateau at the turn and a runt at half width; the
       cycles to lock are taken from the lock run that lasts into the hold.
     - tests/test_loop_lock.py; tests/test_lock_mutants.py applies each mutant of
       tests/faults/lock_mutants.toml to a copy of the measurement and checks that its test fails.
   * - RC-5
     - The logic's testbench modelled a 0.3 MHz unit, 12 MHz bands, an ideal detector and a phase that
       never wraps, so cold start was verified nowhere.
     - lock_time unknown
     - The testbench model takes each corner's fine unit, band step and divider duty, a wrapped phase
       and a detector memory.
     - tests/rtl/tb_lock_cases.sv (cold starts at each corner, both channels). The model's lock_time is
       not built (signoff/pending).
   * - RC-6
     - The Class-B fallback could not divide at slow: at start code 8 the tank gives 0.26 V a side and
       the prescaler's tank-fed latch tails followed it down.
     - Fallback fails at slow
     - Clock couplers of 300 fF in place of 100 fF, so the latch clocks take 0.83 of the tank swing.
       A limiting pre-amplifier was tried and gave too little swing for its current.
     - Prescaler rows in both modes at each mode's amplitude at every corner; make loop-classb-slow, run
       once (doc/notes/loop-classb-slow.md).
   * - RC-7
     - The 5.5 GHz divider rows tested a frequency that the loop never visits, while Class-B's own
       amplitude was never driven.
     - Effort off the operating range
     - The rows run at 4.42 GHz and at the corner's top frequency, at least 1.05 times the highest that
       band search visits (5.27, 5.21 and 5.10 GHz in Class-C and 5.12, 5.09 and 5.06 GHz in Class-B at
       tt, slow and fast), in both modes. Divide-by-2 is measured on pre_clk. At the new tops the
       divide-by-3 period read up to 3.051 input periods, because pre_clk's rising edge after the
       long low phase came late; a faster converter and output stage and a full-width modulus input
       put it back within 2.99 to 3.01.
     - Rows prescaler_* and swallow_counter_*; doc/notes/prescaler-divide-by-3-edge.md.
   * - RC-8
     - Class-C and Class-B were compared at equal current code, not equal current, and a Class-B gate tap
       was dropped for the sake of the narrowing row.
     - A relative row could steer the reference
     - The core bench compares at equal measured current (Class-B interpolated between two codes) and
       prints both absolute conduction angles. Class-B stays conventional because it is the fallback's
       best design.
     - bench dco_core at every corner; doc/notes/tank-classb-conventional.md;
       tests/test_dco_core_equal_current.py runs the bench's Class-B search and equal-current reading on
       known values. The FoM from the noise budget is not built.
   * - RC-9
     - A test compared a child's CPU seconds with a fixed figure and failed on a slower machine, and
       the whole CI took 69:48 and 395 CPU minutes with dco_bands at its limit.
     - CI red on a clean machine
     - The runner's CPU test reads a known rusage. dco_bands starts its runs from settled end states,
       and the loop bench makes one pre-run and runs its settling runs beside the transistor run at
       trtol 5. The prescaler, swallow counter, detector and core benches take coarser steps or fewer
       search runs, each checked against the tighter bench in its note.
     - tests/test_runner.py; the CI time and each bench's CPU in the README.
   * - RC-10
     - Records disagreed with the tree, and analysis/loop.py held condemned measures under live names.
     - Misleading records
     - Records re-derived; the dead measures and their tests deleted; one corner and ngspice runner
       (bench/runner.py) for every command bench.
     - This table, doc/registers.md and the datasheet.
   * - RC-11
     - The settling runs never read the analog top, so a top with the detector's inputs crossed still
       met every settling-based lock row. The settling entry carried +3.3 ps unchecked, and the divider
       fit read a -1.9 ps skew as a 6,660 ps delay.
     - A slip in the top signs off the lock rows
     - The settling top is ip/livlo.spice with the tank and divider instances swapped for behavioural
       ones. The bias block, peak detector and LO buffer keep their lines but are bound to stand-ins
       (on transistors they made the run 3.7 times slower). Sign, count and power print even when a run
       is refused, the settling entry is refined and checked, and the skew is fitted signed and
       bounded.
     - tests/test_loop_top.py with tests/faults/bbpd_inputs_crossed.patch; tests/test_loop_lock.py
       (divider fit).
   * - RC-12
     - At ss, -40 °C and 1.14 V the divider chain miscounted N = 31 and stopped in Class-B.
     - Breaks lock
     - cml_bias halves there, so mc now switches a resistor divider and the converter tail is 20 units.
     - bench divider_crossing (whole top at that crossing).
   * - RC-13
     - At ss, -40 °C, 1.14 V the peak detector's nmos high comparator did not resolve; amp_high was always high.
     - Breaks the Class-C trim
     - Both comparators have pmos pairs; replica capacitors halved for equal kickback.
     - Rows at that crossing; faults peak_detector_compare_nmos, _alive_nmos.
