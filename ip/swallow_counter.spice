* Pulse-swallow counter, lean version
.subckt swallow_counter pre_clk p4 p3 p2 p1 p0 s2 s1 s0 restart mc div_p div_n vdd vss

* clock buffer
* nine flops of about 8 fF clock load each plus the spine
xclock1 pre_clk clock_b vdd vss swallow_counter_inv wn=2u wp=4u
xclock2 clock_b clock vdd vss swallow_counter_inv wn=10u wp=20u
cw_clock_b clock_b vss 1f $ wire
cw_clock clock vss 10f $ wire, spine to every flop

* restart synchroniser
* The load flop is the second stage, so hold reaches the counter two edges after restart.
xsync restart clock hold_n vdd vss swallow_counter_tspc

* program counter, P down to 1
* Each flop leaves its complement on the dynamic third node, which drives gates only. The
* transmission gates take their data from static nodes to avoid charge sharing.
* c drives about 10 fF of gates, hence the wide inverters.
xbit0 d0 clock cn0 vdd vss swallow_counter_tspc ws=2u
xbit1 d1 clock cn1 vdd vss swallow_counter_tspc ws=2u
xbit2 d2 clock cn2 vdd vss swallow_counter_tspc ws=2u
xbit3 d3 clock cn3 vdd vss swallow_counter_tspc ws=2u
xbit4 d4 clock cn4 vdd vss swallow_counter_tspc ws=2u
xc0 cn0 c0 vdd vss swallow_counter_inv wn=1u wp=2u
xc1 cn1 c1 vdd vss swallow_counter_inv wn=1u wp=2u
xc2 cn2 c2 vdd vss swallow_counter_inv wn=1u wp=2u
xc3 cn3 c3 vdd vss swallow_counter_inv wn=1u wp=2u
xc4 cn4 c4 vdd vss swallow_counter_inv wn=1u wp=2u
xc0_static c0 c0_b vdd vss swallow_counter_inv wn=0.6u wp=1.2u

* borrow, one gate deep
* A rippled borrow does not meet setup at 2.4 GHz, so every borrow and its complement is
* decoded straight from the flops, the complement from the earlier dynamic node.
xb2 c1 c0 b2 vdd vss swallow_counter_nor2
xbn2 cn0 cn1 bn2 vdd vss swallow_counter_nand2
xb3 c2 c1 c0 b3 vdd vss swallow_counter_nor3
xbn3 cn0 cn1 cn2 bn3 vdd vss swallow_counter_nand3
xb4 c3 c2 c1 c0 b4 vdd vss swallow_counter_nor4
xbn4 cn0 cn1 cn2 cn3 bn4 vdd vss swallow_counter_nand4

* decrement, bit XOR borrow
* c selects between the static borrow and its complement
xt1 c0_b c0 c1 cn1 t1 vdd vss swallow_counter_mux
xt2 b2 bn2 c2 cn2 t2 vdd vss swallow_counter_mux
xt3 b3 bn3 c3 cn3 t3 vdd vss swallow_counter_mux
xt4 b4 bn4 c4 cn4 t4 vdd vss swallow_counter_mux

* load P
xd0 c0_b p0 load load_n d0 vdd vss swallow_counter_mux
xd1 t1 p1 load load_n d1 vdd vss swallow_counter_mux
xd2 t2 p2 load load_n d2 vdd vss swallow_counter_mux
xd3 t3 p3 load load_n d3 vdd vss swallow_counter_mux
xd4 t4 p4 load load_n d4 vdd vss swallow_counter_mux

* load select, registered one cycle early at count 2
xhigh_zero c3 c4 high_zero vdd vss swallow_counter_nor2
xtwo_n cn0 c1 cn2 high_zero two_n vdd vss swallow_counter_nand4
xload_next two_n hold_n load_next vdd vss swallow_counter_nand2
* load drives ten transmission gates and the output gate, about 25 fF
xload_flop load_next clock load_n vdd vss swallow_counter_tspc ws=2u
xload load_n load vdd vss swallow_counter_inv wn=1u wp=2u

* modulus control, registered count <= S
* The comparison ripples from bit 0 through two inverting majority gates. The rippled input
* always takes the gate's input nearest the output, which is what meets setup at 2.4 GHz.
xs1_n s1 s1_n vdd vss swallow_counter_inv
xgreater0 s0 cn0 greater0 vdd vss swallow_counter_nor2
xless1 c1 s1_n greater0 less1 vdd vss swallow_counter_majority_n
xgreater2 cn2 s2 less1 greater2 vdd vss swallow_counter_majority_n
xmc_next c4 c3 greater2 mc_next vdd vss swallow_counter_nor3
xmc_flop mc_next clock mc_n vdd vss swallow_counter_tspc
xmc mc_n mc vdd vss swallow_counter_inv wn=0.6u wp=1.2u

* divider output, high from the period start while count >= 8
* Gating with load keeps div_p low while held, so the first rising edge after restart has
* a fixed delay for any P. This gives one clean edge a period for P from 9 to 31.
xdiv_next high_zero load div_next vdd vss swallow_counter_nor2
xdiv_flop div_next clock div_b vdd vss swallow_counter_tspc ws=2u
xdiv_p div_b div_p vdd vss swallow_counter_inv wn=1u wp=2u
xdiv_n div_p div_n vdd vss swallow_counter_inv wn=1u wp=2u

* wire
cw_hold_n hold_n vss 1f $ wire
cw_d0 d0 vss 1f $ wire
cw_d1 d1 vss 1f $ wire
cw_d2 d2 vss 1f $ wire
cw_d3 d3 vss 1f $ wire
cw_d4 d4 vss 1f $ wire
cw_c0 c0 vss 2f $ wire
cw_c1 c1 vss 2f $ wire
cw_c2 c2 vss 2f $ wire
cw_c3 c3 vss 2f $ wire
cw_c4 c4 vss 2f $ wire
cw_c0_b c0_b vss 1f $ wire
cw_b2 b2 vss 1f $ wire
cw_bn2 bn2 vss 1f $ wire
cw_b3 b3 vss 1f $ wire
cw_bn3 bn3 vss 1f $ wire
cw_b4 b4 vss 1f $ wire
cw_bn4 bn4 vss 1f $ wire
cw_t1 t1 vss 1f $ wire
cw_t2 t2 vss 1f $ wire
cw_t3 t3 vss 1f $ wire
cw_t4 t4 vss 1f $ wire
cw_high_zero high_zero vss 1f $ wire
cw_two_n two_n vss 1f $ wire
cw_load_next load_next vss 1f $ wire
cw_load load vss 3f $ wire, along the counter
cw_s1_n s1_n vss 1f $ wire
cw_greater0 greater0 vss 1f $ wire
cw_less1 less1 vss 1f $ wire
cw_greater2 greater2 vss 1f $ wire
cw_mc_next mc_next vss 1f $ wire
cw_div_next div_next vss 1f $ wire
cw_mc mc vss 2f $ wire, to the output pin
cw_div_p div_p vss 2f $ wire, to the output pin
cw_div_n div_n vss 2f $ wire, to the output pin

.ends swallow_counter

* TSPC flop, rising edge, output qn is the complement of d
* qn floats while the clock is low, so it only drives gates.
.subckt swallow_counter_tspc d clock qn vdd vss ws=1u
xp1 stack d vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xp2 first clock stack vdd sg13_lv_pmos w=1.5u l=0.13u
xn1 first d vss vss sg13_lv_nmos w=0.6u l=0.13u
xp3 second clock vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 second first foot vss sg13_lv_nmos w=1.5u l=0.13u
xn3 foot clock vss vss sg13_lv_nmos w=1.5u l=0.13u
xp4 qn second vdd vdd sg13_lv_pmos w={1.6*ws} l=0.13u
xn4 qn clock tail vss sg13_lv_nmos w={ws} l=0.13u
xn5 tail second vss vss sg13_lv_nmos w={ws} l=0.13u
cw_first first vss 1f $ wire
cw_second second vss 1f $ wire
cw_qn qn vss 1f $ wire
.ends swallow_counter_tspc

* transmission-gate selector, y = sel ? b : a
.subckt swallow_counter_mux a b sel sel_n y vdd vss
xan a sel_n y vss sg13_lv_nmos w=0.6u l=0.13u
xap a sel y vdd sg13_lv_pmos w=0.8u l=0.13u
xbn b sel y vss sg13_lv_nmos w=0.6u l=0.13u
xbp b sel_n y vdd sg13_lv_pmos w=0.8u l=0.13u
.ends swallow_counter_mux

* inverting majority, mirror form, c is the fast input
.subckt swallow_counter_majority_n a b c y vdd vss
xn1 y a nab vss sg13_lv_nmos w=0.8u l=0.13u
xn2 nab b vss vss sg13_lv_nmos w=0.8u l=0.13u
xn3 y c nc vss sg13_lv_nmos w=1.2u l=0.13u
xn4 nc a vss vss sg13_lv_nmos w=1.2u l=0.13u
xn5 nc b vss vss sg13_lv_nmos w=1.2u l=0.13u
xp1 y a pab vdd sg13_lv_pmos w=1.6u l=0.13u
xp2 pab b vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xp3 y c pc vdd sg13_lv_pmos w=2.4u l=0.13u
xp4 pc a vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xp5 pc b vdd vdd sg13_lv_pmos w=2.4u l=0.13u
.ends swallow_counter_majority_n

.subckt swallow_counter_inv a y vdd vss wn=0.4u wp=0.8u
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends swallow_counter_inv

.subckt swallow_counter_nand2 a b y vdd vss
xna y a mid vss sg13_lv_nmos w=0.8u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=0.8u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
.ends swallow_counter_nand2

.subckt swallow_counter_nand4 a b c d y vdd vss
xna y a mid1 vss sg13_lv_nmos w=1.2u l=0.13u
xnb mid1 b mid2 vss sg13_lv_nmos w=1.2u l=0.13u
xnc mid2 c mid3 vss sg13_lv_nmos w=1.2u l=0.13u
xnd mid3 d vss vss sg13_lv_nmos w=1.2u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpd y d vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends swallow_counter_nand4

.subckt swallow_counter_nand3 a b c y vdd vss
xna y a mid1 vss sg13_lv_nmos w=1.2u l=0.13u
xnb mid1 b mid2 vss sg13_lv_nmos w=1.2u l=0.13u
xnc mid2 c vss vss sg13_lv_nmos w=1.2u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends swallow_counter_nand3

.subckt swallow_counter_nor2 a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u
xpb y b mid vdd sg13_lv_pmos w=2u l=0.13u
.ends swallow_counter_nor2

.subckt swallow_counter_nor3 a b c y vdd vss
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
xnc y c vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa mid1 a vdd vdd sg13_lv_pmos w=2.4u l=0.13u
xpb mid2 b mid1 vdd sg13_lv_pmos w=2.4u l=0.13u
xpc y c mid2 vdd sg13_lv_pmos w=2.4u l=0.13u
.ends swallow_counter_nor3

.subckt swallow_counter_nor4 a b c d y vdd vss
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u
xnc y c vss vss sg13_lv_nmos w=0.5u l=0.13u
xnd y d vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa mid1 a vdd vdd sg13_lv_pmos w=3u l=0.13u
xpb mid2 b mid1 vdd sg13_lv_pmos w=3u l=0.13u
xpc mid3 c mid2 vdd sg13_lv_pmos w=3u l=0.13u
xpd y d mid3 vdd sg13_lv_pmos w=3u l=0.13u
.ends swallow_counter_nor4
