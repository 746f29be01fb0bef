* livlo prescaler: CML divide-by-2/3 with CML to CMOS output

.subckt prescaler in_p in_n mc pre_clk bias vdd vss

* tank coupling
* 45 fF against about 12 fF of inverter input keeps the tank load near 9 fF a side
xcouple_p in_p gate_p cap_cmim w=5.5u l=5.5u
xcouple_n in_n gate_n cap_cmim w=5.5u l=5.5u
cwire_gate_p gate_p vss 2f
cwire_gate_n gate_n vss 2f

* self-biased input inverters, small first stage to keep the tank load low
* The 20 kohm feedback sets each gate at the inverter trip point, about 0.6 V, so the tank swing stays
* inside the thin-oxide limit.
xfeedback_p gate_p first_p vss rppd w=0.5u l=40u
xfeedback_n gate_n first_n vss rppd w=0.5u l=40u
xfirst_pn first_p gate_p vss vss sg13_lv_nmos w=1.5u l=0.13u
xfirst_pp first_p gate_p vdd vdd sg13_lv_pmos w=3u l=0.13u
xfirst_nn first_n gate_n vss vss sg13_lv_nmos w=1.5u l=0.13u
xfirst_np first_n gate_n vdd vdd sg13_lv_pmos w=3u l=0.13u
cwire_first_p first_p vss 1f
cwire_first_n first_n vss 1f

* second inverters, sized to drive the clock couplers at 5.4 GHz
xsecond_pn second_p first_p vss vss sg13_lv_nmos w=2u l=0.13u
xsecond_pp second_p first_p vdd vdd sg13_lv_pmos w=4u l=0.13u
xsecond_nn second_n first_n vss vss sg13_lv_nmos w=2u l=0.13u
xsecond_np second_n first_n vdd vdd sg13_lv_pmos w=4u l=0.13u
cwire_second_p second_p vss 1f
cwire_second_n second_n vss 1f

* clock lines, AC coupled onto a 0.8 V bias
* The bias keeps the tail devices in saturation while the clock peak stays below 1.32 V.
xclock_couple_p second_p clk_p cap_cmim w=5u l=5u
xclock_couple_n second_n clk_n cap_cmim w=5u l=5u
xclock_bias_p clk_p clock_bias vss rppd w=0.5u l=40u
xclock_bias_n clk_n clock_bias vss rppd w=0.5u l=40u
xclock_top vdd clock_bias vss rppd w=0.5u l=20u
xclock_bottom clock_bias vss vss rppd w=0.5u l=40u
xclock_decouple clock_bias vss cap_cmim w=5u l=5u
cwire_clk_p clk_p vss 5f
cwire_clk_n clk_n vss 5f

* modulus control, minimum inverter so mc sees about 2 fF
xmc_inv_n mc_b mc vss vss sg13_lv_nmos w=0.5u l=0.13u
xmc_inv_p mc_b mc vdd vdd sg13_lv_pmos w=1u l=0.13u
cwire_mc_b mc_b vss 1f

* first flip-flop, D = not (qa or qb)
xmaster_a qa_n qa_p qb_p clk_p clk_n ma_p ma_n bias vdd vss prescaler_gated_latch
xslave_a ma_p ma_n clk_n clk_p qa_p qa_n bias vdd vss prescaler_latch

* second flip-flop, D = qa and mc
xmaster_b qa_p qa_n mc_b clk_p clk_n mb_p mb_n bias vdd vss prescaler_gated_latch
xslave_b mb_p mb_n clk_n clk_p qb_p qb_n bias vdd vss prescaler_latch
cwire_qa_p qa_p vss 3f
cwire_qa_n qa_n vss 3f
cwire_qb_p qb_p vss 2f
cwire_qb_n qb_n vss 2f

* CML to CMOS from the first master, pre_clk = not ma
* Reading the master rather than qa makes pre_clk rise about 80 ps after the input edge that samples mc,
* which leaves mc about 150 ps after the pre_clk rising edge at 5.4 GHz.
* 200 uA converter tail, PMOS mirror load
xconvert_tail convert_tail bias vss vss sg13_lv_nmos w=2u l=0.26u m=4
xconvert_in_p mirror ma_n convert_tail vss sg13_lv_nmos w=2u l=0.13u
xconvert_in_n convert_out ma_p convert_tail vss sg13_lv_nmos w=2u l=0.13u
xconvert_mirror mirror mirror vdd vdd sg13_lv_pmos w=2u l=0.13u
xconvert_out convert_out mirror vdd vdd sg13_lv_pmos w=2u l=0.13u
cwire_mirror mirror vss 1f
cwire_convert_out convert_out vss 1f

* The 2u/2u first inverter trips near the middle of the converter swing (0.27 to 0.88 V).
* The 3u/6u output stage gives about 55 ps edges into 25 fF.
xdrive_first_n drive convert_out vss vss sg13_lv_nmos w=2u l=0.13u
xdrive_first_p drive convert_out vdd vdd sg13_lv_pmos w=2u l=0.13u
cwire_drive drive vss 1f
xdrive_n pre_clk drive vss vss sg13_lv_nmos w=3u l=0.13u
xdrive_p pre_clk drive vdd vdd sg13_lv_pmos w=6u l=0.13u
.ends prescaler

.subckt prescaler_latch d_p d_n clk_p clk_n q_p q_n bias vdd vss
* 300 uA, 1.67 kohm loads for 0.5 V swing
xtail tail bias vss vss sg13_lv_nmos w=2u l=0.26u m=6
xclock_track track clk_p tail vss sg13_lv_nmos w=2u l=0.13u
xclock_hold hold clk_n tail vss sg13_lv_nmos w=2u l=0.13u
xtrack_p q_n d_p track vss sg13_lv_nmos w=4u l=0.13u
xtrack_n q_p d_n track vss sg13_lv_nmos w=4u l=0.13u
xhold_p q_n q_p hold vss sg13_lv_nmos w=3u l=0.13u
xhold_n q_p q_n hold vss sg13_lv_nmos w=3u l=0.13u
xload_p vdd q_p vss rppd w=1u l=6.3u
xload_n vdd q_n vss rppd w=1u l=6.3u
cwire_q_p q_p vss 2f
cwire_q_n q_n vss 2f
cwire_tail tail vss 1f
cwire_track track vss 1f
cwire_hold hold vss 1f
.ends prescaler_latch

.subckt prescaler_gated_latch d_p d_n force clk_p clk_n q_p q_n bias vdd vss
* A high force input pulls q_p low. It is 1.5 times as wide as the data device that opposes it, so
* it wins the shared tail current.
xtail tail bias vss vss sg13_lv_nmos w=2u l=0.26u m=6
xclock_track track clk_p tail vss sg13_lv_nmos w=2u l=0.13u
xclock_hold hold clk_n tail vss sg13_lv_nmos w=2u l=0.13u
xtrack_p q_n d_p track vss sg13_lv_nmos w=4u l=0.13u
xtrack_n q_p d_n track vss sg13_lv_nmos w=4u l=0.13u
xforce q_p force track vss sg13_lv_nmos w=6u l=0.13u
xhold_p q_n q_p hold vss sg13_lv_nmos w=3u l=0.13u
xhold_n q_p q_n hold vss sg13_lv_nmos w=3u l=0.13u
xload_p vdd q_p vss rppd w=1u l=6.3u
xload_n vdd q_n vss rppd w=1u l=6.3u
cwire_q_p q_p vss 2f
cwire_q_n q_n vss 2f
cwire_tail tail vss 1f
cwire_track track vss 1f
cwire_hold hold vss 1f
.ends prescaler_gated_latch
