Band counter testbench
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* 2.75 GHz, divide-by-2 of 5.5 GHz, above the band search's top
.param period=363.636p
.param open={8.5*period}
.param close={open+300*period}

* pre_clk from the prescaler's converter and output inverter, 1 mA tail, fed with the first
* master's CML swing
* The master is high for 55 % of the period, so that pre_clk is high for longer than low at
* every corner (51 % at fast, 60 % at slow), the harder case for the low phase that the gate
* passes.
.param swing=0.54
.param master_high={0.55*period}
vmaster_p master_p 0 pulse({vdd-swing} {vdd} 0 25p 25p {master_high-25p} {period})
vmaster_n master_n 0 pulse({vdd} {vdd-swing} 0 25p 25p {master_high-25p} {period})
itail tail 0 1m
xconvert_in_p mirror master_n tail 0 sg13_lv_nmos w=10u l=0.13u ng=2
xconvert_in_n convert_out master_p tail 0 sg13_lv_nmos w=10u l=0.13u ng=2
xconvert_mirror mirror mirror vdrive vdrive sg13_lv_pmos w=10u l=0.13u ng=2
xconvert_out convert_out mirror vdrive vdrive sg13_lv_pmos w=12.5u l=0.13u ng=2
cmirror mirror 0 1f
cconvert_out convert_out 0 1f
xdrive_n pre_clk convert_out 0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xdrive_p pre_clk convert_out vdrive vdrive sg13_lv_pmos w=12u l=0.13u ng=2
* swallow counter's clock input and the wire to both counters
cpre_clk pre_clk 0 23f

* clear, then a window of exactly 300 periods
* enable moves midway between the rising pre_clk edges that sample it, so the window has
* one right count. The logic holds the count two reference cycles (13.3 ns) before it reads it.
vclear clear 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
venable enable 0 pwl(0 0 {open} 0 {open+50p} {vdd} {close} {vdd} {close+50p} 0)

xdut pre_clk enable clear count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 vdd 0 band_counter

* logic inputs
ccount11 count11 0 5f
ccount10 count10 0 5f
ccount9 count9 0 5f
ccount8 count8 0 5f
ccount7 count7 0 5f
ccount6 count6 0 5f
ccount5 count5 0 5f
ccount4 count4 0 5f
ccount3 count3 0 5f
ccount2 count2 0 5f
ccount1 count1 0 5f
ccount0 count0 0 5f

.tran 20p 128n

.control
set num_threads=1
run
meas tran supply find v(vdrive) at=1n
let half = supply/2
let expected_count = 300

* bits just after the window closes and after the hold
meas tran window_bit0 find v(count0) at=114n
meas tran window_bit1 find v(count1) at=114n
meas tran window_bit2 find v(count2) at=114n
meas tran window_bit3 find v(count3) at=114n
meas tran window_bit4 find v(count4) at=114n
meas tran window_bit5 find v(count5) at=114n
meas tran window_bit6 find v(count6) at=114n
meas tran window_bit7 find v(count7) at=114n
meas tran window_bit8 find v(count8) at=114n
meas tran window_bit9 find v(count9) at=114n
meas tran window_bit10 find v(count10) at=114n
meas tran window_bit11 find v(count11) at=114n
let count_window = 1*(window_bit0 gt half) + 2*(window_bit1 gt half) + 4*(window_bit2 gt half) + 8*(window_bit3 gt half) + 16*(window_bit4 gt half) + 32*(window_bit5 gt half) + 64*(window_bit6 gt half) + 128*(window_bit7 gt half) + 256*(window_bit8 gt half) + 512*(window_bit9 gt half) + 1024*(window_bit10 gt half) + 2048*(window_bit11 gt half)
meas tran hold_bit0 find v(count0) at=127n
meas tran hold_bit1 find v(count1) at=127n
meas tran hold_bit2 find v(count2) at=127n
meas tran hold_bit3 find v(count3) at=127n
meas tran hold_bit4 find v(count4) at=127n
meas tran hold_bit5 find v(count5) at=127n
meas tran hold_bit6 find v(count6) at=127n
meas tran hold_bit7 find v(count7) at=127n
meas tran hold_bit8 find v(count8) at=127n
meas tran hold_bit9 find v(count9) at=127n
meas tran hold_bit10 find v(count10) at=127n
meas tran hold_bit11 find v(count11) at=127n
let count_hold = 1*(hold_bit0 gt half) + 2*(hold_bit1 gt half) + 4*(hold_bit2 gt half) + 8*(hold_bit3 gt half) + 16*(hold_bit4 gt half) + 32*(hold_bit5 gt half) + 64*(hold_bit6 gt half) + 128*(hold_bit7 gt half) + 256*(hold_bit8 gt half) + 512*(hold_bit9 gt half) + 1024*(hold_bit10 gt half) + 2048*(hold_bit11 gt half)
let count = count_hold
let count_error = count - expected_count
let window_error = count_window - expected_count

* supply while counting and while the gate is closed
meas tran idd avg i(vdd) from=4n to=100n
meas tran idd_hold avg i(vdd) from=114n to=127n
let idd_ma = -idd*1e3
let idd_hold_ma = -idd_hold*1e3

* pre_clk's high and low phases in the window
meas tran pre_rise when v(pre_clk)=$&half rise=100
meas tran pre_fall when v(pre_clk)=$&half fall=1 td=$&pre_rise
meas tran pre_next when v(pre_clk)=$&half rise=1 td=$&pre_fall
let pre_high_ps = (pre_fall - pre_rise)*1e12
let pre_low_ps = (pre_next - pre_fall)*1e12

* stress after the clear: the largest voltage from any node of the clock path, the gate, its
* flop or bit 0 to either rail
* clock path and gate
meas tran peak_pin max v(pre_clk) from=2.1n to=128n
meas tran trough_pin min v(pre_clk) from=2.1n to=128n
meas tran peak_clock max v(xdut.clock_b) from=2.1n to=128n
meas tran trough_clock min v(xdut.clock_b) from=2.1n to=128n
meas tran peak_gate max v(xdut.gated_b) from=2.1n to=128n
meas tran trough_gate min v(xdut.gated_b) from=2.1n to=128n
meas tran peak_stack max v(xdut.xgate.middle) from=2.1n to=128n
meas tran trough_stack min v(xdut.xgate.middle) from=2.1n to=128n
meas tran peak_tie max v(xdut.tie) from=2.1n to=128n
meas tran trough_tie min v(xdut.tie) from=2.1n to=128n
meas tran peak_gated max v(xdut.gated) from=2.1n to=128n
meas tran trough_gated min v(xdut.gated) from=2.1n to=128n
* enable path and gate flop
meas tran peak_enable_nand max v(xdut.enable_nand) from=2.1n to=128n
meas tran trough_enable_nand min v(xdut.enable_nand) from=2.1n to=128n
meas tran peak_enable_stack max v(xdut.xenable_nand.middle) from=2.1n to=128n
meas tran trough_enable_stack min v(xdut.xenable_nand.middle) from=2.1n to=128n
meas tran peak_enable_and max v(xdut.enable_and) from=2.1n to=128n
meas tran trough_enable_and min v(xdut.enable_and) from=2.1n to=128n
meas tran peak_flop_stack max v(xdut.xgate_flop.stack) from=2.1n to=128n
meas tran trough_flop_stack min v(xdut.xgate_flop.stack) from=2.1n to=128n
meas tran peak_flop_first max v(xdut.xgate_flop.first) from=2.1n to=128n
meas tran trough_flop_first min v(xdut.xgate_flop.first) from=2.1n to=128n
meas tran peak_flop_second max v(xdut.xgate_flop.second) from=2.1n to=128n
meas tran trough_flop_second min v(xdut.xgate_flop.second) from=2.1n to=128n
meas tran peak_flop_foot max v(xdut.xgate_flop.foot) from=2.1n to=128n
meas tran trough_flop_foot min v(xdut.xgate_flop.foot) from=2.1n to=128n
meas tran peak_flop_tail max v(xdut.xgate_flop.tail) from=2.1n to=128n
meas tran trough_flop_tail min v(xdut.xgate_flop.tail) from=2.1n to=128n
meas tran peak_gate_off max v(xdut.gate_off) from=2.1n to=128n
meas tran trough_gate_off min v(xdut.gate_off) from=2.1n to=128n
meas tran peak_gate_on max v(xdut.gate_on) from=2.1n to=128n
meas tran trough_gate_on min v(xdut.gate_on) from=2.1n to=128n
* bit 0
meas tran peak_bit0_stack max v(xdut.xbit0.stack) from=2.1n to=128n
meas tran trough_bit0_stack min v(xdut.xbit0.stack) from=2.1n to=128n
meas tran peak_bit0_first max v(xdut.xbit0.first) from=2.1n to=128n
meas tran trough_bit0_first min v(xdut.xbit0.first) from=2.1n to=128n
meas tran peak_bit0_second max v(xdut.xbit0.second) from=2.1n to=128n
meas tran trough_bit0_second min v(xdut.xbit0.second) from=2.1n to=128n
meas tran peak_bit0_foot max v(xdut.xbit0.foot) from=2.1n to=128n
meas tran trough_bit0_foot min v(xdut.xbit0.foot) from=2.1n to=128n
meas tran peak_bit0_tail max v(xdut.xbit0.tail) from=2.1n to=128n
meas tran trough_bit0_tail min v(xdut.xbit0.tail) from=2.1n to=128n
meas tran peak_bit0_q_b max v(xdut.q0_b) from=2.1n to=128n
meas tran trough_bit0_q_b min v(xdut.q0_b) from=2.1n to=128n
meas tran peak_bit0_q_in max v(xdut.xbit0.q_in) from=2.1n to=128n
meas tran trough_bit0_q_in min v(xdut.xbit0.q_in) from=2.1n to=128n
meas tran peak_bit0 max v(count0) from=2.1n to=128n
meas tran trough_bit0 min v(count0) from=2.1n to=128n
let peaks = vector(24)
let troughs = vector(24)
let peaks[0] = peak_pin
let troughs[0] = trough_pin
let peaks[1] = peak_clock
let troughs[1] = trough_clock
let peaks[2] = peak_gate
let troughs[2] = trough_gate
let peaks[3] = peak_stack
let troughs[3] = trough_stack
let peaks[4] = peak_tie
let troughs[4] = trough_tie
let peaks[5] = peak_gated
let troughs[5] = trough_gated
let peaks[6] = peak_enable_nand
let troughs[6] = trough_enable_nand
let peaks[7] = peak_enable_stack
let troughs[7] = trough_enable_stack
let peaks[8] = peak_enable_and
let troughs[8] = trough_enable_and
let peaks[9] = peak_flop_stack
let troughs[9] = trough_flop_stack
let peaks[10] = peak_flop_first
let troughs[10] = trough_flop_first
let peaks[11] = peak_flop_second
let troughs[11] = trough_flop_second
let peaks[12] = peak_flop_foot
let troughs[12] = trough_flop_foot
let peaks[13] = peak_flop_tail
let troughs[13] = trough_flop_tail
let peaks[14] = peak_gate_off
let troughs[14] = trough_gate_off
let peaks[15] = peak_gate_on
let troughs[15] = trough_gate_on
let peaks[16] = peak_bit0_stack
let troughs[16] = trough_bit0_stack
let peaks[17] = peak_bit0_first
let troughs[17] = trough_bit0_first
let peaks[18] = peak_bit0_second
let troughs[18] = trough_bit0_second
let peaks[19] = peak_bit0_foot
let troughs[19] = trough_bit0_foot
let peaks[20] = peak_bit0_tail
let troughs[20] = trough_bit0_tail
let peaks[21] = peak_bit0_q_b
let troughs[21] = trough_bit0_q_b
let peaks[22] = peak_bit0_q_in
let troughs[22] = trough_bit0_q_in
let peaks[23] = peak_bit0
let troughs[23] = trough_bit0
let stress_high = vecmax(peaks)
let stress_low = supply - vecmin(troughs)
let stress_v = stress_high*(stress_high ge stress_low) + stress_low*(stress_low gt stress_high)

print count_window count expected_count count_error window_error idd_ma idd_hold_ma pre_high_ps pre_low_ps stress_v
rusage time
.endc

.end
