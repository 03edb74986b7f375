#!/usr/bin/env python3
"""Tuning curves of the ring and bias on transistors, one run per band."""

import argparse
import csv
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import spice, supply, tuning, waves  # noqa: E402

spice.report_cpu()

BANDS = list(range(8))
POINTS = 4
WINDOW_MARGIN = 0.15
EDGE = 20e-12

# Staircase timing as (first settle, settle, measure). The ring rail's decoupling puts a pole near
# 0.6 ns behind each vctrl step, and the long timing waits five of them at every point. The tuning
# runs take the short one, which measures three cycles of the slowest band at slow. The supply
# runs, the model bench's fits and the lock point of the ripple and power benches keep the long
# one, because a supply point is a difference of about 0.1% between two runs, and the shorter
# window moved it by up to 0.11% per 10 mV.
FIT_TIMING = (4e-9, 3e-9, 2e-9)
TUNING_TIMING = (3e-9, 2e-9, 1.5e-9)

# highest frequency expected in each band, which sets the step at 50 a cycle; a run that beats it fails
EXPECTED_GHZ = {"tt": 5.0, "slow": 4.3, "fast": 5.8}
BAND_SLOWDOWN = 0.08

LOCK_RANGE = (2.8e9, 3.6e9)
SUPPLY_STEP = 0.005


def levels(corner):
    low, high = WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN
    return [low + (high - low) * k / (POINTS - 1) for k in range(POINTS)]


def schedule(timing=FIT_TIMING):
    """Start and end of each measuring window."""
    first_settle, settle, measure = timing
    if min(timing) <= 0:
        raise spice.SimulationError(f"staircase timing {timing} is not positive")
    windows, start = [], first_settle
    for _ in range(POINTS):
        windows.append((start, start + measure))
        start += measure + settle
    return windows


def staircase(values, timing=FIT_TIMING):
    points = [(0.0, values[0])]
    for (start, stop), value, following in zip(schedule(timing), values, values[1:] + [None]):
        if following is None:
            break
        points.append((stop, value))
        points.append((stop + EDGE, following))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def expected_frequency(corner, band):
    return EXPECTED_GHZ[corner.name] * 1e9 / (1 + BAND_SLOWDOWN * band)


def deck(corner, band, kit, max_step, supply_offset=0.0, *, folder, timing=FIT_TIMING):
    """The plain ring deck for one band, its includes and staircase written into the run folder."""
    spice.write_includes(folder, corner, kit)
    with open(os.path.join(folder, "staircase.sp"), "w") as handle:
        handle.write(f"Vsource source 0 pwl({staircase(levels(corner), timing)})\n")
    return spice.load_deck("ring", {"band": band, "supply_offset": f"{supply_offset:g}", "temp_c": f"{corner.temp:g}",
                                    "max_step": f"{max_step:.4g}", "tstop": f"{schedule(timing)[-1][1]:.6g}"})


def measure(corner, folder, band, max_step, timing=FIT_TIMING):
    windows = schedule(timing)
    data = spice.waves(os.path.join(folder, "ring.txt"), ["p0", "p1", "p8", "vctrl", "iring"], windows[-1][1])
    return tuning.ring_points(data, windows, corner.vdd / 2, corner.vdd, max_step, band)


def run_bands(corner, bands, max_step_for, tag="", supply_offset=0.0, timing=FIT_TIMING):
    kit = spice.kit_cells(["BUFx2_ASAP7_75t_R"], os.path.join(corner.folder, "kit_cells.sp"))
    jobs, steps = [], {}
    for band in bands:
        steps[band] = max_step_for(band)
        folder = os.path.join(corner.folder, f"band{band}{tag}")
        jobs.append((folder, deck(corner, band, kit, steps[band], supply_offset, folder=folder, timing=timing), "ring"))
    spice.run_many(jobs, corner.jobs)
    return {band: measure(corner, job[0], band, steps[band], timing) for band, job in zip(bands, jobs)}


def write_table(corner, results):
    path = os.path.join(corner.folder, "tuning.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "band", "vctrl_v", "frequency_ghz", "ring_power_mw"])
        for band in sorted(results):
            for row in results[band]:
                writer.writerow([corner.name, band, f"{row['vctrl']:.4f}", f"{row['frequency'] / 1e9:.4f}",
                                 f"{row['ring_power'] * 1e3:.3f}"])


def figures(corner, results):
    curves = {band: [(row["vctrl"], row["frequency"]) for row in rows] for band, rows in results.items()}
    ordered = [curves[band] for band in BANDS]
    share, _ = tuning.least_overlap(ordered)
    spice.figure("f_low_ghz", tuning.span(curves[BANDS[-1]])[0] / 1e9)
    spice.figure("f_high_ghz", tuning.span(curves[BANDS[0]])[1] / 1e9)
    spice.figure("overlap_pct", 100 * share)
    # the loop locks between 2.8 and 3.6 GHz, so the gain that matters is there
    working = [slope for curve in ordered for slope in tuning.slopes_within(curve, *LOCK_RANGE)]
    if not working:
        raise spice.SimulationError("no band reaches into 2.8 to 3.6 GHz")
    spice.figure("kvco_max_ghz_per_v", max(working) / 1e9)
    spice.figure("kvco_min_ghz_per_v", min(working) / 1e9)
    spice.figure("kvco_max_all_bands_ghz_per_v", max(max(tuning.slopes(curve)) for curve in ordered) / 1e9)

    point = tuning.operating_point(curves, 3.2e9)
    if point is None:
        raise spice.SimulationError("no band reaches 3.2 GHz inside the window")
    band, vctrl, slope = point
    spice.figure("band_3g2", band)
    spice.figure("vctrl_3g2_v", vctrl)
    spice.figure("kvco_3g2_ghz_per_v", slope / 1e9)
    rows = results[band]
    nearest = min(rows, key=lambda row: abs(row["frequency"] - 3.2e9))
    spice.figure("ring_power_mw", nearest["ring_power"] * 1e3)


def step_check(corner):
    """One band at a 1 ps and a 2 ps maximum step, for the choice of step in timing benches."""
    band = 3
    fine = run_bands(corner, [band], lambda _: 1e-12, "_1ps")[band]
    coarse = run_bands(corner, [band], lambda _: 2e-12, "_2ps")[band]
    worst = max(abs(b["frequency"] - a["frequency"]) / a["frequency"] for a, b in zip(fine, coarse))
    spice.figure("step_2ps_vs_1ps_ppm", worst * 1e6)


def supply_bands(curves):
    """The band that holds 3.2 GHz and both end bands."""
    point = tuning.operating_point(curves, 3.2e9)
    if point is None:
        raise spice.SimulationError("no band reaches 3.2 GHz inside the window")
    return sorted({BANDS[0], point[0], BANDS[-1]})


def supply_check(corner, bands):
    """Bands with vdda 5 mV low and 5 mV high (vddd stays), as the worst frequency change per 10 mV."""
    step = lambda band: 1 / (50 * expected_frequency(corner, band))
    low = run_bands(corner, bands, step, "_low", -SUPPLY_STEP)
    high = run_bands(corner, bands, step, "_high", SUPPLY_STEP)
    pairs = []
    for band in bands:
        for below, above in zip(low[band], high[band]):
            pairs.append((below["frequency"], above["frequency"]))
            print(f"band {band} vctrl {below['vctrl']:.3f} V: "
                  f"{supply.pct_per_10mv(*pairs[-1], SUPPLY_STEP):+.3f} % per 10 mV")
    spice.figure("supply_pct_per_10mv", supply.worst_pct_per_10mv(pairs, SUPPLY_STEP))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step-check", action="store_true",
                        help="compare one band at 1 ps and 2 ps maximum steps instead of the tuning run")
    parser.add_argument("--supply", type=int, metavar="BAND",
                        help="supply sensitivity of one band instead of the tuning run")
    parser.add_argument("--bands", help="run only these bands (comma-separated) and write the table, no figures")
    options = parser.parse_args()
    try:
        corner = spice.Corner()
        if options.step_check:
            step_check(corner)
            return 0
        if options.supply is not None:
            supply_check(corner, [options.supply])
            return 0
        bands = [int(band) for band in options.bands.split(",")] if options.bands else BANDS
        results = run_bands(corner, bands, lambda band: 1 / (50 * expected_frequency(corner, band)),
                            timing=TUNING_TIMING)
        write_table(corner, results)
        if not options.bands:
            figures(corner, results)
            curves = {band: [(row["vctrl"], row["frequency"]) for row in rows] for band, rows in results.items()}
            supply_check(corner, supply_bands(curves))
    except (spice.SimulationError, waves.WaveError, tuning.TuningError, supply.SupplyError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
