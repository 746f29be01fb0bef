`timescale 1ns / 1ps

// Lock and band-hop detection on the integrator of the PI filter.
// Lock is asserted after 128 cycles in a row in which the integrator stays inside the window
// (codes 4 to 59) and the detector has changed sign within the last 8 cycles. An integrator
// outside the window for 32 cycles in a row raises hop for the next cycle, with high telling
// the side. hop is registered so that the PI step that acts on it starts from flops.
module livlo_lock_detector (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       active,
  input  logic       sign_change,
  input  logic [5:0] integer_code,
  output logic       lock,
  output logic       hop,
  output logic       high
);

  localparam logic [5:0] WindowLow  = 6'd4;
  localparam logic [5:0] WindowHigh = 6'd59;

  logic       in_window;
  logic [3:0] quiet_count;
  logic [7:0] good_count;
  logic [4:0] outside_count;
  logic       toggling;

  assign in_window = (integer_code >= WindowLow) && (integer_code <= WindowHigh);

  // Cycles since the last sign change
  always_comb begin
    if (sign_change)
      toggling = 1'b1;
    else
      toggling = quiet_count < 4'd7;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      quiet_count   <= '0;
      good_count    <= '0;
      outside_count <= '0;
      hop           <= 1'b0;
      high          <= 1'b0;
    end else if (!active || hop) begin
      quiet_count   <= '0;
      good_count    <= '0;
      outside_count <= '0;
      hop           <= 1'b0;
    end else begin
      hop  <= !in_window && (outside_count == 5'd31);
      high <= integer_code > WindowHigh;

      if (sign_change)
        quiet_count <= '0;
      else if (quiet_count != 4'd8)
        quiet_count <= quiet_count + 4'd1;

      if (!(in_window && toggling))
        good_count <= '0;
      else if (!good_count[7])
        good_count <= good_count + 8'd1;

      outside_count <= in_window ? 5'd0 : outside_count + 5'd1;
    end
  end

  assign lock = good_count[7];

endmodule
