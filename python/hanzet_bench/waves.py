"""Edge and period measurements on ngspice waveforms."""

import math


class WaveError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written for the vectors in names.

    wrdata writes a time column before every vector, so a file of n vectors
    has 2n columns. Returns a dict with 'time' and one list per name.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error

    columns = 2 * len(names)
    time, values = [], [[] for _ in names]
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise WaveError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from error
        if any(math.isnan(x) or math.isinf(x) for x in numbers):
            raise WaveError(f"{path}:{number}: value is not finite")
        time.append(numbers[0])
        for index in range(len(names)):
            values[index].append(numbers[2 * index + 1])

    if len(time) < 2:
        raise WaveError(f"{path}: fewer than two points")
    for earlier, later in zip(time, time[1:]):
        if later < earlier:
            raise WaveError(f"{path}: time runs backwards at {later}")

    result = {"time": time}
    result.update(zip(names, values))
    return result


def crossings(time, value, level, edge="rise", start=None, stop=None):
    """Times at which value crosses level, by linear interpolation.

    edge is 'rise' or 'fall'. A sample exactly on the level counts once, on
    the side that it leaves.
    """
    if edge not in ("rise", "fall"):
        raise WaveError(f"unknown edge {edge!r}")
    if len(time) != len(value):
        raise WaveError("time and value differ in length")

    sign = 1.0 if edge == "rise" else -1.0
    found = []
    for index in range(1, len(time)):
        before = sign * (value[index - 1] - level)
        after = sign * (value[index] - level)
        if before < 0.0 <= after and not (after == 0.0 and index + 1 < len(time)
                                          and sign * (value[index + 1] - level) <= 0.0):
            span = after - before
            moment = time[index - 1] + (time[index] - time[index - 1]) * (-before / span)
            if start is not None and moment < start:
                continue
            if stop is not None and moment > stop:
                continue
            found.append(moment)
    return found


def differences(times):
    return [later - earlier for earlier, later in zip(times, times[1:])]


def mean_period(times):
    """Mean spacing of a list of edge times (at least two)."""
    if len(times) < 2:
        raise WaveError(f"{len(times)} edges, at least two are needed")
    return (times[-1] - times[0]) / (len(times) - 1)


def frequency(time, value, level, start=None, stop=None, edges=3):
    """Mean frequency from rising crossings, with at least the given number of edges."""
    rising = crossings(time, value, level, "rise", start, stop)
    if len(rising) < edges:
        raise WaveError(f"{len(rising)} rising edges between {start} and {stop}, need {edges}")
    return 1.0 / mean_period(rising)


def differential_crossings(time, plus, minus, edge="rise", start=None, stop=None):
    """Crossings of plus - minus through zero."""
    difference = [p - m for p, m in zip(plus, minus)]
    return crossings(time, difference, 0.0, edge, start, stop)


def pulse_widths(rises, falls):
    """High times: each rise paired with the first fall after it."""
    widths = []
    position = 0
    for rise in rises:
        while position < len(falls) and falls[position] <= rise:
            position += 1
        if position == len(falls):
            break
        widths.append(falls[position] - rise)
    return widths


def value_at(time, value, moment):
    """Linear interpolation of value at one moment inside the record."""
    if moment < time[0] or moment > time[-1]:
        raise WaveError(f"{moment} lies outside {time[0]} to {time[-1]}")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= moment:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return value[low]
    share = (moment - time[low]) / (time[high] - time[low])
    return value[low] + share * (value[high] - value[low])


def mean_over(time, value, start, stop):
    """Time average of value between start and stop (trapezoids)."""
    if not (time[0] <= start < stop <= time[-1]):
        raise WaveError(f"window {start} to {stop} outside the record")
    points = [(start, value_at(time, value, start))]
    points += [(t, v) for t, v in zip(time, value) if start < t < stop]
    points.append((stop, value_at(time, value, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2.0 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def worst(values, key=abs):
    """The entry of values with the largest key, first one on a tie."""
    if not values:
        raise WaveError("no values to pick a worst from")
    best = values[0]
    for candidate in values[1:]:
        if key(candidate) > key(best):
            best = candidate
    return best
