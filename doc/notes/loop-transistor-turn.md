# Transistor run stopped before the overshoot turned

The harness stops the transistor run a set number of cycles after the detector's first change of
decision, and the bench then needs the phase error to have crossed zero and turned. With four cycles the
whole CI run at tt refused its transistor run: the error crossed at cycle 3, the proportional step
flipped at cycle 6, and the error then sat at -26.4, -26.8 and -26.9 ps, still growing by a few tenths of
a picosecond when the run stopped at cycle 8. The fast run of the same CI turned in time.

After the flip the DCO is within a fraction of a unit of the channel, so only the integrator turns the
error, at 1/16 of a unit a cycle. We now run eight cycles after the detector's turn. At tt the error turns
at cycle 9 (-26.8 ps after -26.9 ps), and the transistor run costs about 4 cycles more.
