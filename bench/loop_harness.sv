`timescale 1ps/1ps

// Closed-loop wrapper for d_cosim: preloads the logic, holds the divider in restart until the
// bench's release time, logs every reference cycle and raises done once the hold has been seen.
module loop_harness (
  input  logic        clk,
  input  logic        early,
  input  logic        amp_high,
  input  logic        amp_alive,
  input  logic [11:0] count,
  output logic [31:0] fine_upper,
  output logic [31:0] fine_lower,
  output logic [5:0]  coarse,
  output logic [4:0]  current_code,
  output logic [2:0]  offset_code,
  output logic [2:0]  target,
  output logic        mode_b,
  output logic [4:0]  p,
  output logic [2:0]  s,
  output logic        restart,
  output logic        count_enable,
  output logic        count_clear,
  output logic        lock,
  output logic        done
);
  logic        rst_n = 1'b1;
  logic        reg_write = 1'b0;
  logic [3:0]  reg_address = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [63:0] fine;
  logic        preload_clk = 1'b0;
  logic        on_reference = 1'b0;
  logic        restart_hold = 1'b0;
  logic        logic_restart;
  logic        logic_clk;
  integer      cycle = 0;
  integer      held = 0;
  integer      turned = -1;
  integer      tracked = 0;
  logic        first_early = 1'b0;
  logic        started = 1'b0;
  integer      log;

  // the run's release time, done counts and register writes, written by the bench
  `include "loop_writes.svh"

  assign logic_clk = on_reference ? clk : preload_clk;

  livlo_logic logic_core (
    .clk(logic_clk), .rst_n, .early, .amp_high, .amp_alive, .count,
    .reg_write, .reg_address, .reg_wdata, .reg_rdata,
    .fine, .coarse, .current_code, .offset_code, .target, .mode_b, .p, .s,
    .restart(logic_restart), .count_enable, .count_clear, .lock
  );

  // ivlng swaps the 32-bit words of a wider port, so the fine lines leave in two halves
  assign {fine_upper, fine_lower} = fine;
  assign restart = logic_restart | restart_hold;

  // preload clock, 20 ps a period
  task automatic pulse;
    #10 preload_clk = 1'b1;
    #10 preload_clk = 1'b0;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    reg_address = address;
    reg_wdata = data;
    reg_write = 1'b1;
    pulse;
    reg_write = 1'b0;
  endtask

  // gear shift after the given count of ACQUIRE cycles, BAND_UNITS kept at its reset value
  task automatic shorten_acquire(input logic [9:0] cycles);
    reg_address = 4'd5;
    #1 write_register(4'd5, {reg_rdata[15:10], cycles});
  endtask

  // Preload before the first reference edge, release the divider, then hand the logic's clock
  // to the reference. The logic takes its first reference clock at the second logged edge,
  // because the detector's decision on the first one is what that clock must act on.
  initial begin
    // d_cosim passes on changes only, so the hold rises after time 0
    #1 rst_n = 1'b0;
    restart_hold = 1'b1;
    #1 rst_n = 1'b1;
    log = $fopen("harness.log", "w");
    $fwrite(log, "cycle time_ps early amp_alive state fine integrator lock mode_b coarse\n");
    // Every pulse after the TEST entry is a loop step, so the gear word goes first.
    repeat (3) pulse;
    if (AcquireCycles > 0)
      shorten_acquire(AcquireCycles);
    writes;
    if ($time < RestartRelease) #(RestartRelease - $time);
    restart_hold = 1'b0;
    if ($time < FirstEdge) #(FirstEdge - $time);
    started = 1'b1;

    // The corrected fine code goes in just before the entry edge, so the divider's edges up to
    // the entry are those of the pre-run, which ran at the first code.
    if (LateTime > 0) begin
      if ($time < LateTime) #(LateTime - $time);
      late_writes;
    end
    @(posedge clk);
    @(negedge clk);
    on_reference = 1'b1;
  end

  // log at each reference edge the values in force just before it
  always @(posedge clk) begin
    if (started) begin
      $fwrite(log, "%0d %0t %0d %0d %0d %0d %0d %0d %0d %0d\n", cycle, $time, early, amp_alive,
              logic_core.state, $countones(fine), logic_core.integrator, lock, mode_b, coarse);
      $fflush(log);
      held <= (lock && logic_core.state == 4'd6) ? held + 1 : 0;
      if (logic_core.state == 4'd6)
        tracked <= tracked + 1;
      if (cycle == 1)
        first_early <= early;
      else if (cycle > 1 && turned < 0 && early != first_early)
        turned <= cycle;
      cycle <= cycle + 1;
    end
  end

  // done once the hold has been seen, or some cycles after the detector's first turn and in TRACK
  assign done = (DoneCycles > 0 && held >= DoneCycles)
             || (TurnCycles > 0 && turned >= 0 && cycle - turned >= TurnCycles && tracked >= TrackCycles);
endmodule
