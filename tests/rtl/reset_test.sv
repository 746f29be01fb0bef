`timescale 1ns / 1ps

module reset_test;

  logic        clk = 1'b0, rst_n = 1'b0;
  logic        early = 1'b0, amp_high = 1'b0, amp_alive = 1'b0;
  logic [11:0] count = 12'd0;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_address = 4'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [63:0] fine;
  logic [5:0]  coarse;
  logic [4:0]  current_code;
  logic [2:0]  offset_code, target;
  logic        mode_b;
  logic [4:0]  p;
  logic [2:0]  s;
  logic        restart, count_enable, count_clear, lock;

  livlo_logic dut (.*);

  always #3.333 clk = ~clk;

  int worst = 0;

  function automatic int unknown_bits();
    logic [110:0] outputs;
    int total = 0;
    outputs = {fine, coarse, current_code, offset_code, target, mode_b, p, s, restart,
               count_enable, count_clear, lock};
    foreach (outputs[index])
      if ($isunknown(outputs[index])) total++;
    return total;
  endfunction

  // Worst count over the outputs and every read address
  task automatic sample();
    int total;
    for (int address = 0; address < 16; address++) begin
      reg_address = 4'(address);
      #0.1;
      total = unknown_bits();
      foreach (reg_rdata[index])
        if ($isunknown(reg_rdata[index])) total++;
      if (total > worst) worst = total;
    end
  endtask

  initial begin
    repeat (4) @(posedge clk);
    #1;
    sample();
    rst_n = 1'b1;
    repeat (10) begin
      @(posedge clk);
      #1;
      sample();
    end
    $display("unknown_outputs = %0d", worst);
    $finish(0);
  end
endmodule
