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
xp1 first gate vdd vdd sg13_lv_pmos w=7u l=0.13u

* inverter chain
* same p/n ratio throughout to keep the duty at 50 %
* The second stage is small so the first keeps its slew. Taper about 1.7 a stage after it.
xn2 second first vss vss sg13_lv_nmos w=1u l=0.13u
xp2 second first vdd vdd sg13_lv_pmos w=1.75u l=0.13u
xn3 third second vss vss sg13_lv_nmos w=2u l=0.13u
xp3 third second vdd vdd sg13_lv_pmos w=3.5u l=0.13u
xn4 fourth third vss vss sg13_lv_nmos w=3.5u l=0.13u
xp4 fourth third vdd vdd sg13_lv_pmos w=6.1u l=0.13u
xn5 fifth fourth vss vss sg13_lv_nmos w=6u l=0.13u
xp5 fifth fourth vdd vdd sg13_lv_pmos w=10.5u l=0.13u
* sized for edges under 40 ps into 40 fF
xn6 ref_clk fifth vss vss sg13_lv_nmos w=10u l=0.13u
xp6 ref_clk fifth vdd vdd sg13_lv_pmos w=20u l=0.13u

* wire
cw1 gate vss 1f
cw2 first vss 1f
cw3 second vss 1f
cw4 third vss 1f
cw5 fourth vss 1f
cw6 fifth vss 1f

.ends ref_buffer
