# Band counter: clock gate above vdd at the fast corner

## What failed

The gated clock came from a NOR3 with clear at the vdd end of its PMOS stack, enable_b in the middle and clock_b at the output. While the gate was shut, enable_b left the node between the enable_b and clock_b PMOS (mid2) floating, and every clock_b edge pumped it through the clock PMOS's gate capacitance. The band_counter testbench (schematic, old pre_clk source) gave at fast:

| Node | Peak | Trough |
|---|---|---|
| mid2 | 1.519 V | 0.360 V |
| gated | 1.409 V | -0.083 V |
| clock_b | 1.325 V | -0.045 V |
| pre_clk | 1.313 V | -0.058 V |
| count0 | 1.308 V | -0.030 V |

Count 300 of 300, stress_v 1.519 V, 52 CPU s. Earlier runs of the same circuit gave 1.35 V at tt and 1.28 V at slow.

## Cause

Two effects add up. The floating stack node is pumped, which is the large part. Every other node overshoots because a fast rising input couples through the gate-drain overlap of both devices before the pull-down takes over, and at ff, -40 C and 1.26 V that kick is 40 to 80 mV. The 1.32 V limit leaves 60 mV at fast. In a scratch deck, one 1u/2u inverter with 3 fF load at fast overshot by 82, 55, 41, 33 and 23 mV for input ramps of 20, 40, 60, 80 and 120 ps. A stage's overshoot therefore depends on how fast its input edge is and how small the stage is against its load, and hardly on its size alone.

The old testbench drove pre_clk through a 2u/2u and a 3u/6u inverter from a 30 ps ideal edge, which is sharper than the prescaler's mirror-load converter. pre_clk alone then reached 1.318 V to the rail.

## What we tried

Short scratch decks of the band counter (12 or 20 cycle window, schematic, 15 to 27 CPU s each), unless a row names the testbench:

| Change | Fast | Slow |
|---|---|---|
| pre_clk from the prescaler's converter (600 uA, 6u devices) and 4u/8u inverter instead of the stand-in | pre_clk 1.297 / -0.022 V, convert_out 10-90 % in 85 ps | |
| NAND2 of pre_clk and a flop output, then an inverter, flop sampling as pre_clk falls, NAND clock devices 1.5u to 2u | NAND output 1.323 to 1.329 V, gated 1.324 to 1.332 V | 12 of 12 with 1.5u, once enable moved away from the sampling edge |
| same, NAND clock devices 0.7u into a 1.5u/3u inverter | NAND output 1.308 V, gated 1.296 V | 1 of 20 with pre_clk 60 % high, the NAND output does not rise within the low phase |
| same, 1.2u NAND into a 2u/4u inverter, pre_clk 61 % high | | 5 of 12 |
| NAND2 gate, 4 to 6 kohm rppd before the clock_b inverter | clock_b 1.301 to 1.305 V | 13 of 12 |
| transmission-gate latch open while pre_clk is low instead of the flop | clock_b 1.341 V | 9 of 12 |
| clock_b inverter from 0.4u/0.6u to 1.5u/3u, flop on clock_b | clock_b 1.307 to 1.324 V, trough -0.04 to -0.08 V | |
| count0 output 0.3u/0.6u | count0 1.304 V | count0 misses the rails, 9 of 20 |
| count0 output 0.6u/1.2u after a 6.2 kohm rppd | count0 1.302 V | 12 of 12 |

The extra count of the last NOR2 and NAND2 trial was reproduced with the NAND2 gate at slow (13 of 12). There, enable reached the flop in its aperture: the flop output stalled at 0.34 V for over 100 ps and one extra pulse passed when the window closed. In the old testbench enable moved at 8.5 periods, which with the stand-in's delay fell on the falling pre_clk edge that sampled it, so we take this to be the same cause. That trial was not rerun.

The gate's NMOS stack node needs a holder while the gate is shut. Without one (NAND2 on pre_clk) it fell to -0.26 V, a 0.5u PMOS to vdd let it reach 1.353 V, and an NMOS to ground on gate_off let clock_b kick it to -0.08 to -0.11 V at the edge that opens the gate. Driving that NMOS from an inverter on gate_on keeps it on until clock_b has fallen, and the node then stays within -0.03 V.

## Fix

The gate now passes the low phase of pre_clk (gated = not pre_clk and gate_on), and enable is sampled as pre_clk rises. gate_on therefore moves during the high phase, which is the longer one, while clock_b holds the gate shut. The gate is a NAND of clock_b and gate_on followed by an inverter, so no clock drives a PMOS stack. The flop's output stage is skewed (2u rise, 0.7u fall) so that the gate opens and closes equally far inside the high phase. In the testbench, with three measures added by hand, gate_on crosses half supply 113 to 114 ps after clock_b falls and 96 to 103 ps before it rises again at slow (57 to 63 and 117 to 123 ps at fast).

Every stage in the clock path is small against its load (0.5u/1u clock inverter, 1.2u clock devices in the gate into a 2u/4u inverter). A 6.2 kohm rppd slows q_b into bit 0's output stage. Bit 0 now evaluates in the short phase, so its evaluate pair is 2u. With 1u, the count failed at slow once pre_clk was 64 % high (4 of 300).

The testbench now drives pre_clk from the prescaler's converter and output inverter, fed with a CML swing high for 55 % of the period. pre_clk is then high for longer than low at every corner. enable moves midway between the rising pre_clk edges that sample it.

## Internal nodes of the two TSPC cells

The stress figure first covered only pre_clk, clock_b, the gate's output and stack node, gated and count0, and it read 1.249, 1.192 and 1.302 V at tt, slow and fast. It now covers every node of the clock path, the enable path, the gate, the gate flop and bit 0 (24 nodes, listed in the testbench). With that, the row fails at every corner, and the worst nodes are the internal nodes of the gate flop and of bit 0, both TSPC cells:

| Node (fast) | Peak | Trough | Kicked by |
|---|---|---|---|
| gate flop foot | 0.939 V | -0.284 V | the clock NMOS turning off while the data NMOS above is off |
| bit 0 foot | 0.961 V | -0.233 V | the same |
| bit 0 stack | 1.471 V | 0.334 V | q_b rising, which turns the data PMOS off and lifts the floating node |
| bit 0 first | 1.377 V | -0.169 V | the falling clock through the clock PMOS while the data NMOS is off |
| gate flop stack | 1.375 V | 0.378 V | as bit 0 stack |
| bit 0 second | 1.325 V | -0.115 V | first and the clock falling while second floats low |
| gate_off, gate_on | 1.351 V, 1.350 V | | the flop's floating output at the window's edges |

Each of these nodes floats in part of the cycle, so a TSPC cell leaves 0.1 to 0.3 V past a rail at every corner, far beyond the 60 mV that the limit leaves at fast. In waveforms of bit 0 at fast the foot kick is immediate and the stack rises over about 100 ps with q_b, so we expect that a weak keeper would not remove the peak. That was not tried.

Scratch decks of the band counter (20-cycle window, schematic, 9 to 11 CPU s each):

| Change | Fast | Slow |
|---|---|---|
| clock and data NMOS swapped in the second stage of both cells | 1.665 V, bit 0 foot -0.405 V | |
| 3 fF on every foot, stack and first node (ideal, to size a MIM) | 1.454 to 1.465 V | |
| both cells as static transmission-gate flops with weak keepers, bit 0 clocked by gated and gated_b | 1.329 to 1.347 V, 20 of 20 with 0.5 um gates (0.3 um gates lost counts) | 2 to 13 of 20 |

The static flops remove every floating node, and at fast the worst nodes are then the flops' master nodes, kicked 60 to 70 mV by the clock through the transmission gates, and enable_nand (1.324 V and -0.069 V from the testbench's 50 ps enable edge). At slow they are too slow for the 120 to 150 ps phases. The gate flop's master needed two cycles to follow enable_and against its keeper, and bit 0's slave reached only 0.7 to 0.85 V through the gate before the master reopened, so bit 0 missed about half the pulses. Longer keepers (1 and 2 um), 1 um transmission gates, a separate feedback inverter for bit 0's master and a stronger NAND gate (2.5u and 2u NMOS into a 1u/2u inverter) did not bring the count above 13 of 20. The circuit therefore stays as in the Fix section.

## Results

band_counter testbench, schematic, 300-cycle window at 2.75 GHz, stress over all 24 nodes:

| Corner | Count | stress_v | Worst node | Supply, counting | Supply, hold | pre_clk high / low | CPU |
|---|---|---|---|---|---|---|---|
| tt | 300 of 300 | 1.507 V | gate flop foot, -0.307 V | 0.309 mA | 0.062 mA | 197 / 167 ps | 48 s |
| slow | 300 of 300 | 1.405 V | gate flop foot, -0.265 V | 0.270 mA | 0.054 mA | 219 / 144 ps | 46 s |
| fast | 300 of 300 | 1.544 V | gate flop foot, -0.284 V | 0.340 mA | 0.067 mA | 186 / 177 ps | 46 s |

## Static cells in place of the TSPC cells

We then tried three designs without floating nodes, each on scratch copies of the testbench (the full 300-cycle window at 2.75 GHz, schematic, stress taken over every node of the new cells, 42 to 61 CPU s a run). The clock path, the clock gate and bits 1 to 11 stayed as they are.

1. Both TSPC cells became static transmission-gate master-slave flops whose latches hold through a clocked feedback gate rather than a weak keeper. The gate flop made its own clock pair from pre_clk, and bit 0 took gated and gated_b.
2. The gate flop became a latch that is open while pre_clk is high, with a 6 fF MIM on its storage node, 0.3 um gates and a 20 kohm rppd that slows enable into it. Its copy of the testbench moved enable to 0.1 of a period, so that enable reaches the latch early in the high phase. Bit 0 became a static toggle on the falling edge of gated with its own clock inverter, cleared by a NOR in the master's feedback.
3. As 2, with bit 0's clock pair taken from an inverter and an always-on transmission gate so that both phases arrive together, 1 um PMOS in the master's gates, a clear NMOS on the master in place of the NOR and a weaker gate_on driver (0.7u/1.4u).

| Attempt | Corner | Count | stress_v | Worst node |
|---|---|---|---|---|
| 1 | fast | 300 of 300 | 1.357 V | gate flop master, peak |
| 1 | slow | 1 of 300 | 1.238 V | gate flop master, peak |
| 2 | fast | 300 of 300 | 1.384 V | bit 0 master_fb (the NOR output), peak |
| 2 | slow | 198 of 300 | 1.249 V | bit 0 master_fb, peak |
| 3 | tt | 300 of 300 | 1.312 V | bit 0 clock_b, peak |
| 3 | fast | 300 of 300 | 1.355 V | gate_on, peak |
| 3 | slow | 199 of 300 | 1.237 V | tie, trough |

The enable latch of attempts 2 and 3 works at every corner. Its storage node, its first inverter and the enable path stay within 1.30 V at fast, though the gate_on driver overshoots (1.331 V in attempt 2, and 1.355 V in attempt 3 even with a weaker driver). In attempt 1 the static gate flop could not open its master in the 90 ps that its delayed clock pair left of the low phase at slow. Bit 0 is what fails. At slow a static latch must pass its input and turn its loop through two inverters within gated's high phase, about 130 ps there, and in waveforms of attempt 3 the master reached only 0.86 to 0.94 V before its feedback gate closed. The previous count then changed q_b during the next high phase, so the master sampled a moving input. Wider transmission gates would speed this up, but at fast the clock feedthrough of the present 0.6 to 1 um gates already lifts the master and the slave 40 to 70 mV past a rail, and the limit leaves 60 mV there.

None of the three keeps the count at slow, so the circuit stays as in the Fix section. The best figure of a design that counts at every corner is still the present one (1.507, 1.405 and 1.544 V at tt, slow and fast).

## Limits

- The row band_counter_stress fails at every corner until both TSPC cells are replaced by cells without floating nodes that still toggle at 2.75 GHz at slow. A static bit 0 needs to turn its latches within 130 ps at slow, and its clock feedthrough must stay under 60 mV at fast.
- At slow, in a 20-cycle scratch deck, the count is right with pre_clk 236 ps high and 128 ps low and fails (0 of 20) at 253 ps high and 111 ps low. The 300-cycle testbench with its deck changed by hand counted right at 232 ps high and 132 ps low.
- enable is asynchronous to pre_clk. With enable a quarter period before the sampling edge at slow, the window held 301 pulses, because its rise and fall were taken at different edges. All 301 gated pulses were whole (178 to 180 ps), so the error stays within one count.
- pre_clk's own overshoot is set by the prescaler's output stage. The stand-in with sharper edges alone gave 1.318 V.
