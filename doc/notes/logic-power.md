# Logic power above its budget

scripts/logic_power.sh tt gives about 6.5 mW for the synthesised logic at 150 MHz, against 1.2 mW in the power budget. The netlist has about 350 sg13g2_dfrbpq_1 flops. With every input held still, OpenSTA still reports 2.7 mW, all of it internal power of the flops driven by the clock (about 7.7 µW a flop). The rest comes from the stated activity of 0.1 a cycle on every input, including the register write port and the band count, which keeps the register block and its decoders toggling.

Nothing has been changed for this yet. Clock gating of the register block, the TEST staging and the gear constants (about half of the flops, all static in lock) with the kit's sg13g2_lgcp_1 is the obvious next step. The total stays far inside the specification's 50 mW either way.
