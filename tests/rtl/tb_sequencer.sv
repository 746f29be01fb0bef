`timescale 1ns / 1ps

module tb_sequencer;
  `include "tb_common.svh"

  int edge_count, lock_edge, restarts, windows, window_cycles, bad_windows, s_during_band;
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
    if (count_enable)
      window_cycles++;
    else if (window_cycles > 0) begin
      windows++;
      if (window_cycles != 128) bad_windows++;
      window_cycles = 0;
    end
  end

  task automatic clear_monitor();
    edge_count = 0;
    lock_edge = -1;
    restarts = 0;
    windows = 0;
    window_cycles = 0;
    bad_windows = 0;
    s_during_band = 0;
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
    check(coarse == 6'd38, $sformatf("band search keeps the nearer band 38 (%0d)", coarse));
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
    check(coarse == 6'd25, $sformatf("band 25 holds 4650 MHz (%0d)", coarse));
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

    $display("CASE channel at eight positions across a band, both channels");
    for (int channel = 0; channel < 2; channel++)
      for (int position = 0; position < 8; position++) begin
        model_base = 4350.0 + 1.5 * position;
        model_n = 32 - channel;
        model_phase = 0.0;
        clear_monitor();
        start();
        write_register(4'd0, {13'd0, 1'(channel), 2'b01});
        wait_lock(4000);
        check(lock_edge > 0 && lock_edge < 3750,
              $sformatf("N = %0d, bands offset by %.1f MHz, locks in %0d cycles", model_n, 1.5 * position, lock_edge));
      end
    finish();
  end
endmodule
