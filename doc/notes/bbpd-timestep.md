# Time step failure in the detector testbench

The first block testbench ran with a 2 ps maximum step and stopped with "Timestep too small" on the driver supply, exactly at a corner of the divider PWL while clk was high. The same deck ran with 1 ps and with 5 ps steps, so it is a step-control problem at that breakpoint and not a circuit fault. We run the block testbench with a 1 ps maximum step. The offset search keeps 2 ps to stay within two minutes a corner, and it has run at tt, slow and fast without the failure.
