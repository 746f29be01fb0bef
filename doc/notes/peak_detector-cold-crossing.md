# Peak detector at slow and -40 C

At ss, -40 °C and 1.14 V with wcs passives, amp_high read high at every amplitude. In the peak detector testbench at that crossing, amp_high was already high at the start of the ramp (0.2 V), so no threshold could be read, while amp_alive turned on at 0.288 V. The Class-C trim steps down while amp_high holds, so there it would always walk down to FALLBACK.

## Cause

The high comparator was an nmos StrongARM. Its inputs, hold and replica_high, sit one lv nmos gate-source voltage below the rectifier's gate bias of vdd / 2. At 0.75 V of amplitude they were at 0.44 and 0.41 V at the crossing, against 0.55 and 0.54 V at tt and 0.57 V at fast (probe runs of the testbench netlist, schematic). At -40 °C with ss devices that is close to the pair's threshold, and the comparator did not resolve in its half period. The testbench ran only at tt, slow (125 °C) and fast (ff, -40 °C), so no row saw it.

## Fix

- Both comparators now use the pmos StrongARM that the alive comparator already had, clocked from the same buffered clock. At the lowest common modes the pmos pair has the most overdrive. From the falling clock edge to a changed output takes 0.57 to 1.43 ns at the four corners, against the 3.33 ns half period.
- The replica capacitors are 50 fF, half of hold's 0.1 pF. Hold takes the kickback of both comparators and each replica that of one, so equal charges now give equal steps on both inputs of each comparator.
- The rows peak_detector_high_crossing and peak_detector_alive_crossing run the testbench at slow with -40 °C and hold it to the same windows as the other corners. The planted fault peak_detector_compare_nmos puts the nmos comparator back, and that row then gives no value. The fault peak_detector_alive_nmos gives the alive comparator an nmos pair. amp_alive is then high from the start of the ramp at the crossing, and the alive row gives no value.

## Attempts

Thresholds at target 5, amp_high / amp_alive, testbench peak_detector (schematic, hand runs with signoff sim). The windows are 0.70 to 0.80 V and 0.25 to 0.35 V.

| Design | tt | slow | fast | slow, -40 °C |
|---|---|---|---|---|
| nmos high comparator, 0.1 pF replicas (before) | 0.754 / 0.314 | 0.748 / 0.288 | 0.767 / 0.334 | none / 0.288 |
| pmos high comparator, 0.1 pF replicas | 0.721 / 0.254 | 0.715 / 0.255 | 0.741 / 0.254 | 0.681 / 0.254 |
| pmos, hold 0.2 pF and every discharge doubled | 0.788 / 0.308 | 0.761 / 0.288 | 0.821 / 0.314 | 0.728 / 0.295 |
| pmos, 50 fF replicas (kept) | 0.768 / 0.301 | 0.748 / 0.295 | 0.787 / 0.294 | 0.715 / 0.282 |

In the second design amp_alive turned on at the bottom of the slow ramp at every corner. Hold then took two comparators' kickback in the same direction and each replica took one.

The thresholds follow vdd through the bias ladder. An ideal comparator, sampling hold and the replica 20 ps before each falling clk edge, gives the high threshold at 0.720, 0.753, 0.780 and 0.807 V at 1.14 V and -40 °C, 1.14 V and 125 °C, 1.2 V and 1.26 V. The comparators take 5 to 20 mV off that.

## Loaded top at the crossing

The divider_crossing deck was run by hand with amp_high and amp_alive saved. It has the whole analog top with coarse 33 and fine 43, and ref_clk comes from the reference buffer. In Class-B at 0.435 V, amp_high was low and amp_alive high at all ten decisions. In Class-C at 0.745 V, amp_high was high at decisions 2 to 9 and low at the tenth, with amp_alive high. On the loaded tank the high threshold therefore sits near 0.745 V, against 0.715 V in the testbench. The cause of that 30 mV was not looked into.

## Not run

- At ff, 1.26 V and 125 °C, which is not a corner of the rows, amp_high first turned on at 0.85 V, above the ramp's 0.83 V top, in this design and in the one before it (hand runs). The same supply ratio and a hot rectifier add up there. This is listed with the crossings in signoff/pending.
- The trim has not been run on transistors at the crossing.
