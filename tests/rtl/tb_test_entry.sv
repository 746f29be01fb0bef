`timescale 1ns / 1ps

module tb_test_entry;
  `include "tb_common.svh"

  bit restart_seen = 1'b0;
  bit count_seen = 1'b0;
  logic [15:0] status;
  int lines_before;

  always @(posedge clk) begin
    if (restart) restart_seen = 1'b1;
    if (count_enable) count_seen = 1'b1;
  end

  initial begin
    start();
    amp_alive = 1'b0;

    // The core is held in START_B without oscillation while the words are staged
    $display("CASE TEST entry from start-up");
    cycles(40);
    write_register(4'd8, {2'd0, 2'd0, 1'b0, 5'd17, 6'd41});
    write_register(4'd8, {2'd1, 4'd0, 10'd680});
    check(coarse == 6'd32 && current_code == 5'd8 && mode_b, "staged words leave the outputs alone");
    check(fine_lines() == 32, "staged words leave the fine code centred");
    amp_alive = 1'b1;
    write_register(4'd8, {2'd2, 10'd0, 4'd5});
    check(fine_lines() == 43, $sformatf("fine shows the preset 42.5 as 43 after the entering write (%0d)", fine_lines()));
    check(coarse == 6'd41 && current_code == 5'd17 && !mode_b, "coarse, current_code and mode_b loaded");
    read_register(4'd12, status);
    check(status[11:8] == 4'd5, "state is ACQUIRE");
    @(negedge clk);
    early = 1'b1;
    @(posedge clk);
    #1;
    check(fine_lines() == 51, $sformatf("loop runs from the preset (42.5 + 1/16 rounds to 43, + 8 = 51, got %0d)", fine_lines()));
    cycles(20);
    check(!restart_seen, "restart never asserted");
    check(!count_seen, "band counter never enabled");

    $display("CASE TEST re-entry while tracking");
    enter_test(6'd12, 5'd20, 1'b1, 10'd160, 4'd6);
    read_register(4'd12, status);
    check(status[11:8] == 4'd6 && status[6], "state is TRACK with the tracking gear");
    check(fine_lines() == 10 && coarse == 6'd12 && mode_b, "preset 10.0, coarse 12 and Class-B loaded");
    check(!restart_seen, "restart still never asserted");
    finish();
  end
endmodule
