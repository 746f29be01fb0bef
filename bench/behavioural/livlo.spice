* Behavioural stand-in for the analog top, same ports

.subckt livlo ref_in lo_p lo_n ref_clk early amp_high amp_alive count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 vb_code4 vb_code3 vb_code2 vb_code1 vb_code0 tail_code2 tail_code1 tail_code0 target2 target1 target0 mode_b p4 p3 p2 p1 p0 s2 s1 s0 restart count_enable count_clear
+ vdd_dco vdd_div vdd_lo vdd_aux vss
xdco tank_p tank_n coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd_dco vss dco_behavioural
xdivider tank_p tank_n div_p div_n vdd_div vss divider_behavioural n=32
xbbpd ref_clk div_p div_n early vdd_aux vss bbpd_behavioural

* reference squared up, amplitude flags held high, counter idle
areference [ref_in] [reference_digital] reference_threshold
aref_clk [reference_digital] [ref_clk] reference_output
.model reference_threshold adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p
.model reference_output dac_bridge out_low=0 out_high=1.2 t_rise=30p t_fall=30p
rhigh amp_high vdd_aux 1k
ralive amp_alive vdd_aux 1k
rcount0 count0 vss 1k
rcount1 count1 vss 1k
rcount2 count2 vss 1k
rcount3 count3 vss 1k
rcount4 count4 vss 1k
rcount5 count5 vss 1k
rcount6 count6 vss 1k
rcount7 count7 vss 1k
rcount8 count8 vss 1k
rcount9 count9 vss 1k
rcount10 count10 vss 1k
rcount11 count11 vss 1k
rlo_p lo_p vdd_lo 1k
rlo_n lo_n vdd_lo 1k
.ends livlo
