# Transistor run entered far from lock

The ten-cycle transistor run of the first whole-CI run at tt entered ACQUIRE at the phase where the divider happened to start after reset, with the divider 3.26 ns late, half a reference period. div_p is high for 57 % of its period, so at each reference edge the detector still saw the previous pulse high and reported early. The fine code rose by one unit a cycle, the DCO slowed, the error grew to 3.33 ns at the tenth cycle after the entry, and at the eleventh no divider edge lay within half a period. The phase-error measure refused the run, as it must, and the bench stopped before the settling run. The count over the ten cycles was right (32 DCO cycles in each of them) and the supplies drew 14.9 mW.

The bench now reports the count and the power of such a run and prints no sign figure for it, with a line that says so. The settling run still stops on a slip. A proper fix sets the reference phase of the transistor run from a short run to its entry, as the settling run does, which costs about a quarter more of the transistor run's time.
