# Prescaler at the slow corner

In scratch runs at ss, 1.14 V and 125 C the divider toggles at 3 GHz but not at 4.2 GHz or above. The latch outputs stay within 40 mV of balance. We tried 300 to 500 uA tails with 0.74 to 1.67 kohm loads, data pairs from 2u to 4u, clock pairs from 2u to 6u and a stronger clock. None divided at 4.8 GHz. Small loads remove the hold pair's regenerative gain, and large devices slow the output nodes, which carry about 40 fF.

This is not solved. The slow corner's band ends near 4.9 GHz, so the divider needs roughly 1.7 times its present speed there. A faster latch (lower swing with more current, within a larger budget) is the next step.
