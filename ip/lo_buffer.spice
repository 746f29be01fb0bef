* livlo LO buffer: AC-coupled two-stage CML driver for the mixer LO port

.subckt lo_buffer in_p in_n out_p out_n bias vdd vss

* tank coupling, about 13 fF a side at the tank
xcouple_p in_p gate_p cap_cmim w=6.3u l=6.3u
xcouple_n in_n gate_n cap_cmim w=6.3u l=6.3u
xbias_p gate_p replica vss rppd w=0.5u l=40u
xbias_n gate_n replica vss rppd w=0.5u l=40u
cwire_gate_p gate_p vss 2f
cwire_gate_n gate_n vss 2f

* replica bias, 0.67 V
* The first stage mirrors this diode at 4 to 1, about 0.2 mA a side before the tank signal arrives.
xreplica_feed vdd replica vss rppd w=0.5u l=18u
xreplica replica replica vss vss sg13_lv_nmos w=1.5u l=0.13u
xreplica_decouple replica vss cap_cmim w=10u l=10u

* pseudo-differential first stage
* A pair with a tail has no headroom at a 0.67 V gate bias, so the first stage has none. Its 470 ohm
* loads put the output pair gates near 0.95 V.
xfirst_p first_n gate_p vss vss sg13_lv_nmos w=6u l=0.13u
xfirst_n first_p gate_n vss vss sg13_lv_nmos w=6u l=0.13u
xfirst_load_p vdd first_p vss rppd w=2u l=3.5u
xfirst_load_n vdd first_n vss rppd w=2u l=3.5u
cwire_first_p first_p vss 3f
cwire_first_n first_n vss 3f

* output pair, 3.5 mA tail into 230 ohm loads
xtail tail bias vss vss sg13_lv_nmos w=2u l=0.26u m=70
xout_p out_n first_p tail vss sg13_lv_nmos w=24u l=0.13u
xout_n out_p first_n tail vss sg13_lv_nmos w=24u l=0.13u
xload_p vdd out_p vss rppd w=4u l=3.4u
xload_n vdd out_n vss rppd w=4u l=3.4u
cwire_tail tail vss 3f
cwire_out_p out_p vss 10f
cwire_out_n out_n vss 10f
.ends lo_buffer
