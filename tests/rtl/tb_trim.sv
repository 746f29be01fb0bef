`timescale 1ns / 1ps

module tb_trim;
  `include "tb_common.svh"

  int edge_count, lock_edge, trims_after_fallback, resumed_trims;
  int last_change, min_spacing, max_code, drops_left;
  bit in_fallback_path;
  bit states_seen [8];
  logic [4:0] previous_code;
  logic       previous_mode_b;
  logic [3:0] previous_state;
  logic [15:0] status;

  // Sequence monitor
  // A change of code or of mode in TRIM or HAND_OVER starts a new settling wait.
  always @(posedge clk) begin
    #0.6;
    edge_count++;
    states_seen[dut.state] = 1'b1;
    if (dut.state == 4'd7) in_fallback_path = 1'b1;
    if (in_fallback_path && dut.state == 4'd2) trims_after_fallback++;
    if (previous_state == 4'd3 && dut.state == 4'd2) resumed_trims++;
    if (lock && lock_edge < 0) lock_edge = edge_count;
    if (!mode_b && int'(current_code) > max_code) max_code = int'(current_code);
    if ((dut.state == 4'd2 || dut.state == 4'd3)
        && (current_code != previous_code || mode_b != previous_mode_b)) begin
      if (last_change >= 0 && edge_count - last_change < min_spacing)
        min_spacing = edge_count - last_change;
      last_change = edge_count;
    end
    if (previous_state != 4'd3 && dut.state == 4'd3 && drops_left > 0) begin
      model_drop = model_drop + 0.05;
      drops_left--;
    end
    previous_code   = current_code;
    previous_mode_b = mode_b;
    previous_state  = dut.state;
  end

  task automatic restart_from_reset(input int corner);
    use_corner(corner);
    model_dead   = 1'b0;
    model_limit  = 0.90;
    model_drop   = 0.0;
    model_delay  = 0;
    model_lead   = 0.0;
    model_amplitude = 0.0;
    foreach (amplitude_history[index]) amplitude_history[index] = 0.0;
    edge_count = 0;
    lock_edge = -1;
    trims_after_fallback = 0;
    resumed_trims = 0;
    last_change = -1;
    min_spacing = 1 << 20;
    max_code = -1;
    drops_left = 0;
    in_fallback_path = 1'b0;
    handovers = 0;
    low_handovers = 0;
    low_locks = 0;
    foreach (states_seen[index]) states_seen[index] = 1'b0;
    start();
  endtask

  task automatic wait_lock(input int limit);
    for (int index = 0; index < limit && lock_edge < 0; index++)
      @(posedge clk);
    cycles(2);
  endtask

  function automatic string corner_name(input int corner);
    case (corner)
      Slow:    return "slow";
      Fast:    return "fast";
      default: return "tt";
    endcase
  endfunction

  // Class-C capped at 0.50 V with the amplitude 8 cycles late: no hand-over, FALLBACK, Class-B lock
  task automatic capped_classc(input int corner);
    logic [15:0] status;
    restart_from_reset(corner);
    model_limit = 0.50;
    model_delay = 8;
    wait_lock(6000);
    read_register(4'd12, status);
    check(handovers == 0 && low_handovers == 0, $sformatf("never hands over below target (%0d hand-overs)", handovers));
    check(states_seen[7] && status[1] && status[2], "FALLBACK with fallback and trim_fail set");
    check(lock_edge > 0 && mode_b && low_locks == 0 && trims_after_fallback == 0,
          $sformatf("locks in Class-B without a second trim (%0d cycles)", lock_edge));
  endtask

  task automatic normal_trim(input int corner, input int settle);
    string name;
    int expected;
    name = corner_name(corner);
    $display("CASE trim at the %s curve, settling wait %0d cycles", name, settle);
    restart_from_reset(corner);
    if (settle != 32)
      write_register(4'd9, 16'(settle));
    expected = lowest_holding_code(31);
    wait_lock(5000);
    read_register(4'd12, status);
    $display("trim_code_%s = %0d", name, current_code);
    check(lock_edge > 0 && lock_edge < 3750, $sformatf("%s locks within 25 us (%0d cycles)", name, lock_edge));
    check(!mode_b && current_code == 5'(expected),
          $sformatf("%s ends in Class-C at the lowest code holding amp_high, %0d (%0d)", name, expected, current_code));
    check(!status[1] && !status[2] && status[13:12] == 2'd0, $sformatf("%s without fallback, trim_fail or resumption", name));
    check(handovers == 1 && low_handovers == 0 && low_locks == 0, $sformatf("%s hands over once, at or above target", name));
    check(min_spacing >= settle, $sformatf("%s decides at least %0d cycles after each change (%0d)", name, settle, min_spacing));
  endtask

  initial begin
    model_on = 1'b1;

    normal_trim(Tt, 32);
    normal_trim(Slow, 32);
    normal_trim(Fast, 32);
    normal_trim(Slow, 64);

    $display("CASE Class-C tops out at 0.50 V, amplitude 8 cycles late");
    capped_classc(Tt);
    check(max_code == 28, $sformatf("trim climbs to the ceiling of 28 (%0d)", max_code));


    // At fast the Class-B start is above target, so a stale amp_high is still asserted when TRIM begins.
    $display("CASE Class-C tops out at 0.50 V at fast, Class-B start above target");
    capped_classc(Fast);


    $display("CASE amp_high lost during HAND_OVER");
    restart_from_reset(Tt);
    drops_left = 1;
    wait_lock(5000);
    read_register(4'd12, status);
    check(resumed_trims == 1 && status[13:12] == 2'd1, $sformatf("TRIM resumes once (%0d)", resumed_trims));
    check(!mode_b && current_code == 5'(lowest_holding_code(31)),
          $sformatf("resumed upwards to the lowest code holding amp_high, %0d (%0d)", lowest_holding_code(31), current_code));
    check(lock_edge > 0 && !status[1] && !status[2], "locks in Class-C with trim_fail clear");
    check(low_handovers == 0 && low_locks == 0, "never hands over or locks below target");

    $display("CASE amp_high lost at every HAND_OVER");
    restart_from_reset(Tt);
    drops_left = 8;
    wait_lock(6000);
    read_register(4'd12, status);
    check(resumed_trims == 2 && status[13:12] == 2'd2, $sformatf("TRIM resumes exactly twice (%0d)", resumed_trims));
    check(states_seen[7] && status[1] && status[2], "third loss goes to FALLBACK with trim_fail");
    check(handovers == 0 && low_locks == 0, "never hands over to BAND in Class-C");
    check(lock_edge > 0 && mode_b && trims_after_fallback == 0, "locks in Class-B");

    $display("CASE ceiling reached without amp_high");
    restart_from_reset(Slow);
    write_register(4'd4, {5'd12, 5'd8, 3'd4, 3'd5});
    wait_lock(5000);
    read_register(4'd12, status);
    check(max_code == 12, $sformatf("trim stops at the ceiling 12 (%0d)", max_code));
    check(handovers == 0 && states_seen[7] && status[1] && status[2], "FALLBACK with trim_fail, no hand-over");
    check(lock_edge > 0 && mode_b && current_code == 5'd8, $sformatf("locks in Class-B at the start code 8 (%0d)", current_code));

    $display("CASE start code above the ceiling");
    restart_from_reset(Fast);
    write_register(4'd4, {5'd12, 5'd20, 3'd4, 3'd5});
    wait_lock(5000);
    read_register(4'd12, status);
    check(max_code <= 12 && !mode_b && current_code == 5'(lowest_holding_code(12)),
          $sformatf("trim starts at the ceiling and ends at %0d (%0d)", lowest_holding_code(12), current_code));
    check(lock_edge > 0 && !status[2], "locks in Class-C with trim_fail clear");

    $display("CASE amp_alive lost during TRIM");
    restart_from_reset(Slow);
    for (int index = 0; index < 2000 && dut.state != 4'd2; index++)
      @(posedge clk);
    cycles(40);
    check(dut.state == 4'd2, "TRIM reached");
    model_dead = 1'b1;
    cycles(3);
    model_dead = 1'b0;
    read_register(4'd12, status);
    check(status[11:8] == 4'd7 && status[1] && status[2] && mode_b, "FALLBACK with trim_fail and mode_b set");
    wait_lock(5000);
    check(lock_edge > 0 && mode_b && trims_after_fallback == 0, "recovers to lock in Class-B");

    $display("CASE force_classb from reset");
    restart_from_reset(Tt);
    write_register(4'd0, 16'h0003);
    wait_lock(5000);
    read_register(4'd12, status);
    check(!states_seen[2] && !states_seen[3] && max_code < 0, "skips TRIM and HAND_OVER, never in Class-C");
    check(lock_edge > 0 && mode_b && current_code == 5'd8, "locks in Class-B at the start code");
    check(!status[1] && !status[2], "fallback and trim_fail clear");
    finish();
  end
endmodule
