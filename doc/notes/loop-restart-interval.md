# First divider period after a restart

The transistor run restarts the divider before the entry so that the divider's phase is set by the bench. The divider's first period after the restart is not N. With the committed lean counter at tt it counted 30 DCO cycles at N = 31, and a counter under redesign counted 32. Entered at the first divider edge, the run saw its phase error jump by one DCO period (215 ps) at the next cycle, so the entry error of 25 ps meant nothing.

The bench now enters at the second divider edge after the restart, and it prints the count of the first period as restart_interval_count. The count figure covers the periods from the entry on. Whether the first period after a restart must be N is a question for the counter, because the logic restarts the divider at the end of a band search and at a band hop.
