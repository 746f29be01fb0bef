* Bias references and Class-C gate-bias DAC

.subckt bias vb_code4 vb_code3 vb_code2 vb_code1 vb_code0 tail_code2 tail_code1 tail_code0
+ target2 target1 target0 vb tail_bias cml_bias buf_bias pk_high pk_alive vdd vss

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

* tail reference, 50 uA x (tail_code + 4) / 8
xptail_base tail_bias pgate vdd vdd sg13_lv_pmos w=4u l=1u m=4 $ four units, 25 uA
xptail0 tail_src0 pgate vdd vdd sg13_lv_pmos w=4u l=1u m=1
xptail1 tail_src1 pgate vdd vdd sg13_lv_pmos w=4u l=1u m=2
xptail2 tail_src2 pgate vdd vdd sg13_lv_pmos w=4u l=1u m=4
xpswitch0 tail_src0 tail_off0 tail_bias vdd sg13_lv_pmos w=4u l=0.13u $ keeps the switched units in saturation
xpswitch1 tail_src1 tail_off1 tail_bias vdd sg13_lv_pmos w=4u l=0.13u
xpswitch2 tail_src2 tail_off2 tail_bias vdd sg13_lv_pmos w=4u l=0.13u
xninv_tail0 tail_off0 tail_code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpinv_tail0 tail_off0 tail_code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xninv_tail1 tail_off1 tail_code1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpinv_tail1 tail_off1 tail_code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xninv_tail2 tail_off2 tail_code2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpinv_tail2 tail_off2 tail_code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xntail tail_bias tail_bias vss vss sg13_lv_nmos w=2u l=0.5u $ the dco_core tail unit
xcmtail tail_bias vss cap_cmim w=26u l=26u $ 1 pF with the 80 tail gates

* CML and buffer references, 50 uA each
xpcml cml_bias pgate vdd vdd sg13_lv_pmos w=4u l=1u m=8
xncml cml_bias cml_bias vss vss sg13_lv_nmos w=2u l=0.26u $ the prescaler tail unit
xcmcml cml_bias vss cap_cmim w=18u l=18u $ 0.5 pF against kick from the switching tails
xpbuf buf_bias pgate vdd vdd sg13_lv_pmos w=4u l=1u m=8
xnbuf buf_bias buf_bias vss vss sg13_lv_nmos w=2u l=0.26u $ the lo_buffer tail unit
xcmbuf buf_bias vss cap_cmim w=18u l=18u $ 0.5 pF

* vb_code drivers
* Two inverters a bit give the ladder legs the true code from a strong output stage.
xninv_vb0 vb_low0 vb_code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpinv_vb0 vb_low0 vb_code0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xndrv_vb0 vb_leg0 vb_low0 vss vss sg13_lv_nmos w=2u l=0.13u $ 350 ohm, taken off the leg resistor
xpdrv_vb0 vb_leg0 vb_low0 vdd vdd sg13_lv_pmos w=5.6u l=0.13u $ same on resistance as the nmos
xninv_vb1 vb_low1 vb_code1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpinv_vb1 vb_low1 vb_code1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xndrv_vb1 vb_leg1 vb_low1 vss vss sg13_lv_nmos w=2u l=0.13u
xpdrv_vb1 vb_leg1 vb_low1 vdd vdd sg13_lv_pmos w=5.6u l=0.13u
xninv_vb2 vb_low2 vb_code2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpinv_vb2 vb_low2 vb_code2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xndrv_vb2 vb_leg2 vb_low2 vss vss sg13_lv_nmos w=2u l=0.13u
xpdrv_vb2 vb_leg2 vb_low2 vdd vdd sg13_lv_pmos w=5.6u l=0.13u
xninv_vb3 vb_low3 vb_code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpinv_vb3 vb_low3 vb_code3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xndrv_vb3 vb_leg3 vb_low3 vss vss sg13_lv_nmos w=2u l=0.13u
xpdrv_vb3 vb_leg3 vb_low3 vdd vdd sg13_lv_pmos w=5.6u l=0.13u
xninv_vb4 vb_low4 vb_code4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpinv_vb4 vb_low4 vb_code4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xndrv_vb4 vb_leg4 vb_low4 vss vss sg13_lv_nmos w=2u l=0.13u
xpdrv_vb4 vb_leg4 vb_low4 vdd vdd sg13_lv_pmos w=5.6u l=0.13u

* vb ladder, R = 20 kohm
* The R-2R output is vdd x code / 32 behind 20 kohm. The pull-up and pull-down scale it to
* 0.30 V + 20 mV a code, all as ratios of vdd.
xrvb_leg0 vb_leg0 vb_node0 vss rppd w=0.5u l=77.8u $ 2R less the driver
xrvb_leg1 vb_leg1 vb_node1 vss rppd w=0.5u l=77.8u
xrvb_leg2 vb_leg2 vb_node2 vss rppd w=0.5u l=77.8u
xrvb_leg3 vb_leg3 vb_node3 vss rppd w=0.5u l=77.8u
xrvb_leg4 vb_leg4 vb vss rppd w=0.5u l=77.8u $ 2R, MSB leg on the output node
xrvb_end vb_node0 vss vss rppd w=0.5u l=78.5u $ 2R termination
xrvb_series0 vb_node0 vb_node1 vss rppd w=0.5u l=39.11u $ R
xrvb_series1 vb_node1 vb_node2 vss rppd w=0.5u l=39.11u
xrvb_series2 vb_node2 vb_node3 vss rppd w=0.5u l=39.11u
xrvb_series3 vb_node3 vb vss rppd w=0.5u l=39.11u
xrvb_up vdd vb vss rppd w=0.5u l=83.75u $ 15/60 of the output conductance
xrvb_down vb vss vss rppd w=0.5u l=96.67u $ 13/60
xcmvb vb vss cap_cmim w=26u l=26u $ 1 pF, 11 ns with the ladder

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
cwire_pgate pgate vss 10f $ wire, gate line along 29 mirror units
cwire_ngate ngate vss 2f $ wire
cwire_degen degen vss 1f $ wire
cwire_kick kick vss 1f $ wire
cwire_tail0 tail_src0 vss 1f $ wire
cwire_tail1 tail_src1 vss 1f $ wire
cwire_tail2 tail_src2 vss 1f $ wire
cwire_vb vb vss 10f $ wire, ladder spans about 50 um
cwire_pk_high pk_high vss 5f $ wire
cwire_pk_alive pk_alive vss 5f $ wire

.ends bias
