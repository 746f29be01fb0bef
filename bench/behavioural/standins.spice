* Stand-ins for the blocks that the settling runs do not need on transistors

* The bias block only serves the core, the prescaler and the two stand-ins below.
.subckt bias_standin current_code4 current_code3 current_code2 current_code1 current_code0 offset_code2 offset_code1
+ offset_code0 target2 target1 target0 top_bias shift_bias cml_bias buf_bias pk_high pk_alive vdd vss
rtop_bias top_bias vss 1meg
rshift_bias shift_bias vss 1meg
rcml_bias cml_bias vss 1meg
rbuf_bias buf_bias vss 1meg
rpk_high pk_high vss 1meg
rpk_alive pk_alive vss 1meg
.ends bias_standin

* The behavioural tank holds its amplitude, so both flags are high; its coupling caps load the tank.
.subckt peak_detector_standin tank_p tank_n pk_high pk_alive clk amp_high amp_alive vdd vss
ctank_p tank_p vss 6f
ctank_n tank_n vss 6f
cclk clk vss 2f
rhigh amp_high vdd 1k
ralive amp_alive vdd 1k
.ends peak_detector_standin

* the input pair's gates as the tank sees them
.subckt lo_buffer_standin in_p in_n out_p out_n bias vdd vss
cin_p in_p vss 17f
cin_n in_n vss 17f
rout_p out_p vdd 1k
rout_n out_n vdd 1k
.ends lo_buffer_standin
