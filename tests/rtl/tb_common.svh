// Shared testbench body, included inside each testbench module

  localparam real Period = 6.667;

  logic        clk = 1'b0, rst_n = 1'b0;
  logic        early = 1'b0;
  logic        amp_high, amp_alive;
  logic [11:0] count;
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
  logic        restart;
  logic        count_enable, count_clear;
  logic        lock;

  livlo_logic dut (.*);

  always #(Period / 2) clk = ~clk;

  // Checks
  int passed = 0, failed = 0;

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
      $display("PASS %s", name);
    end else begin
      failed++;
      $display("FAIL %s (t = %0t)", name, $time);
    end
  endtask

  task automatic finish();
    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  endtask

  // Register access, driven just after a rising edge
  task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(posedge clk);
    #1;
    reg_write   = 1'b1;
    reg_address = address;
    reg_wdata   = data;
    @(posedge clk);
    #1;
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    reg_address = address;
    #0.1;
    data = reg_rdata;
  endtask

  task automatic cycles(input int number);
    repeat (number) @(posedge clk);
    #1;
  endtask

  task automatic start();
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(3);
  endtask

  // Enter the loop through TEST with a preset integrator in sixteenths
  task automatic enter_test(input logic [5:0] preset_coarse, input logic [4:0] preset_current,
                            input logic preset_mode_b, input logic [9:0] preset_integrator,
                            input logic [3:0] entry_state);
    write_register(4'd8, {2'd0, 2'd0, preset_mode_b, preset_current, preset_coarse});
    write_register(4'd8, {2'd1, 4'd0, preset_integrator});
    write_register(4'd8, {2'd2, 10'd0, entry_state});
  endtask

  function automatic int fine_lines();
    return $countones(fine);
  endfunction

  function automatic logic [9:0] integrator_now();
    return dut.integrator;
  endfunction

  // Behavioural loop around the logic
  // The DCO is model_base at coarse 0 and fine code 32, with the corner's band step and fine unit.
  // The detector takes the divider's lead over ref_clk at each rising edge and its decision is set
  // up on the falling edge, like the retimed StrongARM.
  localparam int Tt = 0, Slow = 1, Fast = 2;
  localparam real ReferenceMhz = 150.0;
  localparam real DividerDuty  = 0.55;

  // Class-C fine unit and band step near the channel in MHz, rows tt, slow and fast
  // From the whole CI run of the corners (schematic).
  real corner_unit [3] = '{0.49, 0.45, 0.52};
  real corner_step [3] = '{12.6, 15.1, 10.2};

  // Offset and its ramp in MHz, the detector's memory and the divider's lead in ps
  bit  model_on      = 1'b0;
  bit  model_dead    = 1'b0;
  real model_base    = 4350.0;
  real model_unit    = 0.49;
  real model_step    = 12.6;
  real model_offset  = 0.0;
  real model_ramp    = 0.0;
  real model_memory  = 0.0;
  real model_lead    = 0.0;
  int  model_n       = 32;

  function automatic real model_mhz();
    return model_base + model_offset + model_step * coarse - model_unit * (fine_lines() - 32);
  endfunction

  // Frequency at a coarse code and fine code 32, and the fine code that holds a frequency
  function automatic real band_mhz(input int band);
    return model_base + model_offset + model_step * band;
  endfunction

  function automatic real code_for(input int band, input real mhz);
    return 32.0 + (band_mhz(band) - mhz) / model_unit;
  endfunction

  // Band whose fine code 32 lies nearest a frequency
  function automatic int nearest_band(input real mhz);
    int best = 0;
    for (int band = 1; band < 64; band++)
      if ((band_mhz(band) - mhz) ** 2 < (band_mhz(best) - mhz) ** 2)
        best = band;
    return best;
  endfunction

  // Class-C differential peak in volts against current_code, rows tt, slow and fast
  // Piecewise linear through the dco_core bench's Class-C probes at offset code 3 (schematic).
  localparam real AmpHigh    = 0.75;
  localparam real AmpAlive   = 0.30;
  localparam real ClassBGain = 0.89;
  localparam int  AmpLag     = 8;

  real amplitude_curve [3][32] = '{
    '{0.412, 0.444, 0.476, 0.508, 0.540, 0.572, 0.604, 0.636, 0.668, 0.700, 0.732, 0.764, 0.796, 0.824, 0.852, 0.880,
        0.908, 0.936, 0.964, 0.992, 1.020, 1.048, 1.076, 1.104, 1.132, 1.160, 1.188, 1.216, 1.244, 1.272, 1.300, 1.328},
    '{0.288, 0.313, 0.339, 0.364, 0.390, 0.416, 0.441, 0.467, 0.492, 0.518, 0.543, 0.569, 0.594, 0.620, 0.645, 0.671,
        0.696, 0.722, 0.747, 0.773, 0.790, 0.807, 0.824, 0.841, 0.858, 0.875, 0.892, 0.909, 0.926, 0.943, 0.960, 0.977},
    '{0.599, 0.650, 0.701, 0.753, 0.804, 0.835, 0.861, 0.888, 0.914, 0.940, 0.967, 0.993, 1.019, 1.046, 1.072, 1.098,
        1.125, 1.151, 1.177, 1.204, 1.230, 1.256, 1.283, 1.309, 1.335, 1.362, 1.388, 1.414, 1.441, 1.467, 1.493, 1.520}};

  // Corner, Class-C limit, loss of amplitude, and a dead time ahead of the lag in cycles
  int  model_corner = Tt;
  real model_limit  = 0.90;
  real model_drop   = 0.0;
  int  model_delay  = 0;

  function automatic real static_amplitude(input logic classb, input logic [4:0] code);
    real amplitude;
    amplitude = amplitude_curve[model_corner][code];
    if (classb)
      amplitude = ClassBGain * amplitude;
    else if (amplitude > model_limit)
      amplitude = model_limit;
    amplitude = amplitude - model_drop;
    return amplitude < 0.0 ? 0.0 : amplitude;
  endfunction

  // Lowest code up to the ceiling that holds amp_high in Class-C once settled, -1 for none
  function automatic int lowest_holding_code(input int ceiling);
    for (int code = 0; code <= ceiling; code++)
      if (static_amplitude(1'b0, 5'(code)) >= AmpHigh)
        return code;
    return -1;
  endfunction

  // First-order lag of AmpLag cycles behind a dead time of model_delay cycles
  real model_amplitude = 0.0;
  real amplitude_history [64];

  always @(posedge clk) begin
    if (model_on) begin
      for (int index = 63; index > 0; index--)
        amplitude_history[index] = amplitude_history[index - 1];
      amplitude_history[0] = model_dead ? 0.0 : static_amplitude(mode_b, current_code);
      if (model_dead)
        model_amplitude = 0.0;
      else
        model_amplitude = model_amplitude + (amplitude_history[model_delay] - model_amplitude) / AmpLag;
    end
  end

  // Hand-overs and Class-C locks below target, judged on the settled amplitude
  int handovers = 0, low_handovers = 0, low_locks = 0;
  logic [3:0] last_state = 4'd0;

  always @(posedge clk) begin
    #0.5;
    if (model_on && last_state == 4'd3 && dut.state == 4'd4) begin
      handovers++;
      if (static_amplitude(1'b0, current_code) < AmpHigh)
        low_handovers++;
    end
    if (model_on && lock && !mode_b && static_amplitude(1'b0, current_code) < AmpHigh)
      low_locks++;
    last_state = dut.state;
  end

  initial begin
    amp_high  = 1'b0;
    amp_alive = 1'b0;
    count     = 12'd0;
    foreach (amplitude_history[index]) amplitude_history[index] = 0.0;
  end

  // Corner of the amplitude curve, the fine unit and the band step
  task automatic use_corner(input int corner);
    model_corner = corner;
    model_unit   = corner_unit[corner];
    model_step   = corner_step[corner];
  endtask

  // A divider restart realigns the divided clock to within a tenth of a DCO cycle
  always @(posedge clk)
    if (model_on && restart)
      model_lead = 20.0;

  // Lead of the divider in ps, wrapped where the divided clock falls (duty 0.55)
  // The detector flips only once the lead has passed model_memory beyond zero, which stands for the
  // memory that a two-edge run measures.
  function automatic bit decision(input real lead, input bit previous);
    return previous ? lead > -model_memory : lead > model_memory;
  endfunction

  always @(negedge clk) begin
    real period;
    if (model_on) begin
      amp_alive = model_amplitude >= AmpAlive;
      amp_high  = model_amplitude >= AmpHigh;
      period = 1.0e6 / ReferenceMhz;
      early = decision(model_lead, early);
      model_lead = model_lead + period - model_n * 1.0e6 / model_mhz();
      if (model_lead >= DividerDuty * period)
        model_lead = model_lead - period;
      else if (model_lead < (DividerDuty - 1.0) * period)
        model_lead = model_lead + period;
      model_offset = model_offset + model_ramp;
    end
  end

  // Band counter of pre_clk (DCO / 2) over the enabled window
  real counted = 0.0;
  always @(posedge clk) begin
    if (model_on) begin
      if (count_clear)
        counted = 0.0;
      else if (count_enable)
        counted = counted + model_mhz() / 2.0 / 150.0;
      count <= 12'($rtoi(counted));
    end
  end
