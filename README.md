# livlo

livlo is a local-oscillator synthesiser IP for IHP SG13G2 (1.2 V CMOS). It makes 4.65 GHz and 4.80 GHz
(N = 31 and 32) from a 150 MHz reference for the transmit and receive mixers of a transceiver. The loop is a
bang-bang digital PLL: a StrongARM detector compares the divided DCO clock with the reference once a cycle, and
a proportional-integral filter in SystemVerilog moves a 64-unit varactor bank of a Class-C LC DCO. The same
core has a Class-B start-up and fallback, selected by register. Every analog block is a hand-written ngspice
subcircuit on the kit's devices.

The core is an lv NMOS cross-coupled pair with its sources at vss, fed from vdd by a PMOS current source
into the coil's centre tap. Its gates are AC-coupled and biased a fixed offset below the centre tap, so
the pair conducts in narrow pulses at the voltage peaks (Class-C). In Class-B the gate bias is the centre
tap itself. The logic starts the core in Class-B, switches it to Class-C and trims the top current until
the peak detector reports the target amplitude, then finds the coarse band by counting.

```
 ref_in ─► ref_buffer ──ref_clk──┬──────────────► bbpd ──early──► logic (rtl/, ref_clk domain)
                                 │                 ▲               │ fine[63:0] coarse[5:0] current_code[4:0]
                                 │     div_p/div_n │               │ mode_b offset_code p s restart
      bias ──top, shift, cml, buf┼─────────────────┼───────────────┤ count[11:0] amp_high amp_alive
        │                        ▼                 │               ▼
   peak_detector ◄─── tank ─► dco_core + coil + fine_bank    band_counter ◄─┐
                        │                                                  │
                        ├─► prescaler (÷2/3) ──pre_clk──► swallow_counter ─┘ (div_p/div_n)
                        └─► lo_buffer ─► lo_p/lo_n (mixer LO port)
```

## Results

Nothing is drawn yet, so every figure is from the schematic. The model, the noise budget and the logic's
flow are not built, so the jitter, phase-noise, lock-time, agreement and slack rows stand in
signoff/pending. The closed loop runs in the specification's two-run form. A settling run at each channel
takes the analog top with the tank and dividers behavioural, fitted at the corner, and runs from about
80 ps until a 32-cycle hold follows lock. A transistor run with every analog block on transistors is
entered at N = 31 with about 25 ps of error, shifts gear once ACQUIRE has settled and runs three or four
cycles in TRACK. The
logic runs in ngspice through d_cosim in both, at its reset gears.

All figures below are schematic, from the whole CI run of commit 327ea6d on a clean clone with an empty
HOME (bench named); the run of commit c9d9153 gave the same figures. It ended SIGNOFF OPEN for both
configurations, with every failure on signoff/pending.

| Row | Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|---|
| band_overlap_classc / classb | least overlap of adjacent coarse bands | at least 20 % | 58.4 / 58.7 % | 46.7 / 46.4 % | 64.9 / 68.9 % | dco_bands |
| range_low_classc / classb | lowest frequency | at most 4.62 GHz | 4.445 / 4.360 | 4.304 / 4.256 | 4.550 / 4.375 | dco_bands |
| range_high_classc / classb | highest frequency | at least 4.83 GHz | 5.225 / 5.024 | 5.185 / 5.045 | 5.194 / 4.928 | dco_bands |
| ref_spur | reference spur at 150 MHz | at most -40 dBc | -106.0 dBc | | | spur |
| detector_offset | detector offset, 30 mismatch samples | within 4 ps | | -2.15 to +2.23 ps | | bbpd |
| power | every supply with the LO buffer loaded, plus the logic's synthesised estimate | at most 50 mW | 28.1 mW (20.6 + 7.5 estimate) | 26.0 mW | 31.1 mW | loop, transistor run |
| lock_tt, lock | phase error peak to peak over the 32-cycle hold after lock, worse channel | at most 20 ps | 11.1 ps | 10.7 ps | 11.2 ps | loop, settling runs |
| lock_start | phase error at the entry, smaller channel | at least 60 ps | 79.4 ps | 77.1 ps | 77.9 ps | loop, settling runs |
| lock_mean_error | mean phase error over the hold, worse channel | within 10 ps | -2.5 ps | -0.7 ps | -1.0 ps | loop, settling runs |
| lock_count | reference cycles whose DCO count is not 31 | 0 | 0 | 0 | 0 | loop, transistor run |
| lock_sign | wrong-way moves with more than 5 ps of error | 0 | 0 | 0 | 0 | loop, transistor run |
| reset_test | logic outputs unknown after reset | 0 | 0 | | | reset |
| detector_memory | half the gap between the flip points after late and after early history | within 0.5 ps | -0.003 ps | +0.013 ps | +0.018 ps | bbpd_memory |
| prescaler_divide_by_3, _classb, _top, _top_classb | longest pre_clk period at N = 31, both modes, 4.42 GHz and the corner's top | 2.99 to 3.01 | 2.9959 to 3.0134 (top missed) | 3.0074 to 3.0308 (both tops missed) | 3.0004 to 3.0036 | prescaler |
| divider_crossing_31 / _32, both modes | DCO cycles a division period, whole top at ss, -40 °C, 1.14 V | N ± 0.05 | | 31 / 32 in Class-C and Class-B | | divider_crossing |
| peak_detector_high / _alive, and _crossing at ss, -40 °C, 1.14 V | amplitude at which amp_high / amp_alive turns on, target 5 | 0.70 to 0.80 / 0.25 to 0.35 V | 0.768 / 0.301 V | 0.748 / 0.295 V; 0.715 / 0.282 V at -40 °C | 0.787 / 0.294 V | peak_detector |
| Class-C against Class-B | conduction narrowing / amplitude per mA ratio, at equal measured current | at least 15° / 1.0 | 26.0° / 1.17 | 17.3° / 1.14 | 30.1° / 1.21 | dco_core |

Both settling runs at every corner asserted lock at cycle 129, the first cycle the logic's 64-cycle
balance windows allow. The longest run of equal detector decisions in a hold was 6 cycles at each
corner. The transistor run entered -0.12, +1.80 and +0.34 fine units off frequency at tt, slow and fast
(a run above 2 units is refused). The hold figures differ from those of the run of commit f2e6a25 (9.4,
7.3 and 10.4 ps), although the settling runs bind the same stand-ins. The tank characterisation runs with
the real peak detector on the tank, and the DCO error it leaves at tt moved from +13.8 to +13.6 units; how
that reaches the hold figures was not traced. The block rows not listed here, and the rows that are
missed (the prescaler's divide-by-3 period at the top at tt and slow, and the stress of the counters and the
detector), are in doc/datasheet.md and signoff/pending.

The whole loop on transistors at tt was run once with `make loop-transistors` (commit f3f5465, schematic):
entered at 80.1 ps, lock at cycle 178, 8.39 ps peak to peak over the hold, no count or sign errors, in
11,756 CPU s. The blocks and the logic have changed since, and it has not been run again.

## Running it

Two commands do all the set-up on a fresh machine. `.ci/run` installs the packages the project imports
(make, rsync and patch from Debian, pytest, numpy, scipy and matplotlib from PyPI), checks each
preinstalled tool and the PDK, and calls `make check`. `make loop` runs the main job, the closed loop at the
typical corner.

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make loop` | the closed loop at the typical corner: tank characterisation, one pre-run, the transistor run and both settling runs, up to three runs at a time | 1,303 CPU s in the whole CI run of commit 327ea6d |
| `make check` | builds the logic, runs `make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending | 35.1 minutes (2,103 s) and 190 CPU minutes (11,430 s) for the whole CI run of commit 327ea6d on a clean clone with an empty HOME and nothing else running |
| `make test` | the project's own tests: pytest on the measurements, the logic's Icarus testbenches, planted patches and reset test | about 1 minute |
| `make bench BENCH=prescaler CORNER=tt` | one bench at one corner | 1 to 28 CPU minutes |
| `make loop-transistors` | the whole loop on transistors at tt from a phase error to a settled hold, with the time-outs multiplied by 8 | 11,756 CPU s (3.3 hours) at commit f3f5465, not run in CI |
| `make loop-classb-slow` | ten or more reference cycles on transistors in Class-B at slow | 827 CPU s, run once, refused (note "Class-B transistor run at slow"), not run in CI |

The CI run is over the 150 CPU-minute aim, which stands in signoff/pending (bench-cpu). Its CPU seconds by
bench, from each bench's own cpu_s:

| Bench | tt | slow | fast |
|---|---|---|---|
| loop | 1,303 | 1,256 | 1,505 |
| dco_bands | 386 | 403 | 413 |
| prescaler | 402 | 382 | 424 |
| swallow_counter | 148 | 310 | 192 |
| bbpd_memory | 274 | 204 | 205 |
| dco_core | 165 | 149 | 149 |
| fine_bank | 98 | 91 | 87 |
| band_counter | 63 | 56 | 61 |
| peak_detector | 71 | 69 | 71 |
| bbpd_block | 36 | 21 | 30 |
| bias, lo_buffer, ref_buffer | under 5 each | under 5 each | under 5 each |
| spur | 107 | | |
| divider_crossing (slow transistors, supply and passives at -40 °C) | | 711 | |
| peak_detector (slow transistors, supply and passives at -40 °C) | | 68 | |
| bbpd, 30 mismatch samples | | 869 in all | |

The five planted faults took 619 s of wall time after the rows, rerunning the prescaler and bbpd_memory
benches at every corner, the peak detector bench twice at slow with -40 °C, and the logic's testbenches.
Benches whose netlists and decks did not change since the run of commit f2e6a25 (dco_bands, dco_core,
fine_bank, band_counter, spur) took 19 to 43 % fewer CPU seconds in this run, at every corner. The cause
was not measured, so CPU seconds from different runs compare only roughly.

The project needs these tools, which come preinstalled on this kind of machine and are checked by
`.ci/run`: ngspice 45 with KLU, XSPICE d_cosim and the Icarus bridge (ivlng), Icarus Verilog 13, Yosys with
read_slang, Verilator 5, OpenROAD with OpenSTA, KLayout, the IHP SG13G2 PDK under `$PDK_ROOT`, and
`signoff`, the sign-off command installed on this machine. Only a last line of `SIGNOFF PASS` from
`signoff` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which
lists every row, bench, cell and fault not yet met or built.

## Layout of the repository

| Folder | Content |
|---|---|
| ip/ | one block a file, and the analog top (ip/livlo.spice) |
| rtl/ | the logic |
| bench/ | one bench a block, dco_bands, spur, the closed-loop bench (bench/loop.py, bench/loop_deck.py) and its d_cosim harness, and the corner and ngspice runner of the command benches (bench/runner.py) |
| bench/behavioural/ | behavioural tank and dividers for the settling runs, and stand-ins for the blocks they do not need |
| analysis/ | measurements of the loop, band map and spur |
| tests/ | tests of the measurements and of the logic; cases/ holds their inputs and faults/ the planted bugs |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | datasheet, register map, design review table, notes on design failures |
