`timescale 1ns / 1ps

// Proportional-integral filter of the bang-bang loop with the fine-bank register.
// The integrator counts in sixteenths of a fine unit. At every run edge it moves by ki in the
// direction of early, and the code is the rounded integrator plus kp in the same direction.
// The 64 thermometer flops that drive the fine bank are loaded from that step at the edge that
// samples early, so a detector decision reaches the bank one reference cycle later.
// Timing exception: early is sampled on the rising edge of clk, while the detector's retiming flop
// launches it on the falling edge of ref_clk. The path from early to these flops therefore has half
// a reference period (3.3 ns), and the flow must constrain it so.
module livlo_pi_filter (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        early,
  input  logic        run,
  input  logic        tracking,
  input  logic        shift_enable,
  input  logic        hop,
  input  logic        hop_high,
  input  logic [5:0]  band_units,
  input  logic [5:0]  kp_acquire,
  input  logic [5:0]  ki_acquire,
  input  logic [5:0]  kp_track,
  input  logic [5:0]  ki_track,
  input  logic        load,
  input  logic [9:0]  load_value,
  input  logic        manual,
  input  logic [5:0]  manual_code,
  output logic [63:0] fine,
  output logic [5:0]  code,
  output logic [9:0]  integrator,
  output logic        sign_change,
  output logic        shifted
);

  localparam logic [9:0] IntegratorTop = 10'd1008;

  // Signed 13-bit arithmetic holds every sum below without overflow
  function automatic logic signed [12:0] widen(input logic [11:0] value);
    widen = $signed({1'b0, value});
  endfunction

  function automatic logic [9:0] clamp_integrator(input logic signed [12:0] value);
    if (value < 0)
      clamp_integrator = 10'd0;
    else if (value > 13'sd1008)
      clamp_integrator = IntegratorTop;
    else
      clamp_integrator = 10'(value);
  endfunction

  function automatic logic [5:0] clamp_code(input logic signed [12:0] value);
    if (value < 0)
      clamp_code = 6'd0;
    else if (value > 13'sd63)
      clamp_code = 6'd63;
    else
      clamp_code = 6'(value);
  endfunction

  function automatic logic [63:0] thermometer(input logic [5:0] value);
    for (int line = 0; line < 64; line++)
      thermometer[line] = (line < value);
  endfunction

  // Gear constants
  // Each step's code is clamp((integrator + offset) >> 4) with offset = 8 +/- (ki + 16 kp),
  // which equals the rounded, clamped integrator plus kp. The offsets are registered so that
  // the step starts from flops and only the final select waits for early.
  logic signed [12:0] acquire_up, acquire_down, track_up, track_down;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      acquire_up   <= 13'sd137;
      acquire_down <= -13'sd121;
      track_up     <= 13'sd41;
      track_down   <= -13'sd25;
    end else begin
      acquire_up   <= 13'sd8 + widen(12'(ki_acquire)) + widen({2'd0, kp_acquire, 4'd0});
      acquire_down <= 13'sd8 - widen(12'(ki_acquire)) - widen({2'd0, kp_acquire, 4'd0});
      track_up     <= 13'sd8 + widen(12'(ki_track)) + widen({2'd0, kp_track, 4'd0});
      track_down   <= 13'sd8 - widen(12'(ki_track)) - widen({2'd0, kp_track, 4'd0});
    end
  end

  // Normal step candidates
  logic [5:0] ki;
  logic signed [12:0] up_offset, down_offset;
  logic [9:0] integrator_up, integrator_down;
  logic [5:0] code_up, code_down;

  assign ki          = tracking ? ki_track : ki_acquire;
  assign up_offset   = tracking ? track_up : acquire_up;
  assign down_offset = tracking ? track_down : acquire_down;

  always_comb begin
    integrator_up   = clamp_integrator(widen(12'(integrator)) + widen(12'(ki)));
    integrator_down = clamp_integrator(widen(12'(integrator)) - widen(12'(ki)));
    code_up         = clamp_code((widen(12'(integrator)) + up_offset) >>> 4);
    code_down       = clamp_code((widen(12'(integrator)) + down_offset) >>> 4);
  end

  // Gear-shift candidate
  // The new integrator is the mean of the last two turning values, the one stored at the
  // previous sign change and the present one, stepped once in the tracking gear. The stored
  // values already hold the step for the direction that the next sign change will take.
  // The shift waits until the last two runs between sign changes are at most 8 cycles each,
  // because the mean of one run of a transient that is still slewing is off by half its
  // decay, and the tracking gear needs many cycles to correct a few units.
  localparam logic [3:0] SettledRun = 4'd8;
  logic       early_last, early_last_valid, mean_valid;
  logic [3:0] run_cycles;
  logic       previous_short, settled;
  logic signed [12:0] turn_integrator, turn_code;
  logic [9:0] shift_integrator;
  logic [5:0] shift_code;
  logic       shift_ready, shift_up, shift_down;

  assign sign_change = run && early_last_valid && (early != early_last);
  assign settled     = previous_short && (run_cycles <= SettledRun);
  assign shift_ready = shift_enable && mean_valid && settled && early_last_valid && !hop;
  assign shift_up    = shift_ready && !early_last;
  assign shift_down  = shift_ready && early_last;
  assign shifted     = run && !load && (early ? shift_up : shift_down);

  always_comb begin
    shift_integrator = clamp_integrator((turn_integrator + widen(12'(integrator))) >>> 1);
    shift_code       = clamp_code((turn_code + widen(12'(integrator))) >>> 5);
  end

  // Band hop and preset values
  logic [9:0] hop_integrator, load_integrator;
  logic [5:0] hop_code, load_code;

  always_comb begin
    if (hop_high)
      hop_integrator = clamp_integrator(widen(12'(integrator)) - widen({2'd0, band_units, 4'd0}));
    else
      hop_integrator = clamp_integrator(widen(12'(integrator)) + widen({2'd0, band_units, 4'd0}));
  end

  assign load_integrator = (load_value > IntegratorTop) ? IntegratorTop : load_value;
  assign hop_code        = hop_integrator[9:4] + 6'(hop_integrator[3]);
  assign load_code       = load_integrator[9:4] + 6'(load_integrator[3]);

  // Next state, with early selecting between precomputed steps
  logic        stepping;
  logic [9:0]  integrator_next, step_up_integrator, step_down_integrator;
  logic [5:0]  other_code, step_up_code, step_down_code, code_next;
  logic [63:0] fine_next, fine_up, fine_down;

  assign stepping = run && !load && !hop;

  always_comb begin
    step_up_integrator   = shift_up ? shift_integrator : integrator_up;
    step_down_integrator = shift_down ? shift_integrator : integrator_down;
    step_up_code         = shift_up ? shift_code : code_up;
    step_down_code       = shift_down ? shift_code : code_down;
    fine_up              = thermometer(step_up_code);
    fine_down            = thermometer(step_down_code);

    if (load)
      integrator_next = load_integrator;
    else if (hop && run)
      integrator_next = hop_integrator;
    else if (run)
      integrator_next = early ? step_up_integrator : step_down_integrator;
    else
      integrator_next = integrator;

    if (manual)
      other_code = manual_code;
    else if (load)
      other_code = load_code;
    else if (hop && run)
      other_code = hop_code;
    else
      other_code = code;

    if (stepping && !manual) begin
      code_next = early ? step_up_code : step_down_code;
      fine_next = early ? fine_up : fine_down;
    end else begin
      code_next = other_code;
      fine_next = thermometer(other_code);
    end
  end

  // Registers
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      integrator       <= 10'd512;
      code             <= 6'd32;
      fine             <= {32'd0, {32{1'b1}}};
      early_last       <= 1'b0;
      early_last_valid <= 1'b0;
      mean_valid       <= 1'b0;
      run_cycles       <= 4'd0;
      previous_short   <= 1'b0;
      turn_integrator  <= 13'sd512;
      turn_code        <= 13'sd512;
    end else begin
      integrator <= integrator_next;
      code       <= code_next;
      fine       <= fine_next;
      if (load || (hop && run)) begin
        early_last_valid <= 1'b0;
        mean_valid       <= 1'b0;
        run_cycles       <= 4'd0;
        previous_short   <= 1'b0;
      end else if (run) begin
        early_last       <= early;
        early_last_valid <= 1'b1;
        if (sign_change) begin
          run_cycles     <= 4'd1;
          previous_short <= (run_cycles <= SettledRun);
        end else if (run_cycles != 4'd15) begin
          run_cycles <= run_cycles + 4'd1;
        end
        if (sign_change) begin
          turn_integrator <= early ? widen(12'(integrator)) - widen({5'd0, ki_track, 1'b0})
                                   : widen(12'(integrator)) + widen({5'd0, ki_track, 1'b0});
          turn_code       <= widen(12'(integrator)) + ((early ? track_down : track_up) <<< 1);
          mean_valid      <= 1'b1;
        end
      end
    end
  end

endmodule
