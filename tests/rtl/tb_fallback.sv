`timescale 1ns / 1ps

module tb_fallback;
  `include "tb_common.svh"

  function automatic string state_name(input logic [3:0] state);
    case (state)
      4'd2: return "TRIM";
      4'd3: return "HAND_OVER";
      4'd4: return "BAND";
      4'd5: return "ACQUIRE";
      4'd6: return "TRACK";
      default: return "other";
    endcase
  endfunction

  int edge_count, lock_edge, trims_after_fallback;
  bit in_fallback_path;
  bit states_seen [8];
  logic [15:0] status;

  always @(posedge clk) begin
    #0.5;
    edge_count++;
    states_seen[dut.state] = 1'b1;
    if (dut.state == 4'd7) in_fallback_path = 1'b1;
    if (in_fallback_path && dut.state == 4'd2) trims_after_fallback++;
    if (lock && lock_edge < 0) lock_edge = edge_count;
  end

  task automatic restart_from_reset();
    model_dead = 1'b0;
    model_limit = 0.90;
    edge_count = 0;
    lock_edge = -1;
    trims_after_fallback = 0;
    in_fallback_path = 1'b0;
    foreach (states_seen[index]) states_seen[index] = 1'b0;
    start();
  endtask

  task automatic wait_lock(input int limit);
    for (int index = 0; index < limit && lock_edge < 0; index++)
      @(posedge clk);
    cycles(2);
  endtask

  task automatic lose_oscillation(input logic [3:0] state, input int delay);
    string name;
    name = state_name(state);
    $display("CASE amp_alive lost in %s", name);
    restart_from_reset();
    for (int index = 0; index < 5000 && dut.state != state; index++)
      @(posedge clk);
    cycles(delay);
    check(dut.state == state, $sformatf("%s reached", name));
    model_dead = 1'b1;
    cycles(2);
    read_register(4'd12, status);
    check(status[11:8] == 4'd7, $sformatf("%s goes to FALLBACK (state %0d)", name, status[11:8]));
    check(mode_b && current_code == 5'd8, $sformatf("%s fallback sets mode_b and the start code", name));
    check(status[1] && status[2] == (state == 4'd2), $sformatf("%s sets fallback, trim_fail only from TRIM", name));
    check(!lock && !count_enable, $sformatf("%s fallback drops lock and the count window", name));
    model_dead = 1'b0;
    wait_lock(3000);
    check(lock_edge > 0 && mode_b && trims_after_fallback == 0,
          $sformatf("%s recovers through START_B to lock in Class-B", name));
  endtask

  initial begin
    model_on = 1'b1;

    $display("CASE calibration that cannot succeed");
    restart_from_reset();
    model_limit = 0.70;
    wait_lock(5000);
    read_register(4'd12, status);
    $display("lock_cycles_fallback = %0d", lock_edge);
    check(lock_edge > 0 && lock_edge < 3750, $sformatf("locks within 25 us after the failed trim (%0d cycles)", lock_edge));
    check(states_seen[7] && status[1] && status[2], "trim runs out, FALLBACK sets fallback and trim_fail");
    check(mode_b && current_code == 5'd8, "locked in Class-B at the start code");
    check(coarse == 6'(nearest_band(4800.0)) && trims_after_fallback == 0, "Class-B band search without a second trim");

    lose_oscillation(4'd2, 3);
    lose_oscillation(4'd3, 3);
    lose_oscillation(4'd4, 300);
    lose_oscillation(4'd5, 3);
    lose_oscillation(4'd6, 100);

    $display("CASE no oscillation in START_B");
    restart_from_reset();
    model_dead = 1'b1;
    cycles(300);
    read_register(4'd12, status);
    check(status[3] && status[11:8] == 4'd1, "START_B timeout sets osc_fail and retries");
    model_dead = 1'b0;
    wait_lock(3000);
    check(lock_edge > 0 && !mode_b && states_seen[2], "starts once oscillation appears and trims to Class-C");
    finish();
  end
endmodule
