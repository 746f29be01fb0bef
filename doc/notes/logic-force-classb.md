# Logic: force_classb ignored outside START_B

The sequencer read force_classb only in START_B, so a CTRL write that set it in TRIM, HAND_OVER, BAND, ACQUIRE or FALLBACK changed nothing, and a loop in ACQUIRE went on to lock in Class-C (the design review's LR-15). Clearing it while in Class-B was ignored in the same way. Only TRACK restarted, because any CTRL write there goes through START_B.

We now treat a change of force_classb like the restart strobe. In every state after RESET it sends the sequencer to START_B with fallback, trim_fail, osc_fail and range_fail cleared, so the new mode is taken from there. A write during RESET needs nothing, because START_B reads the bit when RESET ends.

tb_ctrl (Icarus) sets force_classb in each of START_B, TRIM, HAND_OVER, BAND, ACQUIRE, TRACK and FALLBACK and checks START_B at the next edge and lock in Class-B without a trim. It clears the bit in Class-B BAND, ACQUIRE and TRACK and checks a trim to lock in Class-C, and it writes the bit during RESET. The previous RTL fails the cases in TRIM, HAND_OVER, BAND, ACQUIRE and FALLBACK and the clearing in BAND and ACQUIRE.
