# Settling runs that never read the analog top

The settling runs used to take a top written by the bench itself, with the reference buffer, the detector and their wiring spelled out in Python. A slip in ip/livlo.spice therefore never reached them. The design review's RC-11 showed it with the detector's data inputs crossed in the analog top (feedback reversed): the settling runs at tt still held 11.24 ps from 81.8 ps with a mean of 0.75 ps, and every lock row was met. Only the transistor run saw the fault, and it was refused before it printed its count, sign and power figures.

## Fix

The settling top is now read from ip/livlo.spice. The bench swaps the tank's instances (xcoil, xcore, xfine) for the behavioural tank and the dividers' instances (xprescaler, xswallow, xband) for the behavioural divider, and keeps every other line as it stands. The band counter goes with the dividers because the behavioural divider gives no pre_clk. The reference buffer and the detector run on transistors, wired as the top wires them.

The bias block, the peak detector and the LO buffer keep their instance lines, so their wiring is the top's, but they are bound to stand-ins in bench/behavioural/standins.spice. On transistors they made a settling run about 3.7 times slower (41 cycles in 203 CPU s at tt, loop bench with the whole top's blocks, against about 1.35 CPU s a cycle with the buffer and the detector alone), which the bench's budget of 20 CPU minutes a corner cannot carry. The peak detector's stand-in holds amp_high and amp_alive high, because the behavioural tank holds its amplitude.

tests/test_loop_top.py applies tests/faults/bbpd_inputs_crossed.patch to a copy of the top and checks that the settling top built from the copy keeps the crossed xbbpd line.

## Divider skew

The behavioural divider takes the fitted div_p to div_n skew with its sign. A negative skew (div_n falls before div_p rises) delays div_p by a buffer, and a positive one delays div_n by the inverter. The old fit took the next falling edge of div_n after div_p, so a skew of -1.9 ps came out as a delay of 6,660 ps, and the divider model clamped any negative value to 1 ps.

## Entry

The settling entry had no check and carried a fixed offset of +3.2 to +3.4 ps (a start asked at -60 ps reached -56.6 ps). Its pre-run placed the reference from the buffer's run alone, and in the top the buffer's edge lands a few picoseconds away from there. The settling runs now make a second pre-run with the reference at the first estimate, measure the phase error at the entry edge there, and move the reference by the difference. The run is refused when its first logged error lies more than 5 ps from the start asked, as the transistor run is.

## Figures of a refused run

A refused run still prints what it measured. For each settling run these are its sign errors, count errors, start error, cycles and the run lengths of the detector's decisions, and for the transistor run its count errors, sign errors and power. A refusal withholds only the figures that need what was missing (the hold for a settling run, the entry response for the transistor run).
