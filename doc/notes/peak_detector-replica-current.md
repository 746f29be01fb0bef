# peak_detector: replica offset against the rectifier

With the replica discharge equal to the hold discharge, the replica node sat 50 to 120 mV above the hold node for tank amplitudes of 0.2 to 1.0 V, so both thresholds would have landed well above A and 0.4 A.

Two effects add up. The rectifier conducts only near the peaks, so its average current over a cycle equals the discharge only when the peak overdrive is several nVt above that of a device carrying the same current steadily. The input coupling also divides the swing, by 0.89 with the first 50 fF capacitor. We raised the coupling capacitor to 100 fF (0.935 of the swing reaches the gates, and the tank still sees about 6 fF).

A current ratio alone fixes an offset, while the shortfall grows with amplitude. With 11 and 8 units and pk_high on the replica gates directly, target 5 came out right (0.746 V and 0.300 V) but target 0 gave 0.419 V and 0.165 V and target 7 gave 0.874 V and 0.365 V, so the threshold moved 1.3 times faster than A. Each replica gate now takes 0.76 of its excursion above vdd / 2 through an rppd divider, and the replicas carry 1.5 and 3 times the hold discharge. Target 5 then gives 0.751 V and 0.310 V. A later run at tt, with the thresholds from ideal sources behind 6.7 kohm, gave 0.525 V and 0.237 V at target 0, and at target 7 amp_high rose only once the ramp had reached its top of 0.85 V (amp_alive at 0.354 V). The threshold therefore moves about 0.046 V a code, and the testbench's ramp does not reach far enough to place target 7 exactly.

The divider counts the bias ladder's 6.7 kohm as part of its upper resistor, so pk_high and pk_alive read about 10 mV and 4 mV below their open-circuit values once the detector is connected.
