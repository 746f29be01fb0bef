# LO buffer: swing at the slow corner

The two-stage buffer gave 0.67 V peak to peak differential at the slow corner from 0.375 V a side, against the 0.8 V that the mixer port needs, and the slow tank gives less than that. Driven from the slow tank's 0.30 V a side, a two-stage version with lower loads and 6.5 mA gave 0.57 V, and a plain three-stage version with 7 mA gave 0.52 V.

The cause is gain, not only the output pole. At the current densities that a 1.2 V CML stage can afford, an lv NMOS pair of 0.13 um length reaches a gm/Id of about 6 per volt at tt and less at 125 C. A stage with a 0.4 to 0.5 V swing then gains about 1 at 4.8 GHz. In an AC run at slow the input stage gained 0.94 at 1 GHz and 0.78 at 4.8 GHz. No stage switched the next one fully, so every stage lost swing. Wider pairs lower the overdrive, but they load the stage before by as much as they gain.

The buffer now has three CML stages (1.2, 2.5 and 4 mA tails, 425, 200 and 142 ohm loads), and each stage has a small cross-coupled NMOS pair on its loads. Its negative conductance raises the stage gain without the pole of a larger load. Each pair's gm stays below the load conductance, so no stage latches. With 2 mV a side at 4.8 GHz the buffer gives a linear 28 mV peak to peak at fast, and the bench's operating point holds at every corner. The input gates are biased at 0.72 vdd through rppd, which gives the input pair room for a tail (0.16 V at slow) and keeps the gate peak at 0.5 V a side within 1.32 V at fast.

| LO buffer testbench, schematic | tt | slow | fast |
|---|---|---|---|
| Swing from 0.30 V a side, 4.65 GHz | 1.07 V | 0.91 V | 1.10 V |
| Swing from 0.30 V a side, 4.80 GHz | 1.05 V | 0.88 V | 1.08 V |
| Swing from 0.375 V a side, 4.80 GHz | 1.06 V | 0.91 V | 1.10 V |
| Supply current | 10.0 mA | 8.7 mA | 10.9 mA |
| Input capacitance a side | 16.7 fF | 16.0 fF | 17.1 fF |
| Stress at 0.5 V a side | 1.26 V | 1.23 V | 1.29 V |

The current is about 4 mA above the 6 mA of the power budget. The swing follows the tail current: with 40 uA rather than 50 uA on buf_bias the slow corner gives 0.73 V. The testbench feeds each copy 50 uA. The present bias block gives somewhat more than that at slow (its buf_bias sits at 0.607 V against 0.581 V for 50 uA) and somewhat less at fast (0.510 V against 0.516 V).
