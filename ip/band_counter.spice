* Band-search counter, lean version
.subckt band_counter pre_clk enable clear count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 vdd vss

* clock, inverted once
* The gate flop and the gate both work from clock_b, so one stage is enough.
xclock pre_clk clock_b vdd vss band_counter_inv wn=2u wp=4u
cw_clock_b clock_b vss 2f $ wire

* clear buffer, twelve gates along the bits
xclear_n clear clear_n vdd vss band_counter_inv wn=1u wp=2u
cw_clear_n clear_n vss 8f $ wire, along all twelve bits

* clock gate
* enable is sampled as pre_clk falls and settles while pre_clk is low, when the gate is shut,
* so every gated pulse is whole. One flop has half a pre_clk period to settle from
* metastability, which we accept for a count that is read two reference cycles later.
* enable_b is dynamic while pre_clk is high, so pre_clk must not stop high.
xgate_flop enable clock_b enable_b vdd vss band_counter_tspc
xgate clock_b enable_b clear gated vdd vss band_counter_nor3
cw_enable_b enable_b vss 1f $ wire
cw_gated gated vss 2f $ wire

* bit 0, TSPC toggle at the full rate
xbit0 gated clear_n q0_b count0 vdd vss band_counter_toggle

* bits 1 to 11, static ripple
* Each bit toggles on the falling edge of the bit below, so the count goes up.
xbit1 count0 clear_n count1 vdd vss band_counter_flop
xbit2 count1 clear_n count2 vdd vss band_counter_flop
xbit3 count2 clear_n count3 vdd vss band_counter_flop
xbit4 count3 clear_n count4 vdd vss band_counter_flop
xbit5 count4 clear_n count5 vdd vss band_counter_flop
xbit6 count5 clear_n count6 vdd vss band_counter_flop
xbit7 count6 clear_n count7 vdd vss band_counter_flop
xbit8 count7 clear_n count8 vdd vss band_counter_flop
xbit9 count8 clear_n count9 vdd vss band_counter_flop
xbit10 count9 clear_n count10 vdd vss band_counter_flop
xbit11 count10 clear_n count11 vdd vss band_counter_flop

* wire
cw_q0_b q0_b vss 1f $ wire
cw_count0 count0 vss 2f $ wire
cw_count1 count1 vss 2f $ wire
cw_count2 count2 vss 2f $ wire
cw_count3 count3 vss 2f $ wire
cw_count4 count4 vss 2f $ wire
cw_count5 count5 vss 2f $ wire
cw_count6 count6 vss 2f $ wire
cw_count7 count7 vss 2f $ wire
cw_count8 count8 vss 2f $ wire
cw_count9 count9 vss 2f $ wire
cw_count10 count10 vss 2f $ wire
cw_count11 count11 vss 2f $ wire

.ends band_counter

* TSPC flop, rising edge, output qn is the complement of d
.subckt band_counter_tspc d clock qn vdd vss
xp1 stack d vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2 first clock stack vdd sg13_lv_pmos w=1u l=0.13u
xn1 first d vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3 second clock vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn2 second first foot vss sg13_lv_nmos w=1u l=0.13u
xn3 foot clock vss vss sg13_lv_nmos w=1u l=0.13u
xp4 qn second vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xn4 qn clock tail vss sg13_lv_nmos w=1u l=0.13u
xn5 tail second vss vss sg13_lv_nmos w=1u l=0.13u
cw_first first vss 1f $ wire
cw_second second vss 1f $ wire
.ends band_counter_tspc

* TSPC toggle with keeper and clear
* The gated clock rests low, where only q_b floats, so a weak keeper holds it through a hold
* of any length. clear_n low forces q_b high while the gate holds the clock low.
.subckt band_counter_toggle clock clear_n q_b q vdd vss
xp1 stack q_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2 first clock stack vdd sg13_lv_pmos w=1u l=0.13u
xn1 first q_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3 second clock vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn2 second first foot vss sg13_lv_nmos w=1u l=0.13u
xn3 foot clock vss vss sg13_lv_nmos w=1u l=0.13u
xp4 q_b second vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xn4 q_b clock tail vss sg13_lv_nmos w=1u l=0.13u
xn5 tail second vss vss sg13_lv_nmos w=1u l=0.13u
* output drives bit 1 and the pin
xqn q q_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xqp q q_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
* keeper, far weaker than the output stage
xkeep_n q_b q vss vss sg13_lv_nmos w=0.15u l=0.5u
xkeep_p q_b q vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xclear q_b clear_n vdd vdd sg13_lv_pmos w=1u l=0.13u
cw_first first vss 1f $ wire
cw_second second vss 1f $ wire
.ends band_counter_toggle

* static toggle flop, falling edge, reset to 0
* The master gate takes q and the slave is a clocked inverter, so neither latch input is a
* weakly held node that the gate could overwrite when it opens.
.subckt band_counter_flop clock clear_n q vdd vss
xclock_b clock clock_b vdd vss band_counter_inv wn=0.4u wp=0.8u

* master, open while clock is high
xmaster_n q clock master vss sg13_lv_nmos w=0.5u l=0.13u
xmaster_p q clock_b master vdd sg13_lv_pmos w=0.5u l=0.13u
xmaster_out master master_b vdd vss band_counter_inv wn=0.5u wp=1u
xmaster_keep_n master master_b vss vss sg13_lv_nmos w=0.15u l=0.5u
xmaster_keep_p master master_b vdd vdd sg13_lv_pmos w=0.15u l=0.5u
* clear forces the master high, which the open slave passes on because the bit below reads 0
xclear master clear_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* slave, open while clock is low
xslave_p1 slave_top master_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xslave_p2 slave clock slave_top vdd sg13_lv_pmos w=1u l=0.13u
xslave_n2 slave clock_b slave_foot vss sg13_lv_nmos w=0.5u l=0.13u
xslave_n1 slave_foot master_b vss vss sg13_lv_nmos w=0.5u l=0.13u
* q drives the pin and the next bit, about 10 fF
xout slave q vdd vss band_counter_inv wn=1u wp=2u
xslave_keep_n slave q vss vss sg13_lv_nmos w=0.15u l=0.5u
xslave_keep_p slave q vdd vdd sg13_lv_pmos w=0.15u l=0.5u

cw_clock_b clock_b vss 0.5f $ wire
cw_master master vss 1f $ wire
cw_master_b master_b vss 1f $ wire
cw_slave slave vss 1f $ wire
.ends band_counter_flop

.subckt band_counter_inv a y vdd vss wn=0.4u wp=0.8u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends band_counter_inv

* sized for bit 0's clock at the slow corner
.subckt band_counter_nor3 a b c y vdd vss
xna y a vss vss sg13_lv_nmos w=1u l=0.13u
xnb y b vss vss sg13_lv_nmos w=1u l=0.13u
xnc y c vss vss sg13_lv_nmos w=1u l=0.13u
xpa mid1 c vdd vdd sg13_lv_pmos w=6u l=0.13u
xpb mid2 b mid1 vdd sg13_lv_pmos w=6u l=0.13u
xpc y a mid2 vdd sg13_lv_pmos w=6u l=0.13u
.ends band_counter_nor3
