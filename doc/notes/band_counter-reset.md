# Band counter: clear left the upper bits set

The static flops of bits 1 to 11 first cleared both latches with NOR gates. With clear released while a bit's clock was high, the slave stayed transparent to a master that had been forced low, so the bit came out of clear as 1 (the count read 62 instead of 0). The master now uses a NAND with the inverted clear, so it resets high while the slave resets low, and the flop reads 0 whichever clock level clear ends on. The present band counter is a smaller redesign with other static flops (see the note on the band counter's static flop).
