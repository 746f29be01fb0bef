`timescale 1ps/1ps

// Closed-loop wrapper for d_cosim: resets the logic, plays the register writes of
// loop_writes.svh (written by bench/loop.py for each run) and logs every cycle.
module loop_harness (
  input  logic        clk,
  input  logic        early,
  input  logic        amp_high,
  input  logic        amp_alive,
  input  logic [11:0] count,
  output logic [31:0] fine_upper,
  output logic [31:0] fine_lower,
  output logic [5:0]  coarse,
  output logic [4:0]  vb_code,
  output logic [2:0]  tail_code,
  output logic [2:0]  target,
  output logic        mode_b,
  output logic [4:0]  p,
  output logic [2:0]  s,
  output logic        restart,
  output logic        count_enable,
  output logic        count_clear,
  output logic        lock
);
  logic        rst_n = 1'b1;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_address = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  integer      cycle = 0;
  integer      entered = -1;
  integer      log;
  logic [63:0] fine;

  livlo_logic logic_core (.*);

  // ivlng swaps the 32-bit words of a wider port, so the fine lines leave in two halves
  assign {fine_upper, fine_lower} = fine;

  // one write a cycle, set up on the falling edge
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    reg_address = address;
    reg_wdata = data;
    reg_write = 1'b1;
  endtask

  // reset, then the run's register writes; the last one enters the loop
  initial begin
    // a reset pulse at once, so the outputs are defined before the first clock edge
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    log = $fopen("harness.log", "w");
    $fwrite(log, "cycle time_ps early amp_alive state fine coarse mode_b lock entered\n");
    repeat (2) @(posedge clk);
    `include "loop_writes.svh"
    @(negedge clk);
    reg_write = 1'b0;
    entered = cycle - 1;
  end

  always @(posedge clk) begin
    if (rst_n) $fwrite(log, "%0d %0t %0d %0d %0d %0d %0d %0d %0d %0d\n", cycle, $time, early, amp_alive,
            logic_core.state, $countones(fine), coarse, mode_b, lock, entered);
    if (rst_n) $fflush(log);
    cycle <= cycle + 1;
  end
endmodule
