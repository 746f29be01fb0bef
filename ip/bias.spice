* Bias references, top-current and level-shift DACs, amplitude thresholds

.subckt bias current_code4 current_code3 current_code2 current_code1 current_code0 offset_code2 offset_code1 offset_code0
+ target2 target1 target0 top_bias shift_bias cml_bias buf_bias pk_high pk_alive vdd vss

* beta-multiplier core
xpcore1 pgate pgate vdd vdd sg13_lv_pmos w=4u l=1u $ one 6.25 uA unit at 0.55 V vsg
xpcore2 ngate pgate vdd vdd sg13_lv_pmos w=4u l=1u $ same unit
xncore1 ngate ngate vss vss sg13_lv_nmos w=4u l=2u $ long for low flicker and mismatch
xncore2 pgate ngate degen vss sg13_lv_nmos w=4u l=2u m=4 $ K = 4
xrdegen degen vss vss rppd w=0.5u l=26.75u $ sets 6.25 uA at tt
xcmpgate pgate vdd cap_cmim w=20u l=20u $ 0.6 pF holds the mirror gates against supply steps

* start-up
* The pull-up is weaker than the sense device at any running current, so the kick
* device is off once the core conducts.
xpstart kick vss vdd vdd sg13_lv_pmos w=0.15u l=10u $ 0.6 uA pull-up
xnsense kick ngate vss vss sg13_lv_nmos w=1u l=1u $ sinks the pull-up when the core runs
xnkick pgate kick vss vss sg13_lv_nmos w=0.5u l=0.5u $ pulls the mirror gates down from zero current

* top-current DAC, 1.5625 uA x (13 + current_code) drawn from the dco_core top diode
* The 13 fixed units keep about 2 mA in the core at code 0, so the core still runs there.
xtop_base top_bias ngate vss vss sg13_lv_nmos w=1u l=2u m=13 $ quarter units of ncore1
xtop_unit0 top_src0 ngate vss vss sg13_lv_nmos w=1u l=2u m=1
xtop_unit1 top_src1 ngate vss vss sg13_lv_nmos w=1u l=2u m=2
xtop_unit2 top_src2 ngate vss vss sg13_lv_nmos w=1u l=2u m=4
xtop_unit3 top_src3 ngate vss vss sg13_lv_nmos w=1u l=2u m=8
xtop_unit4 top_src4 ngate vss vss sg13_lv_nmos w=1u l=2u m=16
xtop_switch0 top_bias current_code0 top_src0 vss sg13_lv_nmos w=2u l=0.13u
xtop_switch1 top_bias current_code1 top_src1 vss sg13_lv_nmos w=2u l=0.13u
xtop_switch2 top_bias current_code2 top_src2 vss sg13_lv_nmos w=2u l=0.13u
xtop_switch3 top_bias current_code3 top_src3 vss sg13_lv_nmos w=2u l=0.13u
xtop_switch4 top_bias current_code4 top_src4 vss sg13_lv_nmos w=2u l=0.13u

* threshold reference for the level shift, about 4 uA = Vgs / 71 kohm
* The level-shift offset is this current times an rppd, so it follows the lv threshold, which moves
* little between the corners, rather than the beta multiplier, whose I x R grows 25 % at slow.
xvt_sense vt_drain vt_source vss vss sg13_lv_nmos w=4u l=1u
xvt_res vt_source vss vss rppd w=0.5u l=140u
xvt_follow vt_pgate vt_drain vt_source vss sg13_lv_nmos w=4u l=1u
xvt_pdiode vt_pgate vt_pgate vdd vdd sg13_lv_pmos w=4u l=1u
xvt_pmirror vt_drain vt_pgate vdd vdd sg13_lv_pmos w=4u l=1u
xcmvt vt_pgate vdd cap_cmim w=12u l=12u $ 0.2 pF

* threshold reference start-up, as for the core
xvt_pstart vt_kick vss vdd vdd sg13_lv_pmos w=0.15u l=10u $ 0.6 uA pull-up
xvt_nsense vt_kick vt_drain vss vss sg13_lv_nmos w=4u l=0.5u $ vt_drain sits near 0.6 V once running
xvt_nkick vt_pgate vt_kick vss vss sg13_lv_nmos w=0.5u l=0.5u

* level-shift DAC, 8 uA x (4 + offset_code) into the shift diode
xshift_base shift_bias vt_pgate vdd vdd sg13_lv_pmos w=8u l=1u m=4 $ two reference units each
xshift_unit0 shift_src0 vt_pgate vdd vdd sg13_lv_pmos w=8u l=1u m=1
xshift_unit1 shift_src1 vt_pgate vdd vdd sg13_lv_pmos w=8u l=1u m=2
xshift_unit2 shift_src2 vt_pgate vdd vdd sg13_lv_pmos w=8u l=1u m=4
xshift_switch0 shift_src0 shift_off0 shift_bias vdd sg13_lv_pmos w=4u l=0.13u
xshift_switch1 shift_src1 shift_off1 shift_bias vdd sg13_lv_pmos w=4u l=0.13u
xshift_switch2 shift_src2 shift_off2 shift_bias vdd sg13_lv_pmos w=4u l=0.13u
xninv_shift0 shift_off0 offset_code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpinv_shift0 shift_off0 offset_code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xninv_shift1 shift_off1 offset_code1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpinv_shift1 shift_off1 offset_code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xninv_shift2 shift_off2 offset_code2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpinv_shift2 shift_off2 offset_code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xshift_diode shift_bias shift_bias vss vss sg13_lv_nmos w=40u l=1u $ the dco_core level-shift sink
xcmshift shift_bias vss cap_cmim w=18u l=18u $ 0.5 pF

* CML and buffer references, 50 uA each
xpcml cml_bias pgate vdd vdd sg13_lv_pmos w=4u l=1u m=8
xncml cml_bias cml_bias vss vss sg13_lv_nmos w=2u l=0.26u $ the prescaler tail unit
xcmcml cml_bias vss cap_cmim w=18u l=18u $ 0.5 pF against kick from the switching tails
xpbuf buf_bias pgate vdd vdd sg13_lv_pmos w=4u l=1u m=8
xnbuf buf_bias buf_bias vss vss sg13_lv_nmos w=2u l=0.26u $ the lo_buffer tail unit
xcmbuf buf_bias vss cap_cmim w=18u l=18u $ 0.5 pF

* target drivers
xninv_target0 target_low0 target0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpinv_target0 target_low0 target0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xndrv_target0 target_leg0 target_low0 vss vss sg13_lv_nmos w=1u l=0.13u $ 700 ohm, taken off the leg resistor
xpdrv_target0 target_leg0 target_low0 vdd vdd sg13_lv_pmos w=2.8u l=0.13u $ same on resistance as the nmos
xninv_target1 target_low1 target1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpinv_target1 target_low1 target1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xndrv_target1 target_leg1 target_low1 vss vss sg13_lv_nmos w=1u l=0.13u
xpdrv_target1 target_leg1 target_low1 vdd vdd sg13_lv_pmos w=2.8u l=0.13u
xninv_target2 target_low2 target2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpinv_target2 target_low2 target2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xndrv_target2 target_leg2 target_low2 vss vss sg13_lv_nmos w=1u l=0.13u
xpdrv_target2 target_leg2 target_low2 vdd vdd sg13_lv_pmos w=2.8u l=0.13u

* amplitude threshold ladders, R = 40 kohm
* pk_high is vdd x (17/24 + code/48). pk_alive is 0.4 pk_high + 0.3 vdd, which puts it at
* 0.4 of the same amplitude above vdd/2 and loads pk_high like a divider to vdd/2.
xrpk_leg0 target_leg0 pk_node0 vss rppd w=0.5u l=155.88u $ 2R less the driver
xrpk_leg1 target_leg1 pk_node1 vss rppd w=0.5u l=155.88u
xrpk_leg2 target_leg2 pk_high vss rppd w=0.5u l=155.88u
xrpk_end pk_node0 vss vss rppd w=0.5u l=157.27u $ 2R termination
xrpk_series0 pk_node0 pk_node1 vss rppd w=0.5u l=78.5u $ R
xrpk_series1 pk_node1 pk_high vss rppd w=0.5u l=78.5u
xrpk_up vdd pk_high vss rppd w=0.5u l=22.23u $ 14/24, the rest is the pk_alive divider
xrpk_link pk_high pk_alive vss rppd w=0.5u l=31.23u $ 0.4 of the pk_alive conductance
xralive_up vdd pk_alive vss rppd w=0.5u l=41.74u $ 0.3
xralive_down pk_alive vss vss rppd w=0.5u l=41.74u $ 0.3
xcmpk_high pk_high vss cap_cmim w=12u l=12u $ 0.2 pF against code glitches
xcmpk_alive pk_alive vss cap_cmim w=12u l=12u

* wire
cwire_pgate pgate vss 10f $ wire, gate line along 16 mirror units
cwire_ngate ngate vss 5f $ wire, gate line along the top DAC
cwire_degen degen vss 1f $ wire
cwire_kick kick vss 1f $ wire
cwire_top top_bias vss 20f $ wire, line to the core's top source
cwire_shift shift_bias vss 10f $ wire
cwire_top0 top_src0 vss 1f $ wire
cwire_top1 top_src1 vss 1f $ wire
cwire_top2 top_src2 vss 1f $ wire
cwire_top3 top_src3 vss 1f $ wire
cwire_top4 top_src4 vss 1f $ wire
cwire_shift0 shift_src0 vss 1f $ wire
cwire_shift1 shift_src1 vss 1f $ wire
cwire_shift2 shift_src2 vss 1f $ wire
cwire_vt_pgate vt_pgate vss 5f $ wire
cwire_vt_drain vt_drain vss 1f $ wire
cwire_vt_source vt_source vss 1f $ wire
cwire_vt_kick vt_kick vss 1f $ wire
cwire_pk_high pk_high vss 5f $ wire
cwire_pk_alive pk_alive vss 5f $ wire

.ends bias
