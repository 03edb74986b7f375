# Hanzet

Hanzet is a per-tile clock generator for a many-core accelerator on the ASAP7 predictive FinFET kit. An integer-N charge-pump PLL locks an eight-stage differential ring to N times a 400 MHz reference (N = 7, 8 or 9, so 2.8, 3.2 or 3.6 GHz), and the ring's 16 phases feed a flying-adder period synthesiser. For each output period the synthesiser counts whole ring cycles with a 4-bit counter clocked by the ring, then passes one phase edge, so a tile can change its clock between cycles without relocking. A second accumulator adds one step B times in every M periods, so the mean period equals the word K + B/M steps exactly.

This is a pre-layout design. Every analog block is a hand-written SPICE subcircuit on the kit's BSIM-CMG models, and the logic is synthesisable SystemVerilog.

```
 ref ──► pfd ──► cp ──► lf ──► bias ──► ring ──┬─► p[15:0] ──► selector ──► outbuf ──► clk (20 fF)
          ▲                     (vctrl)  (vbn,  ├─► pc0, pc8 ──►    ▲
          │                              vbp)   └─► pdiv ──► div ─┐  │ sel, cyc
          └──────────────────────── fb ◄──────────────────────────┘  │
                                                            hanzet_acc (clocked by clk)
```

## Results

Figures are from the schematic (SPICE netlists with 0.15 fF of wire on every net), run by `signoff run signoff/hanzet.toml` in CI, unless the row says otherwise. The run that made each figure is the bench named beside it, at the corner given. Rows not yet met or not yet built are listed in `signoff/pending`, which CI prints.

RESULTS_TABLE

## Using it

Two commands do all the set-up on a fresh machine of this kind, from the project's root:

| Command | What it does |
|---|---|
| `make signoff` | the main job: installs what is missing, builds the accumulator's simulation object, and runs the whole sign-off |
| `make check` | the tests: installs what is missing, builds, runs the project's own tests (pytest), prints `signoff/pending`, and runs the whole sign-off |

`.ci/run` calls `make check`.

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45, Icarus Verilog, Verilator and the ASAP7 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`, and the design is not signed off.

One bench can be run at one corner while designing, for example `signoff sim signoff/hanzet.toml loop --corner tt`. `HANZET_JOBS` sets how many ngspice runs a bench starts side by side (2 by default, because signoff starts every bench and corner at once). Each ngspice run has one thread.

## CPU time of the benches

CPU_TABLE

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block (pfd, cp, lf, bias, ring, div, selector, outbuf) and the top subcircuit `hanzet` |
| `rtl/` | `hanzet_acc.sv`, the period accumulator, and its d_cosim wrapper |
| `benches/` | bench scripts that write and run ngspice decks and print figures for signoff |
| `python/hanzet_bench/` | measurement code that the benches share |
| `tests/` | pytest tests of the measurement code and the accumulator; `tests/cases/` holds inputs written here |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review and the record of design failures |
