#!/usr/bin/env python3
"""Phase spacing with threshold mismatch: ring and bias at a fixed control voltage near 3.2 GHz,
the selector, the output buffer into 20 fF and the accumulator in d_cosim, stepping one phase a
period through all 16 phases, once without mismatch and once for each seed.

SPACING_SLOTS sets how many of its timing runs go side by side (all eleven by default, at nice 5
like every run outside the loop bench), so that they fill the machine from early in the sign-off
run instead of leaving a last round at its end; the band search keeps to HANZET_JOBS.
--seeds N runs the first N seeds only, which no row accepts.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import mismatch, operating, spacing, spice, synthesis, waves  # noqa: E402

spice.report_cpu()

TARGET = 3.2e9
BUFFER = "BUFx2_ASAP7_75t_R"
MAX_STEP = 2e-12
# The seed runs take a 3 ps step. At slow (schematic) that moved the worst spacing over the seeds
# from 2.213 ps in the run of e30dc84 to 2.339 ps, inside a tenth of its margin, for 25 fewer CPU
# minutes. The run without mismatch keeps 2 ps, since the systematic row has the least margin.
SEED_STEP = 3e-12
SEEDS = list(range(1, 11))
SLOTS = len(SEEDS) + 1

# 65 steps a period moves the selected phase on by one, so 16 periods cover every spacing and
# the wrap from p15 back to p0. The first edge after en passes the selector 0.55 ps later than the
# rest at slow (its delay is held by spacing_delay_spread), so the spacings are read from the
# second edge on and the run goes one period further.
WORD = (65, 0, 1)
PERIODS = 16
SKIPPED = 1
NSEL = 1

# The first output edge comes 2.75 or 3.75 ring cycles after en at slow, so the run allows 4,
# with the ring up to 1% slower than its chord expects. The tail covers the path to out (55 ps
# at slow) up to its mid-rail crossing, where the last edge is read.
EN_TIME = synthesis.RAIL_SETTLE
FIRST_EDGE_CYCLES = 4
FREQUENCY_MARGIN = 0.99
TAIL = 100e-12


def stop_time(frequency):
    steps = FIRST_EDGE_CYCLES * 16 + (SKIPPED + PERIODS) * WORD[0] + 1
    end = EN_TIME + steps / (16 * frequency * FREQUENCY_MARGIN) + TAIL
    return round(end * 1e12) * 1e-12


def slots(environ=None):
    environ = os.environ if environ is None else environ
    try:
        count = int(environ.get("SPACING_SLOTS", str(SLOTS)))
    except ValueError:
        raise spice.SimulationError("SPACING_SLOTS must be a whole number") from None
    if count < 1:
        raise spice.SimulationError("SPACING_SLOTS must be at least 1")
    return count


def prepare(corner, kit, name, values, seed=None):
    """Run folder and deck of one timing run, with its own mismatch netlist when seed is given."""
    folder = os.path.join(corner.folder, name)
    deck = synthesis.prepare(folder, corner, kit, [(0.0, *WORD)], values)
    if seed is not None:
        with open(corner.netlist) as handle:
            text, _ = mismatch.with_offsets(handle.read(), seed)
        with open(os.path.join(folder, "mismatch.sp"), "w") as handle:
            handle.write(text)
        with open(os.path.join(folder, "netlist.sp"), "w") as handle:
            handle.write(".include mismatch.sp\n")
    return folder, deck


def measure(corner, folder, tstop):
    data = spice.waves(os.path.join(folder, synthesis.WAVES), synthesis.PROBES, tstop)
    result = synthesis.measure(data, corner.vddd, WORD, SKIPPED + PERIODS)
    if len(result["rises"]) != SKIPPED + PERIODS + 1:
        raise waves.WaveError(f"{folder}: {len(result['rises']) - 1} output periods, {SKIPPED + PERIODS} wanted")
    rises = result["rises"][SKIPPED:]
    result["spacing"], result["spacing_step"] = spacing.output_spacing(rises, result["positions"][SKIPPED:])
    half = corner.vdd / 2
    phase_rises = {k: waves.crossings(data["time"], data[f"p{k}"], half, "rise") for k in range(16)}
    result["ring_spacing"], _ = spacing.ring_spacing(phase_rises, rises[0], rises[-1])
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="run the first N seeds only")
    options = parser.parse_args(arguments)
    if not 1 <= options.seeds <= len(SEEDS):
        parser.error(f"--seeds takes 1 to {len(SEEDS)}")
    seeds = SEEDS[:options.seeds]

    try:
        corner = spice.Corner()
        kit = spice.kit_cells([BUFFER], os.path.join(corner.folder, "kit_cells.sp"))
        band, vctrl, expected = operating.middle_search(corner, kit, TARGET, MAX_STEP)
        tstop = stop_time(min(expected, TARGET))
        values = {"band": band, "vctrl": f"{vctrl:.6g}", "nsel": NSEL, "en_time": f"{EN_TIME:.6g}",
                  "tstop": f"{tstop:.6g}", "max_step": f"{MAX_STEP:.3g}"}
        seed_values = dict(values, max_step=f"{SEED_STEP:.3g}")

        runs = {"nominal": prepare(corner, kit, "nominal", values)}
        for seed in seeds:
            runs[seed] = prepare(corner, kit, f"seed{seed}", seed_values, seed)
        spice.run_many([(folder, deck, "timing") for folder, deck in runs.values()], slots())

        results = {label: measure(corner, folder, tstop) for label, (folder, _) in runs.items()}
        netlists = []
        for seed in seeds:
            with open(os.path.join(runs[seed][0], "mismatch.sp")) as handle:
                netlists.append(handle.read())
        sigma = mismatch.sigma_one_fin(netlists)
    except (spice.SimulationError, waves.WaveError, operating.OperatingError, mismatch.MismatchError) as error:
        print(f"spacing bench failed: {error}", file=sys.stderr)
        return 1

    nominal = results["nominal"]
    seeded = {seed: results[seed]["spacing"] for seed in seeds}
    error, seed, phase = spacing.worst(seeded)
    systematic, _, systematic_phase = spacing.worst({"nominal": nominal["spacing"]})
    ring_error, ring_seed, ring_phase = spacing.worst({seed: results[seed]["ring_spacing"] for seed in seeds})
    ring_systematic, _, _ = spacing.worst({"nominal": nominal["ring_spacing"]})

    spice.figure("band", band)
    spice.figure("vctrl_v", vctrl)
    spice.figure("ring_ghz", 1 / nominal["ring_period"] / 1e9)
    spice.figure("step_ps", nominal["spacing_step"] * 1e12)
    spice.figure("seeds", len(seeded))
    spice.figure("sigma_one_fin_mv", sigma * 1e3)
    spice.figure("error_ps", abs(error) * 1e12)
    spice.figure("error_signed_ps", error * 1e12)
    spice.figure("error_seed", seed)
    spice.figure("error_phase", phase)
    spice.figure("rms_ps", spacing.rms(seeded) * 1e12)
    spice.figure("systematic_ps", abs(systematic) * 1e12)
    spice.figure("systematic_signed_ps", systematic * 1e12)
    spice.figure("systematic_phase", systematic_phase)
    for k, value in enumerate(nominal["spacing"]):
        spice.figure(f"systematic_p{k}_ps", value * 1e12)
    spice.figure("ring_error_ps", abs(ring_error) * 1e12)
    spice.figure("ring_error_seed", ring_seed)
    spice.figure("ring_error_phase", ring_phase)
    spice.figure("ring_systematic_ps", abs(ring_systematic) * 1e12)
    for k, value in enumerate(nominal["ring_spacing"]):
        spice.figure(f"ring_systematic_p{k}_ps", value * 1e12)

    # the selector bench's stepping figures, from the run without mismatch
    delays = nominal["delays"]
    spice.figure("period_error_ps", abs(waves.worst(nominal["errors"])) * 1e12)
    spice.figure("mean_error_ps", abs(nominal["mean_error"]) * 1e12)
    spice.figure("high_min_ps", min(nominal["highs"]) * 1e12)
    spice.figure("low_min_ps", min(nominal["lows"]) * 1e12)
    spice.figure("delay_max_ps", max(delays) * 1e12)
    spice.figure("delay_spread_ps", (max(delays) - min(delays)) * 1e12)
    spice.figure("first_edge_cycle_error", abs(nominal["first_cycle"] - 2))
    spice.figure("out_edge_max_ps", max(nominal["edges"]) * 1e12)
    return 0


if __name__ == "__main__":
    sys.exit(main())
