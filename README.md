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

RESULTS_TABLE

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
