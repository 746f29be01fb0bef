`timescale 1ns / 1ps

module tb_lock;
  `include "tb_common.svh"

  int edge_count, lock_edge, hop_edge;
  logic [5:0] coarse_last;
  logic [9:0] integrator_last, integrator_hop;
  logic [15:0] status;

  // Edges since entry, first lock and first coarse step
  always @(posedge clk) begin
    #0.5;
    edge_count++;
    if (lock && lock_edge < 0) lock_edge = edge_count;
    if (coarse != coarse_last && hop_edge < 0) begin
      hop_edge = edge_count;
      integrator_hop = integrator_now();
    end
    coarse_last = coarse;
    if (hop_edge < 0) integrator_last = integrator_now();
  end

  task automatic enter(input logic [5:0] preset_coarse, input logic [9:0] preset, input logic [3:0] state,
                       input real phase = 0.0);
    enter_test(preset_coarse, 5'd20, 1'b0, preset, state);
    model_phase = phase;
    #0.6;
    edge_count = 0;
    lock_edge = -1;
    hop_edge = -1;
    coarse_last = coarse;
  endtask

  task automatic alternate(input int high_cycles, input int low_cycles, input int number);
    for (int index = 0; index < number; index++) begin
      @(negedge clk);
      early = (index % (high_cycles + low_cycles)) < high_cycles;
    end
    @(posedge clk);
    #1;
  endtask

  initial begin
    start();
    amp_alive = 1'b1;

    $display("CASE lock window edges");
    enter(6'd20, 10'd952, 4'd6);
    alternate(1, 1, 200);
    check(lock_edge >= 128 && lock_edge <= 130 && hop_edge < 0,
          $sformatf("integrator at 59.5 locks after 128 cycles (edge %0d)", lock_edge));
    enter(6'd20, 10'd64, 4'd6);
    alternate(1, 1, 200);
    check(lock_edge >= 128 && lock_edge <= 130 && hop_edge < 0,
          $sformatf("integrator at 4.0 locks after 128 cycles (edge %0d)", lock_edge));
    enter(6'd20, 10'd960, 4'd6);
    alternate(1, 1, 100);
    check(hop_edge >= 32 && hop_edge <= 34 && (lock_edge < 0 || lock_edge > hop_edge + 127),
          $sformatf("integrator at 60.0 never locks and hops after 32 cycles (hop %0d, lock %0d)", hop_edge, lock_edge));
    check(coarse == 6'd19, "a high integrator steps coarse down");
    check(integrator_last - integrator_hop >= 10'd639 && integrator_last - integrator_hop <= 10'd641,
          $sformatf("and moves the integrator down by 40 units (%0d to %0d)", integrator_last, integrator_hop));
    enter(6'd20, 10'd62, 4'd6);
    alternate(1, 1, 100);
    check(hop_edge >= 32 && hop_edge <= 34 && (lock_edge < 0 || lock_edge > hop_edge + 127),
          $sformatf("integrator at 3.94 never locks and hops after 32 cycles (hop %0d)", hop_edge));
    check(coarse == 6'd21, "a low integrator steps coarse up");
    check(integrator_hop - integrator_last >= 10'd639 && integrator_hop - integrator_last <= 10'd641,
          "and moves the integrator up by 40 units");

    $display("CASE sign changes every 8 cycles");
    enter(6'd20, 10'd512, 4'd6);
    alternate(9, 9, 300);
    check(lock_edge < 0, "runs of 9 equal decisions never lock");
    enter(6'd20, 10'd512, 4'd6);
    alternate(8, 8, 300);
    check(lock_edge >= 128 && lock_edge <= 137, $sformatf("runs of 8 lock after 128 cycles (edge %0d)", lock_edge));

    $display("CASE watchdog without lock");
    enter(6'd20, 10'd512, 4'd6);
    alternate(9, 9, 4090);
    read_register(4'd12, status);
    check(status[11:8] == 4'd6, "still TRACK after 4090 cycles without lock");
    alternate(9, 9, 10);
    read_register(4'd12, status);
    check(status[11:8] == 4'd4, $sformatf("watchdog starts a band search after 4095 cycles (state %0d)", status[11:8]));

    $display("CASE closed-loop lock with band hops");
    model_on = 1'b1;
    enter(6'd37, 10'd192, 4'd5, 0.3);
    cycles(900);
    read_register(4'd12, status);
    check(lock_edge >= 128 && lock_edge <= 900 && hop_edge < 0,
          $sformatf("channel inside band 37 locks (edge %0d)", lock_edge));
    check(status[11:8] == 4'd6 && status[0], "STATUS shows TRACK and lock");

    enter(6'd36, 10'd192, 4'd5, 0.3);
    cycles(1200);
    check(hop_edge > 0 && (lock_edge < 0 || lock_edge > hop_edge), $sformatf("slow band hops up before lock (hop %0d)", hop_edge));
    check(coarse == 6'd37 && lock, $sformatf("then locks in band 37 (coarse %0d)", coarse));

    enter(6'd39, 10'd512, 4'd5, -0.3);
    cycles(1200);
    check(hop_edge > 0 && (lock_edge < 0 || lock_edge > hop_edge), $sformatf("fast band hops down before lock (hop %0d)", hop_edge));
    check(coarse == 6'd38 && lock, $sformatf("then locks in band 38 (coarse %0d)", coarse));

    $display("CASE third hop starts a band search");
    model_base = 4200.0;
    enter(6'd37, 10'd512, 4'd5, 0.3);
    cycles(300);
    read_register(4'd12, status);
    check(status[11:8] == 4'd4 && !lock, $sformatf("third hop leads to BAND (state %0d)", status[11:8]));
    finish();
  end
endmodule
