"""Block figures for the loop model: the bias pole, the pfd's overlap, the lock drift and the leakage."""

import math

from . import bandfit


class BlockError(Exception):
    pass


def single_pole(time, value, start, low=0.2, high=0.8, tail=0.1):
    """Time constant of a step response after start, from the slope of log(1 - settled share).

    The response is taken as settled over the last tail share of the record,
    and its mean there is the final value, so the record must run on for six
    time constants after the step. Points between low and high of
    the way to it are fitted, so the step's own edge and any delay drop out.
    """
    if len(time) != len(value) or len(time) < 10:
        raise BlockError("too few points in the step response")
    before = [v for t, v in zip(time, value) if t < start]
    if not before:
        raise BlockError("no point before the step")
    initial = before[-1]
    cut = time[-1] - tail * (time[-1] - start)
    settled = [v for t, v in zip(time, value) if t >= cut]
    final = sum(settled) / len(settled)
    step = final - initial
    if step == 0 or max(abs(v - final) for v in settled) > 0.05 * abs(step):
        raise BlockError("the response has not settled by the end of the run")
    xs, ys = [], []
    for t, v in zip(time, value):
        share = (v - initial) / step
        if t > start and low <= share <= high:
            xs.append(t)
            ys.append(math.log(1 - share))
    if len(xs) < 3:
        raise BlockError(f"{len(xs)} points between {low} and {high} of the step, at least 3 needed")
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    if slope >= 0:
        raise BlockError("the response moves away from its final value")
    tau = -1 / slope
    if 6 * tau > time[-1] - start:
        raise BlockError(f"the run ends {(time[-1] - start) / tau:.1f} time constants after the step, 6 needed")
    return tau


def overlaps(up_rises, up_falls, down_rises, down_falls):
    """Width of each overlap of an up pulse with a down pulse (s), pulses paired in order."""
    pulses = []
    for rises, falls, name in ((up_rises, up_falls, "up"), (down_rises, down_falls, "down")):
        found = []
        for rise in rises:
            after = [fall for fall in falls if fall > rise]
            if not after:
                raise BlockError(f"an {name} pulse at {rise:.4g} s does not end")
            found.append((rise, after[0]))
        pulses.append(found)
    widths = []
    for up in pulses[0]:
        for down in pulses[1]:
            width = min(up[1], down[1]) - max(up[0], down[0])
            if width > 0:
                widths.append(width)
    if not widths:
        raise BlockError("no up pulse overlaps a down pulse")
    return widths


def lock_voltage(curve, target):
    """vctrl at which a rising curve of (vctrl, frequency) reaches target, straight past its ends."""
    if len(curve) < 2:
        raise BlockError("a curve needs two points")
    ordered = sorted(curve)
    for (v0, f0), (v1, f1) in zip(ordered, ordered[1:]):
        if f1 <= f0:
            raise BlockError("the curve does not rise")
    if target < ordered[0][1]:
        (v0, f0), (v1, f1) = ordered[0], ordered[1]
    elif target > ordered[-1][1]:
        (v0, f0), (v1, f1) = ordered[-2], ordered[-1]
    else:
        for (v0, f0), (v1, f1) in zip(ordered, ordered[1:]):
            if f0 <= target <= f1:
                break
    return v0 + (target - f0) * (v1 - v0) / (f1 - f0)


def lock_room(curve, temperature, other_curve, other_temperature, target, span=(0.0, 100.0)):
    """Room that the lock voltage needs below and above itself to stay locked over span."""
    if temperature == other_temperature:
        raise BlockError("the two curves are at one temperature")
    return bandfit.rooms(lock_voltage(curve, target), lock_voltage(other_curve, target), temperature,
                         other_temperature, span)


def interpolate(points, x):
    """Straight-line value at x of (x, y) points, held at the ends."""
    ordered = sorted(points)
    if not ordered:
        raise BlockError("no points")
    if x <= ordered[0][0]:
        return ordered[0][1]
    if x >= ordered[-1][0]:
        return ordered[-1][1]
    for (x0, y0), (x1, y1) in zip(ordered, ordered[1:]):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise BlockError(f"{x} is not covered")
