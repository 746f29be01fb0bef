# peak_detector: testbench run time

The first testbench ramped the amplitude linearly from 0.2 to 1.0 V over 1 us with a 4 ps step and took 8.6 minutes.

A faster linear ramp would have made the thresholds read high, because the hold node then lags the amplitude, and the 6.7 ns between decisions would cover too much amplitude. The ramp now runs at 5 mV/ns and slows to 0.75 mV/ns from 0.27 to 0.35 V and from 0.71 to 0.79 V, around the two thresholds at target 5, and the step is 10 ps (21 points a tank period). The run takes under 2 minutes. A threshold outside the slow parts is still measured, only with coarser resolution.
