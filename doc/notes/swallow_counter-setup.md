# Swallow counter setup time at 2.4 GHz

The first lean counter rippled the borrow through a chain of NOR gates and inverters and used a two-stage clock
buffer with a 4 um NMOS output. At 2.4 GHz it counted 12 to 15 instead of 12 to 11. The clock edge was 90 ps
slow under nine flops, and the borrow for bit 3 arrived at the flop input 407 ps after the clock edge, against a
417 ps period. We widened the buffer (2 um, then 10 um NMOS), decoded each borrow and its complement one gate
deep straight from the flops, and now the counter divides by 16 and 15.

The modulus comparison then missed setup the same way for S = 1, so mc never rose. The rippled input had been
wired to the slow outer input of each majority gate. Moving it to the gate input nearest the output, and
widening that branch, brought mc in at 2.4 GHz. At 2.7 GHz the counter still fails at tt (9.9 cycles for
N = 32), so the clock-to-output delay of about 115 ps of the TSPC flop and the 4-level comparison are the
limit to work on next.
