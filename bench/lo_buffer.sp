lo_buffer testbench: swing into the mixer LO port at 4.8 GHz, supply current and stress

.param fmid=4.8g

* tank at 0.375 V a side through its source impedance
vdd vdd 0 {vdd}
vtank_p tank_p 0 sin({vdd} 0.375 {fmid} 0 0 0)
vtank_n tank_n 0 sin({vdd} 0.375 {fmid} 0 0 180)
xsource_p tank_p in_p 0 rppd w=2u l=0.9u
xsource_n tank_n in_n 0 rppd w=2u l=0.9u

* buf_bias reference, 50 uA
xreference_feed vdd bias 0 rppd w=1u l=50u
xreference bias bias 0 0 sg13_lv_nmos w=2u l=0.26u
xreference_decouple bias 0 cap_cmim w=5u l=5u

xdut in_p in_n out_p out_n bias vdd 0 lo_buffer

* mixer LO port
cmixer_p out_p 0 150f
cmixer_n out_n 0 150f
xmixer_p out_p 0 0 rppd w=1u l=7.5u
xmixer_n out_n 0 0 rppd w=1u l=7.5u

.tran 1p 6n

.meas tran swing_high max par('v(out_p)-v(out_n)') from=4n to=6n
.meas tran swing_low min par('v(out_p)-v(out_n)') from=4n to=6n
.meas tran swing_vpp param='swing_high-swing_low'
.meas tran idd avg i(vdd) from=4n to=6n
.meas tran idd_ma param='-idd*1e3'

.meas tran peak_in_p_v max v(in_p)
.meas tran peak_in_n_v max v(in_n)
.meas tran peak_gate_p_v max v(xdut.gate_p)
.meas tran peak_out_p_v max v(out_p)
.meas tran peak_out_n_v max v(out_n)

* thin-oxide stress
.meas tran stress_gate_bulk max v(xdut.gate_p)
.meas tran stress_drain_gate max par('v(xdut.first_n)-v(xdut.gate_p)')
.meas tran stress_out_drain_gate max par('v(out_n)-v(xdut.first_p)')
.meas tran stress_out_gate_source max par('v(xdut.first_p)-v(xdut.tail)')
.meas tran stress_out_drain_source max par('v(out_n)-v(xdut.tail)')
.meas tran stress_v param='max(max(stress_gate_bulk,stress_drain_gate),max(stress_out_drain_gate,max(stress_out_gate_source,stress_out_drain_source)))'

.end
