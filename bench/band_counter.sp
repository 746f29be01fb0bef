Band counter testbench
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* 2.75 GHz, divide-by-2 of 5.5 GHz, above the band search's top
.param period=363.636p
.param open={8.5*period}
.param close={open+300*period}

* pre_clk from the prescaler's own output stage, 2u/2u then 3u/6u, running through the hold
vraw raw 0 pulse(0 {vdd} 0 30p 30p {period/2-30p} {period})
xfirst_n first raw 0 0 sg13_lv_nmos w=2u l=0.13u
xfirst_p first raw vdrive vdrive sg13_lv_pmos w=2u l=0.13u
xout_n pre_clk first 0 0 sg13_lv_nmos w=3u l=0.13u
xout_p pre_clk first vdrive vdrive sg13_lv_pmos w=6u l=0.13u
* swallow counter's clock input and the wire to both counters
cpre_clk pre_clk 0 23f

* clear, then a window of exactly 300 periods, edges between pre_clk edges
* The logic holds the count two reference cycles (13.3 ns) before it reads it.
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

* stress after the clear: the largest voltage from a fast node, or a node of the gate's
* PMOS stack, to either rail
meas tran peak_pin max v(pre_clk) from=2.1n to=128n
meas tran trough_pin min v(pre_clk) from=2.1n to=128n
meas tran peak_clock max v(xdut.clock_b) from=2.1n to=128n
meas tran trough_clock min v(xdut.clock_b) from=2.1n to=128n
meas tran peak_gated max v(xdut.gated) from=2.1n to=128n
meas tran trough_gated min v(xdut.gated) from=2.1n to=128n
meas tran peak_bit0 max v(count0) from=2.1n to=128n
meas tran trough_bit0 min v(count0) from=2.1n to=128n
meas tran peak_stack1 max v(xdut.xgate.mid1) from=2.1n to=128n
meas tran trough_stack1 min v(xdut.xgate.mid1) from=2.1n to=128n
meas tran peak_stack2 max v(xdut.xgate.mid2) from=2.1n to=128n
meas tran trough_stack2 min v(xdut.xgate.mid2) from=2.1n to=128n
let peaks = vector(6)
let troughs = vector(6)
let peaks[0] = peak_pin
let troughs[0] = trough_pin
let peaks[1] = peak_clock
let troughs[1] = trough_clock
let peaks[2] = peak_gated
let troughs[2] = trough_gated
let peaks[3] = peak_bit0
let troughs[3] = trough_bit0
let peaks[4] = peak_stack1
let troughs[4] = trough_stack1
let peaks[5] = peak_stack2
let troughs[5] = trough_stack2
let stress_high = vecmax(peaks)
let stress_low = supply - vecmin(troughs)
let stress_v = stress_high*(stress_high ge stress_low) + stress_low*(stress_low gt stress_high)
print count_window count expected_count count_error window_error idd_ma idd_hold_ma stress_v
rusage time
.endc

.end
