`timescale 1ns / 1ps

// Lock and band-hop detection for the bang-bang loop.
// The loop is judged in windows of 64 cycles. A window is good when its early and late decisions
// differ by at most 24, no run of equal decisions passes 24 cycles and the integer code stays
// inside 4 to 59, and lock is asserted after two good windows in a row. It drops at a bad window,
// or at once when the code leaves the window or a run grows too long.
// A limit cycle balances whatever its run length, since only the part-runs at the two ends of a
// window count (at most 17 for the runs of 9 to 17 seen at slow). A frozen loop, or one drifting
// faster than the proportional step can pull, holds one sign for hundreds of cycles, and an
// imbalance of 24 in 64 still leaves the proportional path carrying under half its step.
// Timing exception: early is sampled on the rising edge of clk but launched by the detector's
// falling-edge retiming flop, as in the PI filter.
module livlo_lock_detector (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       active,
  input  logic       early,
  input  logic       sign_change,
  input  logic [5:0] integer_code,
  output logic       lock,
  output logic       in_window,
  output logic       hop,
  output logic       high
);

  localparam logic [5:0] WindowLow  = 6'd4;
  localparam logic [5:0] WindowHigh = 6'd59;
  localparam logic [6:0] EarlyLeast = 7'd20;
  localparam logic [6:0] EarlyMost  = 7'd44;
  localparam logic [4:0] RunLimit   = 5'd24;

  logic [5:0] window_cycle;
  logic [6:0] early_count, early_total;
  logic [4:0] run_length, outside_count;
  logic       spoiled, spoiled_next, window_good, previous_good;

  assign in_window = (integer_code >= WindowLow) && (integer_code <= WindowHigh);

  // Window verdict
  assign early_total  = early_count + 7'(early);
  assign spoiled_next = spoiled || !in_window || (!sign_change && run_length == RunLimit);
  assign window_good  = !spoiled_next && (early_total >= EarlyLeast) && (early_total <= EarlyMost);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      window_cycle  <= '0;
      early_count   <= '0;
      run_length    <= '0;
      spoiled       <= 1'b0;
      previous_good <= 1'b0;
      lock          <= 1'b0;
      outside_count <= '0;
      hop           <= 1'b0;
      high          <= 1'b0;
    end else if (!active || hop) begin
      window_cycle  <= '0;
      early_count   <= '0;
      run_length    <= '0;
      spoiled       <= 1'b0;
      previous_good <= 1'b0;
      lock          <= 1'b0;
      outside_count <= '0;
      hop           <= 1'b0;
    end else begin
      // hop is registered so that the PI step acting on it starts from flops
      hop           <= !in_window && (outside_count == 5'd31);
      high          <= integer_code > WindowHigh;
      outside_count <= in_window ? 5'd0 : outside_count + 5'd1;

      if (sign_change)
        run_length <= 5'd1;
      else if (run_length != RunLimit)
        run_length <= run_length + 5'd1;

      window_cycle <= window_cycle + 6'd1;
      if (window_cycle == 6'd63) begin
        early_count   <= '0;
        spoiled       <= 1'b0;
        previous_good <= window_good;
        lock          <= window_good && previous_good;
      end else begin
        early_count <= early_total;
        spoiled     <= spoiled_next;
        lock        <= lock && !spoiled_next;
      end
    end
  end

endmodule
