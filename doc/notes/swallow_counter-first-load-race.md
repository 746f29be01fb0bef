# Swallow counter: x at mid-supply after the first load, slow corner

## What we saw

At the slow corner, at the 5.21 GHz top and N = 31, the x flop's output has not settled when pre_clk rises for the first time after the count loads. It sits between 0.58 and 0.76 V there, against a half supply of 0.57 V. How the counter goes on from that edge depends on picoseconds of timing, and so on the simulator's time step. The first div_p rise moves by whole pre_clk cycles, and with it the count of the first division period after restart, which swallow_counter_period_31 reads.

Runs of the swallow_counter testbench's top case at slow to 7 ns, with the counter as it is (schematic), at several largest time steps in input periods:

| Prescaler | Step | x at that pre_clk rise | First div_p rise at N = 31 | First period at N = 31 |
|---|---|---|---|---|
| before the new output converter | 0.01 | 0.66 V (4.05 ns) | 5.471 ns | |
| before the new output converter | 0.02 | 0.65 V | 5.394 ns | 16 cycles |
| before the new output converter | 0.05 | 0.61 V | 5.832 ns | 15 cycles |
| before the new output converter | 0.07 | 0.58 V | 4.856 ns | 15 cycles |
| with the new output converter | 0.02 | 0.76 V (4.23 ns) | 4.656 ns | 15 cycles |
| with the new output converter | 0.07 | 0.67 V | 5.602 ns | 15 cycles |

The first-period counts come from whole runs of the testbench at the same step. The runs at 0.01 and 0.02 follow the same course up to 7 ns (x low on the next rise, the same cycle for div_p), while 0.05 and 0.07 take another. At N = 32, at tt and at 4.8 GHz the first div_p rise moves by no more than 4 ps between these steps.

## What we did

The testbench keeps a step of 0.02 of an input period for the top at slow, which follows the course of the finer run, and takes 0.07 everywhere else (note on the testbench's CPU time). A coarser step there would have changed swallow_counter_period_31 at slow from 16 to 15 with the earlier prescaler, by numerical error alone.

## Still open

The counter has not been changed. x has to settle within its high phase after the load at the slow top, or the state after that edge has to stop depending on it. Until then the first period after restart at slow is decided by an undecided level, whatever a single run prints.
