`timescale 1ns / 1ps

module tb_lock;
  `include "tb_common.svh"
  `include "tb_loop.svh"

  initial begin
    start();
    amp_alive = 1'b1;

    $display("CASE lock window edges");
    enter(6'd20, 10'd952, 4'd6);
    alternate(1, 1, 200);
    check(lock_edge >= 128 && lock_edge <= 131 && hop_edge < 0,
          $sformatf("integrator at 59.5 locks after two windows of 64 cycles (edge %0d)", lock_edge));
    enter(6'd20, 10'd64, 4'd6);
    alternate(1, 1, 200);
    check(lock_edge >= 128 && lock_edge <= 131 && hop_edge < 0,
          $sformatf("integrator at 4.0 locks after two windows of 64 cycles (edge %0d)", lock_edge));
    enter(6'd20, 10'd960, 4'd6);
    alternate(1, 1, 100);
    check(hop_edge >= 32 && hop_edge <= 34 && lock_edge < 0,
          $sformatf("integrator at 60.0 never locks and hops after 32 cycles (hop %0d, lock %0d)", hop_edge, lock_edge));
    check(coarse == 6'd19, "a high integrator steps coarse down");
    check(integrator_last - integrator_hop >= 10'd431 && integrator_last - integrator_hop <= 10'd433,
          $sformatf("and moves the integrator down by 27 units (%0d to %0d)", integrator_last, integrator_hop));
    enter(6'd20, 10'd62, 4'd6);
    alternate(1, 1, 100);
    check(hop_edge >= 32 && hop_edge <= 34 && lock_edge < 0,
          $sformatf("integrator at 3.94 never locks and hops after 32 cycles (hop %0d)", hop_edge));
    check(coarse == 6'd21, "a low integrator steps coarse up");
    check(integrator_hop - integrator_last >= 10'd431 && integrator_hop - integrator_last <= 10'd433,
          "and moves the integrator up by 27 units");

    $display("CASE balance and run length");
    enter(6'd20, 10'd512, 4'd6);
    alternate(24, 24, 400);
    check(lock_edge > 0 && lock_edge <= 195, $sformatf("runs of 24 lock (edge %0d)", lock_edge));
    enter(6'd20, 10'd512, 4'd6);
    alternate(25, 25, 400);
    check(lock_edge < 0, "runs of 25 never lock");
    enter(6'd20, 10'd512, 4'd6);
    alternate(3, 2, 400);
    check(lock_edge > 0 && lock_edge <= 131, $sformatf("3 early to 2 late (imbalance 12 to 14 in 64) locks (edge %0d)", lock_edge));
    enter(6'd20, 10'd512, 4'd6);
    alternate(3, 1, 400);
    check(lock_edge < 0, "3 early to 1 late (imbalance 32 in 64) never locks");
    enter(6'd20, 10'd512, 4'd6);
    alternate(1, 1, 200);
    check(lock, "alternating decisions hold lock");
    alternate(1, 3, 66);
    check(!lock, "a window of 1 early to 3 late drops lock");

    $display("CASE watchdog keeps a tracking loop");
    enter(6'd20, 10'd512, 4'd6);
    alternate(30, 30, 5000);
    read_register(4'd12, status);
    check(!lock && status[11:8] == 4'd6, $sformatf("still TRACK after 5000 cycles without lock (state %0d)", status[11:8]));
    enter(6'd20, 10'd512, 4'd5);
    alternate(30, 30, 4090);
    read_register(4'd12, status);
    check(status[11:8] == 4'd5, "still ACQUIRE after 4090 cycles without lock");
    alternate(30, 30, 10);
    read_register(4'd12, status);
    check(status[11:8] == 4'd4, $sformatf("watchdog in ACQUIRE starts a band search after 4095 cycles (state %0d)", status[11:8]));

    $display("CASE closed-loop lock");
    close_loop();
    use_corner(Tt);
    place_channel(37, 30.0);
    enter(6'd37, sixteenths(12.0), 4'd5, 60.0);
    cycles(900);
    read_register(4'd12, status);
    check(lock_edge >= 128 && lock_edge <= 900 && hop_edge < 0,
          $sformatf("channel inside band 37 locks from 18 units and 60 ps off (edge %0d)", lock_edge));
    check(status[11:8] == 4'd6 && status[0], "STATUS shows TRACK and lock");

    $display("CASE third hop starts a band search");
    model_on = 1'b0;
    enter(6'd37, sixteenths(10.0), 4'd5);
    for (int index = 0; index < 3000 && band_entries == 0; index++) begin
      @(negedge clk);
      early = 1'b0;
    end
    cycles(1);
    check(band_entries == 1 && hops_seen == 2 && lock_edge < 0,
          $sformatf("late decisions only lead to BAND at the third hop (hops %0d, edge %0d)", hops_seen, edge_count));

    $display("CASE slipping loop in ACQUIRE");
    close_loop();
    use_corner(Tt);
    place_channel(37, 32.0 - 90.0);
    enter(6'd37, sixteenths(10.0), 4'd5, 60.0);
    for (int index = 0; index < 5000 && band_entries == 0; index++)
      cycles(1);
    $display("slipping_longest_run = %0d", longest_run);
    check(band_entries == 1 && lock_edge < 0 && edge_count >= 4095,
          $sformatf("a channel 90 units away slips without lock until the watchdog starts BAND (edge %0d, hops %0d)",
                    edge_count, hops_seen));
    finish();
  end
endmodule
