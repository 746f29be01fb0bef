# Cross-coupled pair and the kit's gate resistance

The first pair was one sg13_hv_nmos instance of w=120u with ng=24, and later one of w=300u with ng=60.
Neither started in Class-B, and an AC run of the pair alone showed why. Its negative conductance fell from
6.6 mS at 100 MHz to 1.9 mS at 4.8 GHz. The hv model carries a fixed gate resistance (rgo = 35 ohm) in
every instance, whatever its width or finger count, so a wide single device puts about 35 ohm in series
with several hundred fF of gate.

We now build the pair from many small devices with m= on the kit device (w=10u l=0.45u ng=2 m=48 a side).
The same 300 um split as m=30 keeps 6.2 mS at 4.8 GHz, against 6.6 mS at DC. The lv models used elsewhere
in the tank have no gate resistance outside rfmode=1.
