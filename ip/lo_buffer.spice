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

* The stages limit, so the swing is set by each stage's current into its load at 4.8 GHz.
* Every pair is split into fingers, because one wide finger carries about twice the drain
* junction in the kit's model. The model also makes a split device weaker at equal width
* (0.7 to 0.85 of the current at the same gate voltage), so the widths were set with the
* fingers in place. The tails are copies of the bias block's 2 um unit at 50 uA, and deliver
* 80 to 90 % of that at their low drain voltage.

* input stage, 0.7 mA at tt into 800 ohm
xtail_input tail_input bias vss vss sg13_lv_nmos w=2u l=0.26u m=16
xinput_p input_n gate_p tail_input vss sg13_lv_nmos w=9u l=0.13u ng=2 $ tank sees 16 to 17 fF a side
xinput_n input_p gate_n tail_input vss sg13_lv_nmos w=9u l=0.13u ng=2
xinput_load_p vdd input_p vss rppd w=1u l=2.85u $ driver gates are light, so the load can be high
xinput_load_n vdd input_n vss rppd w=1u l=2.85u

* driver stage, 1.45 mA at tt into 510 ohm
xtail_drive tail_drive bias vss vss sg13_lv_nmos w=2u l=0.26u m=34
xdrive_p drive_n input_p tail_drive vss sg13_lv_nmos w=12u l=0.13u ng=2 $ switches 1.45 mA from 0.9 V pp
xdrive_n drive_p input_n tail_drive vss sg13_lv_nmos w=12u l=0.13u ng=2
xdrive_load_p vdd drive_p vss rppd w=1u l=1.7u $ about 1.2 V pp into the output gates
xdrive_load_n vdd drive_n vss rppd w=1u l=1.7u

* output stage, 3.0 mA at tt into 305 ohm
xtail tail bias vss vss sg13_lv_nmos w=2u l=0.26u m=76
xout_p out_n drive_p tail vss sg13_lv_nmos w=24u l=0.13u ng=4 $ switches fully, drain 15 fF against 23 fF in one finger
xout_n out_p drive_n tail vss sg13_lv_nmos w=24u l=0.13u ng=4
xload_p vdd out_p vss rppd w=2u l=2.1u $ common mode 0.65 V at tt, lower would starve the tail
xload_n vdd out_n vss rppd w=2u l=2.1u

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
