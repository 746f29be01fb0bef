# Class-C start in the testbench

The first Class-C run, with vb at 0.50 V and a 20 mV kick on the tank, never oscillated. At rest the pair
gates sit at vb, the pair carries a few uA, and the tail device pulls the tail node down to 0 V, so the loop
gain at the kick is far below one. This is the poor Class-C start that the Class-B fallback exists for.

The bench presets the tail node with .ic near its steady value (0.2 V in Class-C, 0.48 V in Class-B) and
gives the tank a kick of 35 mV a side, which starts the inductor near the steady-state swing. The core then
settles within a few ns.
