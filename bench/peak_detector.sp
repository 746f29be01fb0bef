Peak detector testbench

vdd vdd 0 {vdd}
* clock drivers on their own supply, out of idd
vdrv vdrv 0 {vdd}

.param f0=4.8g period=6.6667n tstart=50n ct={vdd/2}

* differential peak amplitude in volts
* Fast at 5 mV/ns, slow at 1 mV/ns through 0.25 to 0.37 V and 0.67 to 0.83 V. After the ramp
* the amplitude steps from 0.85 V down to 0.65 V and back, across any threshold that meets
* its row, for the response time.
.param t1={tstart+10n} t2={t1+120n} t3={t2+60n} t4={t3+160n} t5={t4+4n}
.param tdown={t5+40n} tup={tdown+170n} tstop={tup+70n}
venvelope envelope 0 pwl(0 0.2 {tstart} 0.2 {t1} 0.25 {t2} 0.37 {t3} 0.67 {t4} 0.83 {t5} 0.85
+ {tdown} 0.85 {tdown+1n} 0.65 {tup} 0.65 {tup+1n} 0.85 {tstop} 0.85)

* tank drive around ct
* The behavioural sources only make the stimulus. The detector sees them through 150 ohm of rppd.
bdrive_p drive_p 0 v={ct}+0.5*v(envelope)*sin(2*3.14159265*{f0}*time)
bdrive_n drive_n 0 v={ct}-0.5*v(envelope)*sin(2*3.14159265*{f0}*time)
xsource_p drive_p tank_p 0 rppd w=2u l=0.89u
xsource_n drive_n tank_n 0 rppd w=2u l=0.89u
ctank_p tank_p 0 2f $ wire
ctank_n tank_n 0 2f $ wire

* thresholds for target 5, from a kit-resistor ladder
* pk_high is 0.8125 vdd and pk_alive 0.625 vdd, each behind about 6.7 kohm, as at the bias
* block's ladder.
xladder_high_up vdd pk_high 0 rppd w=0.5u l=15.73u
xladder_high_down pk_high 0 0 rppd w=0.5u l=68.5u
xladder_alive_up vdd pk_alive 0 rppd w=0.5u l=20.48u
xladder_alive_down pk_alive 0 0 rppd w=0.5u l=34.23u
xdecouple_high pk_high 0 cap_cmim w=12u l=12u
xdecouple_alive pk_alive 0 cap_cmim w=12u l=12u

* ref_clk, 150 MHz through two kit inverters as at the reference buffer's output
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
xclk_n1 clk_mid clk_source 0 0 sg13_lv_nmos w=3u l=0.13u
xclk_p1 clk_mid clk_source vdrv vdrv sg13_lv_pmos w=6u l=0.13u
xclk_n2 clk clk_mid 0 0 sg13_lv_nmos w=10u l=0.13u
xclk_p2 clk clk_mid vdrv vdrv sg13_lv_pmos w=20u l=0.13u
* rest of the ref_clk load
cclk clk 0 35f

xdut tank_p tank_n pk_high pk_alive clk amp_high amp_alive vdd 0 peak_detector
* logic inputs
camp_high amp_high 0 5f
camp_alive amp_alive 0 5f

.tran 10p {tstop} 0 10p

* thresholds, the amplitude when each output first rises
* An output rises up to one clock period plus its decision time after the crossing, which is
* under 7 mV of amplitude in the slow parts of the ramp.
.meas tran threshold_high_v find v(envelope) when v(amp_high)={vdd/2} rise=1 from={tstart}
.meas tran threshold_alive_v find v(envelope) when v(amp_alive)={vdd/2} rise=1 from={tstart}

* both outputs low before the ramp
.meas tran high_start_v find v(amp_high) at={tstart}
.meas tran alive_start_v find v(amp_alive) at={tstart}

* response to the amplitude steps
* The time from the step to the change of amp_high, in reference periods, and the number of
* falling clk edges from the step up to the decision that follows it (1 is the first).
.meas tran first_fall when v(clk)={vdd/2} fall=1
.meas tran high_off when v(amp_high)={vdd/2} fall=1 from={tdown}
.meas tran high_back when v(amp_high)={vdd/2} rise=1 from={tup}
.meas tran response_down_cycles param='(high_off-tdown)/period'
.meas tran response_up_cycles param='(high_back-tup)/period'
.meas tran edge_after_down param='first_fall+period*ceil((tdown-first_fall)/period)'
.meas tran edge_after_up param='first_fall+period*ceil((tup-first_fall)/period)'
.meas tran response_down_edges param='floor((high_off-edge_after_down)/period)+1'
.meas tran response_up_edges param='floor((high_back-edge_after_up)/period)+1'
.meas tran alive_held_v find v(amp_alive) at={tup}

* output delay after the falling clk edge, which must stay under half a period
.meas tran high_on when v(amp_high)={vdd/2} rise=1 from={tstart}
.meas tran alive_on when v(amp_alive)={vdd/2} rise=1 from={tstart}
.meas tran decide_high_ps param='1e12*((high_on-first_fall)-period*floor((high_on-first_fall)/period))'
.meas tran decide_alive_ps param='1e12*((alive_on-first_fall)-period*floor((alive_on-first_fall)/period))'

* input capacitance a side at the lowest amplitude, bench wire included
.meas tran drive_pp pp i(bdrive_p) from={tstart-20n} to={tstart}
.meas tran tank_pp pp v(tank_p) from={tstart-20n} to={tstart}
.meas tran cin_ff param='1e15*drive_pp/(2*3.14159265*f0*tank_pp)'

* supply current over the ramp
.meas tran idd avg i(vdd) from={tstart} to={t5}
.meas tran idd_ma param='-idd*1e3'

* peaks and thin-oxide stress at the rectifier, after start-up
.meas tran peak_tank_p_v max v(tank_p) from={tstart}
.meas tran peak_gate_p_v max v(xdut.gate_p) from={tstart}
.meas tran peak_gate_n_v max v(xdut.gate_n) from={tstart}
.meas tran peak_hold_v max v(xdut.hold) from={tstart}
.meas tran low_gate_p min v(xdut.gate_p) from={tstart}
.meas tran low_gate_n min v(xdut.gate_n) from={tstart}
.meas tran gate_source_p max par('v(xdut.gate_p)-v(xdut.hold)') from={tstart}
.meas tran gate_source_n max par('v(xdut.gate_n)-v(xdut.hold)') from={tstart}
.meas tran source_gate_p max par('v(xdut.hold)-v(xdut.gate_p)') from={tstart}
.meas tran source_gate_n max par('v(xdut.hold)-v(xdut.gate_n)') from={tstart}
.meas tran low_hold min v(xdut.hold) from={tstart}
.meas tran stress_v param='max(max(max(vdd-low_gate_p,vdd-low_gate_n),max(gate_source_p,gate_source_n)),max(max(source_gate_p,source_gate_n),max(max(peak_gate_p_v,peak_gate_n_v),vdd-low_hold)))'

.end
