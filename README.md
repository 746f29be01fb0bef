# livlo

livlo is a local-oscillator synthesiser IP for IHP SG13G2 (1.2 V CMOS). It makes 4.65 GHz and 4.80 GHz
(N = 31 and 32) from a 150 MHz reference for the transmit and receive mixers of a transceiver. The loop is a
bang-bang digital PLL: a StrongARM detector compares the divided DCO clock with the reference once a cycle, and
a proportional-integral filter in SystemVerilog moves a 64-unit varactor bank of a Class-C LC DCO. The same
core has a Class-B start-up and fallback, selected by register. Every analog block is a hand-written ngspice
subcircuit on the kit's devices.

```
 ref_in ─► ref_buffer ──ref_clk──┬──────────────► bbpd ──early──► logic (rtl/, ref_clk domain)
                                 │                 ▲               │ fine[63:0] coarse[5:0] vb_code[4:0]
                                 │     div_p/div_n │               │ mode_b tail_code p s restart
      bias ──vb, tail, cml, buf──┼─────────────────┼───────────────┤ count[11:0] amp_high amp_alive
        │                        ▼                 │               ▼
   peak_detector ◄─── tank ─► dco_core + coil + fine_bank    band_counter ◄─┐
                        │                                                  │
                        ├─► prescaler (÷2/3) ──pre_clk──► swallow_counter ─┘ (div_p/div_n)
                        └─► lo_buffer ─► lo_p/lo_n (mixer LO port)
```

## Results

The closed loop at the typical corner runs in the specification's two-run form, because 80 reference
cycles with every block on transistors would take about four hours (doc/notes/loop-transistor-runtime.md).
The settling run has the tank and dividers behavioural, fitted to the transistor tank at the same corner,
with the reference buffer and the detector on transistors and the logic in ngspice through d_cosim. The
transistor run has every analog block on transistors for ten reference cycles from the entry. Nothing is
drawn yet, so every figure is from the schematic.

| Row | Figure | Limit | Value | Run |
|---|---|---|---|---|
| lock_tt | phase error peak to peak, last 32 of 80 cycles | at most 20 ps | 11.9 ps | settling run, tt |
| lock_start | phase error at the entry | at least 60 ps | 90 ps | settling run, tt |
| lock_count | cycles whose DCO count is not N | 0 | 0 | transistor run, tt |
| lock_sign | wrong-way moves with more than 5 ps of error | 0 | not measured | transistor run, tt |
| power | every supply, LO buffer loaded, plus the logic's synthesised estimate | at most 50 mW | 14.9 mW analog + 6.9 mW logic estimate = 21.9 mW | transistor run, tt; logic from OpenSTA at typical Liberty |
| reset_test | logic outputs unknown after reset | 0 | 0 | Icarus |
| detector_offset | bang-bang detector offset, slow corner, 30 mismatch samples | within 4 ps | +4.38 ps at worst (sample 19 of 30), not met | bench bbpd |

Where the figures come from: hold and start error from a settling run made by hand at tt with the
bench's code (build/trial/t12, the same settling run that CI makes, with the last commit's code); count and power from the ten-cycle
transistor run of the whole-CI run of the commit before the last, whose tt transistor run entered
far from lock (the logic's reset leaves the phase where the divider starts), slipped past half a
reference period at its eleventh cycle, and so gave no sign figure. The last commit lets the bench
report count and power without a sign figure in that case; it was not run through a whole CI run.

The rows not listed here (band coverage and overlap, jitter, phase noise, spur, lock time, the model's
agreement, the logic bench and its flow) are not built yet and stand in signoff/pending with the reasons.
The block figures are in doc/datasheet.md.

## Running it

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | the closed loop at the typical corner, every analog block as transistors, the logic in ngspice through d_cosim |
| `make check` | builds the logic, runs the project's tests, then `signoff run` on each configuration in signoff/, and prints signoff/pending |

`.ci/run` installs what the project uses and calls `make check`. One block bench at one corner runs as
`make bench BENCH=prescaler CORNER=tt`.

The project needs these tools on the machine: ngspice 45 with its XSPICE d_cosim and the Icarus bridge
(ivlng), Icarus Verilog, Yosys with read_slang, OpenSTA (through openroad), Python 3 with numpy and pytest,
the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on this machine. Only
a last line of `SIGNOFF PASS` from `signoff` is signed off. `SIGNOFF OPEN` means that everything that failed
stands in signoff/pending, which lists every row, bench, cell and fault not yet met or built.

## Layout of the repository

| Folder | Content |
|---|---|
| ip/ | one block a file, and the analog top (ip/livlo.spice) |
| rtl/ | the logic |
| bench/ | one bench a block, the closed-loop bench (bench/loop.py) and its d_cosim wrapper |
| bench/behavioural/ | behavioural tank, dividers and detector, for the first loop and the two-run form |
| analysis/ | the loop's measurements (edges, phase error, counts) |
| tests/ | tests of the measurements and of the logic |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | datasheet, design review table, notes on design failures |
