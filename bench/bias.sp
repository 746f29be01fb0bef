Bias testbench

vdd vdd 0 pwl(0 0 1u {vdd})
vdd_core vdd_core 0 pwl(0 0 1u {vdd})
* consumer drains on their own supply, out of idd
vload vload 0 0.6
* the core's centre tap, near its Class-C value
vct ct 0 0.7

.param t0=2u step=100n settle=90n
.param t1={t0+32*step}

* current_code counts 0 to 31 from t0, one code a step
vcur0 current_code0 0 pulse(0 {vdd} {t0+step} 50p 50p {step-50p} {2*step})
vcur1 current_code1 0 pulse(0 {vdd} {t0+2*step} 50p 50p {2*step-50p} {4*step})
vcur2 current_code2 0 pulse(0 {vdd} {t0+4*step} 50p 50p {4*step-50p} {8*step})
vcur3 current_code3 0 pulse(0 {vdd} {t0+8*step} 50p 50p {8*step-50p} {16*step})
vcur4 current_code4 0 pulse(0 {vdd} {t0+16*step} 50p 50p {16*step-50p} {32*step})

* offset_code 3 with the supply, then 0 to 7 from t1
voff0 offset_code0 0 pwl(0 0 1u {vdd} {t1} {vdd} {t1+50p} 0 {t1+step} 0 {t1+step+50p} {vdd} {t1+2*step} {vdd} {t1+2*step+50p} 0
+ {t1+3*step} 0 {t1+3*step+50p} {vdd} {t1+4*step} {vdd} {t1+4*step+50p} 0 {t1+5*step} 0 {t1+5*step+50p} {vdd}
+ {t1+6*step} {vdd} {t1+6*step+50p} 0 {t1+7*step} 0 {t1+7*step+50p} {vdd})
voff1 offset_code1 0 pwl(0 0 1u {vdd} {t1} {vdd} {t1+50p} 0 {t1+2*step} 0 {t1+2*step+50p} {vdd} {t1+4*step} {vdd} {t1+4*step+50p} 0
+ {t1+6*step} 0 {t1+6*step+50p} {vdd})
voff2 offset_code2 0 pwl(0 0 {t1+4*step} 0 {t1+4*step+50p} {vdd})

* target 5 with the supply, then 0 and 7
.param t2={t1+8*step}
vtarget2 target2 0 pwl(0 0 1u {vdd} {t2} {vdd} {t2+50p} 0 {t2+2*step} 0 {t2+2*step+50p} {vdd})
vtarget1 target1 0 pwl(0 0 {t2+2*step} 0 {t2+2*step+50p} {vdd})
vtarget0 target0 0 pwl(0 0 1u {vdd} {t2} {vdd} {t2+50p} 0 {t2+2*step} 0 {t2+2*step+50p} {vdd})

xdut current_code4 current_code3 current_code2 current_code1 current_code0 offset_code2 offset_code1 offset_code0
+ target2 target1 target0 top_bias shift_bias cml_bias buf_bias pk_high pk_alive vdd 0 bias

* dco_core top diode and source into ct, one measured unit and 127 more
xtop_diode top_bias top_bias vdd_core vdd_core sg13_lv_pmos w=12.5u l=0.26u
vtop_meas top_meas ct 0
xtop_meas top_meas top_bias vdd_core vdd_core sg13_lv_pmos w=10u l=0.26u
xtop_load ct top_bias vdd_core vdd_core sg13_lv_pmos w=10u l=0.26u m=127
ctop_bias top_bias 0 20f $ wire

* dco_core level shift from ct, and its own sink
xshift_res ct vb 0 rppd w=1u l=22u
xshift_sink vb shift_bias 0 0 sg13_lv_nmos w=40u l=1u
cshift_bias shift_bias 0 10f $ wire

* prescaler tails, 27 units
vcml_meas vload cml_meas 0
xcml_meas cml_meas cml_bias 0 0 sg13_lv_nmos w=2u l=0.26u
xcml_load vload cml_bias 0 0 sg13_lv_nmos w=2u l=0.26u m=26

* lo_buffer tails, 126 units
vbuf_meas vload buf_meas 0
xbuf_meas buf_meas buf_bias 0 0 sg13_lv_nmos w=2u l=0.26u
xbuf_load vload buf_bias 0 0 sg13_lv_nmos w=2u l=0.26u m=125

* peak detector replica gates
cpk_high pk_high 0 5f $ wire
cpk_alive pk_alive 0 5f $ wire
xreplica_high 0 pk_high 0 0 sg13_lv_nmos w=4u l=0.26u m=2
xreplica_alive 0 pk_alive 0 0 sg13_lv_nmos w=4u l=0.26u m=2

.tran 1n {t2+4*step} 0 2n

* start-up, CML unit at 90 % of 50 uA
.meas tran startup when i(vcml_meas)=45u rise=1
.meas tran startup_us param='startup*1e6'
.meas tran startup_offset when v(vb)=0.55 fall=1
.meas tran startup_offset_us param='startup_offset*1e6'

* references at current_code 0, offset_code 3 and target 5
.meas tran icml find i(vcml_meas) at={t0-10n}
.meas tran ibuf find i(vbuf_meas) at={t0-10n}
.meas tran icml_ua param='icml*1e6'
.meas tran ibuf_ua param='ibuf*1e6'
.meas tran pk_high_v find v(pk_high) at={t0-10n}
.meas tran pk_alive_v find v(pk_alive) at={t0-10n}

* top current at the codes either side of every carry
.meas tran top0 find i(vtop_meas) at={t0+settle}
.meas tran top1 find i(vtop_meas) at={t0+1*step+settle}
.meas tran top2 find i(vtop_meas) at={t0+2*step+settle}
.meas tran top3 find i(vtop_meas) at={t0+3*step+settle}
.meas tran top4 find i(vtop_meas) at={t0+4*step+settle}
.meas tran top7 find i(vtop_meas) at={t0+7*step+settle}
.meas tran top8 find i(vtop_meas) at={t0+8*step+settle}
.meas tran top15 find i(vtop_meas) at={t0+15*step+settle}
.meas tran top16 find i(vtop_meas) at={t0+16*step+settle}
.meas tran top31 find i(vtop_meas) at={t0+31*step+settle}
.meas tran top_code0_ma param='top0*128e3'
.meas tran top_code16_ma param='top16*128e3'
.meas tran top_code31_ma param='top31*128e3'
.meas tran top_step_ma param='(top31-top0)/31*128e3'
* The DAC is linear in the bits, so every step equals one of these five carries.
.meas tran top_min_step_ma param='128e3*min(min(min(top1-top0, top2-top1), min(top4-top3, top8-top7)), top16-top15)'
.meas tran top_max_step_ma param='128e3*max(max(max(top1-top0, top2-top1), max(top4-top3, top8-top7)), top16-top15)'

* level-shift offset, ct - vb, at offset_code 0 to 7
.meas tran vb_off0 find v(vb) at={t1+settle}
.meas tran vb_off1 find v(vb) at={t1+1*step+settle}
.meas tran vb_off2 find v(vb) at={t1+2*step+settle}
.meas tran vb_off3 find v(vb) at={t1+3*step+settle}
.meas tran vb_off4 find v(vb) at={t1+4*step+settle}
.meas tran vb_off7 find v(vb) at={t1+7*step+settle}
.meas tran offset_code0_v param='0.7-vb_off0'
.meas tran offset_code3_v param='0.7-vb_off3'
.meas tran offset_code7_v param='0.7-vb_off7'
.meas tran offset_min_step_mv param='1e3*min(min(vb_off0-vb_off1, vb_off1-vb_off2), min(vb_off3-vb_off4, vb_off2-vb_off3))'
.meas tran offset_max_step_mv param='1e3*max(max(vb_off0-vb_off1, vb_off1-vb_off2), max(vb_off3-vb_off4, vb_off2-vb_off3))'

* target 0 and 7
.meas tran pk_high_target0_v find v(pk_high) at={t2+step+settle}
.meas tran pk_alive_target0_v find v(pk_alive) at={t2+step+settle}
.meas tran pk_high_target7_v find v(pk_high) at={t2+3*step+settle}
.meas tran pk_alive_target7_v find v(pk_alive) at={t2+3*step+settle}

* supply current of the block alone, current_code 0 to 31 and offset_code 3
.meas tran idd avg i(vdd) from=1.5u to={t1}
.meas tran idd_ma param='-idd*1e3'

* port peaks
* Every node of the block stays inside the rails, so the supply is its largest terminal-pair voltage.
.meas tran peak_top_bias_v max v(top_bias)
.meas tran peak_shift_bias_v max v(shift_bias)
.meas tran peak_cml_bias_v max v(cml_bias)
.meas tran peak_buf_bias_v max v(buf_bias)
.meas tran peak_pk_high_v max v(pk_high)
.meas tran peak_pk_alive_v max v(pk_alive)
.meas tran stress_v max v(vdd)

.end
