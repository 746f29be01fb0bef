# bias: vb ladder steps at the carries

The first vb ladder had its legs driven by inverters of w=1u (nmos) and w=2.5u (pmos), with every leg and the termination at a full 40 kohm. The step from code 15 to 16 came out at 16.6 mV instead of 20 mV, the smaller carries were 0.5 to 1.4 mV short, and code 0 sat at 301.8 mV.

The cause was the drivers' on resistance, 705 ohm for the nmos and 797 ohm for the pmos. It lengthens every driven leg but not the grounded termination, so the binary weights no longer halve exactly, and the two values differ, so a leg weighs a little more when its bit is low.

We now size the drivers at w=2u and w=5.6u, about 350 ohm each, and take that off the leg resistors (l=77.8u against 78.5u for the termination). The target ladder got the same treatment at 700 ohm. Every carry of the vb ladder is now between 19.94 and 20.04 mV, and code 0 is 299.9 mV.
