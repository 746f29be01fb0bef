Band counter testbench, 300 cycles at 2.7 GHz then a 300 ns hold
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

.param period=370.37p
.param open={8.5*period}
.param close={open+300*period}

* pre_clk through a kit inverter pair
* The clock stops low 20 ns after the window closes, to keep the 300 ns hold short to simulate.
vclock raw 0 pulse(0 {vdd} 0 30p 30p {period/2-30p} {period} 363)
xdrive1n mid raw 0 0 sg13_lv_nmos w=1u l=0.13u
xdrive1p mid raw vdrive vdrive sg13_lv_pmos w=2u l=0.13u
xdrive2n pre_clk mid 0 0 sg13_lv_nmos w=2u l=0.13u
xdrive2p pre_clk mid vdrive vdrive sg13_lv_pmos w=4u l=0.13u
* swallow counter input and wire
cpre_clk pre_clk 0 13f

* clear, then a window of exactly 300 periods, edges between pre_clk edges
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

.tran 10p 415n

.control
set num_threads=1
run
let expected_count = 300

* bits after the window and after the hold
meas tran window_bit0 find v(count0) at=124.26n
meas tran window_bit1 find v(count1) at=124.26n
meas tran window_bit2 find v(count2) at=124.26n
meas tran window_bit3 find v(count3) at=124.26n
meas tran window_bit4 find v(count4) at=124.26n
meas tran window_bit5 find v(count5) at=124.26n
meas tran window_bit6 find v(count6) at=124.26n
meas tran window_bit7 find v(count7) at=124.26n
meas tran window_bit8 find v(count8) at=124.26n
meas tran window_bit9 find v(count9) at=124.26n
meas tran window_bit10 find v(count10) at=124.26n
meas tran window_bit11 find v(count11) at=124.26n
let count_window = 1*(window_bit0 gt 0.6) + 2*(window_bit1 gt 0.6) + 4*(window_bit2 gt 0.6) + 8*(window_bit3 gt 0.6) + 16*(window_bit4 gt 0.6) + 32*(window_bit5 gt 0.6) + 64*(window_bit6 gt 0.6) + 128*(window_bit7 gt 0.6) + 256*(window_bit8 gt 0.6) + 512*(window_bit9 gt 0.6) + 1024*(window_bit10 gt 0.6) + 2048*(window_bit11 gt 0.6)
meas tran hold_bit0 find v(count0) at=414.26n
meas tran hold_bit1 find v(count1) at=414.26n
meas tran hold_bit2 find v(count2) at=414.26n
meas tran hold_bit3 find v(count3) at=414.26n
meas tran hold_bit4 find v(count4) at=414.26n
meas tran hold_bit5 find v(count5) at=414.26n
meas tran hold_bit6 find v(count6) at=414.26n
meas tran hold_bit7 find v(count7) at=414.26n
meas tran hold_bit8 find v(count8) at=414.26n
meas tran hold_bit9 find v(count9) at=414.26n
meas tran hold_bit10 find v(count10) at=414.26n
meas tran hold_bit11 find v(count11) at=414.26n
let count_hold = 1*(hold_bit0 gt 0.6) + 2*(hold_bit1 gt 0.6) + 4*(hold_bit2 gt 0.6) + 8*(hold_bit3 gt 0.6) + 16*(hold_bit4 gt 0.6) + 32*(hold_bit5 gt 0.6) + 64*(hold_bit6 gt 0.6) + 128*(hold_bit7 gt 0.6) + 256*(hold_bit8 gt 0.6) + 512*(hold_bit9 gt 0.6) + 1024*(hold_bit10 gt 0.6) + 2048*(hold_bit11 gt 0.6)
let count = count_hold
let count_error = count - expected_count

* supply while counting and while the gate is closed
meas tran idd avg i(vdd) from=3.2n to=114.2n
meas tran idd_hold avg i(vdd) from=116n to=134n
let idd_ma = -idd*1e3
let idd_hold_ma = -idd_hold*1e3

* peaks
meas tran peak_pre_clk_v max v(pre_clk)
meas tran peak_clock_v max v(xdut.clock_b)
meas tran peak_gated_v max v(xdut.gated)
let stress_high = vecmax(v(pre_clk))
let stress_low = 1.2 - vecmin(v(pre_clk))
let stress_clock_high = vecmax(v(xdut.clock_b))
let stress_clock_low = 1.2 - vecmin(v(xdut.clock_b))
let stress_pin = stress_high*(stress_high ge stress_low) + stress_low*(stress_low gt stress_high)
let stress_clock = stress_clock_high*(stress_clock_high ge stress_clock_low) + stress_clock_low*(stress_clock_low gt stress_clock_high)
let stress_v = stress_pin*(stress_pin ge stress_clock) + stress_clock*(stress_clock gt stress_pin)
print count_window count expected_count count_error idd_ma idd_hold_ma stress_v
.endc

.end
