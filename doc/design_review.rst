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
     - tests/rtl/tb_sequencer.sv (both channels at eight positions across a band, behavioural DCO in
       the testbench); tests/rtl/tb_lock.sv (hops up and down). The model's lock time is not built.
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
       The loop runs 24 cycles or more in acquisition, shifts and holds the last 32 of 80 cycles.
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
     - bench/band_counter.sp at tt (count, then a long hold). The fast and hot run is not yet made.
   * - SR-4
     - A lost oscillation in HAND_OVER, BAND or ACQUIRE never led to the Class-B fallback.
     - Breaks fallback
     - A lost amp_alive leads to FALLBACK from every state after START_B.
     - tests/rtl/tb_fallback.sv (oscillation stopped in each of those states).
