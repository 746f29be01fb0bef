# livlo datasheet

livlo synthesises the 4.65 GHz and 4.80 GHz local oscillator of a transceiver from a 150 MHz reference on
IHP SG13G2. A Class-C LC DCO with a 6-bit MIM coarse bank and a 64-unit varactor fine bank is divided by a
CML 2/3 prescaler and a TSPC pulse-swallow counter. A StrongARM bang-bang detector compares the divided
clock with the buffered reference, and a two-gear PI filter in the logic drives the fine bank directly from
its register. The core starts in Class-B and can stay there (force_classb) or fall back to it.

Every figure below names the run that made it. "Schematic" means the hand-written netlists under ip/ with
estimated wire loads; nothing is drawn or extracted yet. Only the typical corner (tt, 1.2 V, 27 °C) has
been run for the blocks.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref_in | in | 150 MHz reference, AC-coupled (about 1 pF) |
| lo_p, lo_n | out | LO to the mixer port, CML, loaded by 150 fF and 2 kΩ a side |
| vdd_dco | supply | tank, coarse and fine banks |
| vdd_div | supply | prescaler and counters |
| vdd_lo | supply | LO buffer |
| vdd_aux | supply | reference buffer, detector, bias, peak detector |
| vss | ground | |

The logic's ports and registers are in doc/registers.md.

## Blocks at the typical corner

| Block | Figure | Value | Run |
|---|---|---|---|
| dco_core + coil + fine_bank | frequency at coarse 32, fine 32, Class-C / Class-B | 4.742 / 4.727 GHz | bench dco_core, schematic |
| | fine unit at coarse 32, Class-C / Class-B | 0.308 / 0.272 MHz | bench dco_core, schematic |
| | band step 31 to 32, Class-C / Class-B | 12.78 / 12.06 MHz | bench dco_core, schematic |
| | amplitude, differential peak, Class-C / Class-B | 0.745 / 0.825 V | bench dco_core, schematic |
| | core current, Class-C / Class-B | 3.58 / 3.95 mA | bench dco_core, schematic |
| prescaler | ratio at 4.2, 4.8 and 5.4 GHz | 2 and 3 | bench prescaler, schematic |
| | current | 1.62 mA | bench prescaler, schematic |
| lo_buffer | swing at the mixer load, 4.8 GHz | 0.91 V peak to peak | bench lo_buffer, schematic |
| | current | 4.94 mA | bench lo_buffer, schematic |
| ref_buffer | ref_clk rise / fall into 40 fF | 35 / 28 ps | bench ref_buffer, schematic |
| bbpd | offset without mismatch | +1.17 ps | bench bbpd, schematic |
| bias | vb at codes 0, 16, 31 | 0.300 / 0.620 / 0.920 V | bench bias, schematic |
| peak_detector | amp_high / amp_alive thresholds at target 5 | 0.751 / 0.310 V | bench peak_detector, schematic |

## Closed loop at the typical corner

The loop bench (bench/loop.py, `make loop`) first measures the tank with its real loads at the corner, then runs
ten reference cycles from the TEST entry with every analog block on transistors, then an 80-cycle settling run
with the tank and dividers behavioural and fitted to that measurement. The logic runs in ngspice through d_cosim
in both runs. The figures below are schematic, at tt. The tank figures and the transistor run come from the whole-CI run of the commit before the last; hold and start error come from a settling run made by hand with the same code.

| Figure | Value | Run |
|---|---|---|
| channel band and fine code for 4.80 GHz, Class-C | coarse 34, fine 23.5 | tank measurement |
| fine unit / band step at the channel | 0.324 MHz / 13.79 MHz | tank measurement |
| amplitude at the channel, differential peak | 0.724 V | tank measurement |
| phase error at the entry | 90 ps | settling run |
| phase error peak to peak, last 32 of 80 cycles | 11.9 ps | settling run |
| cycles whose DCO count differs from 32 | 0 | transistor run |
| wrong-way fine moves with more than 5 ps of error | not measured (phase left the detector's range) | transistor run |
| power: vdd_dco, vdd_div, vdd_lo, vdd_aux | 5.06 / 3.47 / 5.96 / 0.46 mW | transistor run |
| power, logic (synthesised, OpenSTA, typical Liberty, estimate) | 6.9 mW | OpenSTA |
| power, total | 21.9 mW | transistor run and estimate |


The plot below is made by scripts/plot_lock.py from the per-cycle record of a settling run made by hand at tt with
the bench's code (phase error at each reference edge, fine code in force before it). The grey band is the hold
window of the last 32 cycles.

![Lock transient of the settling run at tt](lock_transient.png)

## Known limits

| Item | State |
|---|---|
| Class-C amplitude | falls as vb falls (0.69 V at code 28, 0.745 V at code 31), because the tail loses headroom; the Class-C trim as planned therefore hands over at the top code |
| Prescaler at the slow corner | does not divide at 4.2 GHz and above (ss, 1.14 V, 125 °C) |
| LO buffer at the slow corner | 0.67 V peak to peak |
| Corners, crossings, mismatch | not run for the blocks, except by hand for the detector offset |
| Layout | not drawn |
