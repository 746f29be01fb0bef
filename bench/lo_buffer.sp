LO buffer testbench

vdd vdd 0 {vdd}

* tank around ct, through 150 ohm a side
* Four copies of the buffer. Two take the slow tank's 0.30 V a side, at both channels, and the
* swing row is judged on them at every corner. One takes the trim target of 0.375 V a side, and
* one takes 0.5 V a side, above the top target's ceiling, for stress.
.param ct={vdd/2} f_low=4.65g f_high=4.8g
.param amp_low=0.30 amp_target=0.375 amp_stress=0.5
vtank_low_a_p tank_low_a_p 0 sin({ct} {amp_low} {f_low} 0 0 0)
vtank_low_a_n tank_low_a_n 0 sin({ct} {amp_low} {f_low} 0 0 180)
vtank_low_b_p tank_low_b_p 0 sin({ct} {amp_low} {f_high} 0 0 0)
vtank_low_b_n tank_low_b_n 0 sin({ct} {amp_low} {f_high} 0 0 180)
vtank_target_p tank_target_p 0 sin({ct} {amp_target} {f_high} 0 0 0)
vtank_target_n tank_target_n 0 sin({ct} {amp_target} {f_high} 0 0 180)
vtank_stress_p tank_stress_p 0 sin({ct} {amp_stress} {f_high} 0 0 0)
vtank_stress_n tank_stress_n 0 sin({ct} {amp_stress} {f_high} 0 0 180)
xsource_low_a_p tank_low_a_p in_low_a_p 0 rppd w=2u l=0.9u
xsource_low_a_n tank_low_a_n in_low_a_n 0 rppd w=2u l=0.9u
xsource_low_b_p tank_low_b_p sense_low_b_p 0 rppd w=2u l=0.9u
xsource_low_b_n tank_low_b_n in_low_b_n 0 rppd w=2u l=0.9u
xsource_target_p tank_target_p in_target_p 0 rppd w=2u l=0.9u
xsource_target_n tank_target_n in_target_n 0 rppd w=2u l=0.9u
xsource_stress_p tank_stress_p in_stress_p 0 rppd w=2u l=0.9u
xsource_stress_n tank_stress_n in_stress_n 0 rppd w=2u l=0.9u
vsense_low_b_p sense_low_b_p in_low_b_p 0

* buf_bias, 50 uA into a copy of the bias block's diode for each buffer
ibias_low_a vdd bias_low_a 50u
ibias_low_b vdd bias_low_b 50u
ibias_target vdd bias_target 50u
ibias_stress vdd bias_stress 50u
xreference_low_a bias_low_a bias_low_a 0 0 sg13_lv_nmos w=2u l=0.26u
xreference_low_b bias_low_b bias_low_b 0 0 sg13_lv_nmos w=2u l=0.26u
xreference_target bias_target bias_target 0 0 sg13_lv_nmos w=2u l=0.26u
xreference_stress bias_stress bias_stress 0 0 sg13_lv_nmos w=2u l=0.26u
xdecouple_low_a bias_low_a 0 cap_cmim w=18u l=18u
xdecouple_low_b bias_low_b 0 cap_cmim w=18u l=18u
xdecouple_target bias_target 0 cap_cmim w=18u l=18u
xdecouple_stress bias_stress 0 cap_cmim w=18u l=18u

* the target copy on its own supply for the current
vdd_target vdd_target 0 {vdd}

xlow_a in_low_a_p in_low_a_n out_low_a_p out_low_a_n bias_low_a vdd 0 lo_buffer
xlow_b in_low_b_p in_low_b_n out_low_b_p out_low_b_n bias_low_b vdd 0 lo_buffer
xtarget in_target_p in_target_n out_target_p out_target_n bias_target vdd_target 0 lo_buffer
xstress in_stress_p in_stress_n out_stress_p out_stress_n bias_stress vdd 0 lo_buffer

* mixer LO ports
cmixer_low_a_p out_low_a_p 0 150f
cmixer_low_a_n out_low_a_n 0 150f
cmixer_low_b_p out_low_b_p 0 150f
cmixer_low_b_n out_low_b_n 0 150f
cmixer_target_p out_target_p 0 150f
cmixer_target_n out_target_n 0 150f
cmixer_stress_p out_stress_p 0 150f
cmixer_stress_n out_stress_n 0 150f
xmixer_low_a_p out_low_a_p 0 0 rppd w=1u l=7.5u
xmixer_low_a_n out_low_a_n 0 0 rppd w=1u l=7.5u
xmixer_low_b_p out_low_b_p 0 0 rppd w=1u l=7.5u
xmixer_low_b_n out_low_b_n 0 0 rppd w=1u l=7.5u
xmixer_target_p out_target_p 0 0 rppd w=1u l=7.5u
xmixer_target_n out_target_n 0 0 rppd w=1u l=7.5u
xmixer_stress_p out_stress_p 0 0 rppd w=1u l=7.5u
xmixer_stress_n out_stress_n 0 0 rppd w=1u l=7.5u

.tran 1p 6n

* differential swing, peak to peak
.meas tran high_low_a max par('v(out_low_a_p)-v(out_low_a_n)') from=4n to=6n
.meas tran low_low_a min par('v(out_low_a_p)-v(out_low_a_n)') from=4n to=6n
.meas tran high_low_b max par('v(out_low_b_p)-v(out_low_b_n)') from=4n to=6n
.meas tran low_low_b min par('v(out_low_b_p)-v(out_low_b_n)') from=4n to=6n
.meas tran high_target max par('v(out_target_p)-v(out_target_n)') from=4n to=6n
.meas tran low_target min par('v(out_target_p)-v(out_target_n)') from=4n to=6n
.meas tran swing_4g65_vpp param='high_low_a-low_low_a'
.meas tran swing_4g80_vpp param='high_low_b-low_low_b'
.meas tran swing_vpp param='min(swing_4g65_vpp,swing_4g80_vpp)'
.meas tran swing_target_vpp param='high_target-low_target'

* supply current at the target amplitude
.meas tran idd avg i(vdd_target) from=4n to=6n
.meas tran idd_ma param='-idd*1e3'

* input capacitance a side, from the current through the source
.meas tran in_current_pp pp i(vsense_low_b_p) from=4n to=6n
.meas tran in_voltage_pp pp v(in_low_b_p) from=4n to=6n
.meas tran cin_ff param='1e15*in_current_pp/(2*3.14159265*f_high*in_voltage_pp)'

* operating points
.meas tran gate_bias_v avg v(xlow_b.gate_bias) from=4n to=6n
.meas tran tail_input_v avg v(xlow_b.tail_input) from=4n to=6n
.meas tran tail_v avg v(xlow_b.tail) from=4n to=6n
.meas tran drive_common_v avg par('(v(xlow_b.drive_p)+v(xlow_b.drive_n))/2') from=4n to=6n
.meas tran drive_pp pp par('v(xlow_b.drive_p)-v(xlow_b.drive_n)') from=4n to=6n
.meas tran out_common_v avg par('(v(out_low_b_p)+v(out_low_b_n))/2') from=4n to=6n

* thin-oxide stress at 0.5 V a side, after start-up
* Every stage's worst pair is its drain high against a low gate or source, and the input
* gate at its peak.
.meas tran stress_gate max v(xstress.gate_p) from=2n to=6n
.meas tran stress_input_drain_source max par('v(xstress.input_n)-v(xstress.tail_input)') from=2n to=6n
.meas tran stress_input_drain_gate max par('v(xstress.input_n)-v(xstress.gate_p)') from=2n to=6n
.meas tran stress_input_gate_source max par('v(xstress.gate_p)-v(xstress.tail_input)') from=2n to=6n
.meas tran stress_drive_drain_source max par('v(xstress.drive_n)-v(xstress.tail_drive)') from=2n to=6n
.meas tran stress_drive_drain_gate max par('v(xstress.drive_n)-v(xstress.input_p)') from=2n to=6n
.meas tran stress_drive_gate_source max par('v(xstress.input_p)-v(xstress.tail_drive)') from=2n to=6n
.meas tran stress_out_drain_source max par('v(out_stress_n)-v(xstress.tail)') from=2n to=6n
.meas tran stress_out_drain_gate max par('v(out_stress_n)-v(xstress.drive_p)') from=2n to=6n
.meas tran stress_out_gate_source max par('v(xstress.drive_p)-v(xstress.tail)') from=2n to=6n
.meas tran stress_supply max v(vdd) from=2n to=6n
.meas tran stress_input_v param='max(max(stress_gate,stress_input_drain_source),max(stress_input_drain_gate,stress_input_gate_source))'
.meas tran stress_drive_v param='max(stress_drive_drain_source,max(stress_drive_drain_gate,stress_drive_gate_source))'
.meas tran stress_out_v param='max(stress_out_drain_source,max(stress_out_drain_gate,stress_out_gate_source))'
.meas tran stress_v param='max(max(stress_input_v,stress_drive_v),max(stress_out_v,stress_supply))'

.end
