# peak_detector: replica offset against the rectifier

With the replica discharge equal to the hold discharge, the replica node sat 50 to 120 mV above the hold node for tank amplitudes of 0.2 to 1.0 V, so both thresholds would have landed well above A and 0.4 A.

Two effects add up. The rectifier conducts only near the peaks, so its average current over a cycle equals the discharge only when the peak overdrive is several nVt above that of a device carrying the same current steadily. The input coupling also divides the swing, by 0.89 with the first 50 fF capacitor.

We raised the coupling capacitor to 100 fF (0.935 of the swing reaches the gates, and the tank still sees about 6 fF) and let each replica carry more current than the hold node, so its source drops by the same amount. The first bench run with 14 and 7 units gave thresholds of 0.716 V and 0.317 V. With 11 and 8 units it gives 0.746 V and 0.300 V at target 5.

Because the correction is an offset and the error it cancels grows with amplitude, the thresholds at the other target codes are a little off the ideal A and 0.4 A.
