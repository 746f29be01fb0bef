* dco_core, Class-C and Class-B LC core with the coarse bank

.subckt dco_core tank_p tank_n ct top_bias shift_bias mode_b coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 vdd vss

* cross-coupled pair
* 430 um narrows the conduction at 0.75 V of swing, and its capacitance places the coarse range. At
* 480 um the top of the range fell short in Class-B at fast, and at 640 um the gates lose swing.
xpair_p tank_p gate_p vss vss sg13_lv_nmos w=5u l=0.13u ng=2 m=86 $ 430 um
xpair_n tank_n gate_n vss vss sg13_lv_nmos w=5u l=0.13u ng=2 m=86
xcouple_p gate_p tank_n cap_cmim w=56.6u l=56.6u $ 4.8 pF, 0.85 of the swing onto the gate
xcouple_n gate_n tank_p cap_cmim w=56.6u l=56.6u
cgate_p gate_p vss 5f $ wire
cgate_n gate_n vss 5f $ wire

* gate bias
* 3 kohm costs about 3 % of the tank Q. A longer resistor slows the recharge of the coupling caps at a mode change.
xgate_res_p gate_p gate_bias vss rppd w=0.5u l=5.7u
xgate_res_n gate_n gate_bias vss rppd w=0.5u l=5.7u
cgate_bias gate_bias vss 2f $ wire

* top current source
* The diode sits here rather than in the bias block so that the mirror shares this supply.
xtop_diode top_bias top_bias vdd vdd sg13_lv_pmos w=12.5u l=0.26u $ takes the bias block's DAC current
xtop ct top_bias vdd vdd sg13_lv_pmos w=10u l=0.26u m=128 $ 102.4 times the diode
xct_cap ct vss cap_cmim w=80u l=80u $ 9.6 pF
cct ct vss 10f $ wire

* level shift, vb = ct - I x R
* The sink current is a threshold over an rppd, so I x R follows the lv threshold and not the resistor corner.
xshift_res ct vb vss rppd w=1u l=22u $ 5.6 kohm, 0.34 V at 56 uA (offset code 3)
xshift_sink vb shift_bias vss vss sg13_lv_nmos w=40u l=1u $ 1:1 with the bias block's shift diode
xshift_cap vb ct cap_cmim w=8u l=8u $ 0.1 pF, holds the offset against ct ripple
cvb vb vss 5f $ wire

* mode select, gate bias to vb in Class-C and to ct in Class-B
xmode_inv_n mode_bn mode_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmode_inv_p mode_bn mode_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xclassc_n vb mode_bn gate_bias vss sg13_lv_nmos w=2u l=0.13u
xclassc_p vb mode_b gate_bias vdd sg13_lv_pmos w=4u l=0.13u
xclassb_n ct mode_b gate_bias vss sg13_lv_nmos w=2u l=0.13u
xclassb_p ct mode_bn gate_bias vdd sg13_lv_pmos w=4u l=0.13u
cmode_bn mode_bn vss 1f $ wire

* coarse drivers
xdrive5_n switch_gate5 coarse5 vss vss sg13_lv_nmos w=1u l=0.13u $ one size for every bit, bit 5 settles in 1 ns
xdrive5_p switch_gate5 coarse5 vdd vdd sg13_lv_pmos w=2u l=0.13u
cswitch_gate5 switch_gate5 vss 34f $ wire
xdrive4_n switch_gate4 coarse4 vss vss sg13_lv_nmos w=1u l=0.13u
xdrive4_p switch_gate4 coarse4 vdd vdd sg13_lv_pmos w=2u l=0.13u
cswitch_gate4 switch_gate4 vss 18f $ wire
xdrive3_n switch_gate3 coarse3 vss vss sg13_lv_nmos w=1u l=0.13u
xdrive3_p switch_gate3 coarse3 vdd vdd sg13_lv_pmos w=2u l=0.13u
cswitch_gate3 switch_gate3 vss 10f $ wire
xdrive2_n switch_gate2 coarse2 vss vss sg13_lv_nmos w=1u l=0.13u
xdrive2_p switch_gate2 coarse2 vdd vdd sg13_lv_pmos w=2u l=0.13u
cswitch_gate2 switch_gate2 vss 6f $ wire
xdrive1_n switch_gate1 coarse1 vss vss sg13_lv_nmos w=1u l=0.13u
xdrive1_p switch_gate1 coarse1 vdd vdd sg13_lv_pmos w=2u l=0.13u
cswitch_gate1 switch_gate1 vss 4f $ wire
xdrive0_n switch_gate0 coarse0 vss vss sg13_lv_nmos w=1u l=0.13u
xdrive0_p switch_gate0 coarse0 vdd vdd sg13_lv_pmos w=2u l=0.13u
cswitch_gate0 switch_gate0 vss 3f $ wire

* coarse bank
xbit5_0 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_1 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_2 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_3 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_4 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_5 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_6 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_7 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_8 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_9 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_10 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_11 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_12 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_13 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_14 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_15 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_16 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_17 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_18 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_19 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_20 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_21 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_22 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_23 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_24 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_25 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_26 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_27 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_28 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_29 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_30 tank_p tank_n switch_gate5 vss dco_core_unit
xbit5_31 tank_p tank_n switch_gate5 vss dco_core_unit

xbit4_0 tank_p tank_n switch_gate4 vss dco_core_unit
xbit4_1 tank_p tank_n switch_gate4 vss dco_core_unit
xbit4_2 tank_p tank_n switch_gate4 vss dco_core_unit
xbit4_3 tank_p tank_n switch_gate4 vss dco_core_unit
xbit4_4 tank_p tank_n switch_gate4 vss dco_core_unit
xbit4_5 tank_p tank_n switch_gate4 vss dco_core_unit
xbit4_6 tank_p tank_n switch_gate4 vss dco_core_unit
xbit4_7 tank_p tank_n switch_gate4 vss dco_core_unit
xbit4_8 tank_p tank_n switch_gate4 vss dco_core_unit
xbit4_9 tank_p tank_n switch_gate4 vss dco_core_unit
xbit4_10 tank_p tank_n switch_gate4 vss dco_core_unit
xbit4_11 tank_p tank_n switch_gate4 vss dco_core_unit
xbit4_12 tank_p tank_n switch_gate4 vss dco_core_unit
xbit4_13 tank_p tank_n switch_gate4 vss dco_core_unit
xbit4_14 tank_p tank_n switch_gate4 vss dco_core_unit
xbit4_15 tank_p tank_n switch_gate4 vss dco_core_unit

xbit3_0 tank_p tank_n switch_gate3 vss dco_core_unit
xbit3_1 tank_p tank_n switch_gate3 vss dco_core_unit
xbit3_2 tank_p tank_n switch_gate3 vss dco_core_unit
xbit3_3 tank_p tank_n switch_gate3 vss dco_core_unit
xbit3_4 tank_p tank_n switch_gate3 vss dco_core_unit
xbit3_5 tank_p tank_n switch_gate3 vss dco_core_unit
xbit3_6 tank_p tank_n switch_gate3 vss dco_core_unit
xbit3_7 tank_p tank_n switch_gate3 vss dco_core_unit

xbit2_0 tank_p tank_n switch_gate2 vss dco_core_unit
xbit2_1 tank_p tank_n switch_gate2 vss dco_core_unit
xbit2_2 tank_p tank_n switch_gate2 vss dco_core_unit
xbit2_3 tank_p tank_n switch_gate2 vss dco_core_unit

xbit1_0 tank_p tank_n switch_gate1 vss dco_core_unit
xbit1_1 tank_p tank_n switch_gate1 vss dco_core_unit

xbit0_0 tank_p tank_n switch_gate0 vss dco_core_unit

* bank rails
ctank_p tank_p vss 10f $ wire
ctank_n tank_n vss 10f $ wire

.ends dco_core

* coarse unit
* The switch nodes return to vss in both states. With the gate low they swing about 0 V, so no thin-oxide
* pair sees more than the swing. A high bit turns the gate low and the switch off.
.subckt dco_core_unit tank_p tank_n gate vss
xcap_p switch_p tank_p cap_cmim w=3.7u l=3.7u $ 21 fF
xcap_n switch_n tank_n cap_cmim w=3.7u l=3.7u
xswitch switch_p gate switch_n vss sg13_lv_nmos w=12u l=0.13u ng=6 $ 60 ohm, Q of 60 closed
xbias_p switch_p vss vss rppd w=0.5u l=200u $ 100 kohm, longer adds more capacitance than it saves in loss
xbias_n switch_n vss vss rppd w=0.5u l=200u
cswitch_p switch_p vss 1f $ wire
cswitch_n switch_n vss 1f $ wire
.ends dco_core_unit
