#!/usr/bin/env python3
"""Closed loop at one corner: block measurements, the settling run and the two ten-cycle runs."""

import argparse
import importlib.util
import os
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import logic, loopfit, spice, waves  # noqa: E402

spice.report_cpu()

REFERENCE = 400e6
PERIOD = 1 / REFERENCE
N = 8
TARGET = N * REFERENCE
CROSSOVER = 6.2e6
FILTER_R = 10e3
STEP = 20e-12
WORD = (64, 1, 3)
KIT = "BUFx2_ASAP7_75t_R"
WINDOW_MARGIN = 0.15
TIMING_STEP = 2e-12

OPTIONS = spice.OPTIONS

# the settling run holds no oscillator of transistors, and trap rings at the
# release of the loop until its step collapses, so it integrates with gear;
# at the default reltol gear's step also collapsed at fast, 48 ns into the run
SETTLE_OPTIONS = spice.OPTIONS + "\n.options method=gear reltol=1e-4 chgtol=1e-16"

# band fit: a vctrl staircase through the bias into the ring
FIT_POINTS = 5
FIT_FIRST = 1.5e-9
FIT_SETTLE = 1.0e-9
FIT_MEASURE = 1.3e-9
FIT_SOURCE_OHMS = 200
FIRST_BAND = 3

# gate capacitance of the ring's starving inputs
STAGES = 8
GATE_FREQUENCY = 100e6

# settling run
SETTLE_STOP = 300e-9
SETTLE_RELEASE = 3e-9
SETTLE_PHASE_ERROR = 300e-12
SETTLE_STEP = 5e-12
LOCK_CYCLES = 20
LOCK_GROUP = 5
LOCK_STILL = 0.5e-12
LOCK_ERROR = 25e-12
FB_SHARPNESS = 40

# ten-cycle runs; about 25 CPU minutes each, so CI makes them at tt only and
# the other corners wait for `make loop-corners`
TEN_CYCLE_CORNERS = os.environ.get("HANZET_TEN_CYCLE_CORNERS", "tt").split(",")
TEN_CYCLES = 10
OUT_ENABLE = 1.0e-9
PFD_ENABLE = 2.5e-9
PRERUN_STOP = PFD_ENABLE + 3.2e-9

RING_OUTPUTS = [f"p{k}" for k in range(16)] + ["pdiv", "pc0", "pc8"]


def level(bit):
    return "{vddd}" if bit else "0"


def driver(net, source):
    """A logic bit into the IP through a kit buffer, from a DC level or a PWL."""
    return "\n".join([
        f"v{net}_in {net}_in 0 {source}",
        f"x{net}_buf 0 vddd {net}_in {net} {KIT}",
        f"c{net} {net} 0 {{cwire}}",
    ])


def bus(name, value, width):
    return "\n".join(driver(f"{name}{index}", level((value >> index) & 1)) for index in range(width))


def switched(moments):
    """PWL of a logic level starting low and set to each (time, bit) with 20 ps edges."""
    points = ["0 0"]
    current = 0
    for moment, bit in moments:
        points.append(f"{moment:.6e} {level(current)}")
        points.append(f"{moment + 20e-12:.6e} {level(bit)}")
        current = bit
    return "pwl(" + " ".join(points) + ")"


def reference(edges, stop):
    """The reference from 50 ohm with 20 ps edges, rising at the given times and then every period."""
    rises = list(edges)
    while rises[-1] + PERIOD < stop:
        rises.append(rises[-1] + PERIOD)
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise - 10e-12:.6e} 0", f"{rise + 10e-12:.6e} {{vdd}}",
                   f"{rise + PERIOD / 2 - 10e-12:.6e} {{vdd}}", f"{rise + PERIOD / 2 + 10e-12:.6e} 0"]
    lines = ["vref_src ref_src 0 pwl("]
    for index in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[index:index + 8]))
    lines += ["+ )", "rref ref_src ref 50"]
    return "\n".join(lines)


def opening(corner, title, kit):
    return "\n".join([
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {kit}",
        "vvdda vdda 0 {vdd}",
        "vvddd vddd 0 {vddd}",
        "",
    ])


def ring_kick(corner, prefix):
    """Initial node voltages that start the ring in its 16-phase mode."""
    return ".ic " + " ".join(f"v({prefix}n{k})={0 if 1 <= k <= 7 else corner.vdd:.4g}" for k in range(16))


def window(corner):
    return WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN


# block measurements

def fit_schedule():
    windows, start = [], FIT_FIRST
    for _ in range(FIT_POINTS):
        windows.append((start, start + FIT_MEASURE))
        start += FIT_MEASURE + FIT_SETTLE
    return windows


def fit_deck(corner, kit, band):
    low, high = window(corner)
    values = [low + (high - low) * k / (FIT_POINTS - 1) for k in range(FIT_POINTS)]
    points = [f"0 {values[0]:.5g}"]
    for (start, stop), value, following in zip(fit_schedule(), values, values[1:]):
        points += [f"{stop:.6g} {value:.5g}", f"{stop + 20e-12:.6g} {following:.5g}"]
    tstop = fit_schedule()[-1][1]
    loads = "\n".join(f"cload_{name} {name} 0 {{1f+cwire}}" for name in RING_OUTPUTS)
    return "\n".join([
        opening(corner, f"ring fit, band {band}", kit),
        driver("en", level(1)),
        bus("band", band, 3),
        f"vsource source 0 pwl({' '.join(points)})",
        f"rsource source vctrl {FIT_SOURCE_OHMS}",
        "c2 vctrl 0 {0.52p*cfilter_scale}",
        "xbias vctrl en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda 0 bias",
        "nibias ibias ibias 0 0 nmos_rvt nfin=4 l=40n",
        f"xring vbn vbp band0 band1 band2 {' '.join(RING_OUTPUTS)} vdda 0 ring",
        loads,
        ring_kick(corner, "xring."),
        OPTIONS,
        ".control",
        f"tran {1 / (50 * 6e9):.4g} {tstop:.6g} 0 {1 / (50 * 6e9):.4g}",
        "wrdata fit.txt v(p0) v(vctrl) v(vbn) v(vbp)",
        ".endc",
        ".end",
    ])


def fit_band(corner, kit, band):
    folder = os.path.join(corner.folder, f"fit{band}")
    spice.run(folder, fit_deck(corner, kit, band), "fit")
    data = spice.waves(os.path.join(folder, "fit.txt"), ["p0", "vctrl", "vbn", "vbp"], fit_schedule()[-1][1])
    time_axis, half = data["time"], corner.vdd / 2
    points = []
    for start, stop in fit_schedule():
        rises = waves.crossings(time_axis, data["p0"], half, "rise", start, stop)
        if len(rises) < 3:
            raise spice.SimulationError(f"band {band}: ring stopped near {start:.3g} s")
        points.append({
            "frequency": 1 / waves.mean_period(rises),
            "vctrl": waves.mean_over(time_axis, data["vctrl"], rises[0], rises[-1]),
            "vbn": waves.mean_over(time_axis, data["vbn"], rises[0], rises[-1]),
            "vbp": waves.mean_over(time_axis, data["vbp"], rises[0], rises[-1]),
        })
    return points


def choose_band(corner, kit):
    """Band whose lock voltage lies inside the window, nearest its middle, found by stepping."""
    low, high = window(corner)
    middle = (low + high) / 2
    tried = {}
    band = FIRST_BAND
    while 0 <= band <= 7 and band not in tried:
        points = fit_band(corner, kit, band)
        tried[band] = points
        frequencies = [point["frequency"] for point in points]
        if TARGET > max(frequencies):
            band -= 1
        elif TARGET < min(frequencies):
            band += 1
        else:
            break
    fitting = {}
    for candidate, points in tried.items():
        frequencies = [point["frequency"] for point in points]
        if min(frequencies) <= TARGET <= max(frequencies):
            vctrls = [point["vctrl"] for point in points]
            lock = loopfit.solve_rising(loopfit.polyfit(vctrls, frequencies, 2), TARGET, vctrls[0], vctrls[-1])
            fitting[candidate] = (abs(lock - middle), lock)
    if not fitting:
        raise loopfit.FitError(f"no band reaches {TARGET / 1e9:.2f} GHz inside the window (tried {sorted(tried)})")
    band = min(fitting, key=lambda candidate: fitting[candidate][0])
    return band, tried[band], fitting[band][1]


def gate_deck(corner, band, vbn, vbp):
    lines = [f"vline{bit} line{bit} 0 {corner.vdd * (1 - ((band >> bit) & 1)):.4g}" for bit in range(3)]
    return "\n".join([
        f"ring gate capacitance, band {band}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "vvdda vdda 0 {vdd}",
        *lines,
        f"vvbn vbn 0 {vbn:.6g} ac 1",
        f"vvbp vbp 0 {vbp:.6g} ac 0",
        "xstage 0 vdda outa outb vbn vbp line0 line1 line2 vdda 0 ring_stage",
        OPTIONS,
        ".control",
        f"ac lin 1 {GATE_FREQUENCY:.4g} {GATE_FREQUENCY:.4g}",
        "let cvbn = -imag(i(vvbn)) / (2 * pi * frequency)",
        "print cvbn",
        "alter vvbn ac = 0",
        "alter vvbp ac = 1",
        f"ac lin 1 {GATE_FREQUENCY:.4g} {GATE_FREQUENCY:.4g}",
        "let cvbp = -imag(i(vvbp)) / (2 * pi * frequency)",
        "print cvbp",
        ".endc",
        ".end",
    ])


def gate_capacitance(corner, band, vbn, vbp):
    """Gate capacitance that the ring's eight stages put on vbn and vbp.

    A running ring cannot be given an AC analysis, so one stage is held
    still with its inputs at the rails, and its small-signal capacitance at
    the locked bias is taken eight times. This is an estimate: the stage's
    internal nodes sit at rail values instead of moving through a cycle.
    """
    folder = os.path.join(corner.folder, "gate")
    log = spice.run(folder, gate_deck(corner, band, vbn, vbp), "gate")
    values = spice.measures(log, ["cvbn", "cvbp"])
    capacitances = [STAGES * values["cvbn"], STAGES * values["cvbp"]]
    if min(capacitances) <= 0:
        raise spice.SimulationError(f"gate capacitance is not positive: {capacitances}")
    return capacitances


def pump_bench():
    """The pump bench's own current run, which the loop reuses to choose its trim."""
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "pump.py")
    spec = importlib.util.spec_from_file_location("pump_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def choose_trim(corner, kit, kvco):
    """Trim whose pump current sets the planned crossover with the measured Kvco.

    Three codes are measured at the window's middle, and the code nearest the
    target is picked on a log scale between them.
    """
    bench = pump_bench()
    codes = [3, 7, 11]
    jobs = [(os.path.join(corner.folder, f"trim{code}"), bench.current_deck(corner, code, kit), "pump")
            for code in codes]
    spice.run_many(jobs, corner.jobs)
    currents = []
    for code, job in zip(codes, jobs):
        rows, _ = bench.measure_currents(corner, job[0])
        currents.append(sum(rows[0]) / 2)
    target = loopfit.pump_target(N, CROSSOVER, FILTER_R * corner.rfilter_scale, kvco)
    estimates = [loopfit.interpolate_log(codes, currents, code) for code in range(16)]
    trim = loopfit.choose_trim(estimates, target)
    return trim, estimates[trim], target


def settle_deck(corner, kit, ring_fit, fit_range, start, start_frequency, divider_delay, cvbn, cvbp, trim):
    """Transistor pfd, pump, filter and bias around a behavioural ring and divider.

    The ring's frequency is its fit against vbn, held inside the fitted range
    of vbn so that the bias's start-up does not drive the fit far outside it.
    """
    clamped = f"min(max(v(vbn),{fit_range[0]:.6f}),{fit_range[1]:.6f})"
    stop = SETTLE_STOP
    # the first divider edge after release, with the ring at its starting frequency
    offset = TARGET * divider_delay
    cycle = 0
    while (cycle * N + offset) / start_frequency <= SETTLE_RELEASE:
        cycle += 1
    first = (cycle * N + offset) / start_frequency - SETTLE_PHASE_ERROR
    phase = f"({TARGET:.9e}*time+v(phase)-{TARGET * divider_delay:.9e})"
    return "\n".join([
        opening(corner, "loop settling, behavioural ring and divider", kit),
        driver("en", level(1)),
        driver("pfd_en", switched([(SETTLE_RELEASE, 1)])),
        bus("preset", 0, 2),
        bus("trim", trim, 4),
        reference([first], stop),
        "xpfd ref fb pfd_en up upb dn dnb vdda 0 pfd",
        "xcp up upb dn dnb trim0 trim1 trim2 trim3 ibias vctrl vdda 0 cp",
        "xlf vctrl vint preset0 preset1 vpreset_low vpreset_mid vpreset_high vdda 0 lf",
        "xbias vctrl en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda 0 bias",
        "",
        "* the ring's gate load on the bias",
        f"cgate_vbn vbn 0 {cvbn:.4e}",
        f"cgate_vbp vbp 0 {cvbp:.4e}",
        "",
        "* ring phase against the target, in cycles",
        f"bphase 0 phase i={loopfit.spice_poly(ring_fit, clamped)}-{TARGET:.9e}",
        "cphase phase 0 1",
        "rphase phase 0 1e15",
        "",
        "* divider output, rising as the ring's phase passes a multiple of N",
        f"bfb fb_src 0 v={{vdd}}/2*(1+tanh({FB_SHARPNESS}*sin(2*pi*{phase}/{N})))",
        "rfb fb_src fb 50",
        "cfb fb 0 {cwire}",
        "",
        f".ic v(phase)=0 v(vctrl)={start:.5f} v(vint)={start:.5f}",
        SETTLE_OPTIONS,
        ".control",
        f"tran {SETTLE_STEP:.4g} {stop:.6g} 0 {SETTLE_STEP:.4g}",
        "wrdata settle.txt v(ref) v(fb) v(vctrl) v(vint) v(phase) v(vbn)",
        ".endc",
        ".end",
    ])


def settle(corner, kit, ring_fit, fit_range, start, start_frequency, divider_delay, cvbn, cvbp, trim):
    """The settling run from the predicted lock voltage, released with a phase error."""
    folder = os.path.join(corner.folder, "settle")
    deck = settle_deck(corner, kit, ring_fit, fit_range, start, start_frequency, divider_delay, cvbn, cvbp, trim)
    spice.run(folder, deck, "settle")
    data = spice.waves(os.path.join(folder, "settle.txt"), ["ref", "fb", "vctrl", "vint", "phase", "vbn"], SETTLE_STOP)
    half = corner.vdd / 2
    references = waves.crossings(data["time"], data["ref"], half, "rise", SETTLE_RELEASE)
    feedbacks = waves.crossings(data["time"], data["fb"], half, "rise", SETTLE_RELEASE)
    errors = loopfit.edge_errors(references, feedbacks)
    last = errors[-LOCK_CYCLES:]
    held = loopfit.holds_lock(last, LOCK_ERROR, LOCK_GROUP, LOCK_STILL)
    end = data["time"][-1]
    state = {
        "vctrl": waves.mean_over(data["time"], data["vctrl"], end - 5 * PERIOD, end),
        "vint": waves.mean_over(data["time"], data["vint"], end - 5 * PERIOD, end),
        "phase_error": sum(last) / len(last),
    }
    return held, state


def ten_deck(corner, kit, acc, band, trim, state, edges, stop, pfd_enable):
    root = corner.root
    return "\n".join([
        opening(corner, "loop, every block on transistors", kit),
        f".include {os.path.join(root, 'spice', 'hanzet.sp')}",
        acc,
        driver("bias_en", level(1)),
        driver("pfd_en", switched([(pfd_enable, 1)]) if pfd_enable else "0"),
        driver("out_en", switched([(OUT_ENABLE, 1)])),
        bus("band", band, 3),
        bus("trim", trim, 4),
        bus("preset", 0, 2),
        bus("nsel", N - 7, 2),
        reference(edges, stop),
        "xdut ref fb pfd_en bias_en band0 band1 band2 trim0 trim1 trim2 trim3 preset0 preset1",
        "+ nsel0 nsel1 sel0 sel1 sel2 sel3 cyc0 cyc1 cyc2 cyc3 out_en clk vdda vddd 0 hanzet",
        "xacc clk out_en nsel0 nsel1 sel0 sel1 sel2 sel3 cyc0 cyc1 cyc2 cyc3 vddd 0 acc",
        "cfb fb 0 {cwire}",
        "ctile clk 0 20f",
        f".ic v(xdut.vctrl)={state['vctrl']:.6f} v(xdut.vint)={state['vint']:.6f}",
        ring_kick(corner, "xdut.xring."),
        OPTIONS,
        ".control",
        f"tran {TIMING_STEP:.4g} {stop:.6g} 0 {TIMING_STEP:.4g}",
        "wrdata ten.txt v(ref) v(fb) v(xdut.pc0) v(clk) v(xdut.vctrl)",
        ".endc",
        ".end",
    ])


def ten_cycles(corner, kit, band, trim, state):
    """The prerun that finds the divider's phase, then the runs with and without the step."""
    names = ["ref", "fb", "pc0", "clk", "vctrl"]
    program = [(0.0,) + WORD]
    folder = os.path.join(corner.folder, "prerun")
    acc = logic.acc_subcircuit(program, folder, corner.root)
    spice.run(folder, ten_deck(corner, kit, acc, band, trim, state, [PRERUN_STOP + PERIOD], PRERUN_STOP, None),
              "ten")
    data = spice.waves(os.path.join(folder, "ten.txt"), names, PRERUN_STOP)
    feedback = waves.crossings(data["time"], data["fb"], corner.vdd / 2, "rise", PFD_ENABLE + 0.1e-9)
    if not feedback:
        raise spice.SimulationError("no divider edge after the pfd is enabled in the prerun")
    first = feedback[0]
    # rounded as the deck prints it, so the check of the run's end agrees with the deck
    stop = float(f"{first + TEN_CYCLES * PERIOD + 0.3e-9:.6g}")

    jobs = []
    for name, shift in (("nostep", 0.0), ("step", STEP)):
        folder = os.path.join(corner.folder, name)
        acc = logic.acc_subcircuit(program, folder, corner.root)
        jobs.append((folder, ten_deck(corner, kit, acc, band, trim, state, [first + shift], stop, PFD_ENABLE),
                     "ten"))
    spice.run_many(jobs, corner.jobs)
    runs = [spice.waves(os.path.join(job[0], "ten.txt"), names, stop) for job in jobs]
    return first, stop, runs


def ten_figures(corner, first, stop, runs):
    half = corner.vdd / 2
    figures = {"count_error": 0, "out_period_error_ps": 0.0}
    feedback = []
    for data in runs:
        fb = waves.crossings(data["time"], data["fb"], half, "rise", first - 0.5 * PERIOD)
        clock = waves.crossings(data["time"], data["pc0"], half, "rise")
        counts = loopfit.cycle_counts(clock, fb)
        if len(counts) < TEN_CYCLES - 1:
            raise spice.SimulationError(f"{len(counts)} divider cycles in the ten-cycle run")
        figures["count_error"] = max(figures["count_error"], max(abs(count - N) for count in counts))
        feedback.append(fb)

        outputs = waves.crossings(data["time"], data["clk"], half, "rise")[2:]
        groups = (len(outputs) - 1) // WORD[2]
        if groups < 3:
            raise spice.SimulationError(f"{len(outputs)} output edges in the ten-cycle run")
        span = outputs[:groups * WORD[2] + 1]
        ring = [edge for edge in clock if span[0] <= edge <= span[-1]]
        step = waves.mean_period(ring) / 16
        word = WORD[0] + WORD[1] / WORD[2]
        error = abs(waves.mean_period(span) - word * step)
        figures["out_period_error_ps"] = max(figures["out_period_error_ps"], error * 1e12)

    last = TEN_CYCLES
    if min(len(edges) for edges in feedback) <= last:
        raise spice.SimulationError("the runs end before the tenth divider edge")
    moved = feedback[1][last] - feedback[0][last]
    figures["correction_pct"] = 100 * moved / STEP
    figures["moved_ps"] = moved * 1e12
    return figures


def divider_delay(corner, kit):
    """Clock-to-fb delay of the transistor divider at N, from the divider bench's own run."""
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "divider.py")
    spec = importlib.util.spec_from_file_location("divider_bench", path)
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    folder = os.path.join(corner.folder, "divider")
    spice.run(folder, bench.deck(corner, N - 7, kit), "divider")
    errors, delay = bench.measure(corner, folder, N - 7)
    if errors:
        raise spice.SimulationError(f"the divider miscounts {errors} times at N = {N}")
    return delay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stage", choices=["settle", "all"], default="all",
                        help="stop after the settling run")
    options = parser.parse_args()
    corner = spice.Corner()
    started = time.time()
    kit = spice.kit_cells([KIT], os.path.join(corner.folder, "kit.sp"))

    # block measurements
    band, points, lock = choose_band(corner, kit)
    vctrls = [point["vctrl"] for point in points]
    vbns = [point["vbn"] for point in points]
    frequencies = [point["frequency"] for point in points]
    tuning = loopfit.polyfit(vctrls, frequencies, 2)
    kvco = tuning[1] + 2 * tuning[2] * lock
    ring_fit = loopfit.polyfit(vbns, frequencies, 2)
    vbn_lock = loopfit.solve_rising(ring_fit, TARGET, min(vbns), max(vbns))
    vbp_lock = loopfit.polyval(loopfit.polyfit(vbns, [point["vbp"] for point in points], 2), vbn_lock)
    cvbn, cvbp = gate_capacitance(corner, band, vbn_lock, vbp_lock)
    trim, icp, target = choose_trim(corner, kit, kvco)
    delay = divider_delay(corner, kit)
    start_frequency = loopfit.polyval(tuning, lock)
    for name, value in [("band", band), ("lock_vctrl_v", lock), ("kvco_ghz_per_v", kvco / 1e9),
                        ("trim", trim), ("icp_ua", icp * 1e6), ("icp_target_ua", target * 1e6),
                        ("divider_delay_ps", delay * 1e12), ("ring_cvbn_ff", cvbn * 1e15),
                        ("ring_cvbp_ff", cvbp * 1e15)]:
        spice.figure(name, value)

    # settling run
    held, state = settle(corner, kit, ring_fit, (min(vbns), max(vbns)), lock, start_frequency, delay, cvbn,
                         cvbp, trim)
    spice.figure("settled", 1 if held else 0)
    spice.figure("settle_phase_error_ps", state["phase_error"] * 1e12)
    spice.figure("settle_vctrl_v", state["vctrl"])
    if options.stage == "settle" or corner.name not in TEN_CYCLE_CORNERS:
        print(f"loop bench: {time.time() - started:.0f} s, no ten-cycle runs at {corner.name}", file=sys.stderr)
        return

    # ten reference cycles on transistors
    first, stop, runs = ten_cycles(corner, kit, band, trim, state)
    figures = ten_figures(corner, first, stop, runs)
    spice.figure("count_error", figures["count_error"])
    spice.figure("correction_pct", figures["correction_pct"])
    spice.figure("moved_ps", figures["moved_ps"])
    spice.figure("out_period_error_ps", figures["out_period_error_ps"])
    print(f"loop bench: {time.time() - started:.0f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, loopfit.FitError, waves.WaveError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
