# LO buffer: swing at the slow corner

The two-stage buffer gave 0.67 V peak to peak differential at the slow corner from 0.375 V a side, against the 0.8 V that the mixer port needs, and the slow tank gives less than that. Driven from the slow tank's 0.30 V a side, a two-stage version with lower loads and 6.5 mA gave 0.57 V, and a plain three-stage version with 7 mA gave 0.52 V.

At the current densities that a 1.2 V CML stage can afford, an lv NMOS pair of 0.13 um length reaches a gm/Id of about 6 per volt at tt and less at 125 C, so a stage with a 0.4 to 0.5 V swing gains about 1 at 4.8 GHz. In an AC run at slow the input stage gained 0.94 at 1 GHz and 0.78 at 4.8 GHz. The next fix was a third stage and a small cross-coupled NMOS pair on every load, which met the row but drew 10.0 mA at tt against the 6.0 mA of the power budget.

## Present design

With 0.30 V a side on the gates every stage is driven well beyond its linear range, so small-signal gain is the wrong figure of merit. Each stage limits, and its swing is set by the current it switches into the load that the next stage presents at 4.8 GHz. The cross-coupled pairs added current and capacitance for gain that a limiting chain does not need, so they were removed. The current now goes where the capacitance is: a light input stage into a high load, then a driver that switches the output gates hard, then the output stage into the 150 fF port.

| Stage | Pair | Tail units (50 uA each) | Tail current at tt | Load at tt |
|---|---|---|---|---|
| Input | 9 um, ng=2 | 16 | 0.70 mA | 800 ohm |
| Driver | 12 um, ng=2 | 34 | 1.45 mA | 510 ohm |
| Output | 24 um, ng=4 | 76 | 2.97 mA | 305 ohm |

The remaining 0.68 mA at tt flows in the mixer's 2 kohm resistors and the gate bias divider. The tails give 78 to 88 % of their nominal current at tt, because their drains sit at 0.13 to 0.24 V (output tail at slow and fast). The output load is held near 300 ohm because a higher one pulls the output common mode below about 0.6 V and starves the output tail further.

Every pair is split into fingers. In the kit's model a device drawn as one finger has a drain area of 0.34 um per um of width, and a device with an even number of fingers shares its drains (0.19 um per um). The model also makes a finger weaker as it gets narrower, so a split device carries less current at the same gate voltage. Both effects were checked on a scratch deck of a 32 um lv NMOS at slow (ss, 125 C, drain 0.8 V, gate 0.6 V, source 0.2 V, AC at 1 GHz).

| 32 um lv NMOS at slow | ng=1 | ng=2 | ng=4 | ng=8 |
|---|---|---|---|---|
| Drain capacitance, device on | 29.6 fF | 21.4 fF | 19.8 fF | 19.0 fF |
| Drain capacitance, device off | 28.4 fF | 20.2 fF | 18.6 fF | |
| Gate capacitance | 42.4 fF | 35.4 fF | | |
| Drain current | 89 uA | 67 uA | 49 uA | 35 uA |

At tt, 32 um with ng=4 carries exactly the current of four separate 8 um devices, so the loss is a width effect of the model and not of the finger count. The widths in the buffer were chosen with the fingers in place.

## Results

Runs by `signoff sim` on the LO buffer testbench, schematic, 50 uA on buf_bias.

| LO buffer testbench, schematic | tt | slow | fast |
|---|---|---|---|
| Swing from 0.30 V a side, 4.65 GHz | 1.155 V | 0.971 V | 1.209 V |
| Swing from 0.30 V a side, 4.80 GHz | 1.132 V | 0.945 V | 1.188 V |
| Swing from 0.375 V a side, 4.80 GHz | 1.151 V | 0.977 V | 1.204 V |
| Supply current | 5.80 mA | 4.98 mA | 6.40 mA |
| Input capacitance a side | 16.9 fF | 16.3 fF | 17.2 fF |
| Stress at 0.5 V a side | 1.264 V | 1.228 V | 1.297 V |
| Output common mode | 0.65 V | 0.63 V | 0.69 V |
| CPU seconds | 4.3 | 4.8 | 4.9 |

The design with cross-coupled pairs gave 1.048, 0.877 and 1.085 V at tt, slow and fast, with 9.96, 8.71 and 10.88 mA, 16.7, 16.0 and 17.1 fF and 1.261, 1.226 and 1.293 V of stress (same bench, 8.1, 8.2 and 7.7 CPU seconds). The stress is the input gate peak at every corner and has not moved.

## Attempts

Every attempt ran the testbench at the slow corner as a scratch deck with the corner's model header (schematic, about 5 CPU seconds each). The loads are given at the typical resistor corner, and the input pair was 8 um until the last step.

| Attempt | Tail units (input, driver, output) | Loads (ohm) | Swing | Current |
|---|---|---|---|---|
| Before, with cross-coupled pairs | 24+12, 50+24, 80+24 | 455, 216, 149 | 0.877 V | 8.71 mA |
| Pairs removed, fingers | 24, 20, 52 | 455, 455, 250 | 0.579 V | 4.52 mA |
| Input stage lighter, loads higher | 16, 24, 60 | 800, 600, 356 | 0.820 V | 4.30 mA |
| Output tail up | 16, 24, 70 | 800, 600, 318 | 0.863 V | 4.57 mA |
| Driver tail up, 10 um driver | 16, 30, 70 | 800, 533, 318 | 0.902 V | 4.74 mA |
| Driver 12 um, output up, input 9 um | 16, 34, 76 | 800, 507, 305 | 0.945 V | 4.98 mA |
| The same, every device in one finger | 16, 34, 76 | 800, 507, 305 | 0.904 V | 5.09 mA |

Most of the saving comes from removing the cross-coupled pairs and moving current from the input stage to the driver. The fingers add about 40 mV at slow and take 1.5 fF off the input capacitance (17.8 fF as one finger). The input pair went from 8 to 9 um to bring the input capacitance back to 16 to 17 fF, because the tank budget counts it. A lighter version with a 70 unit output tail and a 22 um output pair gave 0.907 V at 4.78 mA at slow.

The swing still follows the tail current. With 40 uA on buf_bias the slow corner gives 0.82 V (4.55 mA, scratch deck). The present bias block gives somewhat more than 50 uA at slow (its buf_bias sits at 0.607 V against 0.581 V for 50 uA) and somewhat less at fast (0.510 V against 0.516 V). Two crossings were run once as scratch decks: slow at -40 C gave 1.070 V and 5.04 mA, and fast at 125 C and 1.14 V gave 0.956 V and 5.93 mA, with stress at most 1.229 V.
