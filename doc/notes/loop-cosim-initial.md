# Divider restart lost at the start of the transistor run

The closed-loop wrapper first held the divider's restart high from time 0, so that the divider would wait for the bench's release time. The divider ran free all the same, and its first edge came 1.4 ns after the reference edge meant as the entry. d_cosim passes on only the changes of the logic's outputs, and the bridges start every line at 0. A line that is already high at time 0 is therefore never driven high.

The wrapper now raises the restart hold together with the logic's reset, 1 ps into the run, and releases it at the bench's release time. Every other output changes at that reset as well, so it reaches the bridges.
