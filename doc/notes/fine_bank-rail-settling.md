# Fine bank rails settled slowly

The fine bank's two varactor rails are AC-coupled to the tank through 0.6 pF each and biased through rppd
from a divider. With 50 kohm feeds and a 100 kohm divider the common mode of the rails recovered with about
90 ns (25 kohm of feeds in parallel plus 50 kohm of divider, into 1.2 pF). Any step of the tank's common mode
moves both rails by nearly the same step, and the new core moves ct whenever the current code or the mode
changes. A bench that measured within a few tens of nanoseconds of the start therefore saw the varactors at the
wrong bias. In a stand-in oscillator whose centre tap settled at 0.42 V from a start at 0.6 V, the rail sat
at 0.45 V instead of 0.6 V after 20 ns, and the fine unit read 25 % low. The first fine_bank bench also
measured early, 1 to 4.5 ns after its step, and read 0.220 MHz where a settled run gave 0.308 MHz. On the
first core its windows fell inside the 54 ns settling of the pair's gate bias as well, so not all of that
difference was the rails.

The divider is now 12 kohm (100 uA), with 0.6 pF of MIM on its output, and each feed is 10 kohm. The
common mode recovers in about 10 ns and a differential step in about 6 ns. The feeds load the tank with
20 kohm differentially, 1.5 % of its loss at Q = 10.

The redesigned core settles more slowly than the rails. At fast its top-source gate and amplitude take about
20 ns after the start (the frequency moved by 63 MHz from 2 to 30 ns), and at tt the frequency still moved by
about 1 MHz between 12 and 30 ns. The fine_bank bench therefore starts the tank from its operating point,
waits 22 ns, steps 32 lines up at 26 ns and back down at 34 ns, and reads the unit from the window at code 48
(30 to 33.4 ns) against the mean of the two windows at code 16 on either side of it, so that a steady drift of
the core drops out. It also reads the unit just after the step (fine_unit_early_mhz). At tt the two readings
are 0.443 and 0.462 MHz. With the first timing (step at 18 ns) the fast corner read 0.294 MHz against 0.364
MHz now, because the core was still drifting by 9 MHz across the windows.
