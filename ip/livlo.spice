* livlo analog top

.subckt livlo ref_in lo_p lo_n ref_clk early amp_high amp_alive count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 current_code4 current_code3 current_code2 current_code1 current_code0 offset_code2 offset_code1 offset_code0 target2 target1 target0 mode_b p4 p3 p2 p1 p0 s2 s1 s0 restart count_enable count_clear
+ vdd_dco vdd_div vdd_lo vdd_aux vss

* tank
xcoil tank_p tank_n ct coil
xcore tank_p tank_n ct top_bias shift_bias mode_b coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 vdd_dco vss dco_core
xfine tank_p tank_n
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ vdd_dco vss fine_bank
ctank_p tank_p vss 10f $ wire, core to the three tank taps
ctank_n tank_n vss 10f $ wire

* dividers
xprescaler tank_p tank_n mc pre_clk cml_bias vdd_div vss prescaler
xswallow pre_clk p4 p3 p2 p1 p0 s2 s1 s0 restart mc div_p div_n vdd_div vss swallow_counter
xband pre_clk count_enable count_clear count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 vdd_div vss band_counter
cpre_clk pre_clk vss 8f $ wire, prescaler to both counters
cmc mc vss 2f $ wire
cdiv_p div_p vss 5f $ wire, counter to detector
cdiv_n div_n vss 5f $ wire

* reference and detector
xref ref_in ref_clk vdd_aux vss ref_buffer
xbbpd ref_clk div_p div_n early vdd_aux vss bbpd
cref_clk ref_clk vss 20f $ wire, buffer to detector, peak detector and logic

* bias and amplitude
xbias current_code4 current_code3 current_code2 current_code1 current_code0 offset_code2 offset_code1 offset_code0 target2 target1 target0 top_bias shift_bias cml_bias buf_bias pk_high pk_alive vdd_aux vss bias
xpeak tank_p tank_n pk_high pk_alive ref_clk amp_high amp_alive vdd_aux vss peak_detector
ctop_bias top_bias vss 20f $ wire, bias to the core's top diode
cshift_bias shift_bias vss 10f $ wire
ccml_bias cml_bias vss 5f $ wire
cbuf_bias buf_bias vss 5f $ wire

* output
xlo tank_p tank_n lo_p lo_n buf_bias vdd_lo vss lo_buffer

.ends livlo
