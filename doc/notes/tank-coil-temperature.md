# Coil series resistance over temperature

The coil's pi model had a fixed 1.5 ohm in each series arm, so its Q was 10 at every corner. The metal of
a real coil has a resistance coefficient near 3.9e-3 per kelvin, and we now give both arms that tc1. The
Q is then about 7.2 at 125 C and 13.5 at -40 C.

This moves the slow corner most. Because the loss sits in series with the inductance, the tank's
parallel resistance goes as the square of frequency over the series resistance, and the Class-C
amplitude per mA at slow fell from about 175 to 140 ohm between the first quick runs and the core bench.
The slow corner therefore needs about 5.5 mA for the 0.75 V target (current code 19), and the top-current
DAC reaches 7.3 mA there at code 31. At fast the higher Q raises the amplitude per mA to about 280 ohm,
which is why the trim ends near code 4 there and why the largest codes overstress the pair at fast.
