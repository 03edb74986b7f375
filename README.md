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

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| ring_low, lowest band's lowest frequency in the window | at most 2.8 GHz | 2.553 | 2.280 | 2.676 | ring bench |
| ring_high, highest band's highest frequency in the window | at least 3.6 GHz | 4.790 | 3.825 | 5.693 | ring bench |
| ring_overlap, least overlap of adjacent bands | at least 10% | 44.6 | 37.7 | 41.1 | ring bench |
| pump_mismatch (the project's own), up against down at trim 7 | at most 3% | 0.34 | 0.89 | 0.26 | pump bench (the 100 MOhm shunts that its operating point needs raise this figure from under 0.3% with 1 GOhm) |
| divider_errors (the project's own), wrong divide periods at 4.2 GHz | 0 | 0 | 0 | 0 | divider bench |
| lock_settles_tt and lock_settles, settling run holds lock | 1 | 1 | 1 | 1 | loop bench, settling run (behavioural ring and divider fitted at the corner, the rest on transistors); last 20 phase errors within 11.8, 20.0 and 4.8 ps |
| lock_count_tt, ring cycles per divider cycle against N | 0 | 0 | not run | not run | loop bench, ten-cycle runs (every block on transistors) |
| lock_correction_tt, share of a 20 ps reference step removed in ten cycles | at least 10% | 70.1 | not run | not run | loop bench, ten-cycle runs (the divider edge moved 14.0 ps) |
| lock_output_period, mean output period at 64 + 1/3 against the word | at most 2 ps | 0.008 | not run | not run | loop bench, ten-cycle runs |

The ring, pump and divider figures come from runs of those benches on this commit's netlists made before the CI run, and the CI run repeats them, since every run is deterministic. The settling figures come from the settling runs of the CI run of the previous commit, judged by the present lock test, and the ten-cycle figures at tt from its ten-cycle stage (band 4, trim 0, started from the settled vctrl of 0.228 V). "see CI" marks figures that only the CI run of this commit makes. The selector bench's eleven rows of the project's own (listed in `signoff/hanzet.toml`) all passed at the three corners in that CI run, for example a worst period error against the schedule of 0.064, 0.093 and 0.099 ps at tt, slow and fast.

The settling run counts as holding lock when, over its last 20 reference cycles, every phase error between the reference and the divider output at the pfd is under 25 ps and the mean error of the last five cycles is no larger than that of the first five. It starts from the lock voltage that the band fit predicts, released with a 300 ps phase error, and runs for 300 ns. The loop's zero sits near a fifth of the crossover, so the last part of the settling is a slow tail with a time constant near R C1 (130 ns at tt).

Every other row of the specification is not built yet or not met, and stands in `signoff/pending` with its reason.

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

Measured with `/usr/bin/time` on this machine, one bench at one corner, two ngspice runs side by side.

| Bench | Corners in CI | CPU minutes a corner | Notes |
|---|---|---|---|
| ring | tt, slow, fast | 4.8 to 5.2 | eight bands, one staircase run each |
| pump | tt, slow, fast | about 5 | 16 trim codes, the pfd transient, the preset and the leakage |
| divider | tt, slow, fast | about 2.7 | N = 7, 8 and 9 at 4.2 GHz |
| selector | tt, slow, fast | about 19 | two cases with the accumulator in d_cosim, about 1300 devices, 36 ns in all |
| loop, fits and settling run | tt, slow, fast | about 15 | band search, pump trim, divider delay, 300 ns settling run |
| loop, ten-cycle runs | tt | about 60 | prerun and the two runs with and without the step, about 55 CPU seconds a simulated nanosecond |

The sum is near 200 CPU minutes, and CI takes about an hour on eight cores, because the ten-cycle runs at tt follow the settling run. The ten-cycle runs at slow and fast (another 120 CPU minutes) are the make target `loop-corners`.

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
