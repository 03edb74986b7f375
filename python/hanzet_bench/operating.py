"""The band and control voltage at which the ring runs at a target frequency."""

import os

from . import loopfit, spice, synthesis, tuning, waves
from .synthesis import RAIL_SETTLE


class OperatingError(Exception):
    pass


BANDS = list(range(8))


def lock_point(curves, target):
    """Band whose crossing of target lies nearest the middle of its sweep, and the vctrl there.

    The band is chosen on chords; the vctrl comes from a quadratic through
    that band's points.
    """
    point = tuning.operating_point(curves, target)
    if point is None:
        raise OperatingError(f"no band reaches {target / 1e9:.3f} GHz (measured {sorted(curves)})")
    band = point[0]
    vctrls = [vctrl for vctrl, _ in curves[band]]
    frequencies = [frequency for _, frequency in curves[band]]
    degree = 2 if len(vctrls) > 2 else 1
    try:
        vctrl = loopfit.solve_rising(loopfit.polyfit(vctrls, frequencies, degree), target, vctrls[0], vctrls[-1])
    except loopfit.FitError:
        vctrl = point[1]
    return band, vctrl


def refine(measure, vctrl, target, span=0.05):
    """vctrl for target from two runs at a fixed control voltage, span apart around vctrl.

    measure(list of vctrl) returns their frequencies. The ring bench's
    staircase integrates with a step of a fiftieth of the band's fastest
    cycle, which reads the ring up to 1.4% slow (band 5 at tt, about 40 mV
    of vctrl), so the fit only places these two points.
    """
    if not span > 0:
        raise OperatingError(f"span {span} is not positive")
    points = [vctrl - span / 2, vctrl + span / 2]
    low, high = measure(points)
    if not high > low > 0:
        raise OperatingError(f"frequency does not rise with vctrl: {low:.4g} Hz at {points[0]:.4g} V, "
                             f"{high:.4g} Hz at {points[1]:.4g} V")
    return points[0] + (target - low) * span / (high - low)


# runs at a fixed control voltage: the rail's settling, then a short window of ring cycles
FIXED_MEASURE = 1.0e-9
FIXED_STEP = 2e-12


def fixed_frequencies(corner, kit, band, vctrls, prefix="fixed", max_step=FIXED_STEP, urgent=False):
    """Ring frequency at each fixed control voltage, one short run of the band_search deck each."""
    tstop = RAIL_SETTLE + FIXED_MEASURE
    jobs = []
    for index, vctrl in enumerate(vctrls):
        folder = os.path.join(corner.folder, f"{prefix}{index}")
        spice.write_includes(folder, corner, kit)
        values = {"band": band, "vctrl": f"{vctrl:.6g}", "tstop": f"{tstop:.6g}", "max_step": f"{max_step:.3g}"}
        jobs.append((folder, spice.load_deck("band_search", values), "ring"))
    spice.run_many(jobs, corner.jobs, urgent=urgent)
    frequencies = []
    for folder, _, _ in jobs:
        data = spice.waves(os.path.join(folder, "ring.txt"), ["p0"], tstop)
        frequencies.append(waves.frequency(data["time"], data["p0"], corner.vdd / 2, RAIL_SETTLE, tstop))
    return frequencies


# The band_search deck starts from a transient operating point, and its ring runs within 0.05% of
# its final period from the first cycle (band 2 at slow), so 1 ns of it gives a timing run its start.
START_RUN = 1.0e-9


def start_state(corner, kit, band, vctrl, max_step=FIXED_STEP, name="start"):
    """.ic lines of the rail and bias for timing runs at band and vctrl, from a short band_search run."""
    folder = os.path.join(corner.folder, name)
    spice.write_includes(folder, corner, kit)
    values = {"band": band, "vctrl": f"{vctrl:.6g}", "tstop": f"{START_RUN:.6g}", "max_step": f"{max_step:.3g}"}
    spice.run(folder, spice.load_deck("band_search", values), "ring")
    try:
        with open(os.path.join(folder, "ring_nodes.txt")) as handle:
            text = handle.read()
    except OSError as error:
        raise spice.SimulationError(f"the start run left no node voltages: {error}") from None
    return synthesis.start_conditions(text)


def ring_lock_point(corner, kit, target):
    """Band for target nearest mid-window from ring staircases, then its vctrl from two fixed runs.

    A binary search at the middle of the window (fixed-vctrl runs, as
    middle_search makes them) finds the two bands that bracket target there,
    and only those two get staircases. Returns the band, the refined vctrl
    and the staircase's own estimate.
    """
    bench = spice.bench_module("ring")
    _, found = binary_band(lambda band: middle_frequency(corner, kit, band, FIXED_STEP), target)
    rows = bench.run_bands(corner, bracket(found, target),
                           lambda band: 1 / (50 * bench.expected_frequency(corner, band)), "_fit")
    band, fitted = lock_point({band: [(row["vctrl"], row["frequency"]) for row in rows[band]] for band in rows},
                              target)
    vctrl = refine(lambda points: fixed_frequencies(corner, kit, band, points), fitted, target)
    return band, vctrl, fitted


# band search at the middle preset, then a second point in the chosen band for its slope
SEARCH_MEASURE = 0.8e-9
SLOPE_STEP = 0.08
MIDDLE = 0.5
WINDOW_MARGIN = 0.15
SEARCH_BITS = [4, 2, 1]


def search_runs(corner, kit, name, band, vctrl, max_step):
    folder = os.path.join(corner.folder, name)
    tstop = RAIL_SETTLE + SEARCH_MEASURE
    spice.write_includes(folder, corner, kit)
    values = {"band": band, "vctrl": f"{vctrl:.6g}", "tstop": f"{tstop:.6g}", "max_step": f"{max_step:.3g}"}
    return folder, spice.load_deck("band_search", values), tstop


def search_frequency(corner, folder, tstop):
    data = spice.waves(os.path.join(folder, "ring.txt"), ["p0"], tstop)
    return waves.frequency(data["time"], data["p0"], corner.vdd / 2, RAIL_SETTLE, tstop, edges=2)


def middle_frequency(corner, kit, band, max_step):
    """The ring's frequency in band with vctrl at the middle of the window, from one band_search run."""
    folder, deck, tstop = search_runs(corner, kit, f"search{band}", band, MIDDLE * corner.vdd, max_step)
    spice.run(folder, deck, "ring")
    return search_frequency(corner, folder, tstop)


def binary_band(measure, target, bits=SEARCH_BITS):
    """Band nearest target from a binary search over the band code, as hanzet_seq makes it.

    measure(band) returns the ring's frequency. Each trial bit is kept while
    the band is still faster than target (band code 0 is the fastest), which
    leaves the slowest band above target, and the band after it is then the
    other trial that brackets target. Band 0 is measured as well when no band
    is faster. Returns the band and {band: frequency} of every band measured.
    """
    found = {}
    code = 0
    for bit in bits:
        trial = code | bit
        found[trial] = measure(trial)
        if found[trial] > target:
            code = trial
    if code not in found:
        found[code] = measure(code)

    ordered = sorted(found)
    if any(found[slower] >= found[faster] for faster, slower in zip(ordered, ordered[1:])):
        listed = ", ".join(f"band {band} {found[band] / 1e9:.4f} GHz" for band in ordered)
        raise OperatingError(f"the ring's frequency does not fall with the band code: {listed}")
    candidates = [band for band in bracket(found, target) if band in found]
    return min(candidates, key=lambda band: abs(found[band] - target)), found


def bracket(found, target, bands=BANDS):
    """The neighbouring bands whose frequencies at the middle of the window bracket target.

    found is {band: frequency at the middle} from binary_band. Every band's
    frequency rises with vctrl and falls with the band code, so the slowest
    band above target crosses it below the middle and the next band above
    the middle, and every other band crosses farther out: only these two can
    cross nearest the middle. At an end of the bank there is one.
    """
    faster = [band for band, frequency in found.items() if frequency > target]
    if not faster:
        return [bands[0]]
    slowest = max(faster)
    return [slowest] + ([slowest + 1] if slowest + 1 <= bands[-1] else [])


def middle_search(corner, kit, target, max_step=FIXED_STEP):
    """Band nearest target at the middle preset, then vctrl for target on a chord in that band.

    Returns the band, the vctrl (kept WINDOW_MARGIN inside the rails) and the
    frequency that the chord expects there.
    """
    vctrl = MIDDLE * corner.vdd
    band, found = binary_band(lambda band: middle_frequency(corner, kit, band, max_step), target)
    frequency = found[band]

    other = vctrl + (SLOPE_STEP if frequency < target else -SLOPE_STEP)
    folder, deck, tstop = search_runs(corner, kit, "slope", band, other, max_step)
    spice.run(folder, deck, "ring")
    slope = (search_frequency(corner, folder, tstop) - frequency) / (other - vctrl)
    if not slope > 0:
        raise OperatingError(f"band {band}: frequency does not rise with vctrl")
    chosen = min(max(vctrl + (target - frequency) / slope, WINDOW_MARGIN), corner.vdd - WINDOW_MARGIN)
    return band, chosen, frequency + slope * (chosen - vctrl)
