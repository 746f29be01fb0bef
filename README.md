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
signoff/pending. The closed loop runs in the specification's two-run form: a settling run at each channel
with the tank and dividers behavioural, fitted at the corner, and a transistor run with every analog block
on transistors, entered in lock at N = 31. The logic runs in ngspice through d_cosim in both.

All figures below are schematic, from the whole CI run of commit 3ed4a31 on a clean clone (bench and
corner named). Its verdict was SIGNOFF FAIL only because the three lock rows at slow had been taken off
signoff/pending before the run; they stand there again (commit f9442ed).

| Row | Figure | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|---|
| band_overlap_classc / classb | least overlap of adjacent coarse bands | at least 20 % | 54.7 / 56.8 % | 44.9 / 45.3 % | 63.0 / 67.5 % | dco_bands |
| range_low_classc / classb | lowest frequency | at most 4.62 GHz | 4.447 / 4.353 | 4.306 / 4.256 | 4.543 / 4.369 | dco_bands |
| range_high_classc / classb | highest frequency | at least 4.83 GHz | 5.220 / 5.012 | 5.186 / 5.037 | 5.177 / 4.926 | dco_bands |
| ref_spur | reference spur at 150 MHz | at most -40 dBc | -110.1 dBc | | | spur |
| lock_tt, lock | phase error peak to peak over the 32-cycle hold after lock, worse channel | at most 20 ps | 10.9 ps | N = 31: 11.2 ps; N = 32: no lock flag (pending) | 6.4 ps | loop, settling runs |
| lock_start | phase error at the entry, smaller channel | at least 60 ps | 83.2 ps | pending | 78.0 ps | loop, settling runs |
| lock_count | reference cycles whose DCO count is not 31 | 0 | 0 | 0 | 0 | loop, transistor run |
| lock_sign | wrong-way moves with more than 5 ps of error | 0 | 0 | 0 | 0 | loop, transistor run |
| lock_mean_error | mean phase error over the hold, worse channel | within 10 ps | -2.7 ps | N = 31: 0.8 ps (pending) | -2.1 ps | loop, settling runs |
| power | every supply with the LO buffer loaded, plus the logic's synthesised estimate | at most 50 mW | 28.0 mW (20.9 + 7.1 estimate) | 25.8 mW | 30.8 mW | loop, transistor run |
| detector_offset | detector offset, 30 mismatch samples | within 4 ps | | -2.82 to +4.37 ps, 1 outside (pending) | | bbpd |
| reset_test | logic outputs unknown after reset | 0 | 0 | | | reset |
| Class-C against Class-B | conduction narrowing / amplitude per mA ratio | at least 15° / 1.0 | 25.9° / 1.22 | 17.8° / 1.16 | 20.7° / 1.29 | dco_core |

At slow the settling run at N = 32 holds its phase error within about 8 ps of zero from cycle 40 on, but
the lock flag never asserts, because the track gear's limit cycle keeps one detector sign for longer than
the lock detector's 8-cycle window (note "Loop: no lock flag at slow in the track gear"). The transistor
runs entered at 26.3, 26.0 and 26.1 ps at tt, slow and fast against the wanted 25 ps.

The whole loop on transistors at tt was run once with `make loop-transistors` (commit f3f5465, schematic):
every analog block on transistors and the logic in d_cosim at N = 32, entered through TEST with 80.1 ps of
phase error. The logic declared lock at cycle 178, and the 32-cycle hold after it gave 8.39 ps peak to peak
with a mean of -3.33 ps, no count errors and no sign errors over 214 reference cycles, in 11,756 CPU s. That
form prints no power figure and no agreement, so its power and model_agreement rows are reported as not
measured and the command exits non-zero. The blocks have changed since, and it has not been run again.

Every row, its state at each corner and the run that made it are in doc/datasheet.md. Rows not met stand
in signoff/pending with their reasons.

## Running it

Two commands do all the set-up on a fresh machine. `.ci/run` installs the packages the project imports
(make, rsync and patch from Debian, pytest, numpy, scipy and matplotlib from PyPI), checks each
preinstalled tool and the PDK, and calls `make check`.

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make loop` | the closed loop at the typical corner: tank characterisation, the transistor run and both settling runs, up to three runs at a time | 1,916 CPU s and about 23 minutes (whole CI run of commit 3ed4a31) |
| `make check` | builds the logic, runs `make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending | 37 minutes (2,224 s) for the whole CI run of commit f9442ed on a clean clone with an empty HOME, which ended SIGNOFF OPEN for both configurations; about 183 CPU minutes in all, over the 150-minute aim, with the loop bench at about 58 % |
| `make test` | the project's own tests: pytest on the measurements, the logic's Icarus testbenches and reset test | about 1 minute |
| `make bench BENCH=prescaler CORNER=tt` | one bench at one corner | 1 to 10 CPU minutes |
| `make loop-transistors` | the whole loop on transistors at tt from a phase error to a settled hold, with the time-outs multiplied by 8 | 11,756 CPU s (3.3 hours), not run in CI |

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
| bench/ | one bench a block, dco_bands, spur, the closed-loop bench (bench/loop.py, bench/loop_deck.py) and its d_cosim harness |
| bench/behavioural/ | behavioural tank and dividers for the settling run |
| analysis/ | measurements of the loop, band map and spur |
| tests/ | tests of the measurements and of the logic; cases/ holds their inputs and faults/ the planted bugs |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | datasheet, register map, design review table, notes on design failures |
