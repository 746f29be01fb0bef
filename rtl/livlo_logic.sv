`timescale 1ns / 1ps

// Start-up sequencer, band search, register block and loop control of the livlo PLL.
// After reset the core starts in Class-B at the start current code. In Class-C the top current
// is then searched one code at a time against the peak detector for the lowest code that holds
// amp_high, each decision taken after a settling wait, and a binary search of the coarse code by
// counting finds the band. The PI filter then acquires and tracks in two gears, and a failed trim
// or a lost oscillation at any point after start-up falls back to Class-B with its own band search.
// A channel that the loop gives up on at an end of the coarse range three times in a row stops the
// search with range_fail set in STATUS.
module livlo_logic (
  input  logic        clk, rst_n,
  input  logic        early,
  input  logic        amp_high, amp_alive,
  input  logic [11:0] count,
  input  logic        reg_write,
  input  logic [3:0]  reg_address,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [63:0] fine,
  output logic [5:0]  coarse,
  output logic [4:0]  current_code,
  output logic [2:0]  offset_code, target,
  output logic        mode_b,
  output logic [4:0]  p,
  output logic [2:0]  s,
  output logic        restart,
  output logic        count_enable, count_clear,
  output logic        lock
);

  typedef enum logic [3:0] {
    RESET     = 4'd0,
    START_B   = 4'd1,
    TRIM      = 4'd2,
    HAND_OVER = 4'd3,
    BAND      = 4'd4,
    ACQUIRE   = 4'd5,
    TRACK     = 4'd6,
    FALLBACK  = 4'd7,
    STOPPED   = 4'd8
  } state_t;

  typedef enum logic [1:0] {
    SETTLE = 2'd0,
    COUNT  = 2'd1,
    WAIT   = 2'd2
  } band_phase_t;

  localparam logic [9:0] Centre       = 10'd512;
  localparam int         ResetCycles  = 30;
  localparam int         StartTimeout = 256;
  localparam int         FallbackWait = 16;
  localparam int         Resumptions  = 2;
  localparam int         SettleCycles = 8;
  localparam int         CountCycles  = 128;
  localparam int         ReadDelay    = 2;
  localparam int         Watchdog     = 4095;
  localparam int         RangeRetries = 2;

  // Trim register defaults from the dco_core bench: start code 8 starts Class-B at slow and cold, and
  // 40 cycles cover the 55 ns level-shift time constant after the switch to Class-C
  localparam logic [4:0] StartCode    = 5'd8;
  localparam logic [4:0] CeilingCode  = 5'd28;
  localparam logic [9:0] TrimSettle   = 10'd40;

  // BAND_UNITS halfway between the measured band steps of 20 (fast) and 34 units (slow)
  // An integrator that leaves the window at the channel's code then lands at most 7 units off after
  // a hop, inside the acquisition kp of 8, so the proportional path holds the phase meanwhile.
  localparam logic [5:0] BandUnits    = 6'd27;

  // Reset release
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // Register fields
  logic       enable, force_classb, channel_31;
  logic [4:0] manual_p;
  logic [2:0] manual_s;
  logic       divider_override;
  logic [5:0] kp_acquire, ki_acquire, kp_track, ki_track;
  logic [9:0] gear_cycles;
  logic [5:0] band_units;
  logic [5:0] manual_coarse, manual_fine;
  logic       manual_coarse_on, manual_fine_on;
  logic [4:0] start_code, ceiling_code;
  logic [9:0] trim_settle;

  // TEST staging
  // TEST (address 8) is written as a sequence, selected by bits 15:14 of each word:
  //   0: bit 11 mode_b, bits 10:6 current_code, bits 5:0 coarse
  //   1: bits 9:0 integrator preset in sixteenths of a fine unit
  //   2: bits 3:0 entry state (6 for TRACK, any other value for ACQUIRE), applies the staged
  //      words and enters the loop without a divider restart
  // Staged words change no output until the entering write.
  logic [5:0] test_coarse;
  logic [4:0] test_current_code;
  logic       test_mode_b;
  logic [9:0] test_integrator;

  // Sequencer state
  state_t      state;
  band_phase_t band_phase;
  logic [9:0]  timer;
  logic [2:0]  band_step;
  logic [5:0]  coarse_code;
  logic [5:0]  measured_code;
  logic [11:0] measured_count;
  logic [1:0]  hops;
  logic [9:0]  gear_count;
  logic [11:0] watchdog_count;
  logic        tracking;
  logic        fallback, trim_fail, osc_fail, range_fail;
  logic [1:0]  range_retries;
  logic        trim_first, trim_down;
  logic [1:0]  resumptions;

  // Loop signals
  logic [5:0]  fine_code;
  logic [9:0]  integrator;
  logic        sign_change;
  logic        hop, hop_high, lock_detected, integrator_in_window;
  logic        gear_due, shift_enable, shifted;
  logic        pi_run, pi_load;
  logic [9:0]  pi_load_value;
  logic        loop_active, range_end;

  // Write decode
  logic ctrl_write, test_write, test_enter;
  logic restart_request, channel_change, mode_change;

  assign ctrl_write      = reg_write && (reg_address == 4'd0);
  assign test_write      = reg_write && (reg_address == 4'd8);
  assign test_enter      = test_write && (reg_wdata[15:14] == 2'd2);
  assign restart_request = ctrl_write && reg_wdata[3];
  assign channel_change  = ctrl_write && (reg_wdata[2] != channel_31);
  assign mode_change     = ctrl_write && (reg_wdata[1] != force_classb) && (state != RESET);

  // Channel division and band-search target
  logic [4:0]  channel_p;
  logic [2:0]  channel_s;
  logic [11:0] band_target;

  assign channel_p   = channel_31 ? 5'd15 : 5'd16;
  assign channel_s   = channel_31 ? 3'd1 : 3'd0;
  assign band_target = channel_31 ? 12'd1984 : 12'd2048;

  // Trim decisions
  logic [4:0] entry_code;
  logic       trim_decide, trim_searching_down;

  assign entry_code          = (start_code > ceiling_code) ? ceiling_code : start_code;
  assign trim_decide         = 11'(timer) + 11'd1 >= 11'(trim_settle);
  assign trim_searching_down = trim_first ? amp_high : trim_down;

  // Band search arithmetic
  logic [2:0]  trial_bit;
  logic        band_fast;
  logic [5:0]  searched_code, neighbour_code;
  logic [11:0] distance_now, distance_measured;

  assign trial_bit         = 3'd5 - band_step;
  assign band_fast         = count > band_target;
  assign distance_now      = band_fast ? count - band_target : band_target - count;
  assign distance_measured = (measured_count > band_target) ? measured_count - band_target
                                                            : band_target - measured_count;

  // The seventh count measures the neighbour that the last step did not measure
  assign searched_code  = band_fast ? {coarse_code[5:1], 1'b0} : coarse_code;
  assign neighbour_code = band_fast ? searched_code
                        : (searched_code == 6'd63) ? 6'd63 : searched_code + 6'd1;

  // Register block
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      enable           <= 1'b1;
      force_classb     <= 1'b0;
      channel_31       <= 1'b0;
      manual_p         <= 5'd16;
      manual_s         <= 3'd0;
      divider_override <= 1'b0;
      kp_acquire       <= 6'd8;
      ki_acquire       <= 6'd1;
      kp_track         <= 6'd2;
      ki_track         <= 6'd1;
      target           <= 3'd5;
      offset_code      <= 3'd3;
      start_code       <= StartCode;
      ceiling_code     <= CeilingCode;
      trim_settle      <= TrimSettle;
      gear_cycles      <= 10'd24;
      band_units       <= BandUnits;
      manual_coarse    <= 6'd32;
      manual_coarse_on <= 1'b0;
      manual_fine      <= 6'd32;
      manual_fine_on   <= 1'b0;
      test_coarse      <= 6'd32;
      test_current_code <= StartCode;
      test_mode_b      <= 1'b1;
      test_integrator  <= Centre;
    end else if (reg_write) begin
      case (reg_address)
        4'd0: {channel_31, force_classb, enable} <= reg_wdata[2:0];
        4'd1: {divider_override, manual_s, manual_p} <= {reg_wdata[15], reg_wdata[7:0]};
        4'd2: {ki_acquire, kp_acquire} <= {reg_wdata[13:8], reg_wdata[5:0]};
        4'd3: {ki_track, kp_track} <= {reg_wdata[13:8], reg_wdata[5:0]};
        4'd4: {ceiling_code, start_code, offset_code, target} <= reg_wdata;
        4'd5: {band_units, gear_cycles} <= reg_wdata;
        4'd6: {manual_coarse_on, manual_coarse} <= {reg_wdata[15], reg_wdata[5:0]};
        4'd7: {manual_fine_on, manual_fine} <= {reg_wdata[15], reg_wdata[5:0]};
        4'd8:
          case (reg_wdata[15:14])
            2'd0: {test_mode_b, test_current_code, test_coarse} <= reg_wdata[11:0];
            2'd1: test_integrator <= reg_wdata[9:0];
            default: ;
          endcase
        4'd9: trim_settle <= reg_wdata[9:0];
        default: ;
      endcase
    end
  end

  // Register read
  always_comb begin
    case (reg_address)
      4'd0:  reg_rdata = {13'd0, channel_31, force_classb, enable};
      4'd1:  reg_rdata = {divider_override, 7'd0, manual_s, manual_p};
      4'd2:  reg_rdata = {2'd0, ki_acquire, 2'd0, kp_acquire};
      4'd3:  reg_rdata = {2'd0, ki_track, 2'd0, kp_track};
      4'd4:  reg_rdata = {ceiling_code, start_code, offset_code, target};
      4'd5:  reg_rdata = {band_units, gear_cycles};
      4'd6:  reg_rdata = {manual_coarse_on, 9'd0, manual_coarse};
      4'd7:  reg_rdata = {manual_fine_on, 9'd0, manual_fine};
      4'd9:  reg_rdata = {6'd0, trim_settle};
      4'd12: reg_rdata = {2'd0, resumptions, state, range_fail, tracking, hops, osc_fail, trim_fail, fallback, lock};
      4'd13: reg_rdata = {10'd0, coarse};
      4'd14: reg_rdata = {7'd0, mode_b, 3'd0, current_code};
      4'd15: reg_rdata = {integrator, fine_code};
      default: reg_rdata = '0;
    endcase
  end

  // Sequencer
  assign loop_active = (state == ACQUIRE) || (state == TRACK);
  assign range_end   = (coarse_code == 6'd0) || (coarse_code == 6'd63);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state          <= RESET;
      band_phase     <= SETTLE;
      timer          <= '0;
      band_step      <= '0;
      coarse_code    <= 6'd32;
      measured_code  <= 6'd32;
      measured_count <= '0;
      hops           <= '0;
      gear_count     <= '0;
      watchdog_count <= '0;
      tracking       <= 1'b0;
      mode_b         <= 1'b1;
      current_code   <= StartCode;
      trim_first     <= 1'b1;
      trim_down      <= 1'b0;
      resumptions    <= '0;
      fallback       <= 1'b0;
      trim_fail      <= 1'b0;
      osc_fail       <= 1'b0;
      range_fail     <= 1'b0;
      range_retries  <= '0;
      restart        <= 1'b0;
      count_enable   <= 1'b0;
      count_clear    <= 1'b0;
    end else begin
      restart <= 1'b0;

      if (test_enter) begin
        // TEST entry keeps the divider running and takes the preset fine code
        if (reg_wdata[3:0] == TRACK) begin
          state    <= TRACK;
          tracking <= 1'b1;
        end else begin
          state    <= ACQUIRE;
          tracking <= 1'b0;
        end
        mode_b         <= test_mode_b;
        current_code   <= test_current_code;
        coarse_code    <= test_coarse;
        gear_count     <= '0;
        watchdog_count <= '0;
        hops           <= '0;
        range_retries  <= '0;
        count_enable   <= 1'b0;
        count_clear    <= 1'b0;
      end else if (ctrl_write && !reg_wdata[0]) begin
        state        <= RESET;
        timer        <= '0;
        tracking     <= 1'b0;
        mode_b       <= 1'b1;
        current_code <= entry_code;
        count_enable <= 1'b0;
        count_clear  <= 1'b0;
      end else if (restart_request || mode_change || (ctrl_write && state == TRACK && !channel_change)) begin
        state         <= START_B;
        timer         <= '0;
        tracking      <= 1'b0;
        mode_b        <= 1'b1;
        current_code  <= entry_code;
        fallback      <= 1'b0;
        trim_fail     <= 1'b0;
        osc_fail      <= 1'b0;
        range_fail    <= 1'b0;
        range_retries <= '0;
        count_enable  <= 1'b0;
        count_clear   <= 1'b0;
      end else if (channel_change && (state == BAND || state == STOPPED || loop_active)) begin
        state         <= BAND;
        band_phase    <= SETTLE;
        band_step     <= '0;
        timer         <= '0;
        coarse_code   <= 6'd32;
        hops          <= '0;
        range_fail    <= 1'b0;
        range_retries <= '0;
        tracking      <= 1'b0;
        count_enable  <= 1'b0;
        count_clear   <= 1'b1;
      end else begin
        case (state)
          RESET: begin
            mode_b       <= 1'b1;
            current_code <= entry_code;
            if (!enable)
              timer <= '0;
            else if (timer == 10'(ResetCycles - 1)) begin
              state <= START_B;
              timer <= '0;
            end else
              timer <= timer + 10'd1;
          end

          START_B: begin
            mode_b       <= 1'b1;
            current_code <= entry_code;
            if (amp_alive) begin
              timer <= '0;
              if (force_classb || fallback) begin
                state        <= BAND;
                band_phase   <= SETTLE;
                band_step    <= '0;
                coarse_code  <= 6'd32;
                hops         <= '0;
                count_clear  <= 1'b1;
              end else begin
                state       <= TRIM;
                mode_b      <= 1'b0;
                trim_first  <= 1'b1;
                trim_down   <= 1'b0;
                resumptions <= '0;
              end
            end else if (timer == 10'(StartTimeout - 1)) begin
              osc_fail <= 1'b1;
              timer    <= '0;
            end else
              timer <= timer + 10'd1;
          end

          // Class-C trim of the top current
          // Decisions are taken only after trim_settle cycles without a code or mode change, because
          // the top current and the peak detector lag the code by several reference cycles.
          TRIM: begin
            if (!amp_alive || (trim_decide && !trim_searching_down && !amp_high
                               && current_code >= ceiling_code)) begin
              state        <= FALLBACK;
              timer        <= '0;
              mode_b       <= 1'b1;
              current_code <= entry_code;
              fallback     <= 1'b1;
              trim_fail    <= 1'b1;
            end else if (trim_decide) begin
              timer      <= '0;
              trim_first <= 1'b0;
              if (trim_searching_down) begin
                trim_down <= 1'b1;
                if (!amp_high) begin
                  current_code <= current_code + 5'd1;
                  state        <= HAND_OVER;
                end else if (current_code == 5'd0)
                  state <= HAND_OVER;
                else
                  current_code <= current_code - 5'd1;
              end else if (amp_high)
                state <= HAND_OVER;
              else
                current_code <= current_code + 5'd1;
            end else
              timer <= timer + 10'd1;
          end

          // Code frozen for one settling wait, then amp_high is checked once more
          HAND_OVER: begin
            if (!amp_alive) begin
              state        <= FALLBACK;
              timer        <= '0;
              mode_b       <= 1'b1;
              current_code <= entry_code;
              fallback     <= 1'b1;
            end else if (trim_decide && amp_high) begin
              state       <= BAND;
              timer       <= '0;
              band_phase  <= SETTLE;
              band_step   <= '0;
              coarse_code <= 6'd32;
              hops        <= '0;
              count_clear <= 1'b1;
            end else if (trim_decide && (resumptions == 2'(Resumptions) || current_code >= ceiling_code)) begin
              state        <= FALLBACK;
              timer        <= '0;
              mode_b       <= 1'b1;
              current_code <= entry_code;
              fallback     <= 1'b1;
              trim_fail    <= 1'b1;
            end else if (trim_decide) begin
              state        <= TRIM;
              timer        <= '0;
              trim_first   <= 1'b0;
              trim_down    <= 1'b0;
              resumptions  <= resumptions + 2'd1;
              current_code <= current_code + 5'd1;
            end else
              timer <= timer + 10'd1;
          end

          // Binary search by counting, prescaler held at divide by 2
          BAND: begin
            if (!amp_alive) begin
              state        <= FALLBACK;
              timer        <= '0;
              mode_b       <= 1'b1;
              current_code <= entry_code;
              fallback     <= 1'b1;
              count_enable <= 1'b0;
              count_clear  <= 1'b0;
            end else begin
              case (band_phase)
                SETTLE:
                  if (timer == 10'(SettleCycles - 1)) begin
                    band_phase   <= COUNT;
                    timer        <= '0;
                    count_clear  <= 1'b0;
                    count_enable <= 1'b1;
                  end else
                    timer <= timer + 10'd1;

                COUNT:
                  if (timer == 10'(CountCycles - 1)) begin
                    band_phase   <= WAIT;
                    timer        <= '0;
                    count_enable <= 1'b0;
                  end else
                    timer <= timer + 10'd1;

                default:
                  if (timer == 10'(ReadDelay - 1)) begin
                    timer       <= '0;
                    band_phase  <= SETTLE;
                    count_clear <= 1'b1;
                    if (band_step < 3'd5) begin
                      if (band_fast)
                        coarse_code[trial_bit] <= 1'b0;
                      coarse_code[trial_bit - 3'd1] <= 1'b1;
                      band_step <= band_step + 3'd1;
                    end else if (band_step == 3'd5) begin
                      measured_code  <= coarse_code;
                      measured_count <= count;
                      coarse_code    <= neighbour_code;
                      band_step      <= 3'd6;
                    end else begin
                      if (distance_now > distance_measured)
                        coarse_code <= measured_code;
                      state          <= ACQUIRE;
                      restart        <= 1'b1;
                      count_clear    <= 1'b0;
                      tracking       <= 1'b0;
                      gear_count     <= '0;
                      watchdog_count <= '0;
                    end
                  end else
                    timer <= timer + 10'd1;
              endcase
            end
          end

          ACQUIRE, TRACK: begin
            if (!amp_alive) begin
              state        <= FALLBACK;
              timer        <= '0;
              tracking     <= 1'b0;
              mode_b       <= 1'b1;
              current_code <= entry_code;
              fallback     <= 1'b1;
            end else if ((hop && (hops == 2'd2 || (hop_high ? coarse_code == 6'd0 : coarse_code == 6'd63)))
                         || watchdog_count == 12'(Watchdog)) begin
              // A loop given up at either end of the coarse range counts towards the range limit
              tracking <= 1'b0;
              if (range_end && range_retries == 2'(RangeRetries)) begin
                state      <= STOPPED;
                range_fail <= 1'b1;
              end else begin
                state         <= BAND;
                timer         <= '0;
                band_phase    <= SETTLE;
                band_step     <= '0;
                coarse_code   <= 6'd32;
                hops          <= '0;
                count_clear   <= 1'b1;
                range_retries <= range_end ? range_retries + 2'd1 : '0;
              end
            end else if (hop) begin
              // A high integrator means the DCO is fast with much fine capacitance, so coarse
              // steps down one band and the integrator moves down by BAND_UNITS (the mirror
              // case steps up). The divider is restarted too, so the loop does not have to slew
              // the phase that ran away while the integrator was pinned outside the window.
              coarse_code    <= hop_high ? coarse_code - 6'd1 : coarse_code + 6'd1;
              restart        <= 1'b1;
              hops           <= hops + 2'd1;
              state          <= ACQUIRE;
              tracking       <= 1'b0;
              gear_count     <= '0;
              watchdog_count <= '0;
            end else begin
              if (lock_detected)
                range_retries <= '0;

              // TRACK clears the watchdog while the integrator is inside the window, because a
              // hop already catches an integrator that leaves it
              if (lock_detected || (state == TRACK && integrator_in_window))
                watchdog_count <= '0;
              else
                watchdog_count <= watchdog_count + 12'd1;
              if (state == ACQUIRE) begin
                if (gear_count != 10'h3ff)
                  gear_count <= gear_count + 10'd1;
                if (shifted) begin
                  state    <= TRACK;
                  tracking <= 1'b1;
                end
              end
            end
          end

          // Held until a CTRL write restarts the search
          STOPPED: ;

          FALLBACK: begin
            mode_b  <= 1'b1;
            current_code <= entry_code;
            if (timer == 10'(FallbackWait - 1)) begin
              state <= START_B;
              timer <= '0;
            end else
              timer <= timer + 10'd1;
          end

          default: state <= RESET;
        endcase
      end
    end
  end

  // Loop control
  assign gear_due     = (11'(gear_count) + 11'd1 >= 11'(gear_cycles)) || lock_detected;
  assign shift_enable = (state == ACQUIRE) && gear_due;
  assign pi_run       = loop_active && !test_enter;
  assign pi_load      = test_enter || !pi_run;
  assign pi_load_value = test_enter ? test_integrator : Centre;

  livlo_pi_filter pi_filter (
    .clk          (clk),
    .reset_n      (reset_n),
    .early        (early),
    .run          (pi_run),
    .tracking     (tracking),
    .shift_enable (shift_enable),
    .hop          (hop),
    .hop_high     (hop_high),
    .band_units   (band_units),
    .kp_acquire   (kp_acquire),
    .ki_acquire   (ki_acquire),
    .kp_track     (kp_track),
    .ki_track     (ki_track),
    .load         (pi_load),
    .load_value   (pi_load_value),
    .manual       (manual_fine_on),
    .manual_code  (manual_fine),
    .fine         (fine),
    .code         (fine_code),
    .integrator   (integrator),
    .sign_change  (sign_change),
    .shifted      (shifted)
  );

  livlo_lock_detector lock_detector (
    .clk          (clk),
    .reset_n      (reset_n),
    .active       (pi_run),
    .early        (early),
    .sign_change  (sign_change),
    .integer_code (integrator[9:4]),
    .lock         (lock_detected),
    .in_window    (integrator_in_window),
    .hop          (hop),
    .high         (hop_high)
  );

  // Output selection
  assign lock   = lock_detected && loop_active;
  assign coarse = manual_coarse_on ? manual_coarse : coarse_code;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      p <= 5'd16;
      s <= 3'd0;
    end else if (state == BAND) begin
      p <= 5'd16;
      s <= 3'd0;
    end else if (divider_override) begin
      p <= manual_p;
      s <= manual_s;
    end else begin
      p <= channel_p;
      s <= channel_s;
    end
  end

endmodule
