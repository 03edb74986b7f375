"""Tuning of one band from a vctrl staircase, and the band that the sequencer would keep."""

import math

from . import loopfit, waves
from .loopfit import FitError

BANDS = 8
PRESETS = ("low", "mid", "high")


def schedule(first, settle, measure, points):
    """Start and end of each measuring window of a staircase."""
    if points < 2 or min(first, settle, measure) <= 0:
        raise FitError("a staircase needs two points and positive times")
    windows, start = [], first
    for _ in range(points):
        windows.append((start, start + measure))
        start += measure + settle
    return windows


def staircase(values, windows, edge=20e-12):
    """Source line of a vctrl staircase: each value held to the end of its window, then an edge to the next."""
    if len(values) != len(windows):
        raise FitError(f"{len(values)} levels for {len(windows)} windows")
    points = [(0.0, values[0])]
    for (_, stop), value, following in zip(windows, values, values[1:]):
        points += [(stop, value), (stop + edge, following)]
    text = " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points)
    return f"Vsource source 0 pwl({text})\n"


def levels(low, high, points):
    return [low + (high - low) * k / (points - 1) for k in range(points)]


def measure(ring, bias, windows, half):
    """Frequency of p0 with the mean vctrl, vbn, vbp and ring rail in each window, and the preset levels.

    ring holds time, p0 and vctrl and bias holds vbn, vbp, vring and the
    three preset levels, on the same time axis. The preset levels are averaged
    over the last window, where the bias has long settled.
    """
    time = ring["time"]
    for name, data in (("vbn", bias), ("vbp", bias), ("vring", bias), ("preset_low", bias), ("preset_mid", bias),
                       ("preset_high", bias), ("p0", ring), ("vctrl", ring)):
        if name not in data or len(data[name]) != len(time):
            raise FitError(f"{name} is missing or not on the staircase's time axis")
    points = []
    for start, stop in windows:
        rises = waves.crossings(time, ring["p0"], half, "rise", start, stop)
        if len(rises) < 3:
            raise FitError(f"{len(rises)} rising edges of p0 between {start:.3g} and {stop:.3g} s")
        points.append({
            "frequency": 1 / waves.mean_period(rises),
            "vctrl": waves.mean_over(time, ring["vctrl"], rises[0], rises[-1]),
            "vbn": waves.mean_over(time, bias["vbn"], rises[0], rises[-1]),
            "vbp": waves.mean_over(time, bias["vbp"], rises[0], rises[-1]),
            "vring": waves.mean_over(time, bias["vring"], rises[0], rises[-1]),
        })
    for earlier, later in zip(points, points[1:]):
        if later["vctrl"] <= earlier["vctrl"]:
            raise FitError("vctrl does not rise along the staircase")
    start, stop = windows[-1]
    presets = {name: waves.mean_over(time, bias[f"preset_{name}"], start, stop) for name in PRESETS}
    return points, presets


def tuning(points):
    """Quadratic fit of frequency against vctrl."""
    return loopfit.polyfit([point["vctrl"] for point in points], [point["frequency"] for point in points], 2)


def lock_voltage(points, target, extend=False):
    """vctrl at which the band's fit reaches target.

    Outside the fitted range the answer is -inf or inf, or with extend a
    straight extension along the fit's slope at the nearer end.
    """
    vctrls = [point["vctrl"] for point in points]
    fit = tuning(points)
    for end in (vctrls[0], vctrls[-1]):
        reached = loopfit.polyval(fit, end)
        if (target < reached and end == vctrls[0]) or (target > reached and end == vctrls[-1]):
            if not extend:
                return -math.inf if end == vctrls[0] else math.inf
            slope = fit[1] + 2 * fit[2] * end
            if slope <= 0:
                raise FitError("the band's fit does not rise at the end of its range")
            return end + (target - reached) / slope
    return loopfit.solve_rising(fit, target, vctrls[0], vctrls[-1])


def secant_gain(points, low, high):
    """Kvco as the sequencer takes it, from the frequencies at the low and high presets."""
    if high <= low:
        raise FitError("the high preset is not above the low one")
    fit = tuning(points)
    return (loopfit.polyval(fit, high) - loopfit.polyval(fit, low)) / (high - low)


def search(frequency_at_mid, target, bits=3):
    """Band found by the sequencer's binary search at the middle preset.

    Band 0 is the fastest, so a trial whose divided count still beats the
    reference keeps its bit, and the search ends on the slowest band that
    runs faster than the target at the middle preset (band 0 when none does).
    Returns the band and the trials in order.
    """
    band, trials = 0, []
    for bit in reversed(range(bits)):
        trial = band | (1 << bit)
        trials.append(trial)
        if frequency_at_mid(trial) > target:
            band = trial
    return band, trials


def rooms(lock_here, lock_other, temperature_here, temperature_other, span=(0.0, 100.0)):
    """Room the lock voltage needs below and above itself to stay in lock over the span.

    The lock voltage is taken as straight in temperature through the two
    measurements and moved from the corner's temperature to each end of the
    span, so a corner at one end of the range needs room on one side only.
    """
    if temperature_here == temperature_other:
        raise FitError("the drift needs two temperatures")
    if not (math.isfinite(lock_here) and math.isfinite(lock_other)):
        return math.inf, math.inf
    slope = (lock_other - lock_here) / (temperature_other - temperature_here)
    ends = [lock_here + slope * (end - temperature_here) for end in span]
    return lock_here - min([lock_here] + ends), max([lock_here] + ends) - lock_here


def margin(lock, room, window):
    """Least distance left to a window end once the lock voltage has drifted (room is below, above)."""
    low, high = window
    below, above = room
    return min(lock - below - low, high - above - lock)


def keep_band(found, lock_at, drift_of, window):
    """Band that the sequencer keeps, with its lock voltage and drift.

    The lock voltage of the band found must stay inside the window when it
    drifts by the room below and above it (drift_of gives the pair);
    otherwise the neighbour on that side is tried
    once (a lock voltage too low means the band is too fast, so the next
    slower band, one code up). When neither fits, the sequencer fails its
    calibration: fits is then false and band is the tried one with the most
    margin, so that a run can still show how the loop behaves there.
    """
    low, high = window
    band, tried = found, []
    while len(tried) < 2 and 0 <= band < BANDS:
        lock = lock_at(band)
        room = drift_of(band) if math.isfinite(lock) else (math.inf, math.inf)
        tried.append({"band": band, "lock": lock, "drift": sum(room), "room": room,
                      "margin": margin(lock, room, window)})
        if low + room[0] <= lock <= high - room[1]:
            return dict(tried[-1], fits=True, tried=tried)
        band += 1 if lock < low + room[0] else -1
    best = max(tried, key=lambda entry: entry["margin"])
    if not math.isfinite(best["lock"]):
        raise FitError(f"no band tried reaches the target inside {low:.3f} to {high:.3f} V")
    return dict(best, fits=False, tried=tried)


def describe(tried):
    return ", ".join(f"band {entry['band']} at {entry['lock']:.3f} V with {entry['drift'] * 1e3:.0f} mV drift"
                     for entry in tried)


def nearest_preset(presets, lock):
    """Name of the preset level nearest the lock voltage."""
    if set(presets) != set(PRESETS):
        raise FitError(f"preset levels {sorted(presets)}, expected {list(PRESETS)}")
    return min(PRESETS, key=lambda name: abs(presets[name] - lock))
