#!/usr/bin/env python3
"""Period jitter added by supply ripple: ring, bias, selector and output buffer at the locked
control voltage, each rail rippled alone against the same run without ripple."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import jitter, operating, spice, synthesis, tuning, waves  # noqa: E402

spice.report_cpu()

TARGET = 3.2e9
BUFFER = "BUFx2_ASAP7_75t_R"
# 3 ps reads added_pp_ps and each rail's fit within 0.02 ps of a 2 ps run at slow
MAX_STEP = 3e-12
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


def main():
    try:
        corner = spice.Corner()
        kit = spice.kit_cells([BUFFER], os.path.join(corner.folder, "kit_cells.sp"))
        band, vctrl, fitted = operating.ring_lock_point(corner, kit, TARGET)
        tstop = stop_time(TARGET)

        jobs = []
        for name, ripple in RUNS.items():
            folder = os.path.join(corner.folder, name)
            values = {"band": band, "vctrl": f"{vctrl:.6g}", "nsel": NSEL, "en_time": f"{EN_TIME:.6g}",
                      "tstop": f"{tstop:.6g}", "max_step": f"{MAX_STEP:.3g}",
                      "ripple_frequency": f"{RIPPLE_FREQUENCY:.6g}"}
            values.update({key: f"{value:.6g}" for key, value in ripple.items()})
            jobs.append((folder, synthesis.prepare(folder, corner, kit, [(0.0, *WORD)], values), "timing"))
        spice.run_many(jobs, corner.jobs)

        periods, edges, step = {}, {}, None
        for (folder, _, _), name in zip(jobs, RUNS):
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
            added[rail] = jitter.added_periods(periods["clean"], periods[rail], step)
            fits[rail] = jitter.fit_ripple(jitter.midpoints(edges[rail]), added[rail], RIPPLE_FREQUENCY)
        worst = jitter.worst_phase_pp(fits)
    except (spice.SimulationError, waves.WaveError, tuning.TuningError, operating.OperatingError) as error:
        print(f"ripple bench failed: {error}", file=sys.stderr)
        return 1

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
