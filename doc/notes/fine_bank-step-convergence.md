# Time step too small when the whole fine bank steps

The fine_bank bench raises 32 lines together. At the fast corner trap stopped with "Timestep too small" at
the channel node of one unit (unit 47 at 26.05 ns, unit 46 at 26.1 ns), the moment the lines finished rising
and the drivers pulled the channels to vss. It failed first at coarse 63 with 50 ps edges and then, after a
change of the core, at coarse 32 with 100 ps edges. A larger gmin did not help. Gear integration, 3 fF on each
channel node, or a driver NMOS of 1 um in place of 0.5 um each ran through.

We took the wider driver. It halves the resistance in series with an on varactor (about 0.7 kohm), which
raises the unit's Q, and it holds the channel node firmly at vss against the rail's swing through the
varactor. The bench keeps 100 ps edges, which changes nothing for a unit read 4 ns after the step.

The loop moves one or a few lines a cycle with 50 ps edges and has not shown this, but a run that steps many
lines at once at fast is the case to watch.
