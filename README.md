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
signoff/pending. The closed loop runs in the specification's two-run form: a settling run with the tank
and dividers behavioural, fitted at the corner, and a transistor run with every analog block on
transistors, entered in lock at N = 31. The logic runs in ngspice through d_cosim in both.

RESULTS_TABLE

Every row, its state at each corner and the run that made it are in doc/datasheet.md. Rows not met stand
in signoff/pending with their reasons.

## Running it

Two commands do all the set-up on a fresh machine. `.ci/run` installs the packages the project imports
(make, rsync and patch from Debian, pytest, numpy, scipy and matplotlib from PyPI), checks each
preinstalled tool and the PDK, and calls `make check`.

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make loop` | the closed loop at the typical corner: tank characterisation, the transistor run and both settling runs | about 30 CPU minutes |
| `make check` | builds the logic, runs `make test`, then `signoff run` on each configuration in signoff/, and prints signoff/pending | CI_TIME |
| `make test` | the project's own tests: pytest on the measurements, the logic's Icarus testbenches and reset test | about 1 minute |
| `make bench BENCH=prescaler CORNER=tt` | one bench at one corner | 1 to 10 CPU minutes |
| `make loop-transistors` | the whole loop on transistors at tt from a phase error to a settled hold | several CPU hours, not run in CI |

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
