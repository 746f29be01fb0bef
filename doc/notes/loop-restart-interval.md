# First divider period after a restart

The transistor run restarts the divider before the entry so that the divider's phase is set by the bench. The divider's first period after the restart is not N. With the committed lean counter at tt it counted 30 DCO cycles at N = 31, and a counter under redesign counted 32. Entered at the first divider edge, the run saw its phase error jump by one DCO period (215 ps) at the next cycle, so the entry error of 25 ps meant nothing.

The bench now enters at the second divider edge after the restart, and it prints the count of the first period as restart_interval_count. The count figure covers the periods from the entry on. Whether the first period after a restart must be N is a question for the counter, because the logic restarts the divider at the end of a band search and at a band hop.

The restart also leaves a runt pulse on div_p just after the release. At tt it rose 0.255 ns after the release and fell 0.24 ns later with the committed counter, so the bench's guard of 0.3 ns after the release hid it. With the swallow counter under rework (its netlist of 16:28, loop bench at tt, schematic), the runt rose 0.327 ns after the release and passed the guard. The bench took it for the divider's first edge and the real first edge for the second, so it placed the entry at 2.81 ns. The harness's start time (entry less half a reference period) then came out negative, Icarus compared it with the unsigned simulation time, and the harness never started logging (1,048 CPU s lost in the transistor run). The pre-run now ignores any div_p pulse that is high for less than a quarter of a reference period (real pulses are high for about 55 % of it), and the bench refuses an entry that comes less than half a reference period after the release.
