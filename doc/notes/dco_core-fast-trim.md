# Trim code at fast

The old core bench trimmed to current code 4 at fast. Its search went 12, 4, 3, 2, 3, 4, and the last
reading of code 3 was 0.7499 V, taken 5 ns after a step up from code 2, so it failed amp_high (0.75 V) by
0.1 mV. Code 3 itself holds the target with room. A run at fast held at code 3 from the start (schematic,
kick of 0.8 pC, no ct preset) read 0.870 V at 14 ns, 0.798 V at 20 ns and 0.781 V at 28 ns, still falling
by under 1 mV a ns.

The new bench starts its search at code 2, which reads 0.727 V 12 ns after the start, and then reads
0.775 V at code 3 and 0.780 V when code 3 is held, so it trims to code 3. Every fast figure then follows
from code 3 (2.70 mA rather than 2.82 mA in Class-C, see the note on the bench time). With the target
raised to 0.79 V in a copy of the deck, the same bench trims to code 4, and the note on the bench time
compares its figures there with the old bench's.

The trim's decision rests on a window read a few ns after a code step, while the amplitude moves by about
30 mV a code, so a code that sits within a few mV of 0.75 V can read either way. After its first window
the new bench reads every decision 5 ns after a one-code step, as the old one did, and the search still
ends on a step up. The loop bench still runs fast at code 4, which the old bench gave.
