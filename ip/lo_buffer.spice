* livlo LO buffer: AC-coupled three-stage CML driver for the mixer LO port

.subckt lo_buffer in_p in_n out_p out_n bias vdd vss

* tank coupling, 75 fF
xcouple_p in_p gate_p cap_cmim w=7u l=7u
xcouple_n in_n gate_n cap_cmim w=7u l=7u
xbias_p gate_p gate_bias vss rppd w=0.5u l=40u
xbias_n gate_n gate_bias vss rppd w=0.5u l=40u

* input gate bias, 0.72 vdd
* High enough to give the input tail about 0.2 V at slow, low enough that the gate peak at
* 0.5 V a side stays within 1.32 V at fast.
xgate_up vdd gate_bias vss rppd w=0.5u l=20u
xgate_down gate_bias vss vss rppd w=0.5u l=52u
xgate_decouple gate_bias vss cap_cmim w=10u l=10u

* Every stage has a cross-coupled pair on its loads. At this node's gm per mA a plain CML
* stage gains about 1 at 4.8 GHz, and the negative conductance raises the gain without
* the pole of a larger load. Keep each pair's gm below its load conductance: with 2 mV a
* side the buffer stays linear at fast, where the pairs are strongest.

* input stage, 1.2 mA into 425 ohm
xtail_input tail_input bias vss vss sg13_lv_nmos w=2u l=0.26u m=24
xinput_p input_n gate_p tail_input vss sg13_lv_nmos w=8u l=0.13u
xinput_n input_p gate_n tail_input vss sg13_lv_nmos w=8u l=0.13u
xinput_load_p vdd input_p vss rppd w=1u l=1.5u
xinput_load_n vdd input_n vss rppd w=1u l=1.5u
xtail_input_cross tail_input_cross bias vss vss sg13_lv_nmos w=2u l=0.26u m=12
xinput_cross_p input_p input_n tail_input_cross vss sg13_lv_nmos w=4u l=0.13u
xinput_cross_n input_n input_p tail_input_cross vss sg13_lv_nmos w=4u l=0.13u

* driver stage, 2.5 mA into 200 ohm
xtail_drive tail_drive bias vss vss sg13_lv_nmos w=2u l=0.26u m=50
xdrive_p drive_n input_p tail_drive vss sg13_lv_nmos w=18u l=0.13u
xdrive_n drive_p input_n tail_drive vss sg13_lv_nmos w=18u l=0.13u
xdrive_load_p vdd drive_p vss rppd w=2u l=1.4u
xdrive_load_n vdd drive_n vss rppd w=2u l=1.4u
xtail_drive_cross tail_drive_cross bias vss vss sg13_lv_nmos w=2u l=0.26u m=24
xdrive_cross_p drive_p drive_n tail_drive_cross vss sg13_lv_nmos w=8u l=0.13u
xdrive_cross_n drive_n drive_p tail_drive_cross vss sg13_lv_nmos w=8u l=0.13u

* output stage, 4 mA into 142 ohm
xtail tail bias vss vss sg13_lv_nmos w=2u l=0.26u m=80
xout_p out_n drive_p tail vss sg13_lv_nmos w=32u l=0.13u
xout_n out_p drive_n tail vss sg13_lv_nmos w=32u l=0.13u
xload_p vdd out_p vss rppd w=5u l=2.6u
xload_n vdd out_n vss rppd w=5u l=2.6u
xtail_cross tail_cross bias vss vss sg13_lv_nmos w=2u l=0.26u m=24
xcross_p out_p out_n tail_cross vss sg13_lv_nmos w=12u l=0.13u
xcross_n out_n out_p tail_cross vss sg13_lv_nmos w=12u l=0.13u

* wire
cwire_gate_p gate_p vss 2f
cwire_gate_n gate_n vss 2f
cwire_tail_input tail_input vss 2f
cwire_input_p input_p vss 3f
cwire_input_n input_n vss 3f
cwire_tail_drive tail_drive vss 2f
cwire_drive_p drive_p vss 4f
cwire_drive_n drive_n vss 4f
cwire_tail tail vss 3f
cwire_out_p out_p vss 10f
cwire_out_n out_n vss 10f
.ends lo_buffer
