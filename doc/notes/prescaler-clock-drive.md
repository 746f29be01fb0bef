# Prescaler clock drive

The latch clock lines are coupled straight from the tank through MIM capacitors (100 fF at first, 300 fF since the note on the Class-B amplitude) and biased through 20 kohm rppd resistors at the gate voltage of a 1.2u/0.13u diode carrying 50 uA from cml_bias. The clock devices are the latch tails, so they work at the diode's current density when the clock crosses.

We first squared the tank in self-biased CMOS inverters and coupled the last inverter onto the clock lines. At the slow corner and 5.5 GHz an inverter held at its trip point has a gain of about one, because both devices sit near 0.1 V of overdrive. From a 0.5 V peak-to-peak input the chain fell to 0.32, 0.25 and 0.15 V peak to peak over three stages, and a small difference in trip points left the third stage railed. A feedback resistor on every stage kept the stages at their trip points but did not restore the gain.

Driving the tails from the tank gives about 0.37 V peak to peak on each clock line at the slow corner (0.44 V at tt) with no gain stage at all. The cost is tank load. The 100 fF couplers in series with the clock line loaded the tank with about 26 fF a side, where the inverter input loaded it with about 9 fF, and the 300 fF couplers add about 13 fF more. Against the tank's 2.2 pF a side this moves the frequency down by about 0.4 %.

We first biased the clock lines at cml_bias itself. The 2u/0.26u unit has a higher gate voltage for its current than a short clock device, so the latch current was not set, and the latches drew too little current to switch. The local short diode fixes the ratio.
