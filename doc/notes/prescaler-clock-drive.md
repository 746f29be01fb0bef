# Prescaler clock drive

Our first prescaler fed the tank, through the MIM couplers, into a pseudo-differential NMOS amplifier biased from a 0.63 V replica, with its rppd loads driving the latch clock pairs directly. At 5.4 GHz the divider stalled at the typical corner, and at the slow corner the clock swing fell to 0.14 V a side. The amplifier's 1.25 kohm loads and the four clock pairs on each line give a pole near 3 GHz. Driving the clock pairs straight from the 0.6 V coupler bias was no better, because the tail units then sit at under 0.1 V.

We now square the input in two self-biased CMOS inverters per side (the rppd feedback puts the input at the trip point, about 0.6 V) and couple the second inverter onto the clock lines through a 37 fF MIM with a 0.8 V rppd bias. The clock pairs then see about 0.3 V a side centred where the tails keep 0.16 V or more.

A 0.86 V clock bias with a 54 fF coupler put 1.34 V on the clock gates at a 0.5 V input, over the 1.32 V thin-oxide limit. The bias and coupler were reduced to 0.8 V and 37 fF, which gives stress_v = 1.20 V at the typical corner.
