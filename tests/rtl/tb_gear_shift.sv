`timescale 1ns / 1ps

module tb_gear_shift;
  `include "tb_common.svh"

  int edge_number, shift_edge;
  logic [9:0] turn_previous, turn_last, expected;
  logic early_previous;
  logic [15:0] status;

  initial begin
    start();
    amp_alive = 1'b1;

    $display("CASE gear shift at the set count and a sign change");
    // ki of a whole unit in acquisition keeps the turning values whole
    write_register(4'd2, 16'h1008);
    write_register(4'd5, {6'd27, 10'd18});
    enter_test(6'd20, 5'd10, 1'b0, 10'd512, 4'd5);

    // Three early and four late decisions, so sign changes fall at edges 4, 8, 11, 15, 18, 22
    shift_edge = 0;
    early_previous = 1'b0;
    turn_previous = 10'd512;
    turn_last = 10'd512;
    for (edge_number = 1; edge_number <= 40 && shift_edge == 0; edge_number++) begin
      @(negedge clk);
      early = ((edge_number - 1) % 7) < 3;
      if (early != early_previous && edge_number > 1) begin
        turn_previous = turn_last;
        turn_last = integrator_now();
      end
      expected = 10'((11'(turn_previous) + 11'(turn_last)) >> 1) + (early ? 10'd1 : -10'd1);
      @(posedge clk);
      #1;
      read_register(4'd12, status);
      if (status[6]) shift_edge = edge_number;
      early_previous = early;
    end

    check(shift_edge == 18, $sformatf("shift at the first sign change from edge 18 (edge %0d)", shift_edge));
    check(status[11:8] == 4'd6, "state is TRACK after the shift");
    check(integrator_now() == expected,
          $sformatf("integrator set to the mean of the last two turning values (%0d, expect %0d)",
                    integrator_now(), expected));
    check(integrator_now() == 10'd503, "mean of turning values 30.0 and 33.0 is 31.5, less 1/16");
    check(fine_lines() == int'((11'(integrator_now()) + 11'd8) >> 4) + (early ? 2 : -2),
          "shift edge steps with kp = 2");

    $display("CASE no shift while the loop still slews");
    write_register(4'd5, {6'd27, 10'd18});
    enter_test(6'd20, 5'd10, 1'b0, 10'd512, 4'd5);
    shift_edge = 0;
    for (edge_number = 1; edge_number <= 80 && shift_edge == 0; edge_number++) begin
      @(negedge clk);
      // runs of 10 to edge 60, then runs of 3 from edge 64, so the runs ending at 67 and 70 are short
      early = (edge_number <= 60) ? (((edge_number - 1) / 10) % 2 == 0) : (((edge_number - 61) / 3) % 2 == 1);
      @(posedge clk);
      #1;
      read_register(4'd12, status);
      if (status[6]) shift_edge = edge_number;
    end
    check(shift_edge == 70, $sformatf("shift waits for two short runs, to edge 70 (edge %0d)", shift_edge));

    $display("CASE no shift before the set count");
    write_register(4'd5, {6'd27, 10'd200});
    enter_test(6'd20, 5'd10, 1'b0, 10'd512, 4'd5);
    for (edge_number = 1; edge_number <= 100; edge_number++) begin
      @(negedge clk);
      early = ((edge_number - 1) % 7) < 3;
    end
    read_register(4'd12, status);
    check(status[11:8] == 4'd5 && !status[6], "acquisition gear holds before GEAR cycles");
    finish();
  end
endmodule
