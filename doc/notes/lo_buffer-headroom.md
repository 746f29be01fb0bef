# LO buffer headroom

A single CML pair on the tank couplers does not fit. With its gates near 0.6 V, a pair that switches 3 mA leaves its tail below 0.1 V, and the devices wide enough to carry it load the tank with far more than 30 fF.

The buffer now has two stages. A pseudo-differential first stage of 6u devices sits on the couplers with its gates biased through rppd from a 0.67 V replica diode. It has no tail, so it needs no headroom. Its 470 ohm loads put the second stage's gates near 0.95 V, which lets the output pair (24u, 3.5 mA tail of buf_bias units) keep its tail at about 0.28 V. At the typical corner this gives 0.91 V peak to peak differential into the mixer port at 4.94 mA, and the tank sees about 13 fF a side.
