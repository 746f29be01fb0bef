# Undefined logic outputs before the first clock edge

The closed-loop wrapper first held reset low from time zero. Icarus saw no falling edge of reset, so every flop stayed unknown until the first rising edge of ref_clk, and the bridges drove the coarse lines low meanwhile. The tank ran in the bottom band for up to one reference period, by an amount that depended on the reference phase, and the entry error came out 75 ps from its target.

The wrapper now asserts reset 1 ps into the run, so the logic's outputs are defined from the start, and the bridges drive an unknown level as 0. The entry error then landed within 15 ps of its target.
