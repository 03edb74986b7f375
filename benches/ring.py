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
# the ring rail's decoupling puts a pole near 0.6 ns behind each vctrl step, so each point
# waits five of them
FIRST_SETTLE = 4e-9
SETTLE = 3e-9
MEASURE = 2e-9
EDGE = 20e-12

# vctrl is the filter's node: its C2 fed through a source resistance, so a step settles in 0.7 ns
SOURCE_OHMS = 200
C2_FARADS = 0.52e-12

# stand-in for a selector input on every ring output: 1 fF of gate plus a wire
LOAD = "{1f+cwire}"

# highest frequency expected in each band, which sets the step at 50 a cycle; a run that beats it fails
EXPECTED_GHZ = {"tt": 5.0, "slow": 4.3, "fast": 5.8}
BAND_SLOWDOWN = 0.08

OUTPUTS = [f"p{k}" for k in range(16)] + ["pdiv", "pc0", "pc8"]

LOCK_RANGE = (2.8e9, 3.6e9)
SUPPLY_STEP = 0.005

# Without shunts Newton, gmin and source stepping fail on some of these decks (the kit models'
# internal nodes go singular), and a transient started from their failed state fails too. The
# operating point is found by a 5 ns transient from rest instead, which the ring's small
# capacitances settle within.
REST_START = "optran 0 0 0 10p 5n 0"


def levels(corner):
    low, high = WINDOW_MARGIN, corner.vdd - WINDOW_MARGIN
    return [low + (high - low) * k / (POINTS - 1) for k in range(POINTS)]


def schedule():
    """Start and end of each measuring window."""
    windows, start = [], FIRST_SETTLE
    for _ in range(POINTS):
        windows.append((start, start + MEASURE))
        start += MEASURE + SETTLE
    return windows


def staircase(values):
    points, time = [(0.0, values[0])], 0.0
    for (start, stop), value, following in zip(schedule(), values, values[1:] + [None]):
        if following is None:
            break
        points.append((stop, value))
        points.append((stop + EDGE, following))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def expected_frequency(corner, band):
    return EXPECTED_GHZ[corner.name] * 1e9 / (1 + BAND_SLOWDOWN * band)


def deck(corner, band, kit, max_step, supply_offset=0.0):
    tstop = schedule()[-1][1]
    bits = [(band >> bit) & 1 for bit in range(3)]
    loads = "\n".join(f"Cload_{name} {name} 0 {LOAD}" for name in OUTPUTS)
    digital = "\n".join(
        f"Vset{name} set_{name} 0 {{vddd*{level}}}\n"
        f"Xbuf_{name} 0 vddd set_{name} {name} BUFx2_ASAP7_75t_R"
        for name, level in [("en", 1)] + [(f"band{bit}", bits[bit]) for bit in range(3)])
    start = " ".join(f"v(xring.n{k})={0 if 1 <= k <= 7 else corner.vdd:.4g}" for k in range(16))
    return f"""ring tuning, band {band}
.include {corner.header}
.include {corner.netlist}
.include {kit}

Vvdda vdda 0 {{vdd+{supply_offset}}}
Vring vdda_ring 0 {{vdd+{supply_offset}}}
Vvddd vddd 0 {{vddd}}

* control inputs through kit buffers
{digital}

Vsource source 0 pwl({staircase(levels(corner))})
Rsource source vctrl {SOURCE_OHMS}
C2 vctrl 0 {{{C2_FARADS}*cfilter_scale}}

Xbias vctrl en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda 0 bias
* the pump's input diode stands in for the pump
Nibias ibias ibias 0 0 nmos_rvt nfin=4 l=40n

Xring vbn vbp band0 band1 band2 {" ".join(OUTPUTS)} vdda_ring 0 ring
{loads}

* the ring starts from a kick and the bias from its operating point
.ic {start}
{spice.OPTIONS}
.control
{REST_START}
tran {max_step:.4g} {tstop:.6g} 0 {max_step:.4g}
wrdata ring.txt v(p0) v(p1) v(p8) v(vctrl) i(Vring)
.endc
.end
"""


def measure(corner, folder, band, max_step):
    tstop = schedule()[-1][1]
    data = spice.waves(os.path.join(folder, "ring.txt"), ["p0", "p1", "p8", "vctrl", "iring"], tstop)
    time, half = data["time"], corner.vdd / 2
    rows = []
    for start, stop in schedule():
        # the summed window times round a few attoseconds past the run's last sample
        stop = min(stop, time[-1])
        rises = waves.crossings(time, data["p0"], half, "rise", start, stop)
        if len(rises) < 3:
            raise spice.SimulationError(f"band {band}: {len(rises)} rising edges of p0 from {start:.3g} s")
        period = waves.mean_period(rises)
        if max_step * 50 > period * 1.0001:
            raise spice.SimulationError(f"band {band}: {period * 1e12:.1f} ps period is under 50 steps of "
                                        f"{max_step * 1e12:.2f} ps")

        # the mode check: p1 one step after p0, p8 half a cycle after it
        next_rise = waves.crossings(time, data["p1"], half, "rise", rises[0], stop)
        opposite = waves.crossings(time, data["p8"], half, "rise", rises[0], stop)
        if not next_rise or not opposite:
            raise spice.SimulationError(f"band {band}: p1 or p8 does not switch")
        step = (next_rise[0] - rises[0]) / period
        half_cycle = (opposite[0] - rises[0]) / period
        if abs(step - 1 / 16) > 0.02 or abs(half_cycle - 0.5) > 0.05:
            raise spice.SimulationError(f"band {band}: phases out of order (p1 at {step:.3f}, p8 at "
                                        f"{half_cycle:.3f} of a cycle)")

        vctrl = waves.mean_over(time, data["vctrl"], start, stop)
        power = -corner.vdd * waves.mean_over(time, data["iring"], rises[0], rises[-1])
        rows.append({"band": band, "vctrl": vctrl, "frequency": 1 / period, "ring_power": power})
    return rows


def run_bands(corner, bands, max_step_for, tag="", supply_offset=0.0):
    kit = spice.kit_cells(["BUFx2_ASAP7_75t_R"], os.path.join(corner.folder, "kit_cells.sp"))
    jobs, steps = [], {}
    for band in bands:
        steps[band] = max_step_for(band)
        folder = os.path.join(corner.folder, f"band{band}{tag}")
        jobs.append((folder, deck(corner, band, kit, steps[band], supply_offset), "ring"))
    spice.run_many(jobs, corner.jobs)
    return {band: measure(corner, job[0], band, steps[band]) for band, job in zip(bands, jobs)}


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
        results = run_bands(corner, bands,
                            lambda band: 1 / (50 * expected_frequency(corner, band)))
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
