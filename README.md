# Hanzet

Hanzet is a per-tile clock generator for a many-core accelerator on the ASAP7 predictive FinFET kit. An integer-N charge-pump PLL locks an eight-stage differential ring to N times a 400 MHz reference (N = 7, 8 or 9, so 2.8, 3.2 or 3.6 GHz), and the ring's 16 phases feed a flying-adder period synthesiser. For each output period the synthesiser counts whole ring cycles with a 4-bit counter clocked by the ring, then passes one phase edge, so a tile can change its clock between cycles without relocking. A second accumulator adds one step B times in every M periods, so the mean period equals the word K + B/M steps exactly.

This is a pre-layout design. Every analog block is a hand-written SPICE subcircuit on the kit's BSIM-CMG models, the logic is synthesisable SystemVerilog, and an event-driven C++ loop model around the Verilated accumulator takes its parameters from block benches at each corner. doc/datasheet.rst describes the IP for a user, doc/model.rst the model.

```
 ref ──► pfd ──► cp ──► lf ──► bias ──► ring ──┬─► p[15:0] ──► selector ──► outbuf ──► clk (20 fF)
          ▲                     (vctrl)  (vbn,  ├─► pc0, pc8 ──►    ▲
          │                              vbp)   └─► pdiv ──► div ─┐  │ sel, cyc
          └──────────────────────── fb ◄──────────────────────────┘  │
                                                            hanzet_acc (clocked by clk)
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit RUN_COMMIT (the CI run of that commit, started RUN_DATE), which ran `signoff run signoff/hanzet.toml`. Schematic figures are SPICE netlists with 0.15 fF of wire on every net. Model figures come from the C++ loop model with the parameters that the model bench measured at the same corner, and the jitter is an estimate from .noise and the ring's impulse sensitivity. RESULT_NOTE Rows not met or not built are listed in `signoff/pending` with their reasons, and CI prints that list.

RESULTS_TABLE

The settling run uses the transistor pfd, pump, filter and bias around a behavioural ring and divider fitted at the corner. It starts from the band, trim and preset level that the sequencer would choose, with 0.45 of a reference period of phase error, and lasts 150 ns plus five R C1 at a 2 ps step cap. It counts as holding lock when no cycle slips after acquisition, the last 40 phase errors lie within 2 ps of their mean, that mean is under 10 ps, and vctrl moves less than 0.5 mV across them. loop.settled is 1 only when the sequencer's band rule also keeps a band, that is when the lock voltage stays inside the window 0.15 V to vdd - 0.15 V from 0 to 100 C. The ten-cycle runs have every block on transistors, selector and accumulator included, and start in lock at the lock voltage of the transistor ring's own fit, with and without a 20 ps reference step. Every step figure comes from their difference.

## Using it

Two commands do all the set-up on a fresh machine of this kind, from the project's root:

| Command | What it does |
|---|---|
| `make signoff` | the main job: installs what is missing, builds the accumulator's simulation object and the loop model, and runs the whole sign-off |
| `make check` | the tests: installs what is missing, builds, runs the project's own tests (pytest), prints `signoff/pending`, and runs the whole sign-off |

`.ci/run` calls `make check`.

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45, Icarus Verilog, Verilator, Yosys, OpenSTA, the OpenROAD flow scripts under `FLOW_HOME` and the ASAP7 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`, and the design is not signed off.

One bench can be run at one corner while designing, for example `signoff sim signoff/hanzet.toml loop --corner tt`. `HANZET_JOBS` sets how many ngspice runs a bench starts side by side (2 by default, because signoff starts every bench and corner at once; the loop bench keeps at least three). Each ngspice run has one thread. Other targets:

| Target | What it does |
|---|---|
| `make model` | builds `build/hanzet_model` from model/ and the Verilated accumulator |
| `make acc-timing` | synthesises the accumulator at the slow Liberty corner and times it with OpenSTA (report in build/acc_timing) |
| `make plots` | draws doc/plots/*.png from the run folders of a sign-off run (`PLOT_RUN`, default build/signoff/hanzet); installs matplotlib if it is missing |

The timing benches keep a 2 ps maximum step. The selector's K = 65 case at 1.2 ps (a 1 ps run stops at 8.257 ns with "timestep too small") agreed with the 2 ps run within 0.046 ps of phase spacing and 0.035 ps of period, each against its own measured step, at 1.7 times less CPU.

## CPU time of the benches

Each bench prints its own CPU minutes (the script and every ngspice run it waited for) as BENCH.cpu_minutes. The figures below are from the CI run named above, with every bench and corner started at once on eight cores.

CPU_TABLE

The whole run took WALL_MINUTES minutes of wall time and about TOTAL_CPU CPU minutes. The benches not built yet (spacing at slow with ten seeds, period jitter with two seeds a corner, word change, the logic bench, the reset test and the flow) add about 450 CPU minutes by the architecture's estimates, so the whole specification comes to about TOTAL_SPEC CPU minutes, near 100 minutes of CI on eight cores, and the loop bench's settling run at a 2 ps step cap is the first place to save.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block (pfd, cp, lf, bias, ring, div, selector, outbuf) and the top subcircuit `hanzet` |
| `rtl/` | `hanzet_acc.sv`, the period accumulator, its d_cosim wrapper, and its synthesis and timing scripts |
| `model/` | the event-driven C++ loop model |
| `benches/` | bench scripts that choose the runs and measure, and `benches/decks/`, the plain ngspice decks they run |
| `python/hanzet_bench/` | measurement code that the benches share |
| `scripts/` | set-up and the plot generator |
| `tests/` | pytest tests of the measurement code, the model and the accumulator; `tests/cases/` holds inputs written here, `tests/faults/` planted design slips |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the model's reference, the design review and the record of design failures |
