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

The figures below come from one run of `.ci/run` on a clean clone of commit c925dfc with an empty HOME (started 2026-12-21 21:52 UTC, 80 minutes), which ran `signoff run signoff/hanzet.toml` and ended SIGNOFF OPEN, with both faults caught. Later commits change only documents, plots, and the loop bench's two step checks (where their step tag is kept, and which options the ten-cycle one refuses), which CI does not run. Schematic figures are SPICE netlists with 0.15 fF of wire on every net. Model figures come from the C++ loop model with the parameters that the model bench measured at the same corner, and the jitter is an estimate from .noise and the ring's impulse sensitivity. Rows not met or not built are listed in `signoff/pending` with their reasons, and CI prints that list.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| ring_low, lowest band's lowest frequency in the window | at most 2.8 GHz | 2.390 | 2.279 | 2.523 | ring bench (schematic) |
| ring_high, highest band's highest frequency in the window | at least 3.6 GHz | 4.511 | 4.020 | 5.134 | ring bench (schematic) |
| ring_overlap, least overlap of adjacent bands | at least 10% | 69.48 | 68.63 | 65.02 | ring bench (schematic) |
| ring_supply (the project's own), frequency change per 10 mV of vdda | at most 0.35% | 0.105 | 0.153 | 0.125 | ring bench (schematic), the band at 3.2 GHz and both end bands |
| preset_settle (the project's own), vctrl and vint to 1 mV after a preset change | at most 300 ns | 153.8 | 265.8 | 89.2 | preset bench (schematic) |
| bandwidth_low, least closed-loop bandwidth | at least 7 MHz | 8.206 | 8.296 | 8.455 | model bench (model) |
| bandwidth_high, greatest closed-loop bandwidth | at most 13 MHz | 10.01 | 10.13 | 10.14 | model bench (model) |
| phase_margin, least phase margin | at least 55 deg | 64.83 | 63.47 | 62.32 | model bench (model) |
| jitter_rms, integrated 100 kHz to 200 MHz at 3.2 GHz | at most 4 ps | 2.024 | 2.559 | 1.707 | model bench (model, an estimate from .noise and the impulse sensitivity; bias 53, 55 and 52%, ring 38, 33 and 40%) |
| reference_spur (stretch) | at most -35 dBc | -106.8 | -120.2 | -102.8 | model bench (model) |
| ripple_jitter, added p-p period jitter at 64 + 1/3 | at most 12 ps | 4.229 | 6.328 | 3.125 | ripple bench (schematic): the sum of the 100 MHz fits to vdda alone (1.244, 1.952, 1.083) and vddd alone (2.985, 4.375, 2.041) |
| power_analog, analog blocks and selector, 800 MHz out | at most 24 mW | 5.090 | | | power bench (schematic): bias 4.628, ring 0.270, pump 0.112, selector 0.052, divider 0.014, outbuf 0.011, pfd 0.003 |
| lock_settles_tt and lock_settles, settling run holds lock | 1 | 1 | 1 | 1 | loop bench, settling run (behavioural ring and divider, the rest transistors) |
| lock_count_tt and lock_count, ring cycles per divider cycle against N | 0 | 0 | 0 | 0 | loop bench, ten-cycle runs (every block on transistors) |
| lock_correction_tt and lock_correction, share of a 20 ps step removed in ten cycles | at least 10% | 66.22 | 66.91 | 75.79 | loop bench, ten-cycle runs |
| loop_drift (the project's own), drift of the run without the step over ten cycles | at most 5 ps | 2.181 | 1.904 | 1.901 | loop bench, ten-cycle runs |
| lock_output_period, mean output period at 64 + 1/3 against the word | at most 2 ps | 0.0066 | 0.0063 | 0.0143 | loop bench, ten-cycle runs |
| model_agreement, model against the loop on the same step | at most 20% | 2.935 | 6.340 | 6.136 | loop bench (the worse of the model against the ten-cycle step and against the settling run) |
| pump_mismatch (the project's own), up against down at trim 7 | at most 3% | 0.044 | 0.253 | 0.090 | pump bench (schematic) |
| divider_errors (the project's own), wrong divide periods at 4.2 GHz | 0 | 0 | 0 | 0 | divider bench (schematic), 72 periods a corner |
| logic_reset, outputs of hanzet_logic holding x or z after reset | 0 | 0 | | | reset bench (RTL in Icarus, no corner) |
| logic_bench and logic_bench_cases, failed and run cases of the logic bench | 0, at least 8 | 0 of 52 | | | logic bench (the Verilated logic inside the loop model with the parameters of all three corners in one run) |
| cold_start (stretch), enable to lock | at most 2 us | 6.085 | 6.085 | 6.085 | model bench (model): middle preset 0.3, band search 0.6, low preset 1.8, high preset 1.802, release 0.3, lock windows 1.28 us |
| selector_period_error (the project's own), worst period against the schedule | at most 4 ps | 0.377 | 0.567 | 0.248 | selector bench (schematic) |
| selector_path_delay and selector_delay_spread (the project's own) | at most 60 ps and 4 ps | 41.30, 0.41 | 55.03, 0.60 | 33.31, 0.33 | selector bench (schematic) |
| selector high and low times (the project's own) | at least 500 ps | 636.9, 633.4 | 642.6, 630.2 | 634.0, 635.7 | selector bench (schematic) |

The spacing, period, word-change and flow rows are not built yet. The logic (doc/logic.rst) is unit-tested in Icarus around a counting stand-in for the loop, runs as Verilated RTL inside the loop model in the logic bench, and its reset test runs as the reset bench. The cold start misses its stretch row, because the two Kvco counts of 600 reference cycles alone take 3 us. The ripple bench ripples each rail alone by 100 MHz, fits a sinusoid to each run's added periods and adds the two peak-to-peak amplitudes, which is the worst over every relative phase of the rails. The fitted phases of the two rails lay 4.5, 41 and 11 degrees apart at tt, slow and fast, not the 90 degrees that the plan expected, and the sum does not depend on them. The ring is fed from current sources on a decoupled rail, so it moves 0.11 to 0.15% per 10 mV of vdda. Its bias carries its reference at 1.27 mA and the ring's current branches at 32 times their first size, so the bias refers 29 to 34 nV per root hertz to vctrl at 10 MHz, and no node of it is slower than about 10 ns (doc/failures.rst gives the two attempts). The lock voltage moves 1 to 13 mV between 0 and 100 C in the model bench's second staircase, so the sequencer's band rule keeps a band at every corner. The settling run settles in 611, 576 and 278 ns at tt, slow and fast to a static offset of -1.48, -2.36 and -1.81 ps, and its judge decided at 852, 873 and 502 ns, with the last two 40-cycle means 0.37, 0.49 and 0.50 ps apart.

The settling run uses the transistor pfd, pump, filter and bias around a behavioural ring and divider fitted at the corner. It starts from the band, trim and preset level that the sequencer would choose, with 0.45 of a reference period of phase error, at a 3 ps step cap (made again at 2 ps if ngspice gives up on the step, which loop.settle_step_ps prints). It goes on in chunks of four reference cycles and is judged after each, and ends once the judge holds lock, at a cycle slip, or at a cap of 150 ns plus eight R C1 (loop.settle_stop_ns, settle_cap_ns and settle_stop_reason). It counts as holding lock when no cycle slips after acquisition, the last 40 phase errors lie within 2 ps of their mean, that mean is under 10 ps, vctrl moves less than 0.5 mV across them, and the means of the last two 40-cycle windows agree within 0.5 ps (loop.settle_trend_ps), so a loop still on the zero's tail is not passed. loop.settled is 1 only when the sequencer's band rule also keeps a band, that is when the lock voltage stays inside the window 0.15 V to vdd - 0.15 V from 0 to 100 C. The ten-cycle runs have every block on transistors, selector and accumulator included, with and without a 20 ps reference step. Both start in lock: vctrl and vint at the lock voltage that two fixed-vctrl runs of the transistor ring at the 2 ps step give, and the bias, pump, pfd and filter at the node voltages that a short run of those blocks held at that voltage ends with. Every step figure comes from their cycle-by-cycle difference, and loop.drift_ps is the drift of the run without the step.

## Using it

Two commands do all the set-up on a fresh machine of this kind, from the project's root:

| Command | What it does |
|---|---|
| `make signoff` | the main job: installs what is missing, builds the accumulator's simulation object and the loop model, and runs the whole sign-off |
| `make check` | the tests: installs what is missing, builds, runs the project's own tests (pytest), prints `signoff/pending`, and runs the whole sign-off |

`.ci/run` calls `make check`.

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45, Icarus Verilog, Verilator, Yosys, OpenSTA, the OpenROAD flow scripts under `FLOW_HOME` and the ASAP7 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`, and the design is not signed off.

One bench can be run at one corner while designing, for example `signoff sim signoff/hanzet.toml loop --corner tt`. `HANZET_JOBS` sets how many ngspice runs a bench starts side by side (2 by default, because signoff starts every bench and corner at once). The loop bench runs its settling run beside the ten-cycle runs, up to `LOOP_SLOTS` at once (3 by default). The model bench keeps up to `MODEL_SLOTS` runs going (4 by default), because it is also the model fault's whole run, and the spacing bench starts its eleven timing runs at once (`SPACING_SLOTS`). Each ngspice run has one thread. The loop bench's own runs keep the normal priority and every other run is started at nice 5, because the loop bench is the longest chain of the sign-off run.

Every bench makes its own ngspice runs, and none keeps a run for another bench or for a later CI run. The ripple and power benches find their own band and lock voltage, the loop bench measures the blocks its model comparison reads in runs of its own, and a fault's copy of the project makes all its runs again. The settling run of the loop bench goes through ngspice's shared library (`libngspice.so`, which ngspice 45 installs), so that the bench can judge it every four reference cycles and end it once the lock test decides. Other targets:

| Target | What it does |
|---|---|
| `make model` | builds `build/hanzet_model` from model/ and the Verilated logic, and the logic bench's model of each corner under build/logic |
| `make logic-params` | writes the logic bench's parameter sets under tests/cases/ from a model bench's run folders (`LOGIC_RUN`, default build/signoff/hanzet/spec/model) |
| `make acc-timing` | synthesises the accumulator at the slow Liberty corner and times it with OpenSTA (report in build/acc_timing) |
| `make sensitivity` | raises one device's threshold by 20 mV at a time at a corner (`CORNER`, default slow) and prints each device type's sigma per adjacent spacing and its share, with the ring's and the path's totals (table in build/sensitivity/CORNER.txt); about 40 CPU minutes at slow |
| `make plots` | draws doc/plots/*.png from the run folders of a sign-off run (`PLOT_RUN`, default build/signoff/hanzet); installs matplotlib if it is missing |

The selector, divider and ring decks, the fixed-vctrl runs that set a lock voltage and the ten-cycle runs keep a 2 ps maximum step. The selector's K = 65 case at 1.2 ps (a 1 ps run stops at 8.257 ns with "timestep too small") agreed with the 2 ps run within 0.046 ps of phase spacing and 0.035 ps of period, each against its own measured step, and took 1.7 times the CPU. The ripple and power decks take a 3 ps cap, which moved the slow ripple sum from 6.339 to 6.328 ps and the tt power from 5.089 to 5.090 mW (commit 15d4381 against its parent, outside CI). The ten-cycle runs stay at 2 ps, because at 3 ps the run without the step drifted 12.6 ps in ten cycles at fast against 1.90 ps (`benches/model.py --loop --ten-step-check` on commit fd9bf46, outside CI, recorded in doc/failures.rst). Static control bits that never switch in a run come from their source through 1 kOhm in place of a kit buffer. In the loop decks at tt that moved the correction from 66.24 to 66.22%, the drift from 2.166 to 2.181 ps and the model error from 2.972 to 2.935% (commit f693539 against its parent, outside CI).

## CPU time of the benches

Each bench prints its own CPU minutes (the script and every ngspice run it waited for) as BENCH.cpu_minutes, and every bench makes all of its runs itself. The figures below are from the CI run named above. signoff keeps up to eight bench corners going at once, in the order of the specification's rows, and each bench runs two ngspice runs side by side (the loop bench three), so the load average stood between 12 and 17 on the 8 cores for most of the spec check. CPU minutes measured that way are larger than on a quiet machine: the ring bench took 12 to 15 minutes a corner here against 7 to 9 in the CI run of commit 20da51e, which started fewer benches beside it.

| Bench | Corners in CI | CPU minutes tt, slow, fast | Notes |
|---|---|---|---|
| ring | all | 13.4, 12.0, 15.1 | eight bands, one staircase run each, then the supply runs of three bands |
| pump | all | 5.81, 6.40, 6.37 | 16 trim codes, the pfd run, the preset and the leakage |
| preset | all | 0.39, 0.35, 0.30 | three preset changes into the filter |
| divider | all | 3.44, 3.19, 3.62 | N = 7, 8 and 9 at 4.2 GHz |
| selector | all | 21.1, 19.8, 21.6 | band search, two cases with the accumulator in d_cosim |
| ripple | all | 20.7, 18.7, 20.2 | its own band fits, two fixed-vctrl runs, and three runs of eight periods at 3 ps (no ripple, vdda alone, vddd alone) |
| power | tt | 12.7 | its own band fits and fixed-vctrl runs, the feedback run and the power run at 3 ps |
| model | all | 19.8, 17.7, 22.0 | band staircases at two temperatures, pump, pfd, divider, preset, bias step, impulse sensitivity, .noise, the model and the cold start |
| loop | all | 74.6, 73.8, 65.4 | its own fits, pump at four trim codes, pfd, leakage and bias step, the settling run in chunks at a 3 ps cap beside the two lock runs, the start runs and the two ten-cycle runs |
| logic | one run | 0.15 | 52 cases, the Verilated logic inside the loop model |
| reset | one run | 0.006 | the whole logic in Icarus |
| faults | their rows | model 22.6, 19.3, 26.5; logic 0.15 | the model bench on a copy with the pump reference diode fault, making all its own runs, and the logic bench on a copy with the sequencer fault |

The set-up and the tests took about 2 minutes, the spec check 64 minutes (3826 s), the faults check 14 minutes (846 s) and the whole run 80 minutes. The spec benches took 479 CPU minutes and the faults 68.6. The loop bench is the longest chain: its slow corner (73.8 CPU minutes, three runs at once) ended 61 minutes into the spec check, and the three selector corners, started last, ended at 62 to 64 minutes.

That leaves 20 minutes under 100, about 160 CPU minutes on 8 cores, against the 400 CPU minutes that the plan gives the spacing, period and word-change benches, so those benches do not fit yet. The selector bench's 62.5 CPU minutes go when its cases move into the spacing and period benches, and the model fault's 68.4 would shrink if a row of a shorter bench caught it. Even with both gone whole, about 110 CPU minutes must still come from the new benches' own length or from other cuts that no row reads.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a block (pfd, cp, lf, bias, ring, div, selector, outbuf) and the top subcircuit `hanzet` |
| `rtl/` | the logic: `hanzet_logic.sv` (top), `hanzet_regs.sv`, `hanzet_seq.sv`, `hanzet_watch.sv`, `hanzet_port.sv`, `hanzet_sync.sv` and `hanzet_acc.sv` (the period accumulator), the accumulator's d_cosim wrapper, and its synthesis and timing scripts |
| `model/` | the event-driven C++ loop model |
| `benches/` | bench scripts that choose the runs and measure, and `benches/decks/`, the plain ngspice decks they run |
| `python/hanzet_bench/` | measurement code that the benches share |
| `scripts/` | set-up and the plot generator |
| `tests/` | pytest tests of the measurement code, the model and the logic; `tests/cases/` holds inputs and testbenches written here, `tests/faults/` planted design slips |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the datasheet, the logic's and the model's references, the design review and the record of design failures |
