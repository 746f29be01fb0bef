`timescale 1ns / 1ps

module tb_ctrl;
  `include "tb_common.svh"

  int edge_count, lock_edge, band_entries, trims, counts_enabled;
  bit watching;
  logic [3:0] state_last;
  logic [15:0] status;

  // Lock, band searches, trims and count windows since the monitor was cleared
  always @(posedge clk) begin
    #0.5;
    edge_count++;
    if (lock && lock_edge < 0) lock_edge = edge_count;
    if (dut.state == 4'd4 && state_last != 4'd4) band_entries++;
    if (dut.state == 4'd2 && state_last != 4'd2) trims++;
    if (count_enable) counts_enabled++;
    state_last = dut.state;
  end

  task automatic clear_monitor();
    edge_count = 0;
    lock_edge = -1;
    band_entries = 0;
    trims = 0;
    counts_enabled = 0;
  endtask

  task automatic wait_state(input logic [3:0] state, input int limit);
    for (int index = 0; index < limit && dut.state != state; index++)
      @(posedge clk);
    #1;
  endtask

  task automatic wait_lock(input int limit);
    for (int index = 0; index < limit && lock_edge < 0; index++)
      @(posedge clk);
    cycles(2);
  endtask

  task automatic cold_start();
    model_dead = 1'b0;
    model_lead = 0.0;
    start();
  endtask

  function automatic string state_name(input logic [3:0] state);
    case (state)
      4'd1: return "START_B";
      4'd2: return "TRIM";
      4'd3: return "HAND_OVER";
      4'd4: return "BAND";
      4'd5: return "ACQUIRE";
      4'd6: return "TRACK";
      4'd7: return "FALLBACK";
      default: return "RESET";
    endcase
  endfunction

  // Bring the sequencer to a state, with the oscillation lost for FALLBACK and held off for START_B
  task automatic reach(input logic [3:0] state);
    cold_start();
    if (state == 4'd1) begin
      model_dead = 1'b1;
      wait_state(4'd1, 100);
      cycles(20);
    end else if (state == 4'd7) begin
      wait_state(4'd4, 5000);
      cycles(20);
      model_dead = 1'b1;
      wait_state(4'd7, 10);
      model_dead = 1'b0;
    end else begin
      wait_state(state, 8000);
      cycles(3);
    end
  endtask

  initial begin
    model_on = 1'b1;
    use_corner(Tt);

    $display("CASE force_classb set in every state after RESET");
    for (int state = 1; state < 8; state++) begin
      reach(4'(state));
      check(dut.state == 4'(state), $sformatf("%s reached", state_name(4'(state))));
      write_register(4'd0, 16'h0003);
      check(dut.state == 4'd1, $sformatf("force_classb set in %s restarts through START_B (state %0d)",
                                         state_name(4'(state)), dut.state));
      model_dead = 1'b0;
      clear_monitor();
      wait_lock(4000);
      read_register(4'd12, status);
      check(lock_edge > 0 && mode_b && trims == 0 && !status[1] && !status[2],
            $sformatf("and locks in Class-B without a trim, fallback and trim_fail clear (%s)", state_name(4'(state))));
      write_register(4'd0, 16'h0001);
    end

    $display("CASE force_classb cleared while in Class-B");
    for (int state = 4; state < 7; state++) begin
      cold_start();
      write_register(4'd0, 16'h0003);
      wait_state(4'(state), 8000);
      cycles(3);
      check(dut.state == 4'(state) && mode_b, $sformatf("Class-B %s reached", state_name(4'(state))));
      write_register(4'd0, 16'h0001);
      check(dut.state == 4'd1, $sformatf("force_classb cleared in %s restarts through START_B", state_name(4'(state))));
      clear_monitor();
      wait_lock(4000);
      check(lock_edge > 0 && !mode_b && trims == 1, $sformatf("and trims to lock in Class-C (%s)", state_name(4'(state))));
    end

    $display("CASE force_classb written in RESET");
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(5);
    check(dut.state == 4'd0, "RESET reached");
    write_register(4'd0, 16'h0003);
    check(dut.state == 4'd0, "the write leaves RESET to finish its count");
    clear_monitor();
    wait_lock(4000);
    check(lock_edge > 0 && mode_b && trims == 0, "and START_B still goes to Class-B");
    write_register(4'd0, 16'h0001);

    $display("CASE channel above the coarse range");
    // Band 63 at 4784 MHz at fine code 32, so that even fine code 0 stays below 4800 MHz
    model_base = 4784.0 - 63.0 * model_step;
    clear_monitor();
    cold_start();
    wait_state(4'd8, 40000);
    read_register(4'd12, status);
    check(status[11:8] == 4'd8 && status[7] && !lock,
          $sformatf("the search stops with range_fail set (state %0d, %0d cycles)", status[11:8], edge_count));
    check(band_entries == 3 && coarse == 6'd63, $sformatf("after three band searches at band 63 (%0d, coarse %0d)",
                                                         band_entries, coarse));
    counts_enabled = 0;
    cycles(20000);
    read_register(4'd12, status);
    check(status[11:8] == 4'd8 && status[7] && counts_enabled == 0, "and holds for 20000 cycles without counting");
    model_n = 31;
    clear_monitor();
    write_register(4'd0, 16'h0005);
    read_register(4'd12, status);
    check(status[11:8] == 4'd4 && !status[7], "a channel change clears range_fail and searches again");
    wait_lock(4000);
    check(lock_edge > 0 && band_entries == 1, "and locks on N = 31 inside the range");
    model_n = 32;
    write_register(4'd0, 16'h0001);

    $display("CASE channel below the coarse range");
    model_base = 4816.0;
    clear_monitor();
    cold_start();
    wait_state(4'd8, 40000);
    read_register(4'd12, status);
    check(status[11:8] == 4'd8 && status[7] && coarse == 6'd0 && band_entries == 3,
          $sformatf("the search stops at band 0 with range_fail set (state %0d, %0d searches)", status[11:8], band_entries));
    model_base = 4350.0;
    clear_monitor();
    write_register(4'd0, 16'h0009);
    read_register(4'd12, status);
    check(status[11:8] == 4'd1 && !status[7], "restart clears range_fail");
    wait_lock(5000);
    check(lock_edge > 0, "and locks once the channel is inside the range");
    finish();
  end
endmodule
