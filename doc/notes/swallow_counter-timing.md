# Swallow counter: program counter timing

The program counter is a synchronous 5-bit down counter of TSPC flops that loads P when it reaches 1. Its next-state path runs from a flop through the borrow chain, the decrement and the load merge into the next flop, and this path sets the highest pre_clk rate. The first design divided correctly at 1.8 GHz at the typical corner and not at 2.4 GHz, and it was replaced by a smaller design that divides at 2.4 GHz (see the note on swallow counter setup).

## First version

The first version used transmission-gate selectors for the decrement and for the load, one flop a bit with the complement taken from an inverter, and a two-inverter clock buffer. At 2.4 GHz bit 1 missed every borrow (the count went 14, 15, 12). The clock buffer gave 120 ps edges into about 100 fF, the flop took 150 to 200 ps from clock to output, and two selectors in series passed a high level slowly because the n-channel device turned on first.

## Second version

- The clock buffer has four stages (last stage 15/30 um) for 50 ps edges.
- Every program-counter bit has a true and a complement flop, so both polarities are ready one flop delay after the clock.
- Decrement and load are static gates. One AOI221 gives (bit XOR borrow) forced low by load, and one AOI21 merges the P bit.
- The load select and the half-period compare are registered one cycle early.
- The load flop has a wider output stage because it drives eleven gates (about 50 fF).

At 2.4 GHz the true flops of bits 2 and 3 still miss setup when the borrow ripples (clock to next-state of bit 2 about 420 ps against a 417 ps period).

## Tried and not kept

We also registered the borrows of bits 2 to 4 (decoded one cycle early from the low count bits being 1, or the low P bits being 0 after a load) and cut the count-2 decode to two gates. That version divided by 15 correctly at 2.4 GHz (P = 15, S = 1), but with P = 16 div_p fell two cycles after rising and the period ran past 16 cycles. The cause was not found in the time available, and the block was redesigned from a smaller structure instead. The likely suspect is the path from the load flop to the P merge of bit 4, which only P = 16 exercises after a load.
