Peak detector testbench

vdd vdd 0 {vdd}
* clock drivers on their own supply, out of idd
vdrv vdrv 0 {vdd}

.param f0=4.8g period=6.6667n tstart=50n
* ramp times: fast at 5 mV/ns, slow at 0.75 mV/ns through 0.27 to 0.35 V and 0.71 to 0.79 V
.param t1={tstart+14n} t2={t1+106.67n} t3={t2+72n} t4={t3+106.67n} t5={t4+42n} tstop={t5+10n}

* differential peak amplitude in volts, ramped from 0.2 to 1.0
venvelope envelope 0 pwl(0 0.2 {tstart} 0.2 {t1} 0.27 {t2} 0.35 {t3} 0.71 {t4} 0.79 {t5} 1.0)

* tank drive around vdd
* The behavioural sources only make the stimulus. The detector sees them through 150 ohm of rppd.
bdrive_p drive_p 0 v={vdd}+0.5*v(envelope)*sin(2*3.14159265*{f0}*time)
bdrive_n drive_n 0 v={vdd}-0.5*v(envelope)*sin(2*3.14159265*{f0}*time)
xsource_p drive_p tank_p 0 rppd w=2u l=0.89u
xsource_n drive_n tank_n 0 rppd w=2u l=0.89u
ctank_p tank_p 0 2f $ wire
ctank_n tank_n 0 2f $ wire

* thresholds for target 5 behind the bias ladder's 6.7 kohm
vpk_high pk_high_source 0 {vdd*0.8125}
vpk_alive pk_alive_source 0 {vdd*0.625}
xsource_high pk_high_source pk_high 0 rppd w=0.5u l=12.85u
xsource_alive pk_alive_source pk_alive 0 rppd w=0.5u l=12.85u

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
* 5 mV of amplitude in the slow parts of the ramp.
.meas tran threshold_high_v find v(envelope) when v(amp_high)=0.6 rise=1 from={tstart}
.meas tran threshold_alive_v find v(envelope) when v(amp_alive)=0.6 rise=1 from={tstart}

* both outputs low before the ramp
.meas tran high_start_v find v(amp_high) at={tstart}
.meas tran alive_start_v find v(amp_alive) at={tstart}

* output delay after the falling clk edge, which must stay under half a period
.meas tran high_on when v(amp_high)=0.6 rise=1 from={tstart}
.meas tran alive_on when v(amp_alive)=0.6 rise=1 from={tstart}
.meas tran first_fall when v(clk)=0.6 fall=1
.meas tran decide_high_ps param='1e12*((high_on-first_fall)-period*floor((high_on-first_fall)/period))'
.meas tran decide_alive_ps param='1e12*((alive_on-first_fall)-period*floor((alive_on-first_fall)/period))'

* input capacitance a side at the lowest amplitude, bench wire included
.meas tran drive_pp pp i(bdrive_p) from={tstart-20n} to={tstart}
.meas tran tank_pp pp v(tank_p) from={tstart-20n} to={tstart}
.meas tran cin_ff param='1e15*drive_pp/(2*3.14159265*f0*tank_pp)'

* supply current over the ramp
.meas tran idd avg i(vdd) from={tstart} to={tstop}
.meas tran idd_ma param='-idd*1e3'

* peaks and thin-oxide stress at the rectifier
.meas tran peak_tank_p_v max v(tank_p)
.meas tran peak_tank_n_v max v(tank_n)
.meas tran peak_gate_p_v max v(xdut.gate_p)
.meas tran peak_gate_n_v max v(xdut.gate_n)
.meas tran peak_hold_v max v(xdut.hold)
.meas tran peak_clk_v max v(clk)
.meas tran peak_pk_high_v max v(pk_high)
.meas tran peak_pk_alive_v max v(pk_alive)
.meas tran low_gate_p min v(xdut.gate_p)
.meas tran low_gate_n min v(xdut.gate_n)
.meas tran gate_source_p max par('v(xdut.gate_p)-v(xdut.hold)')
.meas tran gate_source_n max par('v(xdut.gate_n)-v(xdut.hold)')
.meas tran source_gate_p max par('v(xdut.hold)-v(xdut.gate_p)')
.meas tran source_gate_n max par('v(xdut.hold)-v(xdut.gate_n)')
.meas tran low_hold min v(xdut.hold)
.meas tran stress_v param='max(max(max(vdd-low_gate_p,vdd-low_gate_n),max(gate_source_p,gate_source_n)),max(max(source_gate_p,source_gate_n),max(max(peak_gate_p_v,peak_gate_n_v),vdd-low_hold)))'

.end
