* Pulse-swallow counter, divide-by-2/3 front end
* A 2/3 stage at pre_clk rate steps a 4-bit count of P/2 once per stage cycle, and the stage
* stretches one stage cycle a period to three cycles when P is odd. Every single-cycle path at
* pre_clk is one flop, at most one inverter and one gate. The count and its decodes have at
* least two cycles.
.subckt swallow_counter pre_clk p4 p3 p2 p1 p0 s2 s1 s0 restart mc div_p div_n vdd vss

* clock buffer, nine flops, the latch and two clock gates on clock
* The x flop needs most of the high phase and the enable latch most of the low phase at the
* slow corner. A buffer skewed for a long low phase left clock high for only 165 ps of a 430 ps
* period at 4.65 GHz. These sizes give about 190 ps high and 240 ps low there.
* The full-rate devices are drawn in fingers, because a single finger has nearly twice the drain
* area per micron in this kit. That brought clock's rising edge from 170 to about 120 ps after
* pre_clk at the slow corner, and the 3u/9u first stage keeps its low phase at 5.2 GHz.
xclock1 pre_clk clock_b vdd vss swallow_counter_inv wn=3u wp=9u ng=2
xclock2 clock_b clock vdd vss swallow_counter_inv wn=14u wp=32u ng=8

* restart synchroniser and a third stage for the count
xsync1 restart clock sync_n vdd vss swallow_counter_tspc
xsync2 sync_n clock hold vdd vss swallow_counter_tspc
xhold_b hold hold_b vdd vss swallow_counter_inv
xsync3 hold clock hold2_b vdd vss swallow_counter_tspc
xhold2 hold2_b hold2 vdd vss swallow_counter_inv

* 2/3 stage
* States x (one cycle a stage cycle), y (the stretch) and neither. hold parks it at x, where
* the count clock runs every cycle, so the count loads P/2 while held. The x flop takes its
* gate in the first stage, so the x loop is that one flop.
* x drives about 30 fF and must fall within one high phase of clock, which is only 150 ps at
* the slow corner after a divide-by-3 period, hence the 6u output stage.
xx_flop x y hold_b clock x vdd vss swallow_counter_tspc_oai21 ws=6u
xx_b x x_b vdd vss swallow_counter_inv wn=1u wp=2u
* x floats while clock is low, and the precharge of the flop's second node lifts it above
* vdd at the fast corner. The keeper's pull-up is cut off while clock is high, so it holds x
* at vdd without fighting its fall. It is 2u to clamp the larger lift of the fingered flop.
xx_hold_n x x_b vss vss sg13_lv_nmos w=0.15u l=0.5u
xx_hold_p x_hold x_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xx_hold_clock x clock x_hold vdd sg13_lv_pmos w=2u l=0.13u
xy_next hold_b x stretch y_next vdd vss swallow_counter_nand3
xy_flop y_next clock y vdd vss swallow_counter_tspc ws=2u

* count clock, thirteen flops, one pulse a stage cycle at the edge that ends x
* The latch is open while clock is low, so count_clock only ever passes whole high phases. x
* settles late in the high phase at the slow corner, so the latch and enable are sized to pass
* it within the low phase.
xlatch_clock clock latch_clock_b vdd vss swallow_counter_inv wn=2u wp=4u
xenable_b x clock latch_clock_b enable_b vdd vss swallow_counter_latch
xenable enable_b enable vdd vss swallow_counter_inv wn=2.5u wp=5u
* Both gates are skewed for a fast rising count_clock. Balanced, they delayed it by 120 ps at
* the slow corner and left the count flops a 120 ps pulse.
xcount_clock_b clock enable count_clock_b vdd vss swallow_counter_nand2 wn=12u wp=4u ng=4
xcount_clock count_clock_b count_clock vdd vss swallow_counter_inv wn=8u wp=24u ng=4

* count, P/2 down to 1
xv0_flop v0_next count_clock v0_dyn vdd vss swallow_counter_tspc_slow
xv1_flop v1_next count_clock v1_dyn vdd vss swallow_counter_tspc_slow
xv2_flop v2_next count_clock v2_dyn vdd vss swallow_counter_tspc_slow
xv3_flop v3_next count_clock v3_dyn vdd vss swallow_counter_tspc_slow
xv0 v0_dyn v0 vdd vss swallow_counter_inv wn=1u wp=2u
xv1 v1_dyn v1 vdd vss swallow_counter_inv wn=1u wp=2u
xv2 v2_dyn v2 vdd vss swallow_counter_inv wn=1u wp=2u
xv3 v3_dyn v3 vdd vss swallow_counter_inv wn=1u wp=2u
xv0_b v0 v0_b vdd vss swallow_counter_inv wn=1u wp=2u
xv1_b v1 v1_b vdd vss swallow_counter_inv wn=1u wp=2u
xv2_b v2 v2_b vdd vss swallow_counter_inv wn=1u wp=2u
xv3_b v3 v3_b vdd vss swallow_counter_inv wn=1u wp=2u

* decrement
xzero2 v1 v0 zero2 vdd vss swallow_counter_nor2
xzero2_b v1_b v0_b zero2_b vdd vss swallow_counter_nand2
xzero3 v2 v1 v0 zero3 vdd vss swallow_counter_nor3
xzero3_b v2_b v1_b v0_b zero3_b vdd vss swallow_counter_nand3
xt1_b v1 v0 v1_b v0_b t1_b vdd vss swallow_counter_aoi22
xt2_b v2 zero2_b v2_b zero2 t2_b vdd vss swallow_counter_aoi22
xt3_b v3 zero3_b v3_b zero3 t3_b vdd vss swallow_counter_aoi22

* load P/2 at 1, and while held
* Count 2 is registered as at_one for the next stage cycle, so the load select is one gate
* from a flop.
xtwo_b v3_b v2_b v1 v0_b two_b vdd vss swallow_counter_nand4
xone_flop two_b count_clock at_one vdd vss swallow_counter_tspc_slow ws=1.5u
xload_b hold2 at_one load_b vdd vss swallow_counter_nor2 wn=2u wp=6u
xload load_b load vdd vss swallow_counter_inv wn=3u wp=6u
xp1_b p1 p1_b vdd vss swallow_counter_inv
xp2_b p2 p2_b vdd vss swallow_counter_inv
xp3_b p3 p3_b vdd vss swallow_counter_inv
xp4_b p4 p4_b vdd vss swallow_counter_inv
xv0_next load p1_b load_b v0 v0_next vdd vss swallow_counter_aoi22
xv1_next load p2_b load_b t1_b v1_next vdd vss swallow_counter_aoi22
xv2_next load p3_b load_b t2_b v2_next vdd vss swallow_counter_aoi22
xv3_next load p4_b load_b t3_b v3_next vdd vss swallow_counter_aoi22

* stretch when P is odd, in the stage cycle that ends with the load
* Registered like at_one, so the y flop sees it straight from a flop.
xtwo two_b two vdd vss swallow_counter_inv
xstretch_next p0 two stretch_next vdd vss swallow_counter_nand2
xstretch_flop stretch_next count_clock stretch vdd vss swallow_counter_tspc_slow ws=1u
xstretch_b stretch stretch_b vdd vss swallow_counter_inv

* modulus window, S cycles from the second stage cycle after the stretch
* Two shift registers, loaded with the load, hold the window: one for the first halves of
* stage cycles (ceil(S/2) of them) and one for the second halves (floor(S/2)). This needs
* S at most P - 5 for odd P and P - 4 for even P, which holds for every S from P = 12 up.
xs2_b s2 s2_b vdd vss swallow_counter_inv
xs1_b s1 s1_b vdd vss swallow_counter_inv
xs0_b s0 s0_b vdd vss swallow_counter_inv
xhalf1 s2_b s1_b half1 vdd vss swallow_counter_nand2
xhalf2 s2_b half2 vdd vss swallow_counter_inv
xhalf3 s2_b s1_b half3 vdd vss swallow_counter_nor2
xround1 s2_b s1_b s0_b round1 vdd vss swallow_counter_nand3
xround2 s1_b s0_b s2_b round2 vdd vss swallow_counter_oai21
xround3 s1_b s0_b s2_b round3 vdd vss swallow_counter_aoi21
xround4 s2_b s1_b s0_b round4 vdd vss swallow_counter_nor3
xfirst3_next load round4 first3_next vdd vss swallow_counter_nand2
xfirst3_flop first3_next count_clock first3 vdd vss swallow_counter_tspc_slow
xfirst2_next load round3 load_b first3 first2_next vdd vss swallow_counter_aoi22
xfirst2_flop first2_next count_clock first2 vdd vss swallow_counter_tspc_slow
xfirst1_next load round2 load_b first2 first1_next vdd vss swallow_counter_aoi22
xfirst1_flop first1_next count_clock first1 vdd vss swallow_counter_tspc_slow
xfirst0_next load round1 load_b first1 first0_next vdd vss swallow_counter_aoi22
xfirst0_flop first0_next count_clock first vdd vss swallow_counter_tspc_slow
xsecond2_next load half3 second2_next vdd vss swallow_counter_nand2
xsecond2_flop second2_next count_clock second2 vdd vss swallow_counter_tspc_slow
xsecond1_next load half2 load_b second2 second1_next vdd vss swallow_counter_aoi22
xsecond1_flop second1_next count_clock second1 vdd vss swallow_counter_tspc_slow
xsecond0_next load half1 load_b second1 second0_next vdd vss swallow_counter_aoi22
xsecond0_flop second0_next count_clock second vdd vss swallow_counter_tspc_slow

* second-half flag, taken at the edge that ends x
xsecond_next x second x_b second_flag second_next vdd vss swallow_counter_aoi22 wn=0.5u wp=1u
xsecond_flop second_next clock second_flag vdd vss swallow_counter_tspc

* second cycle of a stage cycle, neither x nor y
xhalf_next x stretch_b y half_next vdd vss swallow_counter_aoi21 wn=0.5u wp=1u
xhalf_flop half_next clock second_half vdd vss swallow_counter_tspc

* modulus control, decided two cycles ahead
* A cycle two ahead of x is the first half of the next stage cycle, or the stretched cycle,
* which the window never covers, and two ahead of second_half is a second half. The last
* flop runs on pre_clk itself, with no clock buffer before mc, and a keeper holds mc while
* pre_clk is low. As on x, the keeper's pull-up works only while pre_clk is low, where it
* clamps the lift from the precharge (mc reached 1.36 V at the fast corner with a weak keeper).
xmc_early x first second_half second_flag clock mc_early_b vdd vss swallow_counter_tspc_aoi22
xmc_flop mc_early_b pre_clk mc vdd vss swallow_counter_tspc_out
xmc_keep mc mc_keep vdd vss swallow_counter_inv wn=0.3u wp=0.6u
* The 0.3u/0.13u hold-down holds mc at vss against the dip of the faster output stage.
xmc_hold_n mc mc_keep vss vss sg13_lv_nmos w=0.3u l=0.13u
xmc_hold_p mc_hold mc_keep vdd vdd sg13_lv_pmos w=2u l=0.13u
xmc_hold_clock mc pre_clk mc_hold vdd sg13_lv_pmos w=2u l=0.13u

* divider output, high from the load while the count is 4 or more
* Held low while the count loads, so the first rising edge after restart comes as many
* cycles after the load as every other one, and a fixed number after restart for any P.
xdiv_b v3 v2 load_b div_b vdd vss swallow_counter_oai21
xdiv div_b div vdd vss swallow_counter_inv

* matched outputs
* div_p and div_n each come from their own flop through the same path, on a copy of the count
* clock of their own for sharp edges. One flop's output rises while the other's falls, so the
* flops are sized for equal rise and fall delay and cross-coupled inverters at both ends pull
* the pair together.
xout_clock_b clock enable out_clock_b vdd vss swallow_counter_nand2 wn=4u wp=1.5u ng=2
xout_clock out_clock_b out_clock vdd vss swallow_counter_inv wn=2u wp=8u ng=2
xp_flop div out_clock out_p_b vdd vss swallow_counter_tspc_even
xn_flop div_b out_clock out_n_b vdd vss swallow_counter_tspc_even
xcross_inner_p out_p_b out_n_b vdd vss swallow_counter_inv wn=0.5u wp=1u
xcross_inner_n out_n_b out_p_b vdd vss swallow_counter_inv wn=0.5u wp=1u
* The drivers' pull-down sets where the skew sits. At the slow corner it moves by about 3.3 ps
* for each 0.1u, and 1.565u puts the skew near the middle of its window there.
xdrive_p out_p_b div_p vdd vss swallow_counter_inv wn=1.565u wp=3u
xdrive_n out_n_b div_n vdd vss swallow_counter_inv wn=1.565u wp=3u
xcross_outer_p div_p div_n vdd vss swallow_counter_inv wn=0.5u wp=1u
xcross_outer_n div_n div_p vdd vss swallow_counter_inv wn=0.5u wp=1u

* wire
cw_clock_b clock_b vss 3f
cw_clock clock vss 10f
cw_count_clock count_clock vss 8f
cw_hold hold vss 1f
cw_hold2_b hold2_b vss 1f
cw_hold2 hold2 vss 1f
cw_x x vss 2f
cw_x_b x_b vss 2f
cw_y y vss 1f
cw_stretch stretch vss 1f
cw_two two vss 0.5f
cw_enable enable vss 1f
cw_enable_b enable_b vss 0.5f
cw_latch_clock_b latch_clock_b vss 0.5f
cw_v0 v0 vss 2f
cw_v1 v1 vss 2f
cw_v2 v2 vss 2f
cw_v3 v3 vss 2f
cw_v0_b v0_b vss 2f
cw_v1_b v1_b vss 2f
cw_v2_b v2_b vss 2f
cw_v3_b v3_b vss 2f
cw_load load vss 1f
cw_load_b load_b vss 1f
cw_at_one at_one vss 1f
cw_two_b two_b vss 1f
cw_stretch_b stretch_b vss 2f
cw_first first vss 1f
cw_second_half second_half vss 1f
cw_mc_early_b mc_early_b vss 1f
cw_mc_keep mc_keep vss 0.5f
cw_second second vss 1f
cw_second_flag second_flag vss 1f
cw_div div vss 1f
cw_div_b div_b vss 1f
cw_out_clock out_clock vss 1f
cw_out_clock_b out_clock_b vss 0.5f
cw_count_clock_b count_clock_b vss 1f
cw_mc mc vss 2f
cw_out_p_b out_p_b vss 1f
cw_out_n_b out_n_b vss 1f
cw_div_p div_p vss 2f
cw_div_n div_n vss 2f

.ends swallow_counter

* TSPC flop, rising edge, output qn is the complement of d
* qn floats while the clock is low, so it only drives gates.
.subckt swallow_counter_tspc d clock qn vdd vss ws=1u
xp1 stack d vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xp2 first clock stack vdd sg13_lv_pmos w=1.5u l=0.13u
xn1 first d vss vss sg13_lv_nmos w=0.6u l=0.13u
xp3 second clock vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 second first foot vss sg13_lv_nmos w=1.5u l=0.13u
xn3 foot clock vss vss sg13_lv_nmos w=1.5u l=0.13u
xp4 qn second vdd vdd sg13_lv_pmos w={1.6*ws} l=0.13u
xn4 qn clock tail vss sg13_lv_nmos w={ws} l=0.13u
xn5 tail second vss vss sg13_lv_nmos w={ws} l=0.13u
cw_first first vss 1f
cw_second second vss 1f
cw_qn qn vss 1f
.ends swallow_counter_tspc

* TSPC flop for the count clock, whose low phase is at least one and a half pre_clk cycles
.subckt swallow_counter_tspc_slow d clock qn vdd vss ws=0.6u
xp1 stack d vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2 first clock stack vdd sg13_lv_pmos w=0.8u l=0.13u
xn1 first d vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3 second clock vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 second first foot vss sg13_lv_nmos w=1u l=0.13u
xn3 foot clock vss vss sg13_lv_nmos w=1u l=0.13u
xp4 qn second vdd vdd sg13_lv_pmos w={1.6*ws} l=0.13u
xn4 qn clock tail vss sg13_lv_nmos w={ws} l=0.13u
xn5 tail second vss vss sg13_lv_nmos w={ws} l=0.13u
cw_first first vss 1f
cw_second second vss 1f
cw_qn qn vss 1f
.ends swallow_counter_tspc_slow

* TSPC flop with not (a b + c d) in its first stage
.subckt swallow_counter_tspc_aoi22 a b c d clock qn vdd vss ws=1.5u
xpa top_ab a vdd vdd sg13_lv_pmos w=3u l=0.13u
xpb top_ab b vdd vdd sg13_lv_pmos w=3u l=0.13u
xpc top c top_ab vdd sg13_lv_pmos w=3u l=0.13u
xpd top d top_ab vdd sg13_lv_pmos w=3u l=0.13u
xpclock first clock top vdd sg13_lv_pmos w=3u l=0.13u
xna first a mid_ab vss sg13_lv_nmos w=1u l=0.13u
xnb mid_ab b vss vss sg13_lv_nmos w=1u l=0.13u
xnc first c mid_cd vss sg13_lv_nmos w=1u l=0.13u
xnd mid_cd d vss vss sg13_lv_nmos w=1u l=0.13u
xp3 second clock vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 second first foot vss sg13_lv_nmos w=1.5u l=0.13u
xn3 foot clock vss vss sg13_lv_nmos w=1.5u l=0.13u
xp4 qn second vdd vdd sg13_lv_pmos w={1.6*ws} l=0.13u
xn4 qn clock tail vss sg13_lv_nmos w={ws} l=0.13u
xn5 tail second vss vss sg13_lv_nmos w={ws} l=0.13u
cw_first first vss 1f
cw_second second vss 1f
cw_qn qn vss 1f
.ends swallow_counter_tspc_aoi22

* TSPC flop for div_p and div_n, equal delay to a rising and a falling qn
* qn falls one stage after the clock and rises two stages after it, so the falling path is
* narrowed until the two match into the detector's inputs.
.subckt swallow_counter_tspc_even d clock qn vdd vss
xp1 stack d vdd vdd sg13_lv_pmos w=1u l=0.13u
xp2 first clock stack vdd sg13_lv_pmos w=0.8u l=0.13u
xn1 first d vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3 second clock vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 second first foot vss sg13_lv_nmos w=2u l=0.13u
xn3 foot clock vss vss sg13_lv_nmos w=2u l=0.13u
xp4 qn second vdd vdd sg13_lv_pmos w=3u l=0.13u
xn4 qn clock tail vss sg13_lv_nmos w=1.3u l=0.13u
xn5 tail second vss vss sg13_lv_nmos w=1.3u l=0.13u
cw_first first vss 1f
cw_second second vss 1f
.ends swallow_counter_tspc_even

* TSPC flop for mc, straight from pre_clk
* qn dips while second discharges when qn stays high, so second discharges through wide
* devices and the pull-down is kept under the pull-up. The clocked device sits at the foot,
* so the pre_clk edge does not couple straight into mc. The output stage and the second stage
* are drawn in fingers and sized for mc settled about 150 ps after pre_clk at the slow corner,
* both ways (164 ps with these sizes).
.subckt swallow_counter_tspc_out d clock qn vdd vss
xp1 stack d vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xp2 first clock stack vdd sg13_lv_pmos w=1.5u l=0.13u
xn1 first d vss vss sg13_lv_nmos w=1u l=0.13u
xp3 second clock vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn2 second first foot vss sg13_lv_nmos w=5u l=0.13u ng=2
xn3 foot clock vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xp4 qn second vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xn5 qn second tail vss sg13_lv_nmos w=3u l=0.13u ng=2
xn4 tail clock vss vss sg13_lv_nmos w=3u l=0.13u ng=2
cw_first first vss 1f
cw_second second vss 1f
.ends swallow_counter_tspc_out

* TSPC flop with not ((a + b) c) in its first stage, qn is that gate's value a cycle late
* The clocked device sits at the foot of the output stage, so the clock edge does not couple
* straight into the widely loaded qn.
.subckt swallow_counter_tspc_oai21 a b c clock qn vdd vss ws=1u
xpa stack a vdd vdd sg13_lv_pmos w=4.5u l=0.13u
xpb top b stack vdd sg13_lv_pmos w=4.5u l=0.13u
xpc top c vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xpclock first clock top vdd sg13_lv_pmos w=4.5u l=0.13u
xna first a mid vss sg13_lv_nmos w=1u l=0.13u
xnb first b mid vss sg13_lv_nmos w=1u l=0.13u
xnc mid c vss vss sg13_lv_nmos w=1u l=0.13u
* The precharge is 3u because at 2u the second node reached only 0.94 V in the slow corner's
* short low phase, and x then stopped at 0.3 V. A wider one lifts x further above vdd at fast.
xp3 second clock vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
* second stage wide for the 6u output stage of x
xn2 second first foot vss sg13_lv_nmos w=2.5u l=0.13u
xn3 foot clock vss vss sg13_lv_nmos w=2.5u l=0.13u
xp4 qn second vdd vdd sg13_lv_pmos w={1.6*ws} l=0.13u ng=2
xn5 qn second tail vss sg13_lv_nmos w={ws} l=0.13u ng=2
xn4 tail clock vss vss sg13_lv_nmos w={ws} l=0.13u ng=2
cw_first first vss 1f
cw_second second vss 1f
cw_qn qn vss 1f
.ends swallow_counter_tspc_oai21

* clocked inverter, open while clock is low
* The 4u/5u pull-up lets enable_b rise within a 150 ps low phase at the slow corner.
.subckt swallow_counter_latch d clock clock_b qn vdd vss
xp1 stack d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xp2 qn clock stack vdd sg13_lv_pmos w=5u l=0.13u ng=2
xn2 qn clock_b foot vss sg13_lv_nmos w=1.5u l=0.13u
xn1 foot d vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends swallow_counter_latch

.subckt swallow_counter_inv a y vdd vss wn=0.4u wp=0.8u ng=1
xn y a vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
xp y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends swallow_counter_inv

.subckt swallow_counter_nand2 a b y vdd vss wn=0.8u wp=0.8u ng=1
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
xpa y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
xpb y b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends swallow_counter_nand2

.subckt swallow_counter_nand3 a b c y vdd vss
xna y a mid1 vss sg13_lv_nmos w=1.2u l=0.13u
xnb mid1 b mid2 vss sg13_lv_nmos w=1.2u l=0.13u
xnc mid2 c vss vss sg13_lv_nmos w=1.2u l=0.13u
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends swallow_counter_nand3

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

.subckt swallow_counter_nor2 a b y vdd vss wn=0.5u wp=2u
xna y a vss vss sg13_lv_nmos w={wn} l=0.13u
xnb y b vss vss sg13_lv_nmos w={wn} l=0.13u
xpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb y b mid vdd sg13_lv_pmos w={wp} l=0.13u
.ends swallow_counter_nor2

.subckt swallow_counter_nor3 a b c y vdd vss
xna y a vss vss sg13_lv_nmos w=0.6u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.6u l=0.13u
xnc y c vss vss sg13_lv_nmos w=0.6u l=0.13u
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

* y = not (a b + c d)
.subckt swallow_counter_aoi22 a b c d y vdd vss wn=1u wp=2u
xna y a mid_ab vss sg13_lv_nmos w={wn} l=0.13u
xnb mid_ab b vss vss sg13_lv_nmos w={wn} l=0.13u
xnc y c mid_cd vss sg13_lv_nmos w={wn} l=0.13u
xnd mid_cd d vss vss sg13_lv_nmos w={wn} l=0.13u
xpa top a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb top b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c top vdd sg13_lv_pmos w={wp} l=0.13u
xpd y d top vdd sg13_lv_pmos w={wp} l=0.13u
.ends swallow_counter_aoi22

* y = not (a b + c d + e)
.subckt swallow_counter_aoi221 a b c d e y vdd vss
xna y a mid_ab vss sg13_lv_nmos w=1u l=0.13u
xnb mid_ab b vss vss sg13_lv_nmos w=1u l=0.13u
xnc y c mid_cd vss sg13_lv_nmos w=1u l=0.13u
xnd mid_cd d vss vss sg13_lv_nmos w=1u l=0.13u
xne y e vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa top a vdd vdd sg13_lv_pmos w=3u l=0.13u
xpb top b vdd vdd sg13_lv_pmos w=3u l=0.13u
xpc low c top vdd sg13_lv_pmos w=3u l=0.13u
xpd low d top vdd sg13_lv_pmos w=3u l=0.13u
xpe y e low vdd sg13_lv_pmos w=3u l=0.13u
.ends swallow_counter_aoi221

* y = not ((a + b) c)
.subckt swallow_counter_oai21 a b c y vdd vss
xna y a mid vss sg13_lv_nmos w=1u l=0.13u
xnb y b mid vss sg13_lv_nmos w=1u l=0.13u
xnc mid c vss vss sg13_lv_nmos w=1u l=0.13u
xpa stack a vdd vdd sg13_lv_pmos w=2u l=0.13u
xpb y b stack vdd sg13_lv_pmos w=2u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends swallow_counter_oai21

* y = not (a b + c)
.subckt swallow_counter_aoi21 a b c y vdd vss wn=1u wp=2u
xna y a mid vss sg13_lv_nmos w={wn} l=0.13u
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u
xnc y c vss vss sg13_lv_nmos w={wn} l=0.13u
xpa top a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpb top b vdd vdd sg13_lv_pmos w={wp} l=0.13u
xpc y c top vdd sg13_lv_pmos w={wp} l=0.13u
.ends swallow_counter_aoi21
