# Transistor run entered far from lock

The ten-cycle transistor run of the first whole-CI run at tt entered ACQUIRE at the phase where the divider happened to start after reset, with the divider 3.26 ns late, half a reference period. div_p is high for 57 % of its period, so at each reference edge the detector still saw the previous pulse high and reported early. The fine code rose by one unit a cycle, the DCO slowed, the error grew to 3.33 ns at the tenth cycle after the entry, and at the eleventh no divider edge lay within half a period. The phase-error measure refused the run, as it must, and the bench stopped before the settling run. The count over the ten cycles was right (32 DCO cycles in each of them) and the supplies drew 14.9 mW.

The transistor run is now entered in lock. The logic is preloaded before the first reference edge, the divider is restarted, and a pre-run of the same deck gives the time of its second edge after the restart. The reference is placed so that its edge leads that divider edge by 25 ps, and the bench refuses a run that enters more than 5 ps away from that. The run goes on until the error has crossed zero and turned back, and it is refused when that does not happen within 16 cycles.
