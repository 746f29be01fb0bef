* Reference buffer
.subckt ref_buffer ref_in ref_clk vdd vss

* input coupling and self bias
* 1 pF keeps the 50 ohm source's corner at 50 ps
xcin ref_in gate cap_cmim w=26u l=26u
* 40 kohm feedback, bias ripple under 20 mV across 1 pF
xrfb gate first vss rppd w=0.5u l=77u

* self-biased first stage
* p/n of 1.75 puts the trip point at mid supply
xn1 first gate vss vss sg13_lv_nmos w=4u l=0.13u
xp1 first gate vdd vdd sg13_lv_pmos w=7u l=0.13u ng=2 $ fingers as in the chain

* inverter chain
* Devices of 5 um and up have an even number of fingers, which shares the drain and about
* halves its capacitance in the model. The layout must keep these finger counts.
* From the third stage on, each stage is skewed towards the edge that ends in a rising
* ref_clk, which moves the duty by under 2 %.
xn2 second first vss vss sg13_lv_nmos w=1u l=0.13u $ small, so the first stage keeps its slew
xp2 second first vdd vdd sg13_lv_pmos w=1.75u l=0.13u
xn3 third second vss vss sg13_lv_nmos w=4u l=0.13u $ skewed to fall
xp3 third second vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xn4 fourth third vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xp4 fourth third vdd vdd sg13_lv_pmos w=14u l=0.13u ng=6 $ skewed to rise, taper about 3
xn5 fifth fourth vss vss sg13_lv_nmos w=16u l=0.13u ng=6 $ skewed to fall
xp5 fifth fourth vdd vdd sg13_lv_pmos w=14u l=0.13u ng=6

* output
* 44 um pmos for a 30 ps rise at slow into the testbench's 70 fF
xn6 ref_clk fifth vss vss sg13_lv_nmos w=16u l=0.13u ng=6 $ fall about 45 ps at slow
xp6 ref_clk fifth vdd vdd sg13_lv_pmos w=44u l=0.13u ng=18

* wire
cw1 gate vss 1f
cw2 first vss 1f
cw3 second vss 1f
cw4 third vss 1f
cw5 fourth vss 1f
cw6 fifth vss 1f

.ends ref_buffer
