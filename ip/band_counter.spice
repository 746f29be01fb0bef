* Band-search counter, lean version
.subckt band_counter pre_clk enable clear count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 vdd vss

* clear buffer, twelve gates along the bits
xclear_n clear clear_n vdd vss band_counter_inv wn=1u wp=2u
cw_clear_n clear_n vss 8f $ wire, along all twelve bits

* enable, sampled as pre_clk rises
* The gate passes the low phase of pre_clk, so gate_on must move while pre_clk is high and
* clock_b holds the gate shut, which keeps every gated pulse whole. That is the longer phase.
* The flop's output stage is skewed so that the gate opens and closes about equally far inside
* it. One flop has that phase to settle from metastability, which we accept for a count that
* is read two reference cycles later.
xenable_nand enable clear_n enable_nand vdd vss band_counter_nand2 wn=0.5u wp=0.5u
xenable enable_nand enable_and vdd vss band_counter_inv wn=0.5u wp=1u
xgate_flop enable_and pre_clk gate_off vdd vss band_counter_tspc
xgate_on gate_off gate_on vdd vss band_counter_inv wn=2u wp=4u
* keeper, gate_off floats while pre_clk is low
xkeep_n gate_off gate_on vss vss sg13_lv_nmos w=0.15u l=0.5u
xkeep_p gate_off gate_on vdd vdd sg13_lv_pmos w=0.15u l=0.5u
* tie follows gate_on one stage late, so it still holds the gate's stack node while clock_b
* falls at the edge that opens the gate
xtie gate_on tie vdd vss band_counter_inv wn=0.3u wp=0.6u
cw_gate_on gate_on vss 1f $ wire

* clock gate, gated = not pre_clk and gate_on
* The stages are small against their loads, so that no edge is fast enough to kick the next
* node more than about 50 mV past a rail at the fast corner.
xclock pre_clk clock_b vdd vss band_counter_inv wn=0.5u wp=1u
xgate clock_b gate_on tie gated_b vdd vss band_counter_gate
xgated gated_b gated vdd vss band_counter_inv wn=2u wp=4u
cw_clock_b clock_b vss 1f $ wire
cw_gated_b gated_b vss 1f $ wire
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
cw_q0_b q0_b vss 1f
cw_count0 count0 vss 2f
cw_count1 count1 vss 2f
cw_count2 count2 vss 2f
cw_count3 count3 vss 2f
cw_count4 count4 vss 2f
cw_count5 count5 vss 2f
cw_count6 count6 vss 2f
cw_count7 count7 vss 2f
cw_count8 count8 vss 2f
cw_count9 count9 vss 2f
cw_count10 count10 vss 2f
cw_count11 count11 vss 2f

.ends band_counter

* TSPC flop, rising edge, output qn is the complement of d
.subckt band_counter_tspc d clock qn vdd vss
xp1 stack d vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2 first clock stack vdd sg13_lv_pmos w=1u l=0.13u
xn1 first d vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3 second clock vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn2 second first foot vss sg13_lv_nmos w=1u l=0.13u
xn3 foot clock vss vss sg13_lv_nmos w=1u l=0.13u
* output stage, a strong rise to speed up the two-stage path that closes the gate
xp4 qn second vdd vdd sg13_lv_pmos w=2u l=0.13u
xn4 qn clock tail vss sg13_lv_nmos w=0.7u l=0.13u
xn5 tail second vss vss sg13_lv_nmos w=0.7u l=0.13u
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
* The clock is high only for the low phase of pre_clk, so second must fall within it.
xn2 second first foot vss sg13_lv_nmos w=2u l=0.13u
xn3 foot clock vss vss sg13_lv_nmos w=2u l=0.13u
xp4 q_b second vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xn4 q_b clock tail vss sg13_lv_nmos w=1u l=0.13u
xn5 tail second vss vss sg13_lv_nmos w=1u l=0.13u
* output drives bit 1 and the pin
* The resistor, about 6 kohm, slows the edge into the output stage. Driven straight from q_b,
* q overshot the rail by 50 mV at the fast corner.
xq_slow q_b q_in vss rppd w=0.5u l=12u
xqn q q_in vss vss sg13_lv_nmos w=0.6u l=0.13u
xqp q q_in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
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

.subckt band_counter_nand2 a b y vdd vss wn=0.5u wp=0.5u
xna y a middle vss sg13_lv_nmos w={wn} l=0.13u
xnb middle b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends band_counter_nand2

* clock gate, y = not (clock and on)
* No clock device sits in a PMOS stack. While the gate is shut, tie holds the stack node low,
* because clock_b falling would kick it below ground if it floated.
.subckt band_counter_gate clock on tie y vdd vss
xn_on y on middle vss sg13_lv_nmos w=1.5u l=0.13u
xn_clock middle clock vss vss sg13_lv_nmos w=1.2u l=0.13u
xp_clock y clock vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xp_on y on vdd vdd sg13_lv_pmos w=1u l=0.13u
xtie middle tie vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends band_counter_gate
