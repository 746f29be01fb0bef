`timescale 1ns / 1ps

module tb_lock_cases;
  `include "tb_common.svh"
  `include "tb_loop.svh"

  // Run lengths recorded at slow, and a spread of 9 to 17 in near-equal pairs
  int recorded [] = '{17, 17, 10, 10};
  int varied [] = '{13, 14, 14, 15, 17, 16, 16, 15, 9, 9, 10, 10, 13, 13, 11, 12, 9, 9, 17, 17, 12, 11};
  real memories [3] = '{5.0, 7.0, 8.0};
  real offsets [4] = '{3.0, 10.0, 40.0, 100.0};

  initial begin
    start();
    amp_alive = 1'b1;

    $display("CASE recorded slow runs lock");
    enter(6'd20, 10'd296, 4'd6);
    play(recorded, 2000);
    check(lock_edge > 0 && lock_edge <= 260 && lock_drops == 0,
          $sformatf("runs 17, 17, 10, 10 at code 18.5 lock and hold for 2000 cycles (edge %0d, drops %0d)",
                    lock_edge, lock_drops));
    enter(6'd20, 10'd296, 4'd6);
    play(varied, 3000);
    check(lock_edge > 0 && lock_edge <= 260 && lock_drops == 0,
          $sformatf("runs of 9 to 17 in near-equal pairs lock and hold for 3000 cycles (edge %0d, drops %0d)",
                    lock_edge, lock_drops));

    // Slow corner with detector memory
    close_loop();
    use_corner(Slow);
    foreach (memories[index]) begin
      model_memory = memories[index];
      place_channel(30, 18.5);
      enter(6'd30, sixteenths(18.5), 4'd6, 6.0);
      cycles(2500);
      $display("slow_memory = %.1f ps, longest_run = %0d, peak = %.2f ps", model_memory, locked_longest_run, locked_peak);
      check(lock_edge > 0 && lock_edge <= 260 && lock_drops == 0 && hops_seen == 0,
            $sformatf("closed loop at slow with %.0f ps of memory locks and holds (edge %0d, drops %0d)",
                      model_memory, lock_edge, lock_drops));
      check(locked_longest_run >= 9 && locked_longest_run <= 17 && locked_peak <= 12.0,
            $sformatf("its limit cycle has runs up to %0d cycles within %.1f ps", locked_longest_run, locked_peak));
    end
    check(locked_longest_run == 17, "8 ps of memory gives the longest recorded run, 17 cycles");
    model_memory = 0.0;
    model_on = 1'b0;

    $display("CASE frozen loop never locks");
    enter(6'd20, 10'd320, 4'd6);
    constant(1'b1, 600);
    check(lock_edge < 0 && hop_edge < 0, $sformatf("600 early decisions from code 20 never lock (integrator %0d)", integrator_now()));
    enter(6'd20, 10'd704, 4'd6);
    constant(1'b0, 600);
    check(lock_edge < 0 && hop_edge < 0, "600 late decisions from code 44 never lock");

    // Fine bank that does not move the DCO
    close_loop();
    use_corner(Slow);
    place_channel(30, 30.0);
    model_unit = 0.0;
    enter(6'd30, sixteenths(32.0), 4'd6, 0.0);
    cycles(600);
    check(lock_edge < 0, "a DCO 0.9 MHz slow that the fine code does not move never locks");

    // Fine code held by MANUAL_FINE
    use_corner(Slow);
    place_channel(30, 31.0);
    write_register(4'd7, 16'h8020);
    enter(6'd30, sixteenths(32.0), 4'd6, 0.0);
    cycles(600);
    check(lock_edge < 0, "a fine code held one unit off the channel never locks");
    write_register(4'd7, 16'h0020);

    $display("CASE drifting loop never locks");
    // ki of 0 leaves the proportional step alone against the offset
    close_loop();
    write_register(4'd3, 16'h0002);
    for (int corner = 0; corner < 3; corner++) begin
      use_corner(corners[corner]);
      foreach (offsets[index]) begin
        place_channel(30, 32.0 + offsets[index]);
        enter(6'd30, sixteenths(32.0), 4'd6, 0.0);
        cycles(1500);
        check(lock_edge < 0, $sformatf("%s, %.0f units fast with kp 2 and no integral path, never locks",
                                       corner_names[corner], offsets[index]));
        place_channel(30, 32.0 - offsets[index]);
        enter(6'd30, sixteenths(32.0), 4'd6, 0.0);
        cycles(1500);
        check(lock_edge < 0, $sformatf("%s, %.0f units slow, never locks", corner_names[corner], offsets[index]));
      end
    end
    write_register(4'd3, 16'h0102);

    // A frequency ramp of twice what ki follows, over 100 units
    use_corner(Slow);
    place_channel(30, 32.0);
    enter(6'd30, sixteenths(32.0), 4'd6, 0.0);
    cycles(400);
    check(lock, "on frequency the loop locks");
    clear_monitor();
    model_ramp = -model_unit / 8.0;
    cycles(800);
    model_ramp = 0.0;
    check(!lock && lock_drops == 1, $sformatf("a ramp of 1/8 unit a cycle drops lock and never regains it (%.0f units, %0d drops)",
                                              -model_offset / model_unit, lock_drops));
    model_offset = 0.0;
    model_on = 1'b0;
    finish();
  end
endmodule
