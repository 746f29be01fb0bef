# Gear shift taken during a slew

The first closed loop on behavioural blocks entered ACQUIRE 97 ps from the lock point. The acquisition gear crossed zero at cycle 16, overshot to -29 ps and came back at cycle 36, where the gear shifted, because GEAR (24) had passed and a sign change had come. The mean of the integrator over that last run was 32 units, while the channel needed 38.3. In the tracking gear the proportional step (1 unit, 0.42 ps a cycle) could not hold the phase against a 6-unit offset, and the phase drifted by 54 ps over the hold window.

The cause is that the mean of the last run is unbiased only for a settled limit cycle. During a ring that is still decaying, the run between two sign changes is long and its mean sits off-centre by half the decay.

The fix keeps the plan's mean but takes the shift only at a sign change that ends two runs of at most 8 cycles each. A phase-domain sweep (start errors of 60 to 100 ps either side, 0.28 to 0.55 ps a unit, four code fractions and three preset errors) gave a worst hold of 12 ps peak to peak at 80 ps of start error, against 22 ps with the shift at the first sign change after GEAR. From 100 ps and more the acquisition gear has not settled within the 80-cycle run with either rule, so the closed-loop bench starts near 80 ps.
