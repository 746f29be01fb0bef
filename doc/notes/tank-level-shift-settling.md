# Level shift and the gate-bias settling

The first level shift was a 20 kohm rppd from ct to vb with a 20 uA sink, and a 1 pF MIM from vb to ct
so that vb would follow ct. After the mode switch from Class-B to Class-C the offset (ct - vb) was still
at 0.15 to 0.28 V of its 0.40 V after 50 ns, with ct climbing at 2 to 4 mV/ns.

Two things held it back. The coupling caps from the tanks to the gates carry the offset as charge, so
a change of mode moves about 2 pC through the gate resistors and the level shift, and 20 uA cannot do
that quickly. The MIM from vb to ct also holds the offset and had to be charged through the 20 kohm.
While ct climbs it drags the gates up through the coupling caps, which lowers the offset further and
slows the climb.

We now run the level shift at 56 uA through 5.6 kohm (1.5 % of the core current), keep only 0.1 pF from
vb to ct against ripple, and bias the gates through 3 kohm, which costs about 3 % of the tank Q. A change
of current code needs no recharge of the coupling caps, because ct and the gates move together, so it
settles much faster than a change of mode. The settling figures are in the note on the Class-C
direction. In the core bench every run starts in its own mode from its own operating point, where the
caps already hold the right charge, so each run settles within about 25 ns.
