Bias testbench

vdd vdd 0 pwl(0 0 1u {vdd})
* consumer drains on their own supply, out of idd
vload vload 0 0.6

.param t0=2u step=100n settle=90n
.param t1={t0+32*step}

* vb_code counts 0 to 31 from t0, one code a step
vvb0 vb_code0 0 pulse(0 {vdd} {t0+step} 50p 50p {step-50p} {2*step})
vvb1 vb_code1 0 pulse(0 {vdd} {t0+2*step} 50p 50p {2*step-50p} {4*step})
vvb2 vb_code2 0 pulse(0 {vdd} {t0+4*step} 50p 50p {4*step-50p} {8*step})
vvb3 vb_code3 0 pulse(0 {vdd} {t0+8*step} 50p 50p {8*step-50p} {16*step})
vvb4 vb_code4 0 pulse(0 {vdd} {t0+16*step} 50p 50p {16*step-50p} {32*step})

* tail_code 4 with the supply, then 0 and 7
vtail2 tail_code2 0 pwl(0 0 1u {vdd} {t1} {vdd} {t1+50p} 0 {t1+2*step} 0 {t1+2*step+50p} {vdd})
vtail1 tail_code1 0 pwl(0 0 {t1+2*step} 0 {t1+2*step+50p} {vdd})
vtail0 tail_code0 0 pwl(0 0 {t1+2*step} 0 {t1+2*step+50p} {vdd})

* target 5 with the supply, then 0 and 7
vtarget2 target2 0 pwl(0 0 1u {vdd} {t1+4*step} {vdd} {t1+4*step+50p} 0 {t1+6*step} 0 {t1+6*step+50p} {vdd})
vtarget1 target1 0 pwl(0 0 {t1+6*step} 0 {t1+6*step+50p} {vdd})
vtarget0 target0 0 pwl(0 0 1u {vdd} {t1+4*step} {vdd} {t1+4*step+50p} 0 {t1+6*step} 0 {t1+6*step+50p} {vdd})

xdut vb_code4 vb_code3 vb_code2 vb_code1 vb_code0 tail_code2 tail_code1 tail_code0
+ target2 target1 target0 vb tail_bias cml_bias buf_bias pk_high pk_alive vdd 0 bias

* dco_core tail, one measured unit and 79 more
vtail_meas vload tail_meas 0
xtail_meas tail_meas tail_bias 0 0 sg13_lv_nmos w=2u l=0.5u
xtail_load vload tail_bias 0 0 sg13_lv_nmos w=2u l=0.5u m=79

* prescaler tails, 27 units
vcml_meas vload cml_meas 0
xcml_meas cml_meas cml_bias 0 0 sg13_lv_nmos w=2u l=0.26u
xcml_load vload cml_bias 0 0 sg13_lv_nmos w=2u l=0.26u m=26

* lo_buffer tail, taken as 120 units
vbuf_meas vload buf_meas 0
xbuf_meas buf_meas buf_bias 0 0 sg13_lv_nmos w=2u l=0.26u
xbuf_load vload buf_bias 0 0 sg13_lv_nmos w=2u l=0.26u m=119

* pair gates through their 30 kohm bias resistors
cvb vb 0 5f $ wire
xgate_res_p vb gate_p 0 rppd w=0.5u l=58u
xgate_res_n vb gate_n 0 rppd w=0.5u l=58u
xgate_p 0 gate_p 0 0 sg13_hv_nmos w=120u l=0.45u ng=24
xgate_n 0 gate_n 0 0 sg13_hv_nmos w=120u l=0.45u ng=24

* peak detector replica gates
cpk_high pk_high 0 5f $ wire
cpk_alive pk_alive 0 5f $ wire
xreplica_high 0 pk_high 0 0 sg13_lv_nmos w=4u l=0.26u m=2
xreplica_alive 0 pk_alive 0 0 sg13_lv_nmos w=4u l=0.26u m=2

.tran 1n {t1+8*step} 0 2n

* start-up, tail unit at 90 % of 50 uA
.meas tran startup when i(vtail_meas)=45u rise=1
.meas tran startup_us param='startup*1e6'

* references at tail_code 4 and target 5
.meas tran itail find i(vtail_meas) at={t0-10n}
.meas tran icml find i(vcml_meas) at={t0-10n}
.meas tran ibuf find i(vbuf_meas) at={t0-10n}
.meas tran itail_ua param='itail*1e6'
.meas tran icml_ua param='icml*1e6'
.meas tran ibuf_ua param='ibuf*1e6'
.meas tran pk_high_v find v(pk_high) at={t0-10n}
.meas tran pk_alive_v find v(pk_alive) at={t0-10n}

* vb at the codes either side of every carry
.meas tran vb_code0_v find v(vb) at={t0+settle}
.meas tran vb1 find v(vb) at={t0+1*step+settle}
.meas tran vb2 find v(vb) at={t0+2*step+settle}
.meas tran vb3 find v(vb) at={t0+3*step+settle}
.meas tran vb4 find v(vb) at={t0+4*step+settle}
.meas tran vb7 find v(vb) at={t0+7*step+settle}
.meas tran vb8 find v(vb) at={t0+8*step+settle}
.meas tran vb15 find v(vb) at={t0+15*step+settle}
.meas tran vb_code16_v find v(vb) at={t0+16*step+settle}
.meas tran vb_code31_v find v(vb) at={t0+31*step+settle}
.meas tran vb_step_mv param='(vb_code31_v-vb_code0_v)/31*1e3'
* The ladder is linear in the bits, so every step equals one of these five carries.
.meas tran vb_min_step_mv param='1e3*min(min(min(vb1-vb_code0_v, vb2-vb1), min(vb4-vb3, vb8-vb7)), vb_code16_v-vb15)'
.meas tran vb_max_step_mv param='1e3*max(max(max(vb1-vb_code0_v, vb2-vb1), max(vb4-vb3, vb8-vb7)), vb_code16_v-vb15)'

* tail_code 0 and 7
.meas tran itail0 find i(vtail_meas) at={t1+step+settle}
.meas tran itail7 find i(vtail_meas) at={t1+3*step+settle}
.meas tran itail_code0_ua param='itail0*1e6'
.meas tran itail_code7_ua param='itail7*1e6'

* target 0 and 7
.meas tran pk_high_target0_v find v(pk_high) at={t1+5*step+settle}
.meas tran pk_alive_target0_v find v(pk_alive) at={t1+5*step+settle}
.meas tran pk_high_target7_v find v(pk_high) at={t1+7*step+settle}
.meas tran pk_alive_target7_v find v(pk_alive) at={t1+7*step+settle}

* supply current once started, tail_code 4
.meas tran idd avg i(vdd) from=1.5u to={t1}
.meas tran idd_ma param='-idd*1e3'

* port peaks
* Every node of the block stays inside the rails, so the supply is its largest terminal-pair voltage.
.meas tran peak_vb_v max v(vb)
.meas tran peak_tail_bias_v max v(tail_bias)
.meas tran peak_cml_bias_v max v(cml_bias)
.meas tran peak_buf_bias_v max v(buf_bias)
.meas tran peak_pk_high_v max v(pk_high)
.meas tran peak_pk_alive_v max v(pk_alive)
.meas tran stress_v max v(vdd)

.end
