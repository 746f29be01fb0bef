# Core starved at the start of the transistor run

The first ten-cycle run on transistors fell back to Class-B one cycle after the TEST entry, because amp_alive read low. At the operating point the logic's outputs are still undefined, and the bridges drive them low, so the operating point had the core in Class-C at vb code 0 with its pair gates near 0.3 V. The logic's reset then selected Class-B, but the gates reach their bias through 10 kohm and 5.4 pF (54 ns), and the oscillation had not grown past the alive threshold by the entry at about 34 ns.

The transistor run now plays the logic's TEST words before the first reference edge, from pulses of the closed-loop wrapper, so the codes and the mode are the entry's within 0.2 ns of the start. The core's nodes (the pair gates, their bias, the tail and vb) are preset to the values that the tank characterisation settled to in Class-C at the channel's codes. The bench also stops with an error whenever the logic leaves ACQUIRE or TRACK, or Class-C, during the cycles that it measures, so a run that fell back can no longer print count and sign figures.
