* Pulse-swallow counter
.subckt swallow_counter pre_clk p4 p3 p2 p1 p0 s2 s1 s0 restart mc div_p div_n vdd vss

* clock buffer
* small first stage keeps the pre_clk load near 5 fF
xclock1 pre_clk clock1 vdd vss swallow_counter_inv wn=1u wp=2u
xclock2 clock1 clock2 vdd vss swallow_counter_inv wn=2.5u wp=5u
xclock3 clock2 clock3 vdd vss swallow_counter_inv wn=6u wp=12u
* 26 flops and the spine, about 150 fF
xclock4 clock3 clock vdd vss swallow_counter_inv wn=15u wp=30u
cw_clock1 clock1 vss 1f $ wire
cw_clock2 clock2 vss 1f $ wire
cw_clock3 clock3 vss 2f $ wire
cw_clock clock vss 15f $ wire, clock spine to every flop

* static settings
xpinv4 p4 pn4 vdd vss swallow_counter_inv
xpinv3 p3 pn3 vdd vss swallow_counter_inv
xpinv2 p2 pn2 vdd vss swallow_counter_inv
xpinv1 p1 pn1 vdd vss swallow_counter_inv
xsnz s2 s1 s0 swallow_zero vdd vss swallow_counter_nor3
xsnzn swallow_zero swallow_any vdd vss swallow_counter_inv

* restart synchroniser
* Two flops because restart comes from the reference domain at an arbitrary pre_clk phase.
xsync1 restart clock sync1 vdd vss swallow_counter_flop
xsync2 sync1 clock hold vdd vss swallow_counter_flop

* program counter, P down to 1
* Every bit has a true and a complement flop, so both polarities arrive one flop delay after the clock.
xc0 next0 clock c0 vdd vss swallow_counter_flop ws=1.5u wq=2u
xcn0 nextn0 clock cn0 vdd vss swallow_counter_flop ws=1.5u wq=2u
xc1 next1 clock c1 vdd vss swallow_counter_flop ws=1.5u wq=2u
xcn1 nextn1 clock cn1 vdd vss swallow_counter_flop ws=1.5u wq=2u
xc2 next2 clock c2 vdd vss swallow_counter_flop
xcn2 nextn2 clock cn2 vdd vss swallow_counter_flop
xc3 next3 clock c3 vdd vss swallow_counter_flop
xcn3 nextn3 clock cn3 vdd vss swallow_counter_flop
xc4 next4 clock c4 vdd vss swallow_counter_flop
xcn4 nextn4 clock cn4 vdd vss swallow_counter_flop

* load select, one cycle early
* Count 2 is decoded and registered together with the restart hold, so the load gates switch
* straight from a flop pair.
xtwo_a cn0 c1 cn2 two_a vdd vss swallow_counter_nand3
xtwo_b cn3 cn4 two_b vdd vss swallow_counter_nand2
xtwo two_a two_b at_two vdd vss swallow_counter_nor2
xload_next_n at_two sync1 load_next_n vdd vss swallow_counter_nor2
xload_next load_next_n load_next vdd vss swallow_counter_inv
* load drives eleven gates, about 50 fF
xload load_next clock load vdd vss swallow_counter_flop ws=2u wq=4u
xloadb load_next_n clock loadb vdd vss swallow_counter_flop ws=1.5u wq=2u

* borrow chain
xt2 c0 c1 t2 vdd vss swallow_counter_nor2
xt2n cn0 cn1 tn2 vdd vss swallow_counter_nand2
xt3 c0 c1 c2 t3 vdd vss swallow_counter_nor3
xt3n cn0 cn1 cn2 tn3 vdd vss swallow_counter_nand3
xn23 c2 c3 n23 vdd vss swallow_counter_nor2
xnn23 cn2 cn3 nn23 vdd vss swallow_counter_nand2
xt4n t2 n23 tn4 vdd vss swallow_counter_nand2
xt4 tn2 nn23 t4 vdd vss swallow_counter_nor2

* decrement or load
* One AOI221 gives (bit XOR borrow) forced low by load, and one AOI21 merges P, so a bit
* costs three gates after the borrow.
xdec0 c0 load dec0 vdd vss swallow_counter_nor2
xdec1 c1 cn0 cn1 c0 load dec1 vdd vss swallow_counter_aoi221
xdec2 c2 t2 cn2 tn2 load dec2 vdd vss swallow_counter_aoi221
xdec3 c3 t3 cn3 tn3 load dec3 vdd vss swallow_counter_aoi221
xdec4 c4 t4 cn4 tn4 load dec4 vdd vss swallow_counter_aoi221
xnextn0 load p0 dec0 nextn0 vdd vss swallow_counter_aoi21
xnextn1 load p1 dec1 nextn1 vdd vss swallow_counter_aoi21
xnextn2 load p2 dec2 nextn2 vdd vss swallow_counter_aoi21
xnextn3 load p3 dec3 nextn3 vdd vss swallow_counter_aoi21
xnextn4 load p4 dec4 nextn4 vdd vss swallow_counter_aoi21
xnext0 nextn0 next0 vdd vss swallow_counter_inv wn=1u wp=2u
xnext1 nextn1 next1 vdd vss swallow_counter_inv wn=1u wp=2u
xnext2 nextn2 next2 vdd vss swallow_counter_inv wn=1u wp=2u
xnext3 nextn3 next3 vdd vss swallow_counter_inv wn=1u wp=2u
xnext4 nextn4 next4 vdd vss swallow_counter_inv wn=1u wp=2u

* swallow counter, S down to 0
xw0 wnext0 clock w0 vdd vss swallow_counter_flop
xwn0 wnextn0 clock wn0 vdd vss swallow_counter_flop
xw1 wnext1 clock w1 vdd vss swallow_counter_flop
xwn1 wnextn1 clock wn1 vdd vss swallow_counter_flop
xw2 wnext2 clock w2 vdd vss swallow_counter_flop
xwn2 wnextn2 clock wn2 vdd vss swallow_counter_flop

* decrement while mc is high
* mc is exactly (count != 0), so gating the decrement with it holds the count at zero.
xwdec1 w1 wn0 wn1 w0 wdec1 vdd vss swallow_counter_aoi22
xwu2 w0 w1 wu2 vdd vss swallow_counter_nor2
xwun2 wn0 wn1 wun2 vdd vss swallow_counter_nand2
xwdec2 w2 wu2 wn2 wun2 wdec2 vdd vss swallow_counter_aoi22
xsl0 load s0 sload0 vdd vss swallow_counter_nand2
xsl1 load s1 sload1 vdd vss swallow_counter_nand2
xsl2 load s2 sload2 vdd vss swallow_counter_nand2
xwl0 loadb mc wn0 wload0 vdd vss swallow_counter_nand3
xwl1 loadb mc wdec1 wload1 vdd vss swallow_counter_nand3
xwl2 loadb mc wdec2 wload2 vdd vss swallow_counter_nand3
xwnext0 sload0 wload0 wnext0 vdd vss swallow_counter_nand2
xwnext1 sload1 wload1 wnext1 vdd vss swallow_counter_nand2
xwnext2 sload2 wload2 wnext2 vdd vss swallow_counter_nand2
xwnextn0 wnext0 wnextn0 vdd vss swallow_counter_inv
xwnextn1 wnext1 wnextn1 vdd vss swallow_counter_inv
xwnextn2 wnext2 wnextn2 vdd vss swallow_counter_inv

* modulus control
* Registered, so mc has no decode glitch and settles one flop delay after the clock.
xmany wn1 wn2 many vdd vss swallow_counter_nand2
xml loadb many mload vdd vss swallow_counter_nand2
xsnz_load load swallow_any snz_load vdd vss swallow_counter_nand2
xmnext snz_load mload mnext vdd vss swallow_counter_nand2
xmc mnext clock mc vdd vss swallow_counter_flop

* period start, one cycle after the load
xstart load clock start vdd vss swallow_counter_flop

* half period
* The count is compared with P/2 + 1 and the match registered, so div_p falls after exactly
* ceil(P/2) cycles high without a long decode path.
xhalf_and12n p1 p2 half_and12n vdd vss swallow_counter_nand2
xhalf_and12 half_and12n half_and12 vdd vss swallow_counter_inv
xhalf_and123n p1 p2 p3 half_and123n vdd vss swallow_counter_nand3
xhalf_and123 half_and123n half_and123 vdd vss swallow_counter_inv
xhalf_h1 p2 pn2 p1 pn1 h1 vdd vss swallow_counter_mux
xhalf_h2 p3 pn3 half_and12 half_and12n h2 vdd vss swallow_counter_mux
xhalf_h3 p4 pn4 half_and123 half_and123n h3 vdd vss swallow_counter_mux
xhalf_h4n p4 half_and123 hn4 vdd vss swallow_counter_nand2
xhalf_h4 hn4 h4 vdd vss swallow_counter_inv
xhalf_hn1 h1 hn1 vdd vss swallow_counter_inv
xhalf_hn2 h2 hn2 vdd vss swallow_counter_inv
xhalf_hn3 h3 hn3 vdd vss swallow_counter_inv
xhalf0 c0 cn0 p1 pn1 half0 vdd vss swallow_counter_mux
xhalf1 cn1 c1 h1 hn1 half1 vdd vss swallow_counter_mux
xhalf2 cn2 c2 h2 hn2 half2 vdd vss swallow_counter_mux
xhalf3 cn3 c3 h3 hn3 half3 vdd vss swallow_counter_mux
xhalf4 cn4 c4 h4 hn4 half4 vdd vss swallow_counter_mux
xhalf_a half0 half1 half2 half_a vdd vss swallow_counter_nand3
xhalf_b half3 half4 half_b vdd vss swallow_counter_nand2
xhalf half_a half_b at_half vdd vss swallow_counter_nor2
xhalf_reg at_half clock past_half vdd vss swallow_counter_flop

* divider output
* set at the period start, cleared past the half, low while held
xkeep div_n past_half keep vdd vss swallow_counter_nor2
xset start keep setn vdd vss swallow_counter_nor2
xdivp hold setn divnext vdd vss swallow_counter_nor2
xdivn divnext divnext_n vdd vss swallow_counter_inv

* output flops
* Two matched flops with equal loads give div_p and div_n the same clock-to-output delay.
* 10 fF detector input and wire on each pin
xoutp divnext clock div_p vdd vss swallow_counter_flop ws=1.5u wq=2u
xoutn divnext_n clock div_n vdd vss swallow_counter_flop ws=1.5u wq=2u
* matches the div_n load
xdiv_p_load div_p div_p_load vdd vss swallow_counter_inv wn=0.4u wp=1.6u

* wire
cw_pn4 pn4 vss 1f $ wire
cw_pn3 pn3 vss 1f $ wire
cw_pn2 pn2 vss 1f $ wire
cw_pn1 pn1 vss 1f $ wire
cw_swallow_zero swallow_zero vss 1f $ wire
cw_swallow_any swallow_any vss 1f $ wire
cw_sync1 sync1 vss 1f $ wire
cw_hold hold vss 1f $ wire
cw_next0 next0 vss 1f $ wire
cw_c0 c0 vss 1f $ wire
cw_nextn0 nextn0 vss 1f $ wire
cw_cn0 cn0 vss 1f $ wire
cw_next1 next1 vss 1f $ wire
cw_c1 c1 vss 1f $ wire
cw_nextn1 nextn1 vss 1f $ wire
cw_cn1 cn1 vss 1f $ wire
cw_next2 next2 vss 1f $ wire
cw_c2 c2 vss 1f $ wire
cw_nextn2 nextn2 vss 1f $ wire
cw_cn2 cn2 vss 1f $ wire
cw_next3 next3 vss 1f $ wire
cw_c3 c3 vss 1f $ wire
cw_nextn3 nextn3 vss 1f $ wire
cw_cn3 cn3 vss 1f $ wire
cw_next4 next4 vss 1f $ wire
cw_c4 c4 vss 1f $ wire
cw_nextn4 nextn4 vss 1f $ wire
cw_cn4 cn4 vss 1f $ wire
cw_two_a two_a vss 1f $ wire
cw_two_b two_b vss 1f $ wire
cw_at_two at_two vss 1f $ wire
cw_load_next_n load_next_n vss 1f $ wire
cw_load_next load_next vss 1f $ wire
cw_load load vss 3f $ wire, to the load gates
cw_loadb loadb vss 3f $ wire, to the load gates
cw_t2 t2 vss 1f $ wire
cw_tn2 tn2 vss 1f $ wire
cw_t3 t3 vss 1f $ wire
cw_tn3 tn3 vss 1f $ wire
cw_n23 n23 vss 1f $ wire
cw_nn23 nn23 vss 1f $ wire
cw_tn4 tn4 vss 1f $ wire
cw_t4 t4 vss 1f $ wire
cw_dec0 dec0 vss 1f $ wire
cw_dec1 dec1 vss 1f $ wire
cw_dec2 dec2 vss 1f $ wire
cw_dec3 dec3 vss 1f $ wire
cw_dec4 dec4 vss 1f $ wire
cw_wnext0 wnext0 vss 1f $ wire
cw_w0 w0 vss 1f $ wire
cw_wnextn0 wnextn0 vss 1f $ wire
cw_wn0 wn0 vss 1f $ wire
cw_wnext1 wnext1 vss 1f $ wire
cw_w1 w1 vss 1f $ wire
cw_wnextn1 wnextn1 vss 1f $ wire
cw_wn1 wn1 vss 1f $ wire
cw_wnext2 wnext2 vss 1f $ wire
cw_w2 w2 vss 1f $ wire
cw_wnextn2 wnextn2 vss 1f $ wire
cw_wn2 wn2 vss 1f $ wire
cw_wdec1 wdec1 vss 1f $ wire
cw_wu2 wu2 vss 1f $ wire
cw_wun2 wun2 vss 1f $ wire
cw_wdec2 wdec2 vss 1f $ wire
cw_sload0 sload0 vss 1f $ wire
cw_sload1 sload1 vss 1f $ wire
cw_sload2 sload2 vss 1f $ wire
cw_wload0 wload0 vss 1f $ wire
cw_wload1 wload1 vss 1f $ wire
cw_wload2 wload2 vss 1f $ wire
cw_many many vss 1f $ wire
cw_mload mload vss 1f $ wire
cw_snz_load snz_load vss 1f $ wire
cw_mnext mnext vss 1f $ wire
cw_start start vss 1f $ wire
cw_half_and12n half_and12n vss 1f $ wire
cw_half_and12 half_and12 vss 1f $ wire
cw_half_and123n half_and123n vss 1f $ wire
cw_half_and123 half_and123 vss 1f $ wire
cw_h1 h1 vss 1f $ wire
cw_h2 h2 vss 1f $ wire
cw_h3 h3 vss 1f $ wire
cw_hn4 hn4 vss 1f $ wire
cw_h4 h4 vss 1f $ wire
cw_hn1 hn1 vss 1f $ wire
cw_hn2 hn2 vss 1f $ wire
cw_hn3 hn3 vss 1f $ wire
cw_half0 half0 vss 1f $ wire
cw_half1 half1 vss 1f $ wire
cw_half2 half2 vss 1f $ wire
cw_half3 half3 vss 1f $ wire
cw_half4 half4 vss 1f $ wire
cw_half_a half_a vss 1f $ wire
cw_half_b half_b vss 1f $ wire
cw_at_half at_half vss 1f $ wire
cw_past_half past_half vss 1f $ wire
cw_keep keep vss 1f $ wire
cw_setn setn vss 1f $ wire
cw_divnext divnext vss 1f $ wire
cw_divnext_n divnext_n vss 1f $ wire
cw_div_p_load div_p_load vss 1f $ wire
cw_mc mc vss 2f $ wire, to the output pin
cw_div_p div_p vss 2f $ wire, to the output pin
cw_div_n div_n vss 2f $ wire, to the output pin

.ends swallow_counter

* TSPC flop, rising edge
.subckt swallow_counter_flop d clock q vdd vss ws=1u wq=1u
* input stage, transparent while the clock is low
* wide pull-up stack for a short setup time
xp1 stack d vdd vdd sg13_lv_pmos w=2u l=0.13u
xp2 first clock stack vdd sg13_lv_pmos w=2u l=0.13u
xn1 first d vss vss sg13_lv_nmos w=0.6u l=0.13u
* precharged stage, 1u for a 30 ps discharge
xp3 second clock vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xn2 second first foot vss sg13_lv_nmos w=1u l=0.13u
xn3 foot clock vss vss sg13_lv_nmos w=1u l=0.13u
* output stage, p doubled for the slower falling output
xp4 third second vdd vdd sg13_lv_pmos w={2*ws} l=0.13u
xn4 third clock tail vss sg13_lv_nmos w={ws} l=0.13u
xn5 tail second vss vss sg13_lv_nmos w={ws} l=0.13u
* outputs
* wq=1u drives about 20 fF, wider for the heavy fanouts
xqn q third vss vss sg13_lv_nmos w={wq} l=0.13u
xqp q third vdd vdd sg13_lv_pmos w={2*wq} l=0.13u
cw_stack stack vss 0.5f $ wire
cw_first first vss 1f $ wire
cw_second second vss 1f $ wire
cw_foot foot vss 0.5f $ wire
cw_third third vss 1f $ wire
cw_tail tail vss 0.5f $ wire
cw_q q vss 1f $ wire
.ends swallow_counter_flop

* transmission-gate selector, y = sel ? b : a
.subckt swallow_counter_mux a b sel seln y vdd vss
* minimum pair, it only passes static settings and the count
xan a seln y vss sg13_lv_nmos w=0.5u l=0.13u
xap a sel y vdd sg13_lv_pmos w=0.7u l=0.13u
xbn b sel y vss sg13_lv_nmos w=0.5u l=0.13u
xbp b seln y vdd sg13_lv_pmos w=0.7u l=0.13u
.ends swallow_counter_mux

.subckt swallow_counter_inv a y vdd vss wn=0.4u wp=0.8u
* 2:1 for a mid-supply trip point
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends swallow_counter_inv

.subckt swallow_counter_nand2 a b y vdd vss
* series n doubled against the 0.4/0.8 inverter
xna y a mid vss sg13_lv_nmos w=0.8u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=0.8u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
.ends swallow_counter_nand2

.subckt swallow_counter_nand3 a b c y vdd vss
* series n tripled
xna y a mid1 vss sg13_lv_nmos w=1.2u l=0.13u
xnb mid1 b mid2 vss sg13_lv_nmos w=1.2u l=0.13u
xnc mid2 c vss vss sg13_lv_nmos w=1.2u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.8u l=0.13u
.ends swallow_counter_nand3

.subckt swallow_counter_aoi221 a b c d e y vdd vss
* three p in series, so 2.4u each for a rise near the inverter
xna y a mid1 vss sg13_lv_nmos w=1.2u l=0.13u
xnb mid1 b vss vss sg13_lv_nmos w=1.2u l=0.13u
xnc y c mid2 vss sg13_lv_nmos w=1.2u l=0.13u
xnd mid2 d vss vss sg13_lv_nmos w=1.2u l=0.13u
xne y e vss vss sg13_lv_nmos w=0.6u l=0.13u
xpa top a vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xpb top b vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xpc low c top vdd sg13_lv_pmos w=2.4u l=0.13u
xpd low d top vdd sg13_lv_pmos w=2.4u l=0.13u
xpe y e low vdd sg13_lv_pmos w=2.4u l=0.13u
.ends swallow_counter_aoi221

.subckt swallow_counter_aoi21 a b c y vdd vss
* two p in series, 1.6u each
xna y a mid vss sg13_lv_nmos w=1.2u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=1.2u l=0.13u
xnc y c vss vss sg13_lv_nmos w=0.6u l=0.13u
xpa top a vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xpb top b vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xpc y c top vdd sg13_lv_pmos w=1.6u l=0.13u
.ends swallow_counter_aoi21

.subckt swallow_counter_aoi22 a b c d y vdd vss
* two in series both ways, doubled
xna y a mid1 vss sg13_lv_nmos w=0.8u l=0.13u
xnb mid1 b vss vss sg13_lv_nmos w=0.8u l=0.13u
xnc y c mid2 vss sg13_lv_nmos w=0.8u l=0.13u
xnd mid2 d vss vss sg13_lv_nmos w=0.8u l=0.13u
xpa top a vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xpb top b vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xpc y c top vdd sg13_lv_pmos w=1.6u l=0.13u
xpd y d top vdd sg13_lv_pmos w=1.6u l=0.13u
.ends swallow_counter_aoi22

.subckt swallow_counter_nor2 a b y vdd vss
* drives the borrow fanout, p 4x the series inverter
xna y a vss vss sg13_lv_nmos w=0.6u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.6u l=0.13u
xpa mid a vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xpb y b mid vdd sg13_lv_pmos w=2.4u l=0.13u
.ends swallow_counter_nor2

.subckt swallow_counter_nor3 a b c y vdd vss
* three p in series, 2.4u each
xna y a vss vss sg13_lv_nmos w=0.4u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.4u l=0.13u
xnc y c vss vss sg13_lv_nmos w=0.4u l=0.13u
xpa mid1 a vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xpb mid2 b mid1 vdd sg13_lv_pmos w=2.4u l=0.13u
xpc y c mid2 vdd sg13_lv_pmos w=2.4u l=0.13u
.ends swallow_counter_nor3
