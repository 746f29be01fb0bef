# peak_detector: testbench run time

The first testbench ramped the amplitude linearly from 0.2 to 1.0 V over 1 us with a 4 ps step and took 8.6 minutes.

A faster linear ramp would have made the thresholds read high, because the hold node then lags the amplitude, and the 6.7 ns between decisions would cover too much amplitude. The ramp now runs at 5 mV/ns and slows to 1 mV/ns from 0.25 to 0.37 V and from 0.67 to 0.83 V, which covers both threshold windows at target 5. A decision then moves at most 7 mV of amplitude. After the ramp the amplitude steps from 0.85 V to 0.65 V for 25 reference cycles and back to 0.85 V for 10, which gives the response time of amp_high in both directions. The step is 10 ps (21 points a tank period), and a run takes 62 to 69 CPU seconds at each corner on a quiet machine, and up to 106 on a loaded one.
