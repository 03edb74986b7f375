"""Tuning-curve figures of a banded oscillator."""

import math

from . import waves


class TuningError(Exception):
    pass


def check_curve(curve):
    """A curve is a list of (vctrl, frequency) pairs with vctrl strictly rising."""
    if len(curve) < 2:
        raise TuningError(f"a curve needs at least two points, got {len(curve)}")
    for point in curve:
        if len(point) != 2 or not all(isinstance(x, (int, float)) and math.isfinite(x) for x in point):
            raise TuningError(f"bad point {point!r}")
        if point[1] <= 0:
            raise TuningError(f"frequency {point[1]} is not positive")
    for (v0, _), (v1, _) in zip(curve, curve[1:]):
        if v1 <= v0:
            raise TuningError(f"vctrl does not rise at {v1}")
    return curve


def span(curve):
    """Lowest and highest frequency of a curve."""
    check_curve(curve)
    frequencies = [f for _, f in curve]
    return min(frequencies), max(frequencies)


def slopes(curve):
    """Chord slopes between neighbouring points, in frequency per volt."""
    check_curve(curve)
    return [(f1 - f0) / (v1 - v0) for (v0, f0), (v1, f1) in zip(curve, curve[1:])]


def slopes_within(curve, low, high):
    """Chord slopes of the chords that reach into the frequency range low to high."""
    if not low < high:
        raise TuningError(f"empty range {low} to {high}")
    found = []
    for ((v0, f0), (v1, f1)), slope in zip(zip(curve, curve[1:]), slopes(curve)):
        if max(f0, f1) >= low and min(f0, f1) <= high:
            found.append(slope)
    return found


def overlap_share(first, second):
    """Common frequency range of two curves as a share of the narrower one's span.

    Negative when the two ranges leave a gap. A curve with no span fails.
    """
    low_a, high_a = span(first)
    low_b, high_b = span(second)
    narrower = min(high_a - low_a, high_b - low_b)
    if narrower <= 0:
        raise TuningError("a curve has no span")
    return (min(high_a, high_b) - max(low_a, low_b)) / narrower


def least_overlap(curves):
    """Least overlap share of neighbouring curves (band k and band k+1)."""
    if len(curves) < 2:
        raise TuningError("at least two curves are needed")
    shares = [overlap_share(a, b) for a, b in zip(curves, curves[1:])]
    position = min(range(len(shares)), key=lambda index: shares[index])
    return shares[position], position


def crossing(curve, target):
    """vctrl at which a curve reaches target, and the chord slope there.

    Returns None when target lies outside the curve.
    """
    check_curve(curve)
    for (v0, f0), (v1, f1) in zip(curve, curve[1:]):
        if min(f0, f1) <= target <= max(f0, f1) and f1 != f0:
            share = (target - f0) / (f1 - f0)
            return v0 + share * (v1 - v0), (f1 - f0) / (v1 - v0)
    return None


def operating_point(curves, target):
    """Band, vctrl and slope that reach target nearest the middle of the window.

    curves maps band to curve. Returns None when no band reaches target.
    """
    best = None
    for band, curve in curves.items():
        found = crossing(curve, target)
        if found is None:
            continue
        middle = (curve[0][0] + curve[-1][0]) / 2
        distance = abs(found[0] - middle)
        if best is None or distance < best[0]:
            best = (distance, band, found[0], found[1])
    if best is None:
        return None
    return best[1], best[2], best[3]


def ring_points(data, windows, half, vdd, max_step, band):
    """Frequency, mean vctrl and ring power in each window of a ring run.

    data holds time, p0, p1, p8, vctrl and iring (the ring supply's current,
    negative while it delivers power). Every window must show the 16-phase
    mode (p1 a sixteenth of a cycle after p0, p8 half a cycle after it) and
    at least 50 time steps a cycle.
    """
    time = data["time"]
    rows = []
    for start, stop in windows:
        # the summed window times round a few attoseconds past the run's last sample
        stop = min(stop, time[-1])
        rises = waves.crossings(time, data["p0"], half, "rise", start, stop)
        if len(rises) < 3:
            raise TuningError(f"band {band}: {len(rises)} rising edges of p0 from {start:.3g} s")
        period = waves.mean_period(rises)
        if max_step * 50 > period * 1.0001:
            raise TuningError(f"band {band}: {period * 1e12:.1f} ps period is under 50 steps of "
                              f"{max_step * 1e12:.2f} ps")

        # the mode check
        next_rise = waves.crossings(time, data["p1"], half, "rise", rises[0], stop)
        opposite = waves.crossings(time, data["p8"], half, "rise", rises[0], stop)
        if not next_rise or not opposite:
            raise TuningError(f"band {band}: p1 or p8 does not switch")
        step = (next_rise[0] - rises[0]) / period
        half_cycle = (opposite[0] - rises[0]) / period
        if abs(step - 1 / 16) > 0.02 or abs(half_cycle - 0.5) > 0.05:
            raise TuningError(f"band {band}: phases out of order (p1 at {step:.3f}, p8 at {half_cycle:.3f} of a cycle)")

        vctrl = waves.mean_over(time, data["vctrl"], start, stop)
        power = -vdd * waves.mean_over(time, data["iring"], rises[0], rises[-1])
        rows.append({"band": band, "vctrl": vctrl, "frequency": 1 / period, "ring_power": power})
    return rows
