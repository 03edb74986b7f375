#!/usr/bin/env python3
"""Period jitter added by supply ripple: ring, bias, selector and output buffer at the locked
control voltage, each rail rippled alone against the same run without ripple."""

import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import jitter, operating, spice, synthesis, tuning, waves  # noqa: E402

spice.report_cpu()

TARGET = 3.2e9
BUFFER = "BUFx2_ASAP7_75t_R"
# The three runs take a 2.5 ps cap. At 3 ps the vdda run at fast stopped with "timestep too small"
# at 13.0 ns and all three were made again at 2 ps; at 2.5 ps all three run to the end there.
# Against the runs they replace (signoff sim of commit d3ce9b4 with the cap changed, against that
# commit's spec run, schematic, outside CI) added_pp_ps went from 3.471 to 3.430 ps at tt and from
# 5.480 to 5.476 ps at slow (both at 3 ps before) and from 2.264 to 2.656 ps at fast (2 ps before),
# each within a tenth of its margin, for 13.4, 12.4 and 13.5 CPU minutes against 11.8, 11.6 and
# 24.6. When any run still stops that way, all three are made again at 2 ps, keeping one cap.
MAX_STEP = 2.5e-12
FALLBACK_STEP = 2e-12
WORD = (64, 1, 3)
NSEL = 1

# 8 periods span 514.7 steps, about one whole cycle of the ripple (512 steps at 3.2 GHz)
PERIODS = 8
EN_TIME = synthesis.RAIL_SETTLE
TAIL = 50e-12

# The first output edge comes 2.75 or 3.75 ring cycles after en at slow, as the enable flops catch
# en on one ring edge or the next, so the run allows 4. The ring ran 0.34% slower here than in its
# fixed-vctrl runs at slow, and 1% is left for it.
FIRST_EDGE_CYCLES = 4
FREQUENCY_MARGIN = 0.99

RIPPLE_FREQUENCY = 100e6
ANALOG_PP = 10e-3
DIGITAL_PP = 35e-3
RUNS = {
    "clean": {"ripple_analog": 0, "ripple_digital": 0},
    "vdda": {"ripple_analog": ANALOG_PP, "ripple_digital": 0},
    "vddd": {"ripple_analog": 0, "ripple_digital": DIGITAL_PP},
}
RAILS = ["vdda", "vddd"]


def stop_time(frequency):
    """En, the wait for the first edge, and the periods, with the ring up to 1% slow."""
    steps = FIRST_EDGE_CYCLES * 16 + PERIODS * WORD[0] + (PERIODS * WORD[1]) // WORD[2] + 1
    end = EN_TIME + steps / (16 * frequency * FREQUENCY_MARGIN) + TAIL
    return round(end * 1e12) * 1e-12


class StepTooSmall(spice.SimulationError):
    pass


def stopped_short(error, folder):
    """Whether a failed run stopped with "timestep too small", by its error or its own log."""
    if "timestep too small" in str(error).lower():
        return True
    try:
        with open(os.path.join(folder, "timing.log")) as handle:
            return "timestep too small" in handle.read().lower()
    except OSError:
        return False


def run_set(jobs, workers):
    """Run {name: (folder, deck, deck name)} side by side.

    Any failure other than "timestep too small" is raised as it is. Runs
    that stopped with it are raised together as StepTooSmall, once every run
    has ended.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        futures = {name: pool.submit(spice.run, *job) for name, job in jobs.items()}
    short = {}
    for name, future in futures.items():
        try:
            future.result()
        except spice.SimulationError as error:
            if not stopped_short(error, jobs[name][0]):
                raise
            short[name] = str(error)
    if short:
        raise StepTooSmall("; ".join(f"{name} run: {text}" for name, text in short.items()))
    return {name: job[0] for name, job in jobs.items()}


def with_fallback(run_at):
    """run_at(step) at MAX_STEP, or again at FALLBACK_STEP if any run stopped short.

    Returns the folders and the step cap used.
    """
    try:
        return run_at(MAX_STEP), MAX_STEP
    except StepTooSmall as error:
        print(f"ripple bench: at {MAX_STEP * 1e12:g} ps {error}; all three runs made again at "
              f"{FALLBACK_STEP * 1e12:g} ps", file=sys.stderr)
    return run_at(FALLBACK_STEP), FALLBACK_STEP


def main():
    try:
        corner = spice.Corner()
        kit = spice.kit_cells([BUFFER], os.path.join(corner.folder, "kit_cells.sp"))
        band, vctrl, fitted = operating.ring_lock_point(corner, kit, TARGET)
        tstop = stop_time(TARGET)

        def run_at(cap):
            # the fallback's runs go beside the first ones, so both logs are kept
            jobs = {}
            for name, ripple in RUNS.items():
                folder = os.path.join(corner.folder, name if cap == MAX_STEP else f"{name}_{cap * 1e12:g}ps")
                values = {"band": band, "vctrl": f"{vctrl:.6g}", "nsel": NSEL, "en_time": f"{EN_TIME:.6g}",
                          "tstop": f"{tstop:.6g}", "max_step": f"{cap:.3g}",
                          "ripple_frequency": f"{RIPPLE_FREQUENCY:.6g}"}
                values.update({key: f"{value:.6g}" for key, value in ripple.items()})
                jobs[name] = (folder, synthesis.prepare(folder, corner, kit, [(0.0, *WORD)], values), "timing")
            return run_set(jobs, corner.jobs)

        folders, cap = with_fallback(run_at)

        periods, edges, step = {}, {}, None
        for name, folder in folders.items():
            data = spice.waves(os.path.join(folder, synthesis.WAVES), synthesis.PROBES, tstop)
            rises = synthesis.output_rises(data, corner.vddd, PERIODS + 1)
            if len(rises) < PERIODS + 1:
                raise waves.WaveError(f"{name} run: {len(rises)} output edges, {PERIODS + 1} wanted")
            periods[name], edges[name] = waves.differences(rises), rises
            if name == "clean":
                ring = waves.crossings(data["time"], data["p0"], corner.vdd / 2, "rise", rises[0], rises[-1])
                step = waves.mean_period(ring) / 16

        # each rail's period errors against the clean run, fitted at the middle of each period
        added, fits = {}, {}
        for rail in RAILS:
            added[rail] = jitter.added_periods(periods["clean"], periods[rail])
            fits[rail] = jitter.fit_ripple(jitter.midpoints(edges[rail]), added[rail], RIPPLE_FREQUENCY)
        worst = jitter.ripple_pp(RAILS, fits, added)
    except (spice.SimulationError, waves.WaveError, tuning.TuningError, operating.OperatingError) as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        return 1

    spice.figure("step_cap_ps", cap * 1e12)
    spice.figure("band", band)
    spice.figure("fit_vctrl_v", fitted)
    spice.figure("vctrl_v", vctrl)
    spice.figure("ring_ghz", 1 / (16 * step) / 1e9)
    spice.figure("step_ps", step * 1e12)
    spice.figure("periods", min(len(run) for run in periods.values()))
    spice.figure("clean_pp_ps", jitter.peak_to_peak(periods["clean"]) * 1e12)
    for rail in RAILS:
        spice.figure(f"{rail}_fit_pp_ps", fits[rail]["pp"] * 1e12)
        spice.figure(f"{rail}_fit_phase_deg", fits[rail]["phase_deg"])
        spice.figure(f"{rail}_raw_pp_ps", jitter.peak_to_peak(added[rail]) * 1e12)
        print(f"ripple bench: {rail} fit leaves {fits[rail]['residual_rms'] * 1e12:.3g} ps rms", file=sys.stderr)
    spice.figure("added_pp_ps", worst * 1e12)
    return 0


if __name__ == "__main__":
    sys.exit(main())
