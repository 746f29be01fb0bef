* livlo prescaler: CML divide-by-2/3 with CML to CMOS output

.subckt prescaler tank_p tank_n mc pre_clk cml_bias vdd vss

* clock lines, coupled straight from the tank
* The clock devices are the latch tails, biased from a diode at their own current density. The
* clock lines carry about 60 fF each, so the 300 fF couplers pass 0.83 of the tank swing. That
* keeps Class-B at slow (0.26 V a side) counting, at the cost of about 50 fF of load a side on the
* tank. An inverter chain at the trip point has no gain left above 5 GHz at the slow corner, so
* the clock is not squared first.
xclock_couple_p tank_p clk_p cap_cmim w=14.2u l=14.2u
xclock_couple_n tank_n clk_n cap_cmim w=14.2u l=14.2u
xclock_bias_p clk_p clock_bias vss rppd w=0.5u l=40u
xclock_bias_n clk_n clock_bias vss rppd w=0.5u l=40u
xclock_decouple clock_bias vss cap_cmim w=12u l=12u

* clock bias, 50 uA into a 1.2u diode of the clock devices' length
xclock_sink clock_mirror cml_bias vss vss sg13_lv_nmos w=2u l=0.26u
xclock_mirror clock_mirror clock_mirror vdd vdd sg13_lv_pmos w=4u l=0.5u
xclock_source clock_bias clock_mirror vdd vdd sg13_lv_pmos w=4u l=0.5u
xclock_diode clock_bias clock_bias vss vss sg13_lv_nmos w=1.2u l=0.13u
cwire_clock_mirror clock_mirror vss 1f
cwire_clk_p clk_p vss 5f
cwire_clk_n clk_n vss 5f

* modulus control to CML level
* mc_low is at vdd while mc is low. While mc is high the switch pulls it down the divider to about
* 0.45 of vdd, a ratio of two rppd, so its swing follows the supply and not cml_bias, whose unit
* falls to 32 uA at ss and -40 C.
xmc_load vdd mc_low vss rppd w=1u l=5.6u
xmc_down mc_low mc_foot vss rppd w=1u l=5.2u
xmc_switch mc_foot mc vss vss sg13_lv_nmos w=4u l=0.13u
cwire_mc_low mc_low vss 2f
cwire_mc_foot mc_foot vss 1f

* NOR reference, the common mode of qa
xreference_p qa_p reference vss rppd w=0.5u l=20u
xreference_n qa_n reference vss rppd w=0.5u l=20u
xreference_decouple reference vdd cap_cmim w=8u l=8u

* first flip-flop, D = not (qa or qb)
xmaster_a qa_p qb_p reference clk_p clk_n ma_p ma_n vdd vss prescaler_nor_latch
xslave_a ma_p ma_n clk_n clk_p qa_p qa_n vdd vss prescaler_latch

* second flip-flop, D = qa and mc
* The gate sits in the slave, which samples half an input period later than the master would. Its
* mc_low input is as wide as the reference device, so qb is held well below the reference while mc
* is low. A 6u input left qb only about 0.15 V low in divide-by-2, and the first master then woke
* 1 to 2.5 ps later after qa fell than after qb fell, which stretched the divide-by-3 period.
xmaster_b qa_p qa_n clk_p clk_n mb_p mb_n vdd vss prescaler_latch
xslave_b mb_n mc_low reference clk_n clk_p qb_p qb_n vdd vss prescaler_nor_latch
cwire_ma_p ma_p vss 3f
cwire_ma_n ma_n vss 3f
cwire_qa_p qa_p vss 3f
cwire_qa_n qa_n vss 3f
cwire_mb_p mb_p vss 2f
cwire_mb_n mb_n vss 2f
cwire_qb_p qb_p vss 2f
cwire_qb_n qb_n vss 2f

* CML to CMOS from the first master, pre_clk = ma
* Reading the master rather than qa makes pre_clk rise half an input period earlier, which gives mc
* two input periods from the pre_clk edge to the slave that it gates.
* pre_clk is low for one input period in divide-by-2 and two in divide-by-3, so whatever the
* converter has not settled in one period moves the next rising edge. The tail is 20 units because
* a cml_bias unit carries only 32 uA at ss and -40 C. The 1:1.25 mirror keeps pre_clk's high phase
* near one input period at Class-B's small master swing there. A larger ratio shortens it and a
* smaller one stretches it, and either stops the counter at the crossing's 5.09 GHz top.
* The 12u pull-up makes pre_clk's rise stiff against the counter's clock buffer, which kicks
* pre_clk just before it rises in divide-by-2.
* 1 mA converter tail, PMOS mirror load
xconvert_tail convert_tail cml_bias vss vss sg13_lv_nmos w=2u l=0.26u m=20
xconvert_in_p mirror ma_n convert_tail vss sg13_lv_nmos w=10u l=0.13u ng=2
xconvert_in_n convert_out ma_p convert_tail vss sg13_lv_nmos w=10u l=0.13u ng=2
xconvert_mirror mirror mirror vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2
xconvert_out convert_out mirror vdd vdd sg13_lv_pmos w=12.5u l=0.13u ng=2
cwire_mirror mirror vss 1f
cwire_convert_out convert_out vss 1f

xdrive_n pre_clk convert_out vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xdrive_p pre_clk convert_out vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2
.ends prescaler

.subckt prescaler_latch d_p d_n clk_track clk_hold q_p q_n vdd vss
* 600 ohm loads, about 0.9 mA at tt
* The clock devices are the tails, so the stack is two high and the data pair keeps its drain
* headroom at 1.14 V. The wide pairs hold the overdrive low, which keeps the hold pair's loop gain
* well above one at the slow corner.
* Every device is drawn as two fingers with a shared drain, which halves the drain area on the
* outputs and brings the first master's clock-to-output delay at the slow top from 67 to 61 ps.
xclock_track track clk_track vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xclock_hold hold clk_hold vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xtrack_p q_n d_p track vss sg13_lv_nmos w=12u l=0.13u ng=2
xtrack_n q_p d_n track vss sg13_lv_nmos w=12u l=0.13u ng=2
xhold_p q_n q_p hold vss sg13_lv_nmos w=12u l=0.13u ng=2
xhold_n q_p q_n hold vss sg13_lv_nmos w=12u l=0.13u ng=2
xload_p vdd q_p vss rppd w=1u l=2.1u
xload_n vdd q_n vss rppd w=1u l=2.1u
cwire_q_p q_p vss 2f
cwire_q_n q_n vss 2f
cwire_track track vss 1f
cwire_hold hold vss 1f
.ends prescaler_latch

.subckt prescaler_nor_latch a b reference clk_track clk_hold q_p q_n vdd vss
* q_p = not (a or b), each input compared with the common-mode reference
* two fingers a device, as in prescaler_latch
xclock_track track clk_track vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xclock_hold hold clk_hold vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xtrack_a q_p a track vss sg13_lv_nmos w=12u l=0.13u ng=2
xtrack_b q_p b track vss sg13_lv_nmos w=12u l=0.13u ng=2
xtrack_reference q_n reference track vss sg13_lv_nmos w=12u l=0.13u ng=2
xhold_p q_n q_p hold vss sg13_lv_nmos w=12u l=0.13u ng=2
xhold_n q_p q_n hold vss sg13_lv_nmos w=12u l=0.13u ng=2
xload_p vdd q_p vss rppd w=1u l=2.1u
xload_n vdd q_n vss rppd w=1u l=2.1u
cwire_q_p q_p vss 2f
cwire_q_n q_n vss 2f
cwire_track track vss 1f
cwire_hold hold vss 1f
.ends prescaler_nor_latch
