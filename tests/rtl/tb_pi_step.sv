`timescale 1ns / 1ps

module tb_pi_step;
  `include "tb_common.svh"

  task automatic step(input bit decision);
    @(negedge clk);
    early = decision;
    @(posedge clk);
    #1;
  endtask

  initial begin
    start();
    amp_alive = 1'b1;
    write_register(4'd5, {6'd27, 10'd1023});

    $display("CASE acquisition step signs");
    enter_test(6'd20, 5'd10, 1'b0, 10'd512, 4'd5);
    check(fine_lines() == 32 && integrator_now() == 10'd512, "preset 32.0 on entry");
    step(1'b1);
    check(integrator_now() == 10'd513, "early raises the integrator by ki = 1/16");
    check(fine_lines() == 40, $sformatf("early raises the code to 32 + kp = 40 (%0d)", fine_lines()));
    step(1'b0);
    check(integrator_now() == 10'd512, "late lowers the integrator by ki = 1/16");
    check(fine_lines() == 24, $sformatf("late lowers the code to 32 - kp = 24 (%0d)", fine_lines()));

    $display("CASE clamp at the top");
    // ki of a whole unit reaches the clamps in a few steps
    write_register(4'd2, 16'h1008);
    enter_test(6'd20, 5'd10, 1'b0, 10'd928, 4'd5);
    repeat (8) step(1'b1);
    check(integrator_now() == 10'd1008, $sformatf("integrator clamps at 63.0 (%0d)", integrator_now()));
    check(fine_lines() == 63, "code clamps at 63");
    step(1'b0);
    check(integrator_now() == 10'd992 && fine_lines() == 54, "first late step from the top is 62 - 8 = 54");

    $display("CASE clamp at the bottom");
    enter_test(6'd20, 5'd10, 1'b0, 10'd80, 4'd5);
    repeat (8) step(1'b0);
    check(integrator_now() == 10'd0, "integrator clamps at 0");
    check(fine_lines() == 0, "code clamps at 0");
    step(1'b1);
    check(integrator_now() == 10'd16 && fine_lines() == 9, "first early step from the bottom is 1 + 8 = 9");

    $display("CASE tracking step signs");
    write_register(4'd2, 16'h0108);
    enter_test(6'd20, 5'd10, 1'b0, 10'd328, 4'd6);
    check(fine_lines() == 21, $sformatf("preset 20.5 rounds to 21 (%0d)", fine_lines()));
    step(1'b1);
    check(integrator_now() == 10'd329 && fine_lines() == 23, "tracking early step is +1/16 and kp = 2");
    step(1'b0);
    check(integrator_now() == 10'd328 && fine_lines() == 19, "tracking late step is -1/16 and kp = 2");
    repeat (9) step(1'b0);
    check(integrator_now() == 10'd319, "nine late steps lower the integrator by 9/16");
    finish();
  end
endmodule
