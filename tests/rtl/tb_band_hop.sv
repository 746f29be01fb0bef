`timescale 1ns / 1ps

module tb_band_hop;
  `include "tb_common.svh"
  `include "tb_loop.svh"

  // Fine code that the channel needs in band 30, and the integrator's entry near that edge
  real needed [4] = '{-4.0, 2.0, 61.0, 67.0};
  real preset [4] = '{6.0, 6.0, 57.0, 57.0};

  initial begin
    start();
    amp_alive = 1'b1;

    $display("CASE band hop at each corner's step");
    close_loop();
    for (int corner = 0; corner < 3; corner++)
      for (int position = 0; position < 4; position++) begin
        int band;
        real landing;
        use_corner(corners[corner]);
        place_channel(30, needed[position]);
        band = needed[position] < 32.0 ? 31 : 29;
        enter(6'd30, sixteenths(preset[position]), 4'd5, 0.0);
        cycles(2000);
        read_register(4'd12, status);
        landing = integrator_hop / 16.0 - code_for(band, 4800.0);
        $display("hop_%s_code_%.0f: landing = %.2f units, lock %0d cycles after the hop",
                 corner_names[corner], needed[position], landing, lock_edge - hop_edge);
        check(hops_seen == 1 && band_entries == 0 && lock && status[11:8] == 4'd6 && coarse == 6'(band),
              $sformatf("%s, code %.0f needed in band 30, one hop to band %0d and lock in TRACK (hops %0d, lock %0d)",
                        corner_names[corner], needed[position], coarse, hops_seen, lock_edge));
        // A channel just past the window edge lands within the acquisition kp and a unit
        if (needed[position] > 0.0 && needed[position] < 64.0)
          check(landing >= -9.0 && landing <= 9.0,
                $sformatf("%s, the hop lands %.1f units from the channel's code in band %0d", corner_names[corner], landing, band));
      end
    finish();
  end
endmodule
