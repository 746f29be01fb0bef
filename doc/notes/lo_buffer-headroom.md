# LO buffer headroom

A single CML pair on the tank couplers does not fit. With its gates near 0.6 V, a pair that switches 3 mA leaves its tail below 0.1 V, and the devices wide enough to carry it load the tank with far more than 30 fF.

The first fix was a pseudo-differential first stage with no tail, biased from a 0.67 V replica diode. Because the input is AC-coupled, the gate bias is free, so the buffer now biases the input gates at 0.72 vdd through rppd instead. The input pair then has a tail of its own (0.21 V at the slow corner), and its gates stay within 1.32 V at 0.5 V a side at fast (1.297 V). The input stage is a 9 um pair in two fingers at 0.7 mA (tt), and the tank sees 16.3 to 17.2 fF a side across the corners.
