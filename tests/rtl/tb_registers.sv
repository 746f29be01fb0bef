`timescale 1ns / 1ps

module tb_registers;
  `include "tb_common.svh"

  logic [15:0] value, previous;

  // Reset value, a written word and what reads back from it, per address
  function automatic logic [15:0] reset_value(input int address);
    case (address)
      0: return 16'h0001;
      1: return 16'h0010;
      2: return 16'h0108;
      3: return 16'h0102;
      4: return 16'hE21D;
      5: return 16'h6C18;
      9: return 16'h0028;
      12: return 16'h0000;
      14: return 16'h0108;
      15: return 16'h8020;
      default: return 16'h0020;
    endcase
  endfunction

  function automatic logic [15:0] written(input int address);
    case (address)
      1: return 16'hFFA3;
      2: return 16'hFC05;
      3: return 16'hFE03;
      4: return 16'hDB72;
      5: return 16'h5C30;
      9: return 16'hFC40;
      6: return 16'hFFD1;
      default: return 16'hFFC7;
    endcase
  endfunction

  function automatic logic [15:0] read_back(input int address);
    case (address)
      1: return 16'h80A3;
      2: return 16'h3C05;
      3: return 16'h3E03;
      4: return 16'hDB72;
      5: return 16'h5C30;
      9: return 16'h0040;
      6: return 16'h8011;
      default: return 16'h8007;
    endcase
  endfunction

  initial begin
    start();

    $display("CASE reset values");
    for (int address = 0; address < 10; address++) begin
      if (address == 8) continue;
      read_register(4'(address), value);
      check(value == reset_value(address),
            $sformatf("register %0d resets to %h (%h)", address, reset_value(address), value));
    end
    for (int address = 12; address < 16; address++) begin
      read_register(4'(address), value);
      check(value == reset_value(address),
            $sformatf("register %0d reads %h after reset (%h)", address, reset_value(address), value));
    end
    check(dut.kp_acquire == 6'd8 && dut.ki_acquire == 6'd1 && dut.kp_track == 6'd2 && dut.ki_track == 6'd1,
          "gears reset to acquisition kp 8, ki 1/16 and tracking kp 2, ki 1/16");
    check(dut.band_units == 6'd27 && dut.gear_cycles == 10'd24, "BAND_UNITS 27 and GEAR 24 after reset");
    check(target == 3'd5 && offset_code == 3'd3, "target 5 and offset code 3 after reset");
    check(p == 5'd16 && s == 3'd0, "P = 16, S = 0 after reset");

    $display("CASE write and read back");
    for (int address = 1; address < 10; address++) begin
      if (address == 8) continue;
      write_register(4'(address), written(address));
      read_register(4'(address), value);
      check(value == read_back(address),
            $sformatf("register %0d reads back %h (%h)", address, read_back(address), value));
    end
    cycles(2);
    check(target == 3'd2 && offset_code == 3'd6, "TRIM drives target and offset_code");
    check(dut.start_code == 5'd13 && dut.ceiling_code == 5'd27 && dut.trim_settle == 10'd64,
          "TRIM holds the start code and ceiling, TRIM_SETTLE the settling wait");
    check(p == 5'd3 && s == 3'd5, "DIVIDER override drives P and S");
    check(coarse == 6'd17, "MANUAL coarse override drives coarse");
    check(fine_lines() == 7, "MANUAL fine override drives the fine lines");

    write_register(4'd0, 16'hFFFD);
    read_register(4'd0, value);
    check(value == 16'h0005, $sformatf("CTRL reads back 0005 without the restart strobe (%h)", value));
    write_register(4'd1, 16'h0010);
    cycles(2);
    check(p == 5'd15 && s == 3'd1, "channel N = 31 gives P = 15, S = 1");
    write_register(4'd0, 16'h0001);
    cycles(2);
    check(p == 5'd16 && s == 3'd0, "channel N = 32 gives P = 16, S = 0");

    $display("CASE read-only registers");
    write_register(4'd6, 16'h0000);
    write_register(4'd7, 16'h0000);
    for (int address = 8; address < 16; address++) begin
      if (address == 9) continue;
      read_register(4'(address), previous);
      write_register(4'(address), 16'h3FFF);
      read_register(4'(address), value);
      check(address == 8 ? value == 16'h0000 : value == previous,
            $sformatf("register %0d ignores writes", address));
    end
    read_register(4'd13, value);
    check(value == {10'd0, coarse}, "CODES 13 reads coarse");
    read_register(4'd14, value);
    check(value == {7'd0, mode_b, 3'd0, current_code}, "CODES 14 reads mode_b and current_code");
    read_register(4'd15, value);
    check(value[5:0] == 6'(fine_lines()) && value[15:6] == integrator_now(), "CODES 15 reads the fine code and integrator");
    finish();
  end
endmodule
