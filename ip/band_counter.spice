* Band-search counter
.subckt band_counter pre_clk enable clear count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 vdd vss

* clock buffer
xclock1 pre_clk clock1 vdd vss band_counter_inv wn=0.8u wp=1.6u
* two synchroniser flops, the latch and the gate, about 20 fF
xclock2 clock1 clock vdd vss band_counter_inv wn=3u wp=6u
xclockn clock clock_n vdd vss band_counter_inv wn=1u wp=2u

* clear buffer
xclear1 clear clear_n vdd vss band_counter_inv wn=0.6u wp=1.2u
* reset and reset_n each run to all twelve bits, about 15 fF
xclear2 clear_n reset vdd vss band_counter_inv wn=2u wp=4u

* enable synchroniser
* Clear also closes the gate, so a clear with enable still high cannot fight bit 0.
xenable_n enable enable_n vdd vss band_counter_inv
xarm enable_n reset armed vdd vss band_counter_nor2
xsync1 armed clock sync1 vdd vss band_counter_tspc
xsync2 sync1 clock sync2 vdd vss band_counter_tspc

* clock gate
* The latch is opaque while the clock is high, so the gate only moves while the gated clock is
* already low and never cuts a pulse short.
xgate_latch sync2 clock clock_n gate vdd vss band_counter_latch
xgated_n clock gate gated_n vdd vss band_counter_nand2
* bit 0 clock, about 6 fF
xgated gated_n gated vdd vss band_counter_inv wn=1u wp=2u

* bit 0, TSPC toggle at the full rate
xbit0 toggle0 gated reset_n q0 vdd vss band_counter_toggle
xqn0 q0 qn0 vdd vss band_counter_inv
xtoggle0 q0 toggle0 vdd vss band_counter_inv
xreset_n reset reset_n vdd vss band_counter_inv wn=2u wp=4u

* ripple bits, static flops
* Each bit is clocked by the falling edge of the bit below, so it counts up.
xbit1 qn1 qn0 q0 reset reset_n q1 qn1 vdd vss band_counter_flop
xbit2 qn2 qn1 q1 reset reset_n q2 qn2 vdd vss band_counter_flop
xbit3 qn3 qn2 q2 reset reset_n q3 qn3 vdd vss band_counter_flop
xbit4 qn4 qn3 q3 reset reset_n q4 qn4 vdd vss band_counter_flop
xbit5 qn5 qn4 q4 reset reset_n q5 qn5 vdd vss band_counter_flop
xbit6 qn6 qn5 q5 reset reset_n q6 qn6 vdd vss band_counter_flop
xbit7 qn7 qn6 q6 reset reset_n q7 qn7 vdd vss band_counter_flop
xbit8 qn8 qn7 q7 reset reset_n q8 qn8 vdd vss band_counter_flop
xbit9 qn9 qn8 q8 reset reset_n q9 qn9 vdd vss band_counter_flop
xbit10 qn10 qn9 q9 reset reset_n q10 qn10 vdd vss band_counter_flop
xbit11 qn11 qn10 q10 reset reset_n q11 qn11 vdd vss band_counter_flop

* outputs
xout0 qn0 count0 vdd vss band_counter_inv
xout1 qn1 count1 vdd vss band_counter_inv
xout2 qn2 count2 vdd vss band_counter_inv
xout3 qn3 count3 vdd vss band_counter_inv
xout4 qn4 count4 vdd vss band_counter_inv
xout5 qn5 count5 vdd vss band_counter_inv
xout6 qn6 count6 vdd vss band_counter_inv
xout7 qn7 count7 vdd vss band_counter_inv
xout8 qn8 count8 vdd vss band_counter_inv
xout9 qn9 count9 vdd vss band_counter_inv
xout10 qn10 count10 vdd vss band_counter_inv
xout11 qn11 count11 vdd vss band_counter_inv

* wire
cw_clock1 clock1 vss 1f $ wire
cw_clock clock vss 3f $ wire
cw_clock_n clock_n vss 1f $ wire
cw_clear_n clear_n vss 1f $ wire
cw_reset reset vss 8f $ wire, along all twelve bits
cw_reset_n reset_n vss 8f $ wire, along all twelve bits
cw_enable_n enable_n vss 1f $ wire
cw_armed armed vss 1f $ wire
cw_sync1 sync1 vss 1f $ wire
cw_sync2 sync2 vss 1f $ wire
cw_gate gate vss 1f $ wire
cw_gated_n gated_n vss 1f $ wire
cw_gated gated vss 2f $ wire
cw_toggle0 toggle0 vss 1f $ wire
cw_q0 q0 vss 2f $ wire
cw_qn0 qn0 vss 2f $ wire
cw_q1 q1 vss 2f $ wire
cw_qn1 qn1 vss 2f $ wire
cw_q2 q2 vss 2f $ wire
cw_qn2 qn2 vss 2f $ wire
cw_q3 q3 vss 2f $ wire
cw_qn3 qn3 vss 2f $ wire
cw_q4 q4 vss 2f $ wire
cw_qn4 qn4 vss 2f $ wire
cw_q5 q5 vss 2f $ wire
cw_qn5 qn5 vss 2f $ wire
cw_q6 q6 vss 2f $ wire
cw_qn6 qn6 vss 2f $ wire
cw_q7 q7 vss 2f $ wire
cw_qn7 qn7 vss 2f $ wire
cw_q8 q8 vss 2f $ wire
cw_qn8 qn8 vss 2f $ wire
cw_q9 q9 vss 2f $ wire
cw_qn9 qn9 vss 2f $ wire
cw_q10 q10 vss 2f $ wire
cw_qn10 qn10 vss 2f $ wire
cw_q11 q11 vss 2f $ wire
cw_qn11 qn11 vss 2f $ wire

.ends band_counter

* TSPC flop, rising edge, for the free-running synchroniser
.subckt band_counter_tspc d clock q vdd vss
* 1u stages settle within a quarter period at 2.7 GHz
xp1 stack d vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2 first clock stack vdd sg13_lv_pmos w=1u l=0.13u
xn1 first d vss vss sg13_lv_nmos w=0.6u l=0.13u
xp3 second clock vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn2 second first foot vss sg13_lv_nmos w=1u l=0.13u
xn3 foot clock vss vss sg13_lv_nmos w=1u l=0.13u
xp4 third second vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn4 third clock tail vss sg13_lv_nmos w=1u l=0.13u
xn5 tail second vss vss sg13_lv_nmos w=1u l=0.13u
xqn q third vss vss sg13_lv_nmos w=0.6u l=0.13u
xqp q third vdd vdd sg13_lv_pmos w=1.2u l=0.13u
cw_first first vss 1f $ wire
cw_second second vss 1f $ wire
cw_third third vss 1f $ wire
cw_q q vss 1f $ wire
.ends band_counter_tspc

* TSPC toggle flop with keeper and clear
* The gated clock rests low, where only the output node floats, so a weak keeper holds it for a
* hold of any length. reset_n low forces q low.
.subckt band_counter_toggle d clock reset_n q vdd vss
xp1 stack d vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2 first clock stack vdd sg13_lv_pmos w=1u l=0.13u
xn1 first d vss vss sg13_lv_nmos w=0.6u l=0.13u
xp3 second clock vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn2 second first foot vss sg13_lv_nmos w=1u l=0.13u
xn3 foot clock vss vss sg13_lv_nmos w=1u l=0.13u
xp4 third second vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn4 third clock tail vss sg13_lv_nmos w=1u l=0.13u
xn5 tail second vss vss sg13_lv_nmos w=1u l=0.13u
xqn q third vss vss sg13_lv_nmos w=0.8u l=0.13u
xqp q third vdd vdd sg13_lv_pmos w=1.6u l=0.13u
* keeper, a tenth of the output stage
xkp third q vdd vdd sg13_lv_pmos w=0.15u l=0.5u
xkn third q vss vss sg13_lv_nmos w=0.15u l=0.5u
xclear third reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u
cw_first first vss 1f $ wire
cw_second second vss 1f $ wire
cw_third third vss 1f $ wire
.ends band_counter_toggle

* static flop, rising edge, asynchronous reset
.subckt band_counter_flop d clock clock_n reset reset_n q qn vdd vss
* 0.5u pass gates, 0.3u feedback so a write needs no ratio margin
* master, transparent while the clock is low
xm1n d clock_n master vss sg13_lv_nmos w=0.5u l=0.13u
xm1p d clock master vdd sg13_lv_pmos w=0.5u l=0.13u
* The master resets high and the slave low, so the flop reads 0 whichever clock level clear
* ends on.
xmaster master reset_n master_out vdd vss band_counter_nand2
xmaster_back master_out master_back vdd vss band_counter_inv wn=0.3u wp=0.3u
xm2n master_back clock master vss sg13_lv_nmos w=0.3u l=0.13u
xm2p master_back clock_n master vdd sg13_lv_pmos w=0.3u l=0.13u
* slave, transparent while the clock is high
xs1n master_out clock slave vss sg13_lv_nmos w=0.5u l=0.13u
xs1p master_out clock_n slave vdd sg13_lv_pmos w=0.5u l=0.13u
xslave slave reset q vdd vss band_counter_nor2
xslave_back q slave_back vdd vss band_counter_inv wn=0.3u wp=0.3u
xs2n slave_back clock_n slave vss sg13_lv_nmos w=0.3u l=0.13u
xs2p slave_back clock slave vdd sg13_lv_pmos w=0.3u l=0.13u
xqn q qn vdd vss band_counter_inv
cw_master master vss 1f $ wire
cw_master_out master_out vss 1f $ wire
cw_master_back master_back vss 0.5f $ wire
cw_slave slave vss 1f $ wire
cw_slave_back slave_back vss 0.5f $ wire
.ends band_counter_flop

* static latch, transparent while the clock is low
.subckt band_counter_latch d clock clock_n q vdd vss
* feedback devices at 0.3u so the input gate wins
xin_n d clock_n node vss sg13_lv_nmos w=0.5u l=0.13u
xin_p d clock node vdd sg13_lv_pmos w=0.5u l=0.13u
xnode node node_n vdd vss band_counter_inv
xout node_n q vdd vss band_counter_inv
xback_n q clock node vss sg13_lv_nmos w=0.3u l=0.13u
xback_p q clock_n node vdd sg13_lv_pmos w=0.3u l=0.13u
cw_node node vss 1f $ wire
cw_node_n node_n vss 1f $ wire
.ends band_counter_latch

.subckt band_counter_inv a y vdd vss wn=0.4u wp=0.8u
* 2:1 for a mid-supply trip point
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends band_counter_inv

.subckt band_counter_nand2 a b y vdd vss
* 1u, it drives the gated clock buffer
xna y a mid vss sg13_lv_nmos w=1u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends band_counter_nand2

.subckt band_counter_nor2 a b y vdd vss
* series p 4x the n
xna y a vss vss sg13_lv_nmos w=0.4u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.4u l=0.13u
xpa mid a vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xpb y b mid vdd sg13_lv_pmos w=1.6u l=0.13u
.ends band_counter_nor2
