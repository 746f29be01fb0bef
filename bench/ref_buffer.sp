Reference buffer testbench
vdd vdd 0 {vdd}

* reference oscillator behind 50 ohm
vosc osc 0 sin(0 0.4 150meg 0 0 0)
xrsrc osc ref_in 0 rppd w=10u l=1.65u

xdut ref_in ref_clk vdd 0 ref_buffer

* bbpd, peak detector and clock tree
cload ref_clk 0 40f

.tran 1p 50n 0 1p

* edges once the input coupling has settled
.meas tran t10r when v(ref_clk)=0.12 td=40n rise=1
.meas tran t90r when v(ref_clk)=1.08 td=40n rise=1
.meas tran t90f when v(ref_clk)=1.08 td=40n fall=1
.meas tran t10f when v(ref_clk)=0.12 td=40n fall=1
.meas tran rise_ps param='(t90r-t10r)*1e12'
.meas tran fall_ps param='(t10f-t90f)*1e12'

.meas tran tr1 when v(ref_clk)=0.6 td=40n rise=1
.meas tran tf1 when v(ref_clk)=0.6 td=40n fall=1
.meas tran tr2 when v(ref_clk)=0.6 td=40n rise=2
.meas tran duty_pct param='((tf1-tr1)/(tr2-tr1))*100'

.meas tran tin when v(ref_in)=0 td=40n rise=1
.meas tran delay_ps param='(tr1-tin)*1e12'

.meas tran idd avg i(vdd) from=36.667n to=50n
.meas tran idd_ma param='-idd*1e3'

.meas tran peak_ref_in_v max v(ref_in)
.meas tran peak_gate_v max v(xdut.gate)
.meas tran peak_ref_clk_v max v(ref_clk)
.meas tran low_ref_in_v min v(ref_in)
.meas tran stress_v max par('max(abs(v(ref_clk)), abs(v(vdd)-v(ref_clk)))')

.end
