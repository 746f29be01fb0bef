# Coarse unit bias resistors

The switch nodes of a coarse unit need a DC path, and our first choice was a long rppd (w=0.5u, l=380u,
about 200 kohm) to keep its loss low. The kit model lumps the resistor's capacitance at its ends, and at
that length it put about 17 fF on each switch node. A unit with 14 fF MIM then moved only 5 fF between its
states.

An AC sweep of one unit (12u switch, 20 fF MIM) gave the best trade at l=200u (100 kohm): 20.0 fF closed
with a Q of 60 and 9.3 fF open with a Q of 63. A shorter resistor (l=130u) saves 1 fF but drops the open Q
to 39. With 63 open units this costs about 3 % of the tank Q at the top code.
