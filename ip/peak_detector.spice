* Peak detector with replica thresholds

.subckt peak_detector tank_p tank_n pk_high pk_alive clk amp_high amp_alive vdd vss

* input coupling
* 100 fF puts 0.94 of the tank swing on the rectifier gates and loads the tank with about 6 fF.
xcouple_p tank_p gate_p cap_cmim w=8.16u l=8.16u
xcouple_n tank_n gate_n cap_cmim w=8.16u l=8.16u
xrgate_p gate_p mid vss rppd w=0.5u l=19.4u $ 10 kohm, corner at 150 MHz
xrgate_n gate_n mid vss rppd w=0.5u l=19.4u

* gate bias at vdd / 2, the same ratio as the bias block's thresholds
xrmid_up vdd mid vss rppd w=0.5u l=78.5u $ 40 kohm, 15 uA
xrmid_down mid vss vss rppd w=0.5u l=78.5u
xcmid mid vss cap_cmim w=18u l=18u $ 0.5 pF

* rectifier and hold
xrect_p vdd gate_p hold vss sg13_lv_nmos w=2u l=0.26u $ small gate keeps the coupling ratio high
xrect_n vdd gate_n hold vss sg13_lv_nmos w=2u l=0.26u
xchold hold vss cap_cmim w=8.16u l=8.16u $ 0.1 pF, 2 mV ripple a cycle at 1 uA

* replicas
* A rectifier settles below the peak by a few nVt, and that shortfall grows with amplitude.
* Each replica gate therefore takes 0.76 of its threshold's excursion above vdd / 2, through
* the bias ladder's 6.7 kohm and the divider below, and each replica carries more current
* than the hold discharge (1.5 and 3 times) to land at the hold voltage at threshold.
* The dividers return to the rails, because their current into mid moved the rectifier bias.
xrscale_high_in pk_high gate_high vss rppd w=0.5u l=111u $ 56.5 kohm, 63 kohm with the ladder
xrscale_high_up vdd gate_high vss rppd w=0.5u l=787.4u $ 400 kohm
xrscale_high_down gate_high vss vss rppd w=0.5u l=787.4u
xrscale_alive_in pk_alive gate_alive vss rppd w=0.5u l=111u
xrscale_alive_up vdd gate_alive vss rppd w=0.5u l=787.4u
xrscale_alive_down gate_alive vss vss rppd w=0.5u l=787.4u
xrep_high_a vdd gate_high replica_high vss sg13_lv_nmos w=2u l=0.26u $ matches the rectifier
xrep_high_b vdd gate_high replica_high vss sg13_lv_nmos w=2u l=0.26u
xcrep_high replica_high vss cap_cmim w=5.77u l=5.77u $ 50 fF: one comparator kicks it, two kick hold
xrep_alive_a vdd gate_alive replica_alive vss sg13_lv_nmos w=2u l=0.26u
xrep_alive_b vdd gate_alive replica_alive vss sg13_lv_nmos w=2u l=0.26u
xcrep_alive replica_alive vss cap_cmim w=5.77u l=5.77u $ 50 fF

* discharge currents, 0.5 uA a unit
xpref sink_gate vss vdd vdd sg13_lv_pmos w=0.3u l=5.3u $ about 2 uA
xnref sink_gate sink_gate vss vss sg13_lv_nmos w=1u l=2u m=4
xsink_hold hold sink_gate vss vss sg13_lv_nmos w=1u l=2u m=2
xsink_high replica_high sink_gate vss vss sg13_lv_nmos w=1u l=2u m=3
xsink_alive replica_alive sink_gate vss vss sg13_lv_nmos w=1u l=2u m=6

* comparators decide on the falling edge of clk
* Both have pmos pairs. At the high threshold hold sits near 0.41 V with ss and -40 C, where
* an nmos pair did not resolve within its half period.
xinv_clk_n clk_inverted clk vss vss sg13_lv_nmos w=0.5u l=0.13u $ 2 fF on ref_clk
xinv_clk_p clk_inverted clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv_buffer_n clk_buffered clk_inverted vss vss sg13_lv_nmos w=1u l=0.13u
xinv_buffer_p clk_buffered clk_inverted vdd vdd sg13_lv_pmos w=2u l=0.13u
xcompare_high hold replica_high clk_buffered amp_high vdd vss peak_detector_compare
xcompare_alive hold replica_alive clk_buffered amp_alive vdd vss peak_detector_compare

* wire
cwire_gate_p gate_p vss 1f $ wire
cwire_gate_n gate_n vss 1f $ wire
cwire_mid mid vss 2f $ wire
cwire_hold hold vss 3f $ wire, to both comparators
cwire_replica_high replica_high vss 2f $ wire
cwire_replica_alive replica_alive vss 2f $ wire
cwire_gate_high gate_high vss 1f $ wire
cwire_gate_alive gate_alive vss 1f $ wire
cwire_sink_gate sink_gate vss 2f $ wire
cwire_clk_inverted clk_inverted vss 3f $ wire
cwire_clk_buffered clk_buffered vss 3f $ wire

.ends peak_detector

* pmos StrongARM, out high when in_p is above in_n
.subckt peak_detector_compare in_p in_n clk out vdd vss
xtail tail clk vdd vdd sg13_lv_pmos w=4u l=0.13u
xinput_p drain_p in_p tail vdd sg13_lv_pmos w=4u l=0.26u $ longer for lower offset
xinput_n drain_n in_n tail vdd sg13_lv_pmos w=4u l=0.26u
xcross_pp latch_p latch_n drain_p vdd sg13_lv_pmos w=2u l=0.13u
xcross_pn latch_n latch_p drain_n vdd sg13_lv_pmos w=2u l=0.13u
xcross_np latch_p latch_n vss vss sg13_lv_nmos w=1u l=0.13u
xcross_nn latch_n latch_p vss vss sg13_lv_nmos w=1u l=0.13u
xreset_lp latch_p clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xreset_ln latch_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xreset_dp drain_p clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xreset_dn drain_n clk vss vss sg13_lv_nmos w=0.5u l=0.13u

* latch_n rises when in_p is the higher input
xinv_set_n set_b latch_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xinv_set_p set_b latch_n vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xinv_clear_n clear_b latch_p vss vss sg13_lv_nmos w=0.3u l=0.13u
xinv_clear_p clear_b latch_p vdd vdd sg13_lv_pmos w=0.6u l=0.13u

xlatch_set set_b held_n held vdd vss peak_detector_nand
xlatch_clear clear_b held held_n vdd vss peak_detector_nand
xout_n out held_n vss vss sg13_lv_nmos w=0.5u l=0.13u
xout_p out held_n vdd vdd sg13_lv_pmos w=1u l=0.13u

cwire_tail tail vss 1f $ wire
cwire_drain_p drain_p vss 1f $ wire
cwire_drain_n drain_n vss 1f $ wire
cwire_latch_p latch_p vss 1f $ wire
cwire_latch_n latch_n vss 1f $ wire
cwire_set_b set_b vss 1f $ wire
cwire_clear_b clear_b vss 1f $ wire
cwire_held held vss 1f $ wire
cwire_held_n held_n vss 1f $ wire
.ends peak_detector_compare

.subckt peak_detector_nand a b y vdd vss
xn_a y a stack vss sg13_lv_nmos w=0.6u l=0.13u
xn_b stack b vss vss sg13_lv_nmos w=0.6u l=0.13u
xp_a y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp_b y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends peak_detector_nand
