# Reference spur from the detector and the fine bank

In lock a bang-bang loop moves the fine code by one unit at every reference edge, and the detector fires at
the same edge. Both disturb the tank once a reference period, and the spur bench measures what reaches the
tank from them at 150 MHz and its harmonics.

The bench makes two kinds of run at the corner. The first is two tank transients (core, coil, fine bank,
bias block and the tank's AC-coupled loads) at coarse 32 in Class-C, with the fine code at 28 and at 36.
They give the DCO gain in Hz a unit, the tank's differential amplitude and its common mode. Both start at
amplitude from the state of one 16 ns kick run at fine code 32, as the band map's runs do (note "Band map
bench time"), so whatever that state still lacks drops out of the gain.

The second run holds the tank nodes at 4.80 GHz (N = 32) with the measured swing and common mode, through
5 ohm, and runs the fine bank and the detector in lock for six reference periods:

| Part | In the bench |
|---|---|
| Reference clock | 30 ps source edges through two kit inverters into ref_clk, 30 fF |
| Divider | complementary edges through the counter's output stage, leading and lagging ref_clk by about 10 ps by turns, so early toggles every cycle |
| Fine code | 32 lines high, line 32 toggling 150 ps after each reference edge with 50 ps edges through 200 ohm |
| Supplies | vdd_dco (fine bank) and vdd_aux (detector, clock and divider drivers) through 2 ohm each, a shared vss return of 0.5 ohm, the tank held on vss |

Over the last two periods the current of each tank source is projected on the slope of its node, cycle by
cycle, which gives the capacitance that the bank shows at the carrier in each of the 64 DCO cycles
(conductance and slow currents drop out). The two sides are added. The dither itself calibrates the record:
the mean of a period with line 32 high less that of a period with it low is one unit of capacitance. The
record is then a frequency deviation, the DCO gain for each unit of capacitance, with its mean removed.

A tone of peak deviation a at m times 150 MHz is a modulation index beta = a / (m 150 MHz), and for small
beta each sideband is 20 log10(beta / 2) dBc. ref_spur_dbc is the largest of these for m = 1 to 15 (up to
half the DCO rate, where the one-sample-a-cycle record ends), so a spur at a harmonic counts as well as one at
150 MHz. The one-unit dither is a square wave at 75 MHz and lands at half the reference, where it is printed
as dither_tone_dbc. Only the part of it that differs between rising and falling lines reaches 150 MHz. The
bench also prints the unit capacitance, the gain, the divider's leads and the number of early toggles, so a
run in which the detector did not alternate can be seen.

The core's own pushing by its supply and a charge kick into the tank at baseband are not in the figure. A
150 MHz current into the tank meets the coil's 1 ohm or so and moves the frequency far less than the
capacitance does.

| spur bench, schematic, tt | Value |
|---|---|
| DCO gain at coarse 32 | 0.497 MHz a unit at 4.81 GHz |
| Tank amplitude, differential peak | 0.82 V |
| Unit capacitance at the carrier (both sides) | 0.846 fF |
| ref_spur_dbc | -106.0 dBc, at 150 MHz |
| dither_tone_dbc (75 MHz) | -53.5 dBc |
| early toggles, divider leads | 1 of 1, +10.2 and -12.3 ps |
| CPU time | 112 s |

The gain runs used to start from a kick and read the tank from 12 to 16 ns, while it still settled. On the
same tree they gave 0.459 MHz a unit, 0.91 V and -110.1 dBc (at 300 MHz) in 115 CPU s.

In a first version the divider edges lagged ref_clk by about 52 ps and early stayed low. The reference spur
then read -123 dBc on the first core against -103 dBc with early toggling, so the detector's own switching
sets the figure. The divider alignment (19 ps of source lead) holds at tt, where the row is judged.
