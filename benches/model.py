#!/usr/bin/env python3
"""Block measurements at the corner, the loop model's parameter file, and the model's figures.

With --loop it measures only what the loop's step comparison reads and goes
on to the loop bench's runs on transistors."""

import argparse
import copy
import math
import os
import subprocess
import sys
import threading

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import (agreement, blockfit, counting, decks, lock, logicrun, loopfit, modelfile, noise,  # noqa: E402
                          operating, pump_runs, sensitivity, spice, tuning, waves)
from hanzet_bench import pump as pumpcheck  # noqa: E402

spice.report_cpu()

HERE = os.path.dirname(os.path.abspath(__file__))
MODEL = os.path.join(HERE, "..", "build", "hanzet_model")
KIT = ["BUFx2_ASAP7_75t_R"]

REFERENCE = 400e6
N = 8
TARGET = N * REFERENCE
CROSSOVER = 6.2e6
KVCO_ERROR = 0.045
FILTER_R = 10e3
FILTER_C1 = 13e-12
FILTER_C2 = 0.52e-12
WINDOW_MARGIN = 0.15
TRIM_CODES = 16
MEASURED_CODES = [3, 7, 11]
# the model bench alone is also a fault's whole run, so it keeps more of its runs going at once
MODEL_SLOTS = int(os.environ.get("MODEL_SLOTS", "4"))
DIVIDER_NSEL = N - 7
# divider runs: the delay repeats every output period once the start-up edges are dropped
DIVIDER_PERIODS = 8
TEMPERATURE_RANGE = (0.0, 100.0)

# bias step
STEP_VOLTS = 0.01
STEP_AT = 1e-9
STEP_STOP = 6e-9
STEP_MAX = 1e-12

# impulse sensitivity: kicks two cycles apart walk once through the cycle; 0.5 fC moves the
# ring's phase by a few hundredths of a radian at most, well inside the linear range
KICKS = 32
KICK_CYCLES = 2
KICK_START = 2.5e-9
KICK_WIDTH = 10e-12
KICK_CHARGE = 0.5e-15
KICK_STEP = 2e-12
RING_NODES = 16

# device noise: the fit stops below the pump's high-frequency peaking
NOISE_BAND = (1e3, 1e8)

# the bias's spectrum goes to the model as measured, because its pole and floor fit no flicker form
BIAS_TABLE = (1e3, 1e9)
BIAS_POINTS_PER_DECADE = 10




def other_end(corner):
    """The end of the temperature range farther from the corner's own temperature."""
    return max(TEMPERATURE_RANGE, key=lambda temperature: abs(temperature - corner.temp))


def at_temperature(corner, temperature):
    """A copy of the corner whose header sets another temperature (ngspice keeps the last .temp)."""
    shifted = copy.copy(corner)
    shifted.header = os.path.join(corner.folder, f"header_{temperature:g}c.spice")
    with open(shifted.header, "w") as handle:
        handle.write(f".include {os.path.abspath(corner.header)}\n.temp {temperature:g}\n")
    shifted.temp = temperature
    return shifted


def band_levels(band):
    bits = [(band >> bit) & 1 for bit in range(3)]
    return {"band0": bits[0], "band1": bits[1], "band2": bits[2]}


def line_levels(corner, band):
    """Band lines of a bare ring stage, which the ring drives inverted."""
    return {f"line{bit}": f"{corner.vdd * (1 - level):.4g}" for bit, level in enumerate(band_levels(band).values())}


def plain_job(corner, kit, folder, deck, values, extra=None):
    folder = os.path.join(corner.folder, folder)
    spice.write_includes(folder, corner, kit)
    for name, text in (extra or {}).items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    return folder, spice.load_deck(deck, values), deck


def kick_plan():
    times = sensitivity.kick_times(KICK_START, 1 / TARGET, KICKS, KICK_CYCLES)
    # the stop time as the deck prints it, so the run's end can be checked against it
    return times, float(f"{times[-1] + (KICK_CYCLES + 1) / TARGET:.6g}")


def isf_jobs(corner, kit, band, vctrl):
    times, stop = kick_plan()
    shape = {"kicks.sp": sensitivity.kick_source(times, KICK_WIDTH)}
    values = {"vlock": f"{vctrl:.5f}", "kick_width": KICK_WIDTH, "tstop": f"{stop:.6g}", "maxstep": KICK_STEP,
              **band_levels(band)}
    return [plain_job(corner, kit, "isf_quiet", "model_isf", {**values, "kick": 0}, shape),
            plain_job(corner, kit, "isf_kicked", "model_isf", {**values, "kick": KICK_CHARGE}, shape)]


def measure_isf(corner):
    times, stop = kick_plan()
    half = corner.vdd / 2
    edges = []
    for folder in ("isf_quiet", "isf_kicked"):
        data = spice.waves(os.path.join(corner.folder, folder, "isf.txt"), ["p0", "n0"], stop)
        edges.append(waves.crossings(data["time"], data["p0"], half, "rise"))
    rows = sensitivity.phase_shifts(edges[0], edges[1], times, KICK_CHARGE)
    mean, rms = sensitivity.periodic_moments(rows)
    return mean, rms, rows


def measure_step(corner):
    """Poles of vbp, which sets the ring current, and of the ring rail behind it."""
    data = spice.waves(os.path.join(corner.folder, "bias_step", "bias_step.txt"), ["vctrl", "vbn", "vbp", "vring"],
                       STEP_STOP)
    return [1 / (2 * math.pi * blockfit.single_pole(data["time"], data[name], STEP_AT)) for name in ("vbp", "vring")]


def measure_noise(corner):
    found = {}
    for name in ("ring", "pump", "bias"):
        frequencies, densities = noise.input_density(os.path.join(corner.folder, "noise", f"noise_{name}.raw"))
        if name == "bias":
            found[name] = noise.spectrum_table(frequencies, densities, *BIAS_TABLE, BIAS_POINTS_PER_DECADE)
            found["bias_1mhz"] = noise.density_at(frequencies, densities, 1e6)
            found["bias_10mhz"] = noise.density_at(frequencies, densities, 1e7)
        else:
            found[name] = noise.fit_flicker(frequencies, densities, *NOISE_BAND)
    return found


def pfd_job(corner, kit, pump):
    """The pump bench's pfd deck cut to its first group, the zero-skew cycles, which is all that is read."""
    deck = spice.load_deck("pump_pfd", {"trim": pump.LOOP_TRIM, "stop": f"{{start+{pump.CYCLES}*period-tail}}"})
    return os.path.join(corner.folder, "pfd"), decks.standalone(deck, corner, kit), "pfd"


def measure_zero_skew(pump, corner):
    """Charge per cycle and mean overlap of the up and down pulses over the pfd run's zero-skew cycles."""
    folder = os.path.join(corner.folder, "pfd")
    values = decks.run_parameters(folder, "pfd", ["start", "period", "tail"])
    start, period = values["start"], values["period"]
    edges = [start + k * period for k in range(pump.CYCLES)]
    data = spice.waves(os.path.join(folder, "pfd.txt"), ["isense", "up", "dn", "ipfd", "icp", "ibias"],
                       edges[-1] + period - values["tail"])
    charge = pump_runs.charges(data["time"], data["isense"], [edges[pump.CYCLES - pump.COUNTED:]], period,
                               pump.CYCLE_LEAD)[0]
    half, begin, end = corner.vdd / 2, start - 0.5e-9, start + pump.CYCLES * period - 0.5e-9
    found = {name: (waves.crossings(data["time"], data[name], half, "rise", begin, end),
                    waves.crossings(data["time"], data[name], half, "fall", begin, end)) for name in ("up", "dn")}
    widths = blockfit.overlaps(*found["up"], *found["dn"])
    return charge, sum(widths) / len(widths)


def divider_job(corner, kit):
    """The divider bench's deck at N with DIVIDER_PERIODS counted, enough for its delay."""
    deck = spice.load_deck("divider", {"nsel": DIVIDER_NSEL, "periods": DIVIDER_PERIODS})
    return os.path.join(corner.folder, "divider"), decks.standalone(deck, corner, kit), "divider"


def measure_leak(corner, vctrl):
    data = waves.read_wrdata(os.path.join(corner.folder, "leak", "leak.txt"), ["ihold"])
    if len(data["ihold"]) < 5:
        raise spice.SimulationError(f"the leak sweep has {len(data['ihold'])} points")
    # vhold absorbs what the filter's switches and the bias push into vctrl
    return blockfit.interpolate(list(zip(data["time"], data["ihold"])), vctrl)


def reference_estimate(corner, divider_delay, reset):
    """Flat phase noise at the pfd from kT/C jitter of the divider's and pfd's switching nodes.

    Each node is given only its wire load, the least capacitance that it can
    have, so the estimate errs high. The number of stages is the divider's
    delay plus the pfd's reset, counted in fb edge times.
    """
    data = spice.waves(os.path.join(corner.folder, "divider", "divider.txt"), ["clk", "fb"], 0)
    rises = waves.crossings(data["time"], data["fb"], 0.2 * corner.vdd, "rise")
    tops = waves.crossings(data["time"], data["fb"], 0.8 * corner.vdd, "rise")
    transitions = [min(top for top in tops if top > rise) - rise for rise in rises if tops[-1] > rise]
    if not transitions:
        raise spice.SimulationError("no fb edge in the divider run")
    transition = sum(transitions) / len(transitions)
    stages = max(1.0, (divider_delay + reset) / transition)
    jitter = noise.edge_jitter(corner.temp, corner.cwire, 0.6 * corner.vdd / transition, stages)
    return noise.sampled_phase_noise(jitter, REFERENCE), jitter


def measure_preset(corner, preset):
    """Preset levels at the end of their holds, and the slowest settling of vctrl and vint onto them."""
    folder = os.path.join(corner.folder, "preset")
    settle = preset.measure(folder)
    names = ["vctrl", "vint", "vpreset_low", "vpreset_mid", "vpreset_high"]
    data = spice.waves(os.path.join(folder, "preset.txt"), names, preset.CHANGE + len(preset.STEPS) * preset.HOLD)
    return tuple(data[name][-1] for name in names[2:]), settle


# the RTL's own lock windows, which the cold start's steps are split by
LOCK_WINDOW = 128
LOCK_WINDOWS = 4
COLD_START_LIMIT_NS = 60000
COLD_START_STEPS = ["mid_wait", "search", "low", "high", "preset", "acquire", "lock_windows", "output"]


def cold_start(path):
    """The logic's whole sequence from reset with the output requested, in the model at N = 8."""
    script = ["reset", "wait 50", f"write {logicrun.CTRL} {logicrun.ctrl(N, out_en=True)}",
              f"waitfor locked 1 {COLD_START_LIMIT_NS}", "waitfor out_en 1 1000", "wait 100",
              f"read {logicrun.STATUS}", "pins"]
    folder = os.path.dirname(path)
    run = logicrun.run_model(MODEL, path, script, folder, "cold_start", limit_us=2 * COLD_START_LIMIT_NS / 1e3)
    if run.timeouts or not run.read(logicrun.STATUS) & logicrun.LOCKED:
        raise logicrun.LogicRunError(f"the loop did not lock within {COLD_START_LIMIT_NS} ns (cold_start.log)")
    return logicrun.cold_start(run, REFERENCE, LOCK_WINDOW, LOCK_WINDOWS)


def run_model(path):
    if not os.path.exists(MODEL):
        raise spice.SimulationError(f"{MODEL} is missing: run make model")
    result = subprocess.run([MODEL, "analyse", path], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, errors="replace")
    with open(os.path.join(os.path.dirname(path), "model.log"), "w") as handle:
        handle.write(result.stdout)
    if result.returncode != 0:
        raise spice.SimulationError(f"the model exited with {result.returncode}: {result.stdout.strip()[-300:]}")
    return modelfile.analysis(result.stdout)


def pump_table(corner, pump, codes):
    """Up and down currents at the window's middle and ends for each trim code, from the runs trimCODE."""
    trims = {}
    for code in codes:
        folder = os.path.join(corner.folder, f"trim{code}")
        rows, _ = pump.measure_currents(corner, folder)
        margin = decks.run_parameters(folder, "pump", ["margin"])["margin"]
        levels = [corner.vdd / 2, margin, corner.vdd - margin]
        trims[code] = [(level, up, down) for level, (up, down) in zip(levels, rows)]
    return trims


def model_bench():
    try:
        corner = spice.Corner()
        corner.jobs = max(corner.jobs, MODEL_SLOTS)
        kit = spice.kit_cells(KIT, os.path.join(corner.folder, "kit_cells.sp"))
        ring, pump, divider = spice.bench_module("ring"), spice.bench_module("pump"), spice.bench_module("divider")
        preset = spice.bench_module("preset")

        def ring_step(band):
            return 1 / (50 * ring.expected_frequency(corner, band))

        results = ring.run_bands(corner, list(range(modelfile.BANDS)), ring_step)
        curves = {band: [(row["vctrl"], row["frequency"]) for row in rows] for band, rows in results.items()}
        point = tuning.operating_point(curves, TARGET)
        if point is None:
            raise spice.SimulationError(f"no band reaches {TARGET / 1e9:.2f} GHz inside the window")
        band, vlock, kvco = point

        other = other_end(corner)
        shifted = ring.run_bands(at_temperature(corner, other), [band], ring_step, "_drift")[band]
        drift = blockfit.lock_room(curves[band], corner.temp, [(row["vctrl"], row["frequency"]) for row in shifted],
                                   other, TARGET)

        # the two impulse runs are the longest, so they start first
        jobs = isf_jobs(corner, kit, band, vlock)
        jobs.append(plain_job(corner, kit, "noise", "model_noise",
                              {"vlock": f"{vlock:.5f}", **line_levels(corner, band)}))
        jobs.append(plain_job(corner, kit, "bias_step", "model_bias_step",
                              {"vstart": f"{vlock:.5f}", "vstep": STEP_VOLTS, "tstep": STEP_AT, "tstop": STEP_STOP,
                               "maxstep": STEP_MAX, **line_levels(corner, band)}))
        jobs += [(os.path.join(corner.folder, f"trim{code}"), pump.current_deck(corner, code, kit), "pump")
                 for code in MEASURED_CODES]
        jobs.append(pfd_job(corner, kit, pump))
        jobs.append((os.path.join(corner.folder, "leak"),
                     decks.standalone(spice.load_deck("pump_leak", {}), corner, kit), "leak"))
        jobs.append(divider_job(corner, kit))
        jobs.append(plain_job(corner, kit, "preset", "preset",
                              {"hold": f"{preset.HOLD:.6g}", "change": f"{preset.CHANGE:.6g}"}))
        spice.run_many(jobs, corner.jobs)

        trims = pump_table(corner, pump, MEASURED_CODES)
        charge, reset = measure_zero_skew(pump, corner)
        leak = measure_leak(corner, vlock)
        errors, divider_delay = divider.measure(corner, os.path.join(corner.folder, "divider"), DIVIDER_NSEL)
        if errors:
            raise spice.SimulationError(f"the divider miscounts {errors} times at N = {N}")
        pole, pole_rail = measure_step(corner)
        noises = measure_noise(corner)
        isf_dc, isf_rms, _ = measure_isf(corner)
        a2, a3 = sensitivity.ring_noise(isf_rms, isf_dc, *noises["ring"], RING_NODES)
        reference_noise, reference_jitter = reference_estimate(corner, divider_delay, reset)
        preset_levels, preset_settle = measure_preset(corner, preset)

        values = {
            "corner": corner.name,
            "temperature_c": corner.temp,
            "vdd": corner.vdd,
            "reference_hz": REFERENCE,
            "window_v": (WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN),
            "drift_v": drift,
            "filter": (FILTER_R * corner.rfilter_scale, FILTER_C1 * corner.cfilter_scale,
                       FILTER_C2 * corner.cfilter_scale),
            "bias_pole_hz": pole,
            "bands": curves,
            "trims": trims,
            "trim_codes": TRIM_CODES,
            "divider_delay_s": divider_delay,
            "pfd_reset_s": reset,
            "pfd_charge_c": charge,
            "leak_a": leak,
            "target_crossover_hz": CROSSOVER,
            "kvco_error": KVCO_ERROR,
            "ring_noise": (a2, a3),
            "pump_noise": noises["pump"],
            "bias_noise": noises["bias"],
            "reference_noise": reference_noise,
            "preset_v": preset_levels,
            "preset_settle_s": preset_settle,
        }
        comments = [
            f"{corner.name} corner, written by benches/model.py from transistor benches of the schematic",
            f"band {band} reaches {TARGET / 1e9:.2f} GHz at {vlock:.4f} V; drift from a second staircase at {other:g} C",
            "ring_noise, pump_noise, bias_noise and reference_noise are estimates from .noise, the ring's impulse "
            "sensitivity and kT/C",
            f"bias_noise is the .noise spectrum of vbp referred to vctrl at {BIAS_POINTS_PER_DECADE} points a decade",
        ]
        path = os.path.join(corner.folder, "model.params")
        with open(path, "w") as handle:
            handle.write(modelfile.parameter_text(values, comments))

        # block figures, printed before the model runs so that a model failure still shows them
        spice.figure("band_3g2", band)
        spice.figure("vlock_3g2_v", vlock)
        spice.figure("kvco_3g2_ghz_per_v", kvco / 1e9)
        spice.figure("drift_low_mv", drift[0] * 1e3)
        spice.figure("drift_high_mv", drift[1] * 1e3)
        spice.figure("bias_pole_mhz", pole / 1e6)
        spice.figure("rail_pole_mhz", pole_rail / 1e6)
        spice.figure("divider_delay_ps", divider_delay * 1e12)
        spice.figure("pfd_reset_ps", reset * 1e12)
        spice.figure("pfd_charge_fc", charge * 1e15)
        spice.figure("leak_na", leak * 1e9)
        spice.figure("isf_rms_rad_per_fc", isf_rms * 1e-15)
        spice.figure("isf_dc_rad_per_fc", isf_dc * 1e-15)
        spice.figure("ring_node_noise_a2_per_hz", noises["ring"][0])
        spice.figure("ring_node_flicker_corner_khz", noises["ring"][1] / 1e3)
        spice.figure("pump_noise_a2_per_hz", noises["pump"][0])
        spice.figure("pump_flicker_corner_khz", noises["pump"][1] / 1e3)
        spice.figure("bias_noise_1mhz_nv_per_rthz", math.sqrt(noises["bias_1mhz"]) * 1e9)
        spice.figure("bias_noise_10mhz_nv_per_rthz", math.sqrt(noises["bias_10mhz"]) * 1e9)
        spice.figure("reference_jitter_estimate_ps", reference_jitter * 1e12)
        spice.figure("preset_settle_ns", preset_settle * 1e9)

        figures, cases = run_model(path)
    except (spice.SimulationError, waves.WaveError, tuning.TuningError, blockfit.BlockError, noise.NoiseError,
            sensitivity.SensitivityError, modelfile.ModelFileError, pumpcheck.PumpError, counting.CountError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model: {cases} cases; jitter_rms_ps is an estimate from .noise and the ring's impulse sensitivity",
          flush=True)
    for name in modelfile.ANALYSIS:
        spice.figure(name, figures[name])
    for source in modelfile.SOURCES:
        spice.figure(f"jitter_share_{source}_pct", figures[f"jitter_share_{source}_pct"])
    try:
        steps = cold_start(path)
    except logicrun.LogicRunError as error:
        print(f"model: cold start: {error}", file=sys.stderr)
        return 1
    print(f"model: cold start at N = {N} with the RTL's own sequencer parameters, from enable to locked; "
          f"{steps['bands_counted']} band(s) counted", flush=True)
    spice.figure("cold_start_us", steps["total"])
    for name in COLD_START_STEPS:
        spice.figure(f"cold_start_{name}_us", steps[name])
    return 0


# the loop bench

LOOP_FAILURES = (spice.SimulationError, waves.WaveError, blockfit.BlockError, modelfile.ModelFileError,
                 pumpcheck.PumpError, counting.CountError)


def pfd_and_leak_jobs(corner, kit, pump):
    return [pfd_job(corner, kit, pump),
            (os.path.join(corner.folder, "leak"), decks.standalone(spice.load_deck("pump_leak", {}), corner, kit),
             "leak")]


def loop_parameters(loop, corner, kit, plan, slots):
    """The model's parameter file of step scope, from this bench's own runs at the loop's band and trim.

    The band's tuning curve is the loop's own staircase fit, and the pump
    table holds the codes that choosing the trim measured and the chosen one.
    """
    pump = spice.bench_module("pump")
    jobs = [plain_job(corner, kit, "bias_step", "model_bias_step",
                      {"vstart": f"{plan['lock']:.5f}", "vstep": STEP_VOLTS, "tstep": STEP_AT, "tstop": STEP_STOP,
                       "maxstep": STEP_MAX, **line_levels(corner, plan["band"])})]
    codes = sorted(set(loop.TRIM_CODES) | {plan["trim"]})
    if plan["trim"] not in loop.TRIM_CODES:
        jobs.append((os.path.join(corner.folder, f"trim{plan['trim']}"),
                     pump.current_deck(corner, plan["trim"], kit), "pump"))
    for job in jobs:
        loop.limited(slots, job)

    charge, reset = measure_zero_skew(pump, corner)
    leak = measure_leak(corner, plan["lock"])
    pole, pole_rail = measure_step(corner)
    values = {
        "corner": corner.name,
        "temperature_c": corner.temp,
        "vdd": corner.vdd,
        "reference_hz": REFERENCE,
        "window_v": (WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN),
        "filter": (FILTER_R * corner.rfilter_scale, FILTER_C1 * corner.cfilter_scale,
                   FILTER_C2 * corner.cfilter_scale),
        "bias_pole_hz": pole,
        "bands": {plan["band"]: [(point["vctrl"], point["frequency"]) for point in plan["points"]]},
        "trims": pump_table(corner, pump, codes),
        "trim_codes": TRIM_CODES,
        "divider_delay_s": plan["delay"],
        "pfd_reset_s": reset,
        "pfd_charge_c": charge,
        "leak_a": leak,
    }
    comments = [
        f"{corner.name} corner, written by benches/model.py --loop from transistor benches of the schematic",
        f"step scope: band {plan['band']} from the loop's staircase fit, trims {', '.join(map(str, codes))}",
    ]
    path = os.path.join(corner.folder, "model.params")
    with open(path, "w") as handle:
        handle.write(modelfile.parameter_text(values, comments, scope="step"))
    spice.figure("bias_pole_mhz", pole / 1e6)
    spice.figure("rail_pole_mhz", pole_rail / 1e6)
    spice.figure("pfd_reset_ps", reset * 1e12)
    spice.figure("pfd_charge_fc", charge * 1e15)
    spice.figure("leak_na", leak * 1e9)
    return path


def plan_figures(plan):
    for name, value in [("band_found", plan["found"]), ("band", plan["band"]), ("calibrated", int(plan["fits"])),
                        ("lock_vctrl_v", plan["lock"]), ("lock_drift_mv", plan["drift"] * 1e3),
                        ("band_margin_mv", plan["margin"] * 1e3), ("kvco_ghz_per_v", plan["kvco"] / 1e9),
                        ("trim", plan["trim"]), ("icp_ua", plan["icp"] * 1e6),
                        ("icp_target_ua", plan["icp_target"] * 1e6), ("preset_v", plan["preset_level"]),
                        ("divider_delay_ps", plan["delay"] * 1e12), ("lock_vbp_v", plan["vbp_lock"]),
                        ("lock_vring_v", plan["vring_lock"]),
                        ("ring_cvbn_ff", plan["cvbn"] * 1e15),
                        ("ring_cvbp_ff", plan["cvbp"] * 1e15)]:
        spice.figure(name, value)


def ten_figures(loop, corner, plan, ten, runs=None, tag=""):
    """Figures of the ten-cycle runs; returns the start error and the movement that the model is held to."""
    runs, first = ten["runs"] if runs is None else runs, ten["first"]
    spice.figure("ten_vctrl_v", ten["vctrl"])
    spice.figure("ten_vctrl_from_fit_mv", (ten["vctrl"] - plan["lock"]) * 1e3)
    figures = lock.ten_figures(runs, loop.N, loop.STEP, loop.WORD, loop.TEN_CYCLES, corner.vdd / 2,
                               first - loop.PERIOD / 2)
    drift, errors = lock.drift(runs[0], loop.TEN_CYCLES, corner.vdd / 2, first - loop.PERIOD / 2)
    made = {"count_error": figures["count_error"], "correction_pct": figures["correction_pct"],
            "moved_ps": figures["moved"] * 1e12, "out_period_error_ps": figures["out_period_error"] * 1e12,
            "ten_start_error_ps": errors[0] * 1e12, "drift_ps": drift * 1e12}
    for name, value in made.items():
        spice.figure(name + tag, value)
    return errors[0], figures["moved"], made


# at 3 ps the run without the step drifted 12.6 ps in ten cycles at fast, against 1.9 ps at 2 ps,
# because the lock voltage is the ring's at 2 ps
TEN_STEP_TRIAL = 3e-12


def ten_step_check(loop, corner, kit, plan, slots):
    """The ten-cycle pairs at the 2 ps cap and at TEN_STEP_TRIAL from one start, and each figure's difference."""
    steps = (loop.TIMING_STEP, TEN_STEP_TRIAL)
    ten = loop.ten_cycles(corner, kit, plan, slots, steps)
    made = [ten_figures(loop, corner, plan, ten, ten["pairs"][step], loop.step_tag(step))[2] for step in steps]
    for name in made[0]:
        spice.figure(name + "_step_difference", abs(made[1][name] - made[0][name]))


def loop_bench(options):
    corner = spice.Corner()
    kit = spice.kit_cells(KIT, os.path.join(corner.folder, "kit.sp"))
    loop = spice.bench_module("loop")
    pump = spice.bench_module("pump")
    # the settling run holds one slot for its whole length, so the bench keeps three by default and
    # the two ten-cycle runs go side by side beside it; LOOP_SLOTS lowers that on a shared machine
    slots = threading.BoundedSemaphore(max(corner.jobs, loop.LOOP_SLOTS))
    model = options.stage == "all" and not (options.step_check or options.ten_step_check)

    # the pfd and leakage runs need nothing of the plan, so they go one at a time beside the fits
    blocks = None
    if model:
        blocks = loop.Chain(lambda: [loop.limited(slots, job) for job in pfd_and_leak_jobs(corner, kit, pump)])
        blocks.start()

    plan = loop.plan_loop(corner, kit)
    plan_figures(plan)

    if options.ten_step_check:
        ten_step_check(loop, corner, kit, plan, slots)
        return 0

    if options.step_check:
        steps = (loop.FALLBACK_STEP, loop.SETTLE_STEP)
        runs = [loop.Chain(lambda step=step: loop.holding(
                    slots, lambda: loop.settle_once(corner, kit, plan, step, loop.step_tag(step)))) for step in steps]
        for run in runs:
            run.start()
        made = [run.outcome() for run in runs]
        capped, trial = (loop.judge_settle(judge, stop) for judge, stop in made)
        for result, (_, stop), step in zip((capped, trial), made, steps):
            loop.settle_figures(result, stop, plan["fits"], loop.step_tag(step))
        count = min(len(capped["errors"]), len(trial["errors"]))
        difference = max(abs(a - b) for a, b in zip(capped["errors"][:count], trial["errors"][:count]))
        spice.figure("settle_step_difference_ps", difference * 1e12)
        return 0

    # the settling run, longest, takes its slot first and the ten-cycle chain starts beside it
    slots.acquire()
    settling = loop.Chain(lambda: loop.settle_run(corner, kit, plan, slots))
    settling.start()
    tens = loop.Chain(lambda: loop.ten_cycles(corner, kit, plan, slots)) if model else None
    if tens is not None:
        tens.start()

    judge, stop, step = settling.outcome()
    spice.figure("settle_step_ps", step * 1e12)
    print(f"loop bench: settling run stopped at {stop['reached'] * 1e9:.1f} ns ({stop['reason']})", file=sys.stderr)
    settled = loop.judge_settle(judge, stop)
    loop.settle_figures(settled, stop, plan["fits"])
    if options.case:
        loop.write_case(settled, corner, options.case)
    if not model:
        return 0

    # the model's own runs take the settling run's slot
    parameters = None
    try:
        blocks.outcome()
        parameters = loop_parameters(loop, corner, kit, plan, slots)
    except LOOP_FAILURES as error:
        print(f"loop bench: no parameter file for the model: {error}", file=sys.stderr)

    ten = ten_figures(loop, corner, plan, tens.outcome())[:2]

    # the model's figure is left out when it cannot be made, so model_agreement fails and the rest stand
    try:
        if parameters is None:
            raise spice.SimulationError("the model has no parameter file")
        spice.figure("model_error_pct", loop.model_error(parameters, corner, plan, settled, ten))
    except (spice.SimulationError, agreement.AgreementError) as error:
        print(f"loop bench: no model_error_pct: {error}", file=sys.stderr)
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loop", action="store_true",
                        help="measure what the loop's step comparison reads, then make the loop bench's runs")
    parser.add_argument("--stage", choices=["settle", "all"], default="all",
                        help="with --loop, make only the fits and the settling run")
    parser.add_argument("--step-check", action="store_true",
                        help="with --loop, make the settling run at the fallback and the normal step cap and "
                             "compare their errors")
    parser.add_argument("--ten-step-check", action="store_true",
                        help="with --loop, make the ten-cycle runs at the 2 ps and the trial step cap from one "
                             "start and compare their figures")
    parser.add_argument("--case", metavar="PATH", help="with --loop, write the settling run's edges to PATH")
    options = parser.parse_args()
    if not options.loop:
        if options.stage != "all" or options.step_check or options.ten_step_check or options.case:
            parser.error("--stage, --step-check, --ten-step-check and --case go with --loop")
        return model_bench()
    if options.ten_step_check and (options.step_check or options.stage != "all" or options.case):
        parser.error("--ten-step-check goes alone with --loop")
    try:
        return loop_bench(options)
    except LOOP_FAILURES + (loopfit.FitError, operating.OperatingError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
