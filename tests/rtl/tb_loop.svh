// Loop monitor and entry helpers, included after tb_common.svh

  int edge_count, lock_edge, hop_edge, lock_drops, hops_seen, band_entries;
  int run, longest_run, locked_longest_run;
  real locked_peak;
  bit early_sampled, early_previous, lock_last;
  logic [5:0] coarse_last;
  logic [9:0] integrator_last, integrator_hop;
  logic [3:0] state_last;
  logic [15:0] status;

  // Edges since entry, lock, coarse steps, run lengths and the lead while locked
  always @(posedge clk) begin
    early_sampled = early;
    #0.5;
    edge_count++;
    if (lock && lock_edge < 0) lock_edge = edge_count;
    if (!lock && lock_last && state_last != 4'd4) lock_drops++;
    lock_last = lock;
    if (coarse != coarse_last && dut.state != 4'd4) begin
      hops_seen++;
      if (hop_edge < 0) begin
        hop_edge = edge_count;
        integrator_hop = integrator_now();
      end
    end
    if (dut.state == 4'd4 && state_last != 4'd4) band_entries++;
    coarse_last = coarse;
    state_last = dut.state;
    if (hop_edge < 0) integrator_last = integrator_now();
    run = (early_sampled == early_previous) ? run + 1 : 1;
    early_previous = early_sampled;
    if (run > longest_run) longest_run = run;
    if (lock) begin
      if (run > locked_longest_run) locked_longest_run = run;
      if (model_lead > locked_peak) locked_peak = model_lead;
      if (-model_lead > locked_peak) locked_peak = -model_lead;
    end
  end

  task automatic clear_monitor();
    edge_count = 0;
    lock_edge = -1;
    hop_edge = -1;
    lock_drops = 0;
    lock_last = lock;
    hops_seen = 0;
    band_entries = 0;
    run = 0;
    longest_run = 0;
    locked_longest_run = 0;
    locked_peak = 0.0;
    coarse_last = coarse;
    state_last = dut.state;
  endtask

  task automatic enter(input logic [5:0] preset_coarse, input logic [9:0] preset, input logic [3:0] state,
                       input real lead = 0.0);
    enter_test(preset_coarse, 5'd20, 1'b0, preset, state);
    model_lead = lead;
    #0.6;
    clear_monitor();
  endtask

  // Behavioural loop on, with the amplitude already settled
  task automatic close_loop();
    foreach (amplitude_history[index]) amplitude_history[index] = 0.8;
    model_amplitude = 0.8;
    model_on = 1'b1;
  endtask

  // Integrator preset in sixteenths for a fine code
  function automatic logic [9:0] sixteenths(input real code);
    return 10'($rtoi(code * 16.0 + 0.5));
  endfunction

  task automatic alternate(input int high_cycles, input int low_cycles, input int number);
    for (int index = 0; index < number; index++) begin
      @(negedge clk);
      early = (index % (high_cycles + low_cycles)) < high_cycles;
    end
    @(posedge clk);
    #1;
  endtask

  task automatic constant(input bit decision, input int number);
    repeat (number) begin
      @(negedge clk);
      early = decision;
    end
    @(posedge clk);
    #1;
  endtask

  // Runs of equal decisions, alternating in sign from early, repeated to the number of cycles
  task automatic play(input int runs [], input int number);
    int index = 0, left, sign = 1;
    left = runs[0];
    repeat (number) begin
      @(negedge clk);
      early = sign;
      if (--left == 0) begin
        index = (index + 1) % runs.size();
        left = runs[index];
        sign = !sign;
      end
    end
    @(posedge clk);
    #1;
  endtask

  // Channel at 4800 MHz where the band needs the given fine code
  task automatic place_channel(input int band, input real code);
    model_base = 4800.0 - model_offset - model_step * band + model_unit * (code - 32.0);
  endtask

  // Corners in order
  int corners [3] = '{Tt, Slow, Fast};
  string corner_names [3] = '{"tt", "slow", "fast"};
