`timescale 1ns / 1ps

module tb_sequencer;
  `include "tb_common.svh"

  int edge_count, lock_edge, restarts, windows, window_cycles, bad_windows, s_during_band;
  int band_entries, lock_drops, slowest;
  logic [3:0] state_last;
  bit lock_last;
  bit states_seen [8];
  logic [15:0] status;

  // Sequence monitor
  always @(posedge clk) begin
    #0.5;
    edge_count++;
    states_seen[dut.state] = 1'b1;
    if (lock && lock_edge < 0 && edge_count > 3) lock_edge = edge_count;
    if (restart) restarts++;
    if (dut.state == 4'd4 && s != 3'd0) s_during_band++;
    if (dut.state == 4'd4 && state_last != 4'd4) band_entries++;
    if (lock_last && !lock && lock_edge > 0) lock_drops++;
    state_last = dut.state;
    lock_last = lock;
    if (count_enable)
      window_cycles++;
    else if (window_cycles > 0) begin
      windows++;
      if (window_cycles != 128) bad_windows++;
      window_cycles = 0;
    end
  end

  int corners [3] = '{Tt, Slow, Fast};
  string corner_names [3] = '{"tt", "slow", "fast"};

  task automatic clear_monitor();
    edge_count = 0;
    lock_edge = -1;
    restarts = 0;
    windows = 0;
    window_cycles = 0;
    bad_windows = 0;
    s_during_band = 0;
    band_entries = 0;
    lock_drops = 0;
    foreach (states_seen[index]) states_seen[index] = 1'b0;
  endtask

  task automatic wait_lock(input int limit);
    for (int index = 0; index < limit && lock_edge < 0; index++)
      @(posedge clk);
    cycles(2);
  endtask

  initial begin
    clear_monitor();
    model_on = 1'b1;

    $display("CASE cold start in Class-C, N = 32");
    start();
    wait_lock(4000);
    read_register(4'd12, status);
    $display("lock_cycles_classc = %0d", lock_edge);
    check(lock_edge > 0 && lock_edge < 3750, $sformatf("locks within 25 us (%0d cycles)", lock_edge));
    check(states_seen[2] && states_seen[3] && states_seen[4] && states_seen[5] && states_seen[6],
          "passes TRIM, HAND_OVER, BAND, ACQUIRE and TRACK");
    check(!states_seen[7] && !status[1] && !status[2] && !status[3], "no fallback, trim_fail or osc_fail");
    check(current_code == lowest_holding_code(31) && !mode_b,
          $sformatf("trim stops at the lowest code holding amp_high (%0d)", current_code));
    check(coarse == 6'(nearest_band(4800.0)), $sformatf("band search keeps the nearer band %0d (%0d)", nearest_band(4800.0), coarse));
    check(windows == 7 && bad_windows == 0, $sformatf("seven counts of 128 cycles (%0d)", windows));
    check(s_during_band == 0, "prescaler held at divide by 2 during BAND");
    check(restarts == 1, $sformatf("one divider restart (%0d)", restarts));
    check(p == 5'd16 && s == 3'd0, "P = 16, S = 0 for N = 32");

    $display("CASE channel change to N = 31 restarts at BAND");
    clear_monitor();
    write_register(4'd0, 16'h0005);
    model_n = 31;
    wait_lock(3000);
    $display("lock_cycles_channel = %0d", lock_edge);
    check(lock_edge > 0, "locks on N = 31");
    check(!states_seen[1] && !states_seen[2] && states_seen[4], "restarts at BAND without START_B or TRIM");
    check(coarse == 6'(nearest_band(4650.0)), $sformatf("band %0d holds 4650 MHz (%0d)", nearest_band(4650.0), coarse));
    check(p == 5'd15 && s == 3'd1, "P = 15, S = 1 for N = 31");

    $display("CASE force_classb restarts through START_B in Class-B");
    clear_monitor();
    write_register(4'd0, 16'h0007);
    wait_lock(3000);
    read_register(4'd12, status);
    check(lock_edge > 0, "locks in Class-B");
    check(states_seen[1] && !states_seen[2] && !states_seen[3], "skips TRIM and HAND_OVER");
    check(mode_b && !status[2] && !status[1], "mode_b set, trim_fail and fallback clear");
    check(current_code == 5'd8, $sformatf("Class-B at the start code (%0d)", current_code));

    $display("CASE cold start at each corner, across a band, both channels");
    // Without detector memory, and with the 6 ps that the runs recorded at slow point to
    foreach (corners[corner]) begin
      use_corner(corners[corner]);
      slowest = 0;
      for (int memory = 0; memory < 2; memory++)
        for (int channel = 0; channel < 2; channel++)
          for (int position = 0; position < 8; position += 2) begin
            model_memory = 6.0 * memory;
            model_base = 4350.0 + model_step / 8.0 * position;
            model_n = 32 - channel;
            model_lead = 0.0;
            clear_monitor();
            start();
            write_register(4'd0, {13'd0, 1'(channel), 2'b01});
            wait_lock(4000);
            if (lock_edge > slowest) slowest = lock_edge;
            check(lock_edge > 0 && lock_edge < 3750,
                  $sformatf("%s, %.0f ps memory, N = %0d, bands offset by %.1f MHz, locks in %0d cycles",
                            corner_names[corner], model_memory, model_n, model_step / 8.0 * position, lock_edge));
            cycles(300);
            check(lock && lock_drops == 0 && dut.state == 4'd6 && band_entries == 1,
                  $sformatf("%s, %.0f ps memory, N = %0d, holds lock in TRACK after one band search (%0d searches, %0d drops)",
                            corner_names[corner], model_memory, model_n, band_entries, lock_drops));
          end
      $display("cold_start_%s_slowest_lock_cycles = %0d", corner_names[corner], slowest);
    end
    model_memory = 0.0;
    finish();
  end
endmodule
