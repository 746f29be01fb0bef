# bias: level-shift offset over the corners

The core's gate bias vb sits below the centre tap by the level-shift offset, an rppd of 5.6 kohm carrying
a current from the bias block. We first took that current from the beta multiplier, as every other
reference here. Its I x R goes as 1/(mu R), so the offset at the default code came out at 0.35 V at tt,
0.44 V at slow and 0.30 V at fast (bias bench, offset code 3).

That is the wrong way round for the core. The pair's drain-gate stress is about the offset plus 1.85 times
the swing a side, and at slow the band search's top code (5.08 GHz, 1.04 V of swing with the trimmed
current) took it to 1.43 V. A smaller default fixed slow but left fast with 0.21 V, where the drain
trough reached 30 mV and Class-C lost its edge (147 against 138 degrees of conduction at offset codes 0
and 3).

The offset current now comes from its own threshold reference: an lv NMOS whose gate-source voltage
sits across a 71 kohm rppd (about 4 uA), with a start-up like the beta multiplier's. The lv threshold
moves little between the three corners, so the offset at code 3 is 0.34 V at tt and within 10 % of it at
slow and fast (0.31 and 0.34 V), and the ratio of two rppd takes the resistor corner out. The bias bench prints the offset
at codes 0, 3 and 7 at every corner. We have not run the cold crossing (ss, -40 C), where the threshold
is highest and the offset will be larger.
