# peak_detector: replica dividers shifting the rectifier bias

The first replica dividers returned to mid, the vdd / 2 node that biases the rectifier gates. Their 2 uA into its 20 kohm raised mid by about 35 mV, the rectifier gates rose with it, and at target 5 the thresholds fell to 0.711 V and 0.280 V.

Each divider now returns to both rails through two equal 400 kohm resistors, which gives the same ratio and the same vdd / 2 point with no current into mid. The thresholds went back to 0.751 V and, once the alive replica got 3 units, 0.310 V.
