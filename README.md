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

The figures below come from one run of `.ci/run` on a clean clone of commit 953b238 with an empty HOME (started 2026-12-22 02:52 UTC, 108 minutes), which ran `signoff run signoff/hanzet.toml` and ended SIGNOFF FAIL. Five bench corners ran past signoff's time-out on a machine loaded to about 25 on its 8 cores (the ring bench at fast after 30 minutes, the ripple bench at every corner after 60, the power bench at tt after 45), so their rows gave no value. Both faults were caught. The figures of those five bench corners come from `signoff sim` runs of the same commit outside CI, one bench at one corner, and the table says so; the ripple bench failed there at fast. Schematic figures are SPICE netlists with 0.15 fF of wire on every net. Model figures come from the C++ loop model with the parameters that the model bench measured at the same corner, and the jitter is an estimate from .noise and the ring's impulse sensitivity. Rows not met or not built are listed in `signoff/pending` with their reasons, and CI prints that list.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| ring_low, lowest band's lowest frequency in the window | at most 2.8 GHz | 2.409 | 2.297 | 2.541 | ring bench (schematic), fast from signoff sim |
| ring_high, highest band's highest frequency in the window | at least 3.6 GHz | 4.556 | 4.058 | 5.182 | ring bench (schematic), fast from signoff sim |
| ring_overlap, least overlap of adjacent bands | at least 10% | 68.97 | 68.10 | 64.34 | ring bench (schematic), fast from signoff sim |
| ring_supply (the project's own), frequency change per 10 mV of vdda | at most 0.35% | 0.129 | 0.151 | 0.126 | ring bench (schematic), the band at 3.2 GHz and both end bands, fast from signoff sim |
| preset_settle (the project's own), vctrl and vint to 1 mV after a preset change | at most 300 ns | 153.8 | 265.8 | 89.2 | preset bench (schematic) |
| bandwidth_low, least closed-loop bandwidth | at least 7 MHz | 8.223 | 8.697 | 8.445 | model bench (model) |
| bandwidth_high, greatest closed-loop bandwidth | at most 13 MHz | 9.976 | 9.991 | 10.05 | model bench (model) |
| phase_margin, least phase margin | at least 55 deg | 64.82 | 63.57 | 62.30 | model bench (model) |
| jitter_rms, integrated 100 kHz to 200 MHz at 3.2 GHz | at most 4 ps | 1.680 | 2.218 | 1.406 | model bench (model, an estimate from .noise and the impulse sensitivity; bias 75, 76 and 76%, ring 11, 9 and 12%) |
| reference_spur (stretch) | at most -35 dBc | -107.5 | -123.5 | -103.4 | model bench (model) |
| ripple_jitter, added p-p period jitter at 64 + 1/3 | at most 12 ps | 3.471 | 5.411 | failed | ripple bench (schematic) from signoff sim: the sum of the 100 MHz fits to vdda alone (1.032, 1.758) and vddd alone (2.439, 3.653); at fast the run with vdda ripple stopped with "timestep too small" at 13.0 ns (signoff/pending) |
| power_analog, analog blocks and selector, 800 MHz out | at most 24 mW | 6.065 | | | power bench (schematic) from signoff sim: bias 4.622, ring 1.244, pump 0.113, selector 0.059, divider 0.014, outbuf 0.011, pfd 0.003 |
| lock_settles_tt and lock_settles, settling run holds lock | 1 | 1 | 1 | 1 | loop bench, settling run (behavioural ring and divider, the rest transistors) |
| lock_count_tt and lock_count, ring cycles per divider cycle against N | 0 | 0 | 0 | 0 | loop bench, ten-cycle runs (every block on transistors) |
| lock_correction_tt and lock_correction, share of a 20 ps step removed in ten cycles | at least 10% | 66.66 | 65.42 | 76.81 | loop bench, ten-cycle runs |
| loop_drift (the project's own), drift of the run without the step over ten cycles | at most 5 ps | 2.116 | 1.802 | 1.981 | loop bench, ten-cycle runs |
| lock_output_period, mean output period at 64 + 1/3 against the word | at most 2 ps | 0.0137 | 0.0093 | 0.0290 | loop bench, ten-cycle runs |
| model_agreement, model against the loop on the same step | at most 20% | 3.952 | 4.644 | 7.337 | loop bench (the worse of the model against the ten-cycle step and against the settling run) |
| pump_mismatch (the project's own), up against down at trim 7 | at most 3% | 0.044 | 0.253 | 0.090 | pump bench (schematic) |
| divider_errors (the project's own), wrong divide periods at 4.2 GHz | 0 | 0 | 0 | 0 | divider bench (schematic), 72 periods a corner |
| logic_reset, outputs of hanzet_logic holding x or z after reset | 0 | 0 | | | reset bench (RTL in Icarus, no corner) |
| logic_bench and logic_bench_cases, failed and run cases of the logic bench | 0, at least 8 | 0 of 52 | | | logic bench (the Verilated logic inside the loop model with the parameters of all three corners in one run) |
| cold_start (stretch), enable to lock | at most 2 us | 6.085 | 6.085 | 6.085 | model bench (model): middle preset 0.3, band search 0.6, low preset 1.8, high preset 1.802, release 0.3, lock windows 1.28 us |
| phase_spacing, worst spacing error of the 16 phases at the output, ten mismatch seeds | at most 4 ps | | 2.213 | | spacing bench (schematic), 20 mV for one fin (phase_spacing_sigma) over the square root of nfin on every transistor, 10 seeds (phase_spacing_seeds) |
| spacing_systematic (the project's own), the same without mismatch | at most 0.5 ps | | 0.148 | | spacing bench (schematic) |
| spacing K = 65 rows (the project's own): period error, path delay, delay spread | at most 4, 60 and 4 ps | | 0.874, 39.72, 0.775 | | spacing bench without mismatch (schematic) |
| spacing K = 65 high and low times (the project's own) | at least 500 ps | | 641.9, 628.4 | | spacing bench without mismatch (schematic) |
| selector_period_error (the project's own), worst period against the schedule | at most 4 ps | 0.320 | 0.529 | 0.342 | selector bench (schematic), K = 170 + 2/3 from phase 0 |
| selector_path_delay and selector_delay_spread (the project's own) | at most 60 ps and 4 ps | 29.85, 0.22 | 39.72, 0.31 | 24.26, 0.37 | selector bench (schematic) |
| selector_capture (the project's own), missed, extra or mistimed edges over stops, restarts and word changes | 0 | 0 | 0 | 0 | selector bench, events run (schematic) |
| selector high and low times (the project's own) | at least 500 ps | 636.7, 2683 | 641.9, 2682 | 634.2, 2687 | selector bench (schematic), K = 170 + 2/3 |

The period, word-change and flow rows are not built yet. The phase spacing is met at slow with 1.8 ps of margin: every ring device is five times its first size and the phase paths are widened (doc/datasheet.rst has the sensitivity table before and after), so the ring adds 0.55 ps and each path 0.37 ps of sigma per spacing, and the spacing bench measured 0.66 ps rms per spacing over the ten seeds, with the worst, 2.213 ps, on seed 5 between p1 and p2. Without mismatch the 16 spacings lie within 0.15 ps. The selector's events run stops the output in a high pulse, restarts it, and writes words of 181, 110, 76 and 64 steps, among them an edge on sel 5 followed by 110 steps and 64 steps from sel 15 to sel 15, the earliest terminal-count sample there is. The logic (doc/logic.rst) is unit-tested in Icarus around a counting stand-in for the loop, runs as Verilated RTL inside the loop model in the logic bench, and its reset test runs as the reset bench. The cold start misses its stretch row, because the two Kvco counts of 600 reference cycles alone take 3 us. The ripple bench ripples each rail alone by 100 MHz, fits a sinusoid to each run's added periods and adds the two peak-to-peak amplitudes, which is the worst over every relative phase of the rails. At slow transistors with the passives 20% low, a crossing that is not a sign-off corner and is listed in signoff/pending, the ring misses ring_low because its lowest band stays above 2.8 GHz across the control window, and N = 7 cannot calibrate there. The ring is fed from current sources on a decoupled rail, so it moves 0.13 to 0.15% per 10 mV of vdda. Its bias carries its reference at 1.27 mA and a vbp diode of 6144 fins, 1.6 times the ring's sources, so the ring draws about 1.2 mW at tt and the bias refers 29 to 35 nV per root hertz to vctrl at 10 MHz. The lock voltage moves 1 to 13 mV between 0 and 100 C in the model bench's second staircase, so the sequencer's band rule keeps a band at every corner. The settling run settles in 590, 776 and 300 ns at tt, slow and fast to a static offset of -1.35, -2.84 and -1.73 ps, and its judge decided at 892, 1052 and 522 ns, with the last two 40-cycle means 0.48, 0.49 and 0.43 ps apart.

The settling run uses the transistor pfd, pump, filter and bias around a behavioural ring and divider fitted at the corner. It starts from the band, trim and preset level that the sequencer would choose, with 0.45 of a reference period of phase error, at a 3 ps step cap (made again at 2 ps if ngspice gives up on the step, which loop.settle_step_ps prints). It goes on in chunks of four reference cycles and is judged after each, and ends once the judge holds lock, at a cycle slip, or at a cap of 150 ns plus eight R C1 (loop.settle_stop_ns, settle_cap_ns and settle_stop_reason). It counts as holding lock when no cycle slips after acquisition, the last 40 phase errors lie within 2 ps of their mean, that mean is under 10 ps, vctrl moves less than 0.5 mV across them, and the means of the last two 40-cycle windows agree within 0.5 ps (loop.settle_trend_ps), so a loop still on the zero's tail is not passed. loop.settled is 1 only when the sequencer's band rule also keeps a band, that is when the lock voltage stays inside the window 0.15 V to vdd - 0.15 V from 0 to 100 C. The ten-cycle runs have every block on transistors, selector and accumulator included, with and without a 20 ps reference step. Both start in lock: vctrl and vint at the lock voltage that two fixed-vctrl runs of the transistor ring at the 2 ps step give, and the bias, pump, pfd and filter at the node voltages that a short run of those blocks held at that voltage ends with. Every step figure comes from their cycle-by-cycle difference, and loop.drift_ps is the drift of the run without the step.

## Using it

Two commands do all the set-up on a fresh machine of this kind, from the project's root:

| Command | What it does |
|---|---|
| `make signoff` | the main job: installs what is missing, builds the accumulator's simulation object and the loop model, and runs the whole sign-off |
| `make check` | the tests: installs what is missing, builds, runs the project's own tests (pytest), prints `signoff/pending`, and runs the whole sign-off |

`.ci/run` calls `make check`.

The project needs `signoff`, the sign-off command installed on these machines, together with ngspice 45, Icarus Verilog, Verilator, Yosys, OpenSTA, the OpenROAD flow scripts under `FLOW_HOME` and the ASAP7 kit under `PDK_ROOT`. Only a last line of `SIGNOFF PASS` means the design is signed off. `SIGNOFF OPEN` means that every check that failed is listed in `signoff/pending`, and the design is not signed off.

One bench can be run at one corner while designing, for example `signoff sim signoff/hanzet.toml loop --corner tt`. `HANZET_JOBS` sets how many ngspice runs a bench starts side by side (2 by default, because signoff starts every bench and corner at once). The loop bench runs its settling run beside the ten-cycle runs, up to `LOOP_SLOTS` at once (3 by default). The model bench keeps up to `MODEL_SLOTS` runs going (4 by default), because it is also the model fault's whole run, and the spacing bench starts its eleven timing runs at once (`SPACING_SLOTS`). Each ngspice run has one thread and holds one run slot of a pool for the whole machine while it runs. The pool has as many slots as cores (`HANZET_SLOTS` sets another count) and lives in `/tmp/hanzet-slots` (`HANZET_SLOTS_DIR`), as one lock file a slot. The loop bench's runs are served first and hold at most six slots, and every other run is also started at nice 5, because the loop bench is the longest chain of the sign-off run. `HANZET_JOBS`, `LOOP_SLOTS`, `MODEL_SLOTS` and `SPACING_SLOTS` only cap how many runs a bench starts; the pool decides how many simulate.

Every bench makes its own ngspice runs, and none keeps a run for another bench or for a later CI run. The ripple and power benches find their own band and lock voltage, the loop bench measures the blocks its model comparison reads in runs of its own, and a fault's copy of the project makes all its runs again. The settling run of the loop bench goes through ngspice's shared library (`libngspice.so`, which ngspice 45 installs), so that the bench can judge it every four reference cycles and end it once the lock test decides. Other targets:

| Target | What it does |
|---|---|
| `make model` | builds `build/hanzet_model` from model/ and the Verilated logic, and the logic bench's model of each corner under build/logic |
| `make logic-params` | writes the logic bench's parameter sets under tests/cases/ from a model bench's run folders (`LOGIC_RUN`, default build/signoff/hanzet/spec/model) |
| `make acc-timing` | synthesises the accumulator at the slow Liberty corner and times it with OpenSTA (report in build/acc_timing) |
| `make sensitivity` | raises one device's threshold by 20 mV at a time at a corner (`CORNER`, default slow) and prints each device type's sigma per adjacent spacing and its share, with the ring's and the path's totals (table in build/sensitivity/CORNER.txt); about 40 CPU minutes at slow |
| `make plots` | draws doc/plots/*.png from the run folders of a sign-off run (`PLOT_RUN`, default build/signoff/hanzet); installs matplotlib if it is missing |

The selector, divider and ring decks, the fixed-vctrl runs that set a lock voltage and the ten-cycle runs keep a 2 ps maximum step. The selector's K = 65 case at 1.2 ps (a 1 ps run stops at 8.257 ns with "timestep too small") agreed with the 2 ps run within 0.046 ps of phase spacing and 0.035 ps of period, each against its own measured step, and took 1.7 times the CPU. The power deck takes a 3 ps cap, which moved the tt power from 5.089 to 5.090 mW (commit 15d4381 against its parent, outside CI). The ripple runs take 2.5 ps: at 3 ps the vdda run at fast stopped with "timestep too small" and all three were made again at 2 ps, while at 2.5 ps they finish at every corner, and added_pp_ps moved by 0.041 ps at tt and 0.004 ps at slow from the 3 ps runs and by 0.392 ps at fast from the 2 ps runs, each within a tenth of its margin (signoff sim of the ripple bench on commit d3ce9b4 with the cap changed, against the spec run of d3ce9b4, schematic, outside CI). The ten-cycle runs stay at 2 ps, because at 3 ps the run without the step drifted 12.6 ps in ten cycles at fast against 1.90 ps (`benches/model.py --loop --ten-step-check` on commit fd9bf46, outside CI, recorded in doc/failures.rst). Static control bits that never switch in a run come from their source through 1 kOhm in place of a kit buffer. In the loop decks at tt that moved the correction from 66.24 to 66.22%, the drift from 2.166 to 2.181 ps and the model error from 2.972 to 2.935% (commit f693539 against its parent, outside CI). The settling deck now takes every logic bit that way, the pfd enable and the preset bits included, and the model and loop benches run the pump bench's pfd deck over its three zero-skew cycles and the divider deck over 8 periods, which is all they read. At tt that left every loop figure as it was except settle_spread_ps (0.03379 to 0.03381 ps), settle_trend_ps (-0.4792 to -0.4797 ps, against the judge's 0.5) and settle_vctrl_move_mv (0.001881 to 0.001885), and the loop bench took 47.1 CPU minutes against 51.6. Every model bench figure at tt stayed as it was, at 10.2 CPU minutes against 11.0 (both benches in signoff sim of commit 6a928d7 against e30dc84, outside CI, on a machine shared with other runs). The spacing bench's ten seed runs take a 3 ps cap, which moved the worst spacing at slow from 2.213 to 2.339 ps and left the run without mismatch, which keeps 2 ps, as it was (e30dc84 against the cut, schematic, outside CI).

## CPU time of the benches

Each bench prints its own CPU minutes (the script and every ngspice run it waited for) as BENCH.cpu_minutes, and every bench makes all of its runs itself. Every ngspice run holds one slot of the machine's pool of eight while it simulates, the loop bench's runs first. The first column below is the CI run of commit 84a820a (.ci/run on a clean clone with an empty HOME, SIGNOFF OPEN). The second is commit e30dc84, before the cuts, run on the same machine through `signoff sim` one bench and corner at a time in its own clone, six bench corners at once on the same pool. The benches that no cut touched moved between the two runs as well (divider up to +3% and preset -6% to +12% in this run), so a change of a few minutes in one bench is within the spread of the machine. Eight copies of one ring staircase at once took 44.5 CPU seconds each against 41.7 for one alone (2, 4 and 6 at once: 39.0, 38.3 and 43.3; the loop bench's band 4 fit at tt, outside CI), so a run in a full pool costs about 7% more CPU than alone.

| Bench | Corners | CPU minutes tt, slow, fast (CI of 84a820a) | CPU minutes tt, slow, fast (signoff sim of e30dc84) | What changed |
|---|---|---|---|---|
| loop | all | 40.2, 42.0, 35.1 | 51.6, 53.0, 45.6 | the settling deck's logic bits through 1 kOhm, the pfd run cut to its zero-skew cycles and the divider run to 8 periods |
| spacing | slow | 57.1 | 89.5 | the ten seed runs at a 3 ps cap, and a binary band search |
| ripple | all | 12.8, 12.6, 13.5 | 12.9, 12.6, 12.9 (fast failed) | the three runs at a 2.5 ps cap, which at fast finish at the first cap, and the band from staircases of the two bands that bracket the target |
| selector | all | 10.5, 10.8, 11.3 | 13.6, 13.9, 12.7 | a binary band search, and the timing runs started from a start run of ring and bias (en at 1.5 ns in place of 3 ns) |
| model | all | 9.41, 8.82, 10.4 | 11.0, 10.1, 12.2 | the pfd and divider runs as in the loop bench |
| ring | all | 6.66, 5.75, 7.42 | 7.97, 7.20, 9.14 | the eight tuning staircases cut from 21 to 15 ns, the supply runs kept |
| power | tt | 6.77 | 8.98 | the band as in the ripple bench |
| pump | all | 0.162, 0.131, 0.148 | 3.30, 3.45, 3.09 | trim 7 alone, the one run that pump_mismatch reads |
| divider | all | 1.72, 1.57, 1.82 | 1.72, 1.53, 1.80 | none |
| preset | all | 0.142, 0.158, 0.134 | 0.137, 0.141, 0.142 | none |
| logic | one run | 0.062 | not run | none |
| reset | one run | 0.003 | not run | none |
| faults | their rows | model 10.5, 9.80, 11.3; logic 0.061 | not run | none |

The spec benches took 307 CPU minutes in the CI run against 400 before, 23% less, short of the third (267) that the plan asks for. In that run the tests passed (759), the spec check took 41 minutes (2445 s), the faults check 4.7 minutes (283 s) and the whole run 47 minutes, with 341 CPU minutes in all (the time command's user and system time). The load average stayed at or under 8.5 through the run (sampled once a minute). The loop's corners ended 21 to 29 minutes into the spec check, the spacing bench at 30 and the ripple bench's fast corner last, at 34. Every figure with a row stayed within a tenth of its margin of the e30dc84 runs and of the CI run of d3ce9b4. The cuts that failed are listed in doc/failures.rst. The period and word-change benches still need about 155 CPU minutes on the scale of the CI run of 953b238. On eight cores at this run's load that is an estimated 20 more minutes of wall time, or about 67 in all, if the loop's chain stays the longest. The CI run of commit 46fbc9d, whose runs differ from 84a820a's only in the environment of the settling run's child, printed every figure of every bench the same, yet its spec benches took 345 CPU minutes, 14% less than 400 (loop 46.5, 48.4 and 44.7, spacing 67.6, model at tt 11.9), and the whole run 50 minutes at a load of at most 8.6. The same runs on the same machine moved by -10% to +27% a bench between the two CI runs, so one CI run reads the spec check's CPU to about 12%. Every bench's time-out is about twice its wall time in the CI run of 9a197f8 and at most 75 minutes.

### Where the CPU goes

A `signoff run --only spec` of commit d3ce9b4 outside CI, with nothing else on the machine, took every ngspice run's CPU with /usr/bin/time (a wrapper kept outside the repository): 308 CPU minutes by the benches' own figures, 275 of them in ngspice runs and about 32 in the loop's settling runs, which run in a child of the bench. By kind of run:

| Runs | CPU minutes | What sets their length |
|---|---|---|
| loop: the ten-cycle runs with and without the step, two a corner | 61.3 | ten reference cycles at the 2 ps cap that the plan keeps, from a divider edge 4.0 to 4.1 ns after the ring's kick |
| spacing: ten seeds at 3 ps and the run without mismatch at 2 ps | 55.3 | 17 output periods through all 16 phases, after the 3 ns wait that the run without mismatch needs |
| ripple: clean, vdda and vddd runs | 37.6 | eight periods, about one cycle of the ripple; at fast 9.7 of it was the 3 ps attempt, since cut |
| loop: settling runs | about 32 | the judge's two 40-cycle windows after settling, at a 3 ps cap (a 6 ps cap after acquisition failed) |
| model bench | 27.5 | eight band staircases (13.2), two impulse runs (8.1) and the block runs the model reads |
| selector: fraction and events runs | 23.1 | the two cases' periods and events |
| ring bench | 18.0 | eight tuning staircases and four supply runs |
| loop: lock runs | 11.9 | the ring within 1e-5 of its frequency 4 ns after its kick, measured to 6 ns |
| loop: band fits | 8.5 | five-point staircases of the bands the search tries, and of the kept band at the other end of the temperature range |
| the rest: power, divider, band searches, pump, preset and the loop's block runs | about 33 | |

The first four kinds and the selector's runs, 209 of the 308 minutes (9.7 of them since cut), are runs whose simulated time is set by the rows they feed, at step caps that the plan or a failed trial holds, by the spacing row's 16 phases and ten seeds, and by one cycle of the ripple. A third below e30dc84 would need the spec check at 267 CPU minutes in CI, 40 below the CI run of 84a820a. No cut of those runs has yet been shown by a run to keep every figure within a tenth of its margin: the ten-cycle runs at 3 ps drifted 12.6 ps at fast, the settling run with a 6 ps cap after acquisition moved its static offset by 3.4 ps, and the spacing bench's start run moved its period error by more than a tenth of its margin (doc/failures.rst).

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
