# Reference buffer rise time at slow

The buffer is the self-biased first stage followed by five inverters, and ref_clk drives the detector's clock input, the peak detector's clock inverter and about 20 fF of wire. The specification's row asks for a rise of at most 40 ps at every corner. The first six-stage chain gave 50.3 ps at slow in the testbench with its 40 fF load.

## Cause

Every wide device was a single finger. For one finger the kit's model takes a drain diffusion of the full width by 0.34 um with a perimeter of twice the width, and that junction capacitance was the larger part of each stage's load. On a hand-run deck at slow, a 36 um pmos with an 8 um nmos, driven by an ideal 5 ps gate step, raised 62 fF in 56.3 ps as one finger, 28.4 ps as two fingers and 25.0 ps as four (schematic, under 1 CPU s each). The output nmos conducting through the rise, which the split-output runs below pointed to, costs little once the drains are fingered.

## Testbench load

The top level loads ref_clk with more than the testbench's 40 fF did. We ran the buffer on a hand-run deck with a bbpd instance (d_p high, d_n low), a peak detector instance and the analog top's 20 fF of wire on ref_clk, and integrated the current into them over the rising edge. They take the charge of 57.8 fF at slow, 59.8 fF at tt and 62.1 fF at fast, most of it in the detector's StrongARM tail (schematic, about 40 CPU s a corner). With the old chain that load gave a rise of 62.1 ps at slow and 44.6 ps at tt, so tt failed too.

A plain capacitor does not behave quite like the detector. With the new chain the real load gave 28.0, 20.7 and 15.5 ps at slow, tt and fast, where 62 fF gave 28.2, 20.5 and 15.0 ps and 68 fF gave 15.5 ps at fast. The testbench therefore now takes 70 fF, which is no lighter than the real load at any corner by either measure.

The source is real enough. The testbench's rppd is 54 ohm at slow, 50 ohm at tt and 46 ohm at fast, and an ideal 50 ohm moved the rise at slow from 28.24 to 28.25 ps. The 0.8 V peak-to-peak sine at 150 MHz is the same as in the loop testbench.

## Fix

Every device of 5 um and up now has an even number of fingers, and the chain is resized with each stage from the third on skewed towards the rising output edge. The stages are 4/3.5, 5/14 and 16/14 um (n/p) after the unchanged first and second stages, and the output stage is 16/44 um. The layout must draw the same finger counts.

| ref_buffer testbench, schematic | Rise | Fall | Duty | Delay | Supply current | stress_v | CPU |
|---|---|---|---|---|---|---|---|
| old chain, 40 fF, slow | 50.3 ps | 39.9 ps | 49.8 % | 401 ps | 0.062 mA | 1.217 V | 3.2 s |
| old chain, 40 fF, tt | 35.4 ps | 27.9 ps | 49.7 % | 273 ps | 0.072 mA | 1.286 V | 3.3 s |
| old chain, 40 fF, fast | 25.5 ps | 20.7 ps | 49.6 % | 164 ps | 0.093 mA | 1.348 V | 2.9 s |
| old chain, 70 fF, slow | 67.3 ps | 50.3 ps | 49.8 % | 411 ps | 0.067 mA | 1.205 V | 4.3 s |
| old chain, 70 fF, tt | 47.3 ps | 35.1 ps | 49.7 % | 280 ps | 0.078 mA | 1.273 V | 3.1 s |
| old chain, 70 fF, fast | 33.6 ps | 26.2 ps | 49.6 % | 169 ps | 0.099 mA | 1.335 V | 3.2 s |
| new chain, 70 fF, slow | 29.8 ps | 44.2 ps | 51.4 % | 347 ps | 0.083 mA | 1.213 V | 3.1 s |
| new chain, 70 fF, tt | 21.6 ps | 31.3 ps | 50.9 % | 238 ps | 0.096 mA | 1.276 V | 3.2 s |
| new chain, 70 fF, fast | 15.7 ps | 23.3 ps | 50.5 % | 140 ps | 0.119 mA | 1.336 V | 2.9 s |

The old chain at 70 fF ran on the testbench deck by hand, the other rows through signoff sim.

## Attempts

Before the drains were understood we tried the following with single-finger devices and the 40 fF load, at slow only. Wider output stages loaded the fifth stage and slowed its fall by more than they gained.

| Change from the first chain | Rise at slow |
|---|---|
| output 12/30 um, fifth 8/14 um, fourth 4.5/8 um | 55.0 ps |
| stages three to five 1.3 to 1.7 times wider | 46.5 ps |
| as above, output pmos 28 um, fifth nmos 14 um | 48.8 ps |
| every stage from the third 1.8 times wider | 56.8 ps |
| output 7/16 um | 46.8 ps |
| stages skewed for the rising output edge | 48.0 ps |
| output pmos 32 or 44 um, fifth nmos 10 um | 52.1, 55.1 ps |
| wider stages three to five with output 7/16 um | 44.0 ps |
| eight stages at a taper of 1.6, output 10/22 or 14/28 um | 47.0, 52.8 ps |
| split pre-drivers 6/6 and 2.5/4.4 um, output 8/24 um | 50.2 ps |
| split pre-drivers 12/4 and 2.5/4.4 um, fourth pmos 9 um | 49.3 ps |
| split pre-drivers 12/8 and 5/4 um, fourth 5/9 um | 46.2 ps |
| as above, pmos pre-driver nmos 18 um, output pmos 36 um | 49.5 ps |

In the split-output runs the output nmos gate reached 10 % only after the output had passed its own 10 % point. The next round therefore compared a non-overlapping output driver with plain and split chains, on the testbench deck with 70 fF at slow (schematic, 3 to 6 CPU s each). Pre-driver sizes are n/p, for the pmos gate first. The gap is the time from the nmos gate falling through 30 % of supply to the pmos gate falling through 70 %.

| Variant | Rise | Fall | Supply current | Gap |
|---|---|---|---|---|
| old chain | 67.3 ps | 50.3 ps | 0.067 mA | -23 ps |
| old chain with fingers only | 50.1 ps | 47.6 ps | 0.062 mA | -20 ps |
| split skewed pre-drivers 12/6 and 5/1.5 um, output 8/36 um, one finger | 65.7 ps | 85.3 ps | 0.081 mA | -15 ps |
| as above with fingers | 31.7 ps | 79.3 ps | 0.072 mA | -13 ps |
| split skewed pre-drivers 16/14 and 12/6 um, output 16/44 um | 29.3 ps | 43.1 ps | 0.091 mA | -10 ps |
| break-before-make, NAND and NOR with feedback, 24 um nmos stack, output 16/36 um | 33.8 ps | 44.4 ps | 0.114 mA | +50 ps |
| break-before-make, 32 um stack, output 16/44 um | 29.4 ps | 46.2 ps | 0.125 mA | +46 ps |
| plain chain, fifth 12/12 um, output 16/36 um | 33.9 ps | 43.8 ps | 0.078 mA | -16 ps |
| plain chain, fifth 16/14 um, output 16/44 um (kept) | 29.8 ps | 44.2 ps | 0.083 mA | -15 ps |
| as kept, with third 5/3.5 um, fourth 5/18 um, fifth 20/14 um | 28.4 ps | 44.7 ps | 0.086 mA | -13 ps |

The break-before-make driver kept the output nmos off for 45 ps before the pmos turned on, but the rise came out no faster than the plain chain's. It drew 50 % more current and added 100 ps of delay. The output also floats during the gap, so the gate edges couple into it through the output devices' gate-drain capacitance, and stress_v at fast rose to 1.43 V against 1.34 V. We kept the plain chain.

## Open points

The faster clock edge moves the detector's offset, as the note "Detector offset from the StrongARM decision time" warns. On the bbpd testbench at tt without mismatch the offset went from 2.1 ps with the old chain to 7.2 ps with the new one (30 to 40 CPU s each), and the bbpd_block testbench at tt now gives early_p3 = 0 where the old chain gave 1. The detector has to be centred again for the new edge, and the slow corner could not be checked because that testbench finds no divider edge there. The buffer's delay also fell by 54, 35 and 24 ps at slow, tt and fast, and the starting reference delays of the detector testbenches were set for the old delay.

At fast, ref_clk dips 76 mV below vss at the start of the rise, where the falling fifth stage couples into it through the output devices' gate-drain capacitance. stress_v is then 1.336 V against the architecture's 1.32 V stress limit, as the old chain's 1.348 V was. No row holds this figure. A smaller output nmos (10 um) or fifth-stage nmos (12 um) left it at 1.33 to 1.34 V, so it stays open.
