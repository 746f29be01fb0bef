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
  logic [4:0]  vb_code;
  logic [2:0]  tail_code, target;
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
  task automatic enter_test(input logic [5:0] preset_coarse, input logic [4:0] preset_vb,
                            input logic preset_mode_b, input logic [9:0] preset_integrator,
                            input logic [3:0] entry_state);
    write_register(4'd8, {2'd0, 2'd0, preset_mode_b, preset_vb, preset_coarse});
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
  // The DCO is 4350 MHz at coarse 0 and fine code 32, 12 MHz a band and 0.3 MHz a fine unit.
  // The detector samples the phase at each rising edge and its decision is set up on the
  // falling edge, like the retimed StrongARM.
  bit  model_on      = 1'b0;
  bit  model_dead    = 1'b0;
  real model_base    = 4350.0;
  real model_limit   = 0.90;
  real model_phase   = 0.0;
  int  model_n       = 32;

  function automatic real model_mhz();
    return model_base + 12.0 * coarse - 0.3 * (fine_lines() - 32);
  endfunction

  function automatic real model_amplitude();
    real amplitude;
    if (mode_b || vb_code == 5'd31)
      amplitude = 0.60;
    else
      amplitude = 0.60 + 0.02 * (31 - vb_code);
    if (!mode_b && amplitude > model_limit)
      amplitude = model_limit;
    return amplitude;
  endfunction

  initial begin
    amp_high  = 1'b0;
    amp_alive = 1'b0;
    count     = 12'd0;
  end

  // A divider restart realigns the divided clock to within a tenth of a DCO cycle
  always @(posedge clk)
    if (model_on && restart)
      model_phase = 0.1;

  always @(negedge clk) begin
    if (model_on) begin
      amp_alive = !model_dead;
      amp_high  = !model_dead && model_amplitude() >= 0.75;
      early = model_phase > 0.0;
      model_phase = model_phase + model_mhz() / 150.0 - model_n;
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
