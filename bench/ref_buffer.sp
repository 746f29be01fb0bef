Reference buffer testbench
vdd vdd 0 {vdd}

* reference oscillator behind 50 ohm
vosc osc 0 sin(0 0.4 150meg 0 0 0)
xrsrc osc ref_in 0 rppd w=10u l=1.65u

xdut ref_in ref_clk vdd 0 ref_buffer

* detector, peak detector and wire
* The top level's load takes the charge of 58 to 62 fF, but at fast it slows the rising
* edge as much as 68 fF would, so the bench takes 70 fF.
cload ref_clk 0 70f

.option klu noinit

.control
set num_threads=1
tran 10p 50n 0 2p
rusage time

* edges once the input coupling has settled
meas tran supply find v(vdd) at=1n
let low_level = 0.1*supply
let mid_level = 0.5*supply
let high_level = 0.9*supply
meas tran t10r when v(ref_clk)=$&low_level rise=1 from=40n
meas tran t90r when v(ref_clk)=$&high_level rise=1 from=40n
meas tran t90f when v(ref_clk)=$&high_level fall=1 from=40n
meas tran t10f when v(ref_clk)=$&low_level fall=1 from=40n
meas tran tr1 when v(ref_clk)=$&mid_level rise=1 from=40n
meas tran tf1 when v(ref_clk)=$&mid_level fall=1 from=$&tr1
meas tran tr2 when v(ref_clk)=$&mid_level rise=2 from=40n
meas tran tin when v(ref_in)=0 rise=1 from=40n
let rise_ps = (t90r - t10r)*1e12
let fall_ps = (t10f - t90f)*1e12
let duty_pct = (tf1 - tr1)/(tr2 - tr1)*100
let delay_ps = (tr1 - tin)*1e12

* one reference period
meas tran charge integ i(vdd) from=$&tr1 to=$&tr2
let idd_ma = -charge/(tr2 - tr1)*1e3

* stress after start-up, across the output devices and the input coupling
meas tran top_clk max v(ref_clk) from=40n
meas tran bottom_clk min v(ref_clk) from=40n
meas tran top_gate max v(xdut.gate) from=40n
meas tran bottom_gate min v(xdut.gate) from=40n
let stress_clk = (top_clk + supply - bottom_clk + abs(top_clk - supply + bottom_clk))/2
let stress_gate = (top_gate + supply - bottom_gate + abs(top_gate - supply + bottom_gate))/2
let stress_v = (stress_clk + stress_gate + abs(stress_clk - stress_gate))/2

print rise_ps fall_ps duty_pct delay_ps idd_ma stress_v
.endc

.end
