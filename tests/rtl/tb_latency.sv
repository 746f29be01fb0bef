`timescale 1ns / 1ps

module tb_latency;
  `include "tb_common.svh"

  int code_before, code_after, code_steady;
  bit restart_seen = 1'b0;

  always @(posedge clk) if (restart) restart_seen = 1'b1;

  initial begin
    start();
    amp_alive = 1'b1;
    write_register(4'd5, {6'd27, 10'd1023});

    $display("CASE one cycle from decision to fine lines");
    enter_test(6'd20, 5'd10, 1'b0, 10'd512, 4'd5);

    // Falling code first, then one rising decision after a falling edge
    repeat (3) begin
      @(negedge clk);
      early = 1'b0;
    end
    @(posedge clk);
    #1;
    code_before = fine_lines();
    @(negedge clk);
    early = 1'b1;
    #(Period / 2 - 0.2);
    code_steady = fine_lines();
    @(posedge clk);
    #0.2;
    code_after = fine_lines();
    @(negedge clk);
    early = 1'b0;

    check(code_before == 24, $sformatf("code after three low decisions is 24 (%0d)", code_before));
    check(code_steady == code_before, "fine lines hold until the next rising edge");
    check(code_after == 40, $sformatf("decision at edge n moves fine at edge n+1 (%0d, expect 40)", code_after));
    check(!restart_seen, "no divider restart on TEST entry");
    finish();
  end
endmodule
