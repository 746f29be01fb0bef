# Logic power above its budget

scripts/logic_power.sh tt gives about 7.2 mW for the synthesised logic at 150 MHz, against 1.2 mW in the power budget. The netlist has 381 sg13g2_dfrbpq_1 flops, 25 more than before the top-current trim added its start code, ceiling, settling wait and search state. With every input held still, OpenSTA still reports 3.0 mW, all of it internal power of the flops driven by the clock (about 7.9 µW a flop). The rest comes from the stated activity of 0.1 a cycle on every input, including the register write port and the band count, which keeps the register block and its decoders toggling.

Nothing has been changed for this yet. Clock gating of the register block, the TEST staging and the gear constants (about half of the flops, all static in lock) with the kit's sg13g2_lgcp_1 is the obvious next step. The total stays far inside the specification's 50 mW either way.

The balance lock detector, the watchdog rule and the range limit added 13 flops (394 in all, 2,933 cells). scripts/logic_power.sh now gives 7.49 mW at tt (7.14 mW before), 5.93 mW at slow and 9.49 mW at fast.
