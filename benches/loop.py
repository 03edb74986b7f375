"""Closed loop at one corner: band, trim and preset as the sequencer chooses them, the settling run,
the ten-cycle runs on transistors and the model's agreement with both. benches/model.py --loop runs them."""

import math
import os
import subprocess
import sys
import threading

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import agreement, bandfit, chunked, decks, lock, logic, loopfit, operating, spice, waves  # noqa: E402

REFERENCE = 400e6
PERIOD = 1 / REFERENCE
N = 8
TARGET = N * REFERENCE
CROSSOVER = 6.2e6
FILTER_R = 10e3
FILTER_C1 = 13e-12
STEP = 20e-12
WORD = (64, 1, 3)
KIT = "BUFx2_ASAP7_75t_R"
WINDOW_MARGIN = 0.15
TEMPERATURES = (0.0, 100.0)
LOOP_SLOTS = int(os.environ.get("LOOP_SLOTS", "3"))
PRESET_CODES = {"low": 1, "mid": 2, "high": 3}

# band fit: a vctrl staircase through the bias into the ring; the ring rail's decoupling puts a
# pole near 0.6 ns behind each step, so each point waits five of them
FIT_POINTS = 5
FIT_FIRST = 3e-9
FIT_SETTLE = 3e-9
FIT_MEASURE = 1.3e-9
FIT_STEP = 1 / (50 * 6e9)

# pump currents at these codes, interpolated on a log scale between them
TRIM_CODES = [0, 5, 10, 15]

# the divider's delay repeats every output period once its start-up edges are dropped
DIVIDER_PERIODS = 8

# gate capacitance of the ring's current sources and enable switches
STAGES = 8

# settling run
SETTLE_RELEASE = 10e-9
SETTLE_LEAD = 0.3e-9
SETTLE_PHASE_ERROR = 0.45 * PERIOD
ACQUISITION = 150e-9
CAP_ZERO_SPANS = 8
CHUNK_CYCLES = 4
ACQUIRED_WITHIN = PERIOD / 8
START_TOLERANCE = PERIOD / 8
# The run takes a 3 ps cap. Above it the step can collapse to 1e-22 s on the first divider edge
# after the pfd's enable (at 10 ps at tt, with trap or gear alike; at 5 ps at fast), and the run is
# then made again at the 2 ps cap, which no corner has failed. The step check compares the two.
SETTLE_STEP = 3e-12
FALLBACK_STEP = 2e-12
SETTLE_VECTORS = ["ref", "fb", "vctrl", "vint", "vbp"]
STOP_REASONS = {"settled": 0, "slip": 1, "cap": 2}

# ten-cycle runs
TEN_CYCLES = 10
TIMING_STEP = 2e-12
OUT_ENABLE = 1.0e-9
TEN_TAIL = 0.5e-9
NEVER = 1.0

# lock runs: the loop deck with vctrl held at two voltages around the fit's lock voltage and the pfd
# off; the ring has settled to within 1e-5 of its frequency 4 ns after its kick
LOCK_SPAN = 0.02
LOCK_MEASURE = 4e-9
LOCK_STOP = 6e-9
FIRST_EARLIEST = 3.2e-9


def window(corner):
    return WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN


def zero_span(corner):
    return FILTER_R * corner.rfilter_scale * FILTER_C1 * corner.cfilter_scale


def prepare(folder, corner, kit, **generated):
    """Run folder with the plain deck's includes and any generated include files."""
    spice.write_includes(folder, corner, kit)
    for name, text in generated.items():
        with open(os.path.join(folder, name + ".sp"), "w") as handle:
            handle.write(text)
    return folder


# block measurements

class Fits:
    """Staircase fits of the ring and bias, each made once per band and temperature."""

    def __init__(self, corner, kit):
        self.corner, self.kit, self.done = corner, kit, {}
        self.windows = bandfit.schedule(FIT_FIRST, FIT_SETTLE, FIT_MEASURE, FIT_POINTS)

    def __call__(self, band, temperature=None):
        temperature = self.corner.temp if temperature is None else temperature
        if (band, temperature) not in self.done:
            self.done[band, temperature] = self.run(band, temperature)
        return self.done[band, temperature]

    def run(self, band, temperature):
        corner, tstop = self.corner, self.windows[-1][1]
        folder = os.path.join(corner.folder, f"fit{band}_{temperature:g}c")
        staircase = bandfit.staircase(bandfit.levels(*window(corner), FIT_POINTS), self.windows)
        prepare(folder, corner, self.kit, staircase=staircase)
        deck = spice.load_deck("ring", {"band": band, "temp_c": f"{temperature:g}",
                                        "max_step": f"{FIT_STEP:.4g}", "tstop": f"{tstop:.6g}"})
        spice.run(folder, deck, "ring", urgent=True)
        ring = spice.waves(os.path.join(folder, "ring.txt"), ["p0", "p1", "p8", "vctrl", "iring"], tstop)
        bias = spice.waves(os.path.join(folder, "bias.txt"),
                           ["vbn", "vbp", "preset_low", "preset_mid", "preset_high", "vring"], tstop)
        return bandfit.measure(ring, bias, self.windows, corner.vdd / 2)


def choose_band(corner, fits):
    """Band as the sequencer finds and keeps it, with the lock voltage's drift from its own fits."""
    def at_mid(band):
        points, levels = fits(band)
        return loopfit.polyval(bandfit.tuning(points), levels["mid"])

    found, trials = bandfit.search(at_mid, TARGET)
    other = max(TEMPERATURES, key=lambda temperature: abs(temperature - corner.temp))

    def lock_at(band):
        return bandfit.lock_voltage(fits(band)[0], TARGET)

    def drift_of(band):
        return bandfit.rooms(lock_at(band), bandfit.lock_voltage(fits(band, other)[0], TARGET, extend=True),
                             corner.temp, other, TEMPERATURES)

    kept = bandfit.keep_band(found, lock_at, drift_of, window(corner))
    if not kept["fits"]:
        print(f"loop bench: the sequencer would fail its calibration ({bandfit.describe(kept['tried'])}), "
              f"so the runs use band {kept['band']} and lock is not declared", file=sys.stderr)
    return dict(kept, found=found, trials=trials)


def gate_capacitance(corner, kit, band, vbn, vbp):
    """Gate capacitance of the ring's eight stages on vbn and vbp at the locked bias.

    One stage is held at its switching point on its own rail and its
    small-signal capacitance taken eight times, so this is an estimate: the
    stage's nodes sit at mid-swing instead of moving through a cycle.
    """
    folder = prepare(os.path.join(corner.folder, "gate"), corner, kit)
    deck = spice.load_deck("ring_gate", {"band": band, "vbn": f"{vbn:.6g}", "vbp": f"{vbp:.6g}"})
    log = spice.run(folder, deck, "gate", urgent=True)
    values = spice.measures(log, ["cvbn", "cvbp"])
    capacitances = [STAGES * values["cvbn"], STAGES * values["cvbp"]]
    if min(capacitances) <= 0:
        raise spice.SimulationError(f"gate capacitance is not positive: {capacitances}")
    return capacitances


def choose_trim(corner, kit, kvco):
    """Trim whose pump current, measured at the window's middle, sets the planned crossover."""
    bench = spice.bench_module("pump")
    jobs = [(os.path.join(corner.folder, f"trim{code}"), bench.current_deck(corner, code, kit), "pump")
            for code in TRIM_CODES]
    spice.run_many(jobs, corner.jobs, urgent=True)
    currents = []
    for job in jobs:
        rows, _ = bench.measure_currents(corner, job[0])
        currents.append(sum(rows[0]) / 2)
    target = loopfit.pump_target(N, CROSSOVER, FILTER_R * corner.rfilter_scale, kvco)
    estimates = [loopfit.interpolate_log(TRIM_CODES, currents, code) for code in range(16)]
    trim = loopfit.choose_trim(estimates, target)
    return trim, estimates[trim], target


def divider_delay(corner, kit):
    """Clock-to-fb delay of the transistor divider at N, from the divider bench's own run."""
    bench = spice.bench_module("divider")
    folder = os.path.join(corner.folder, "divider")
    deck = spice.load_deck("divider", {"nsel": N - 7, "periods": DIVIDER_PERIODS})
    spice.run(folder, decks.standalone(deck, corner, kit), "divider", urgent=True)
    errors, delay = bench.measure(corner, folder, N - 7)
    if errors:
        raise spice.SimulationError(f"the divider miscounts {errors} times at N = {N}")
    return delay


def plan_loop(corner, kit):
    """Everything the runs start from, chosen from this corner's own measurements."""
    fits = Fits(corner, kit)
    choice = choose_band(corner, fits)
    points, presets = fits(choice["band"])
    tuning = bandfit.tuning(points)
    kvco = bandfit.secant_gain(points, presets["low"], presets["high"])
    trim, icp, target = choose_trim(corner, kit, kvco)
    preset = bandfit.nearest_preset(presets, choice["lock"])

    # vbp sets the ring current and falls as vctrl rises; vbn only holds the enable switches on
    vbps = [point["vbp"] for point in points]
    frequencies = [point["frequency"] for point in points]
    ring_fit = loopfit.polyfit(vbps, frequencies, 2)
    vbp_lock = loopfit.solve_monotonic(ring_fit, TARGET, min(vbps), max(vbps))
    vbn = sum(point["vbn"] for point in points) / len(points)
    vring_lock = loopfit.polyval(loopfit.polyfit(vbps, [point["vring"] for point in points], 2), vbp_lock)
    cvbn, cvbp = gate_capacitance(corner, kit, choice["band"], vbn, vbp_lock)
    return dict(choice, trim=trim, icp=icp, icp_target=target, kvco=kvco, preset=preset,
                preset_level=presets[preset], presets=presets, points=points, tuning=tuning, ring_fit=ring_fit,
                vbp_range=(min(vbps), max(vbps)), vbp_lock=vbp_lock, vring_lock=vring_lock, cvbn=cvbn, cvbp=cvbp,
                delay=divider_delay(corner, kit))


# settling run

def settle_reference(plan):
    """Release time and reference edges that meet the divider near half a period off.

    The divider's edges before release follow from the ring's fitted
    frequency at the preset level. The phase error is taken in the direction
    that the frequency error will push it, and release falls just before the
    leading edge of a pair, so the pfd starts on that pair.
    """
    start_frequency = loopfit.polyval(plan["tuning"], plan["preset_level"])
    sign = 1 if plan["preset_level"] <= plan["lock"] else -1
    error = sign * SETTLE_PHASE_ERROR
    earliest = SETTLE_RELEASE + SETTLE_LEAD + max(error, 0)
    cycle = math.ceil((earliest * start_frequency - TARGET * plan["delay"]) / N)
    feedback = (cycle * N + TARGET * plan["delay"]) / start_frequency
    release = feedback - max(error, 0) - SETTLE_LEAD
    first = feedback - error
    first -= math.floor((first - 1e-9) / PERIOD) * PERIOD
    return [first], error, release


def settle_cap(corner):
    """Reference cycles after release at which the settling run is judged with what it has."""
    return math.ceil((ACQUISITION + CAP_ZERO_SPANS * zero_span(corner)) / PERIOD)


def settle_job(corner, kit, plan, max_step, tag=""):
    edges, error, release = settle_reference(plan)
    stop = release + settle_cap(corner) * PERIOD
    folder = prepare(os.path.join(corner.folder, "settle" + tag), corner, kit,
                     reference=lock.reference_source(edges, PERIOD, stop))
    coefficients = plan["ring_fit"]
    deck = spice.load_deck("loop_settle", {
        "trim": plan["trim"], "preset": PRESET_CODES[plan["preset"]], "preset_level": f"{plan['preset_level']:.6f}",
        "release": f"{release:.6g}", "tstop": f"{stop:.6g}", "max_step": f"{max_step:.4g}",
        "target": f"{TARGET:.9g}", "divide": N, "divider_delay": f"{plan['delay']:.6g}",
        "ring_c0": f"{coefficients[0]:.9e}", "ring_c1": f"{coefficients[1]:.9e}", "ring_c2": f"{coefficients[2]:.9e}",
        "vbp_low": f"{plan['vbp_range'][0]:.6f}", "vbp_high": f"{plan['vbp_range'][1]:.6f}",
        "cgate_vbn": f"{plan['cvbn']:.4e}", "cgate_vbp": f"{plan['cvbp']:.4e}",
    })
    # rounded as the deck prints them, so the checks of the record agree with the deck
    timing = {"release": float(f"{release:.6g}"), "stop": float(f"{stop:.6g}"), "error": error}
    return (folder, deck, "settle"), timing


def settle_ends(timing):
    """Ends of the chunks, whole reference cycles after release, the last at the cap."""
    chunk = CHUNK_CYCLES * PERIOD
    count = math.ceil((timing["stop"] - timing["release"]) / chunk - 1e-9)
    return [timing["release"] + k * chunk for k in range(1, count)] + [timing["stop"]]


class SettleJudge:
    """The settling run's edges as it grows, judged after every chunk.

    A call returns "slip" once a cycle slips after acquisition, and
    "settled" once the last two windows pass every test of the judge. Only
    the judgement of the last chunk is kept, so the figures describe the
    record that the decision was made on.
    """

    def __init__(self, corner, timing):
        self.timing = timing
        self.record = lock.Record(corner.vdd / 2, timing["release"])
        self.result, self.error = None, "no reference edge with a divider edge after it"

    def __call__(self, samples, reached):
        self.record.extend({"time": samples["time"], "ref": samples["v(ref)"], "fb": samples["v(fb)"],
                            "vctrl": samples["v(vctrl)"]})
        references, feedbacks, means = self.record.edges(PERIOD)
        if not references:
            return None
        errors = loopfit.edge_errors(references, feedbacks)
        lock.check_start(errors, self.timing["error"], START_TOLERANCE)
        slipped = bool(lock.slips_after_acquisition(references, feedbacks, errors, ACQUIRED_WITHIN)[2])

        self.result = None
        try:
            result = lock.settling(references, feedbacks, means, ACQUIRED_WITHIN, self.timing["release"])
        except waves.WaveError as error:
            # too few cycles yet, or too few after acquisition
            self.error = str(error)
            return "slip" if slipped else None
        result["references"], result["feedbacks"], result["vctrl_means"] = references, feedbacks, means
        self.result = result
        if slipped:
            return "slip"
        return "settled" if result["settled"] else None


def settle_once(corner, kit, plan, max_step, tag=""):
    """The settling run in chunks until its judge decides or the cap; returns the judge and the stop."""
    job, timing = settle_job(corner, kit, plan, max_step, tag)
    judge = SettleJudge(corner, timing)
    vectors = [f"v({name})" for name in SETTLE_VECTORS]
    _, reason, reached = chunked.run(*job, vectors, settle_ends(timing), judge, urgent=True)
    return judge, dict(timing, reason=reason or "cap", reached=reached)


def holding(slots, work, held=False):
    if not held:
        slots.acquire()
    try:
        return work()
    finally:
        slots.release()


def settle_run(corner, kit, plan, slots):
    """The settling run at SETTLE_STEP, made again at FALLBACK_STEP where ngspice gives up on it.

    The caller has taken one slot for it. Returns the judge, the stop and the step cap used.
    """
    # both in the same folder, so the plots and the test case find the run that stands
    try:
        return holding(slots, lambda: settle_once(corner, kit, plan, SETTLE_STEP), held=True) + (SETTLE_STEP,)
    except spice.SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
        print(f"loop bench: settling run at {SETTLE_STEP * 1e12:g} ps failed ({error}); "
              f"made again at {FALLBACK_STEP * 1e12:g} ps", file=sys.stderr)
    return holding(slots, lambda: settle_once(corner, kit, plan, FALLBACK_STEP)) + (FALLBACK_STEP,)


def judge_settle(judge, stop):
    """The judgement of the last chunk; a run that stopped too short to judge fails."""
    if judge.result is None:
        raise waves.WaveError(f"the settling run stopped at {stop['reached'] * 1e9:.1f} ns ({stop['reason']}) "
                              f"and cannot be judged: {judge.error}")
    return judge.result


def settle_figures(result, stop, calibrated, suffix=""):
    """Figures of one settling run; lock counts only where the sequencer's calibration succeeds."""
    spice.figure("settle_run_locked" + suffix, int(result["settled"]))
    spice.figure("settled" + suffix, int(result["settled"] and calibrated))
    time = result["settle_time"]
    spice.figure("settle_time_ns" + suffix, time * 1e9 if time is not None else float("inf"))
    spice.figure("static_offset_ps" + suffix, result["static_offset"] * 1e12)
    spice.figure("settle_worst_ps" + suffix, result["worst"] * 1e12)
    spice.figure("settle_spread_ps" + suffix, result["spread"] * 1e12)
    spice.figure("settle_trend_ps" + suffix, result["trend"] * 1e12)
    spice.figure("settle_vctrl_move_mv" + suffix, result["vctrl_move"] * 1e3)
    spice.figure("settle_slips" + suffix, len(result["slips"]))
    spice.figure("settle_initial_error_ps" + suffix, result["errors"][0] * 1e12)
    spice.figure("settle_stop_ns" + suffix, stop["reached"] * 1e9)
    spice.figure("settle_cap_ns" + suffix, stop["stop"] * 1e9)
    spice.figure("settle_cycles" + suffix, len(result["errors"]))
    spice.figure("settle_stop_reason" + suffix, STOP_REASONS[stop["reason"]])


def write_case(result, corner, path):
    """The settling run's edges and vctrl means as a test case for the lock judgement."""
    with open(path, "w") as handle:
        handle.write(f"# settling run at {corner.name} (schematic, behavioural ring and divider), "
                     "written by benches/model.py --loop --case\n")
        for name, values in (("reference", result["references"]), ("feedback", result["feedbacks"]),
                             ("vctrl", result["vctrl_means"])):
            handle.writelines(f"{name} {value:.12e}\n" for value in values)


# ten reference cycles on transistors

def start_state(corner, kit, plan, vctrl, name, slots):
    """Initial conditions of the loop deck from a short run of the pfd, pump, filter and bias at vctrl."""
    folder = prepare(os.path.join(corner.folder, name), corner, kit)
    deck = spice.load_deck("loop_start", {"trim": plan["trim"], "vlock": f"{vctrl:.6f}"})
    limited(slots, (folder, deck, "start"))
    path = os.path.join(folder, "start_nodes.txt")
    try:
        with open(path) as handle:
            return lock.initial_conditions(handle.read())
    except OSError as error:
        raise spice.SimulationError(f"the start run left no node voltages: {error}") from None


def ten_job(corner, kit, plan, name, vctrl, start, edges, stop, pfd_enable, max_step=TIMING_STEP):
    folder = os.path.join(corner.folder, name)
    hanzet = f".include {os.path.join(corner.root, 'spice', 'hanzet.sp')}\n"
    acc = logic.acc_subcircuit([(0.0,) + WORD], folder, corner.root)
    prepare(folder, corner, kit, reference=lock.reference_source(edges, PERIOD, stop), acc=acc, hanzet=hanzet,
            start=start)
    deck = spice.load_deck("loop_ten", {
        "band": plan["band"], "trim": plan["trim"], "nsel": N - 7, "vlock": f"{vctrl:.6f}",
        "vring_start": f"{plan['vring_lock']:.6f}",
        "pfd_enable": f"{pfd_enable:.6g}", "out_enable": f"{OUT_ENABLE:.6g}",
        "tstop": f"{stop:.6g}", "max_step": f"{max_step:.4g}",
    })
    return folder, deck, "ten"


TEN_NAMES = ["ref", "fb", "pc0", "clk", "vctrl"]


def lock_runs(corner, kit, plan, slots):
    """Lock voltage of the ring in the loop deck, and the first divider edge after FIRST_EARLIEST there.

    Two runs hold vctrl at voltages LOCK_SPAN apart around the fit's lock
    voltage with the pfd off. The ring's frequency in each sets the lock
    voltage, and the divider edge is placed at it on a straight line between
    its times in the two runs.
    """
    half = corner.vdd / 2
    made = {}

    def measure(voltages):
        jobs = [ten_job(corner, kit, plan, f"lock{index}", vctrl,
                        start_state(corner, kit, plan, vctrl, f"start_lock{index}", slots),
                        [LOCK_STOP + PERIOD], LOCK_STOP, NEVER)
                for index, vctrl in enumerate(voltages)]
        side_by_side(slots, jobs)
        made["records"] = [spice.waves(os.path.join(job[0], "ten.txt"), TEN_NAMES, LOCK_STOP) for job in jobs]
        made["voltages"] = voltages
        made["frequencies"] = [waves.frequency(record["time"], record["pc0"], half, LOCK_MEASURE, LOCK_STOP)
                               for record in made["records"]]
        return made["frequencies"]

    vctrl = operating.refine(measure, plan["lock"], TARGET, LOCK_SPAN)
    feedbacks = [waves.crossings(record["time"], record["fb"], half, "rise", FIRST_EARLIEST)
                 for record in made["records"]]
    first = lock.edge_between(feedbacks, made["voltages"], vctrl, PERIOD / 4)
    return vctrl, first, made["frequencies"]


def ten_cycles(corner, kit, plan, slots, steps=(TIMING_STEP,)):
    """The lock runs, then the runs with and without the step from the same start at the lock voltage.

    The pfd is enabled, and vctrl and vint let go, half a reference period
    before the first reference edge, which meets the divider edge that the
    lock runs place. Each step cap in steps gets its own pair of runs.
    """
    vctrl, first, frequencies = lock_runs(corner, kit, plan, slots)
    start = start_state(corner, kit, plan, vctrl, "start", slots)
    # rounded as the deck prints it, so the check of the run's end agrees with the deck
    stop = float(f"{first + TEN_CYCLES * PERIOD + TEN_TAIL:.6g}")
    tags = {step: "" if len(steps) == 1 else step_tag(step) for step in steps}
    jobs = [ten_job(corner, kit, plan, name + tags[step], vctrl, start, [first + shift], stop, first - PERIOD / 2,
                    step)
            for step in steps for name, shift in (("nostep", 0.0), ("step", STEP))]
    side_by_side(slots, jobs)
    runs = [spice.waves(os.path.join(job[0], "ten.txt"), TEN_NAMES, stop) for job in jobs]
    pairs = {step: runs[2 * index:2 * index + 2] for index, step in enumerate(steps)}
    return {"vctrl": vctrl, "first": first, "frequencies": frequencies, "runs": pairs[steps[0]], "pairs": pairs}


def step_tag(step):
    return f"_{step * 1e12:g}ps"


# runs side by side within the corner's share of the machine

def limited(slots, job, held=False):
    if not held:
        slots.acquire()
    try:
        return spice.run(*job, urgent=True)
    finally:
        slots.release()


def side_by_side(slots, jobs):
    errors = []

    def one(job):
        try:
            limited(slots, job)
        except Exception as error:  # handed to the caller below
            errors.append(error)

    threads = [threading.Thread(target=one, args=(job,)) for job in jobs]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    if errors:
        raise errors[0]


class Chain(threading.Thread):
    """A stage in its own thread, its result or its failure kept for the caller."""

    def __init__(self, work):
        super().__init__()
        self.work, self.result, self.error = work, None, None

    def run(self):
        try:
            self.result = self.work()
        except Exception as error:  # handed to the caller by outcome()
            self.error = error

    def outcome(self):
        self.join()
        if self.error is not None:
            raise self.error
        return self.result


# model

def model_step(corner, parameters, plan, vctrl, vint, phase_error, step, cycles):
    executable = os.path.join(corner.root, "build", "hanzet_model")
    if not os.access(executable, os.X_OK):
        raise spice.SimulationError(f"{executable} is missing: make model builds it")
    command = [executable, "step", parameters, "--n", str(N), "--band", str(plan["band"]),
               "--trim", str(plan["trim"]), "--vctrl", f"{vctrl:.6g}", "--vint", f"{vint:.6g}",
               "--phase-error", f"{phase_error:.6e}", "--step", f"{step:.6e}", "--cycles", str(cycles)]
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, errors="replace")
    if done.returncode != 0:
        raise spice.SimulationError(f"hanzet_model exit {done.returncode}: {done.stderr.strip()[:300]}")
    return agreement.parse_cycles(done.stdout)


def model_error(parameters, corner, plan, settled, ten):
    level = plan["preset_level"]
    errors = settled["errors"]
    trajectory = model_step(corner, parameters, plan, level, level, errors[0], 0.0, len(errors))
    settle_pct = agreement.trajectory_error_pct(errors, [cycle["error"] for cycle in trajectory])
    spice.figure("model_settle_error_pct", settle_pct)
    if ten is None:
        raise spice.SimulationError("the ten-cycle runs were not made, so the model's step error has no reference")
    start_error, moved = ten
    runs = [model_step(corner, parameters, plan, plan["lock"], plan["lock"], start_error, step, TEN_CYCLES + 1)
            for step in (0.0, STEP)]
    step_pct = agreement.step_error_pct(moved, agreement.moved(runs[0], runs[1], TEN_CYCLES))
    spice.figure("model_step_error_pct", step_pct)
    return max(settle_pct, step_pct)
