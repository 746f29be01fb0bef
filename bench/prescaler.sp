prescaler testbench: divide ratios at 4.2, 4.8 and 5.4 GHz, pre_clk edges, supply current and stress

.param fmid=4.8g flow=4.2g fhigh=5.4g
.param low_level={0.1*vdd} high_level={0.9*vdd}

* 4.8 GHz, 0.375 V a side
vdd vdd 0 {vdd}
vtank_p tank_p 0 sin({vdd} 0.375 {fmid} 0 0 0)
vtank_n tank_n 0 sin({vdd} 0.375 {fmid} 0 0 180)
xsource_p tank_p in_p 0 rppd w=2u l=0.9u
xsource_n tank_n in_n 0 rppd w=2u l=0.9u
xreference_feed vdd bias 0 rppd w=1u l=50u
xreference bias bias 0 0 sg13_lv_nmos w=2u l=0.26u
xreference_decouple bias 0 cap_cmim w=5u l=5u
vmc mc 0 pulse(0 {vdd} 8n 50p 50p 20n 40n)
xdut in_p in_n mc pre_clk bias vdd 0 prescaler
cload pre_clk 0 25f

* 5.4 GHz, 0.35 V a side
vdd_high vdd_high 0 {vdd}
vhigh_p high_tank_p 0 sin({vdd} 0.35 {fhigh} 0 0 0)
vhigh_n high_tank_n 0 sin({vdd} 0.35 {fhigh} 0 0 180)
xhigh_source_p high_tank_p high_in_p 0 rppd w=2u l=0.9u
xhigh_source_n high_tank_n high_in_n 0 rppd w=2u l=0.9u
xhigh_reference_feed vdd_high high_bias 0 rppd w=1u l=50u
xhigh_reference high_bias high_bias 0 0 sg13_lv_nmos w=2u l=0.26u
xhigh_reference_decouple high_bias 0 cap_cmim w=5u l=5u
xhigh high_in_p high_in_n mc high_clk high_bias vdd_high 0 prescaler
chigh_load high_clk 0 25f

* 4.2 GHz, 0.5 V a side
vdd_low vdd_low 0 {vdd}
vlow_p low_tank_p 0 sin({vdd} 0.5 {flow} 0 0 0)
vlow_n low_tank_n 0 sin({vdd} 0.5 {flow} 0 0 180)
xlow_source_p low_tank_p low_in_p 0 rppd w=2u l=0.9u
xlow_source_n low_tank_n low_in_n 0 rppd w=2u l=0.9u
xlow_reference_feed vdd_low low_bias 0 rppd w=1u l=50u
xlow_reference low_bias low_bias 0 0 sg13_lv_nmos w=2u l=0.26u
xlow_reference_decouple low_bias 0 cap_cmim w=5u l=5u
xlow low_in_p low_in_n mc low_clk low_bias vdd_low 0 prescaler
clow_load low_clk 0 25f

.tran 1p 15n

* ratios, six output periods in each mode
.meas tran span_div2 trig v(pre_clk) val=low_level td=4n rise=1 targ v(pre_clk) val=low_level td=4n rise=7
.meas tran span_div3 trig v(pre_clk) val=low_level td=9.5n rise=1 targ v(pre_clk) val=low_level td=9.5n rise=7
.meas tran ratio_div2 param='span_div2*fmid/6'
.meas tran ratio_div3 param='span_div3*fmid/6'
.meas tran span_div2_5g4 trig v(high_clk) val=low_level td=4n rise=1 targ v(high_clk) val=low_level td=4n rise=7
.meas tran span_div3_5g4 trig v(high_clk) val=low_level td=9.5n rise=1 targ v(high_clk) val=low_level td=9.5n rise=7
.meas tran ratio_div2_5g4 param='span_div2_5g4*fhigh/6'
.meas tran ratio_div3_5g4 param='span_div3_5g4*fhigh/6'
.meas tran span_div2_4g2 trig v(low_clk) val=low_level td=4n rise=1 targ v(low_clk) val=low_level td=4n rise=7
.meas tran span_div3_4g2 trig v(low_clk) val=low_level td=9.5n rise=1 targ v(low_clk) val=low_level td=9.5n rise=7
.meas tran ratio_div2_4g2 param='span_div2_4g2*flow/6'
.meas tran ratio_div3_4g2 param='span_div3_4g2*flow/6'

* pre_clk edges, 10 to 90 percent
* A start time that falls inside an edge pairs crossings of two edges and gives a negative span, so each
* edge is measured from two start times 60 ps apart and the larger span is kept.
.meas tran rise_early trig v(pre_clk) val=low_level td=4n rise=1 targ v(pre_clk) val=high_level td=4n rise=1
.meas tran rise_late trig v(pre_clk) val=low_level td=4.06n rise=1 targ v(pre_clk) val=high_level td=4.06n rise=1
.meas tran fall_early trig v(pre_clk) val=high_level td=4n fall=1 targ v(pre_clk) val=low_level td=4n fall=1
.meas tran fall_late trig v(pre_clk) val=high_level td=4.06n fall=1 targ v(pre_clk) val=low_level td=4.06n fall=1
.meas tran pre_clk_rise_ps param='max(rise_early,rise_late)*1e12'
.meas tran pre_clk_fall_ps param='max(fall_early,fall_late)*1e12'

* supply current over both modes
.meas tran idd avg i(vdd) from=4n to=15n
.meas tran idd_ma param='-idd*1e3'

* peaks
.meas tran peak_in_p_v max v(in_p)
.meas tran peak_in_n_v max v(in_n)
.meas tran peak_pre_clk_v max v(pre_clk)
.meas tran pre_clk_swing_v pp v(pre_clk) from=5n to=7n
.meas tran pre_clk_swing_5g4_v pp v(high_clk) from=5n to=7n
.meas tran peak_in_4g2_v max v(low_in_p)
.meas tran peak_gate_4g2_v max v(xlow.gate_p)
.meas tran peak_clock_4g2_v max v(xlow.clk_p)

* thin-oxide stress at the largest input, gates that see the tank and the coupled clock
.meas tran stress_gate_bulk max v(xlow.gate_p)
.meas tran stress_gate_source max par('v(vdd_low)-v(xlow.gate_p)')
.meas tran stress_gate_drain max par('v(xlow.gate_p)-v(xlow.first_p)')
.meas tran stress_drain_gate max par('v(xlow.first_p)-v(xlow.gate_p)')
.meas tran stress_clock_bulk max v(xlow.clk_p)
.meas tran stress_clock_source max par('v(xlow.clk_p)-v(xlow.xmaster_a.tail)')
.meas tran stress_clock_drain max par('v(xlow.xmaster_a.track)-v(xlow.clk_p)')
.meas tran stress_v param='max(max(max(stress_gate_bulk,stress_gate_source),max(stress_gate_drain,stress_drain_gate)),max(stress_clock_bulk,max(stress_clock_source,stress_clock_drain)))'

.end
