# Logic: band search without end for a channel outside the coarse range

With band 63 below the channel, the band search ended at code 63, the loop pinned its integrator at the bottom, the hop past the end of the coarse range started another band search, and so on for ever with no flag (the design review's LR-16: still in BAND after 20,000 cycles with band 63 at 4784 MHz).

We now count the times in a row that the loop is given up at code 0 or 63, through a hop past the end, a third hop or the watchdog, with lock cleared in between. The third time the sequencer sets range_fail (STATUS bit 7) and waits in the new state STOPPED (code 8) instead of searching again. STOPPED keeps coarse at the end code, centres the fine code and holds the band counter off until a CTRL write. A restart, a change of force_classb or a change of channel clears range_fail and starts again.

tb_ctrl (Icarus, tt fine unit and band step) puts band 63 at 4784 MHz and checks that the search stops with range_fail after three band searches (5,673 cycles after reset), holds for 20,000 more cycles without a count, and locks after a channel change to N = 31. It also puts band 0 above the channel and checks the stop at code 0 and a lock after a restart with the channel back in range. The previous RTL is still searching after 40,000 cycles (39 band searches) in both cases.
