"""Measurements on the pump bench's runs: currents, the pfd's charge and reset, preset and leakage."""

from . import waves
from .waves import WaveError


def current_windows(first_settle, settle, state):
    """Per level of the held vctrl: (start, up window, down window), windows as (start, stop).

    Each level settles, then up alone is on for state, then down alone for state.
    """
    for name, value in (("first settle", first_settle), ("settle", settle), ("state", state)):
        if not value > 0:
            raise WaveError(f"{name} {value} is not positive")
    levels, start = [], 0.0
    for index in range(3):
        up_start = start + (first_settle if index == 0 else settle)
        down_start = up_start + state
        levels.append((start, (up_start, down_start), (down_start, down_start + state)))
        start = down_start + state
    return levels


def currents(time, held, supply, windows, span):
    """(up, down) current at each level and the supply current before the first up window.

    held is the current into the source that holds vctrl, which the pump's up
    current raises and its down current lowers. Each current is the mean over
    the last span of its window less the idle mean just before the up window.
    """
    rows = []
    for _, up_window, down_window in windows:
        for window in (up_window, down_window):
            if window[1] - window[0] < span:
                raise WaveError(f"window {window} is shorter than the measured span {span}")
        idle = waves.mean_over(time, held, up_window[0] - span, up_window[0])
        sourced = waves.mean_over(time, held, up_window[1] - span, up_window[1])
        sunk = waves.mean_over(time, held, down_window[1] - span, down_window[1])
        rows.append((sourced - idle, idle - sunk))
    first = windows[0][1][0]
    drawn = -waves.mean_over(time, supply, first - span, first)
    return rows, drawn


def charges(time, sense, groups, period, before):
    """Mean charge into the filter per reference cycle, for each group of reference edges.

    A cycle's charge is the integral of sense over one period starting before
    ahead of its reference edge.
    """
    if not groups or not all(groups):
        raise WaveError("a group of reference edges is empty")
    result = []
    for edges in groups:
        cycles = [waves.mean_over(time, sense, edge - before, edge - before + period) * period for edge in edges]
        result.append(sum(cycles) / len(cycles))
    return result


def reset_width(time, outputs, level, start, edges):
    """Shortest pulse over the pfd's outputs, each of which must pulse at least edges - 1 times."""
    if not outputs:
        raise WaveError("no pfd outputs")
    widths = []
    for name, value in outputs.items():
        rises = waves.crossings(time, value, level, "rise", start)
        falls = waves.crossings(time, value, level, "fall", start)
        found = waves.pulse_widths(rises, falls)
        if len(found) < edges - 1:
            raise WaveError(f"{len(found)} {name} pulses for {edges} reference edges")
        widths += found
    return min(widths)


def powers(time, supplies, vdd, start, stop):
    """Mean power drawn from each supply source between start and stop."""
    return {name: -vdd * waves.mean_over(time, current, start, stop) for name, current in supplies.items()}


def preset_error(vctrl, vint, target):
    """The larger distance of the two filter nodes from the preset level, at the end of the run."""
    for name, value in (("vctrl", vctrl), ("vint", vint), ("preset level", target)):
        if not value:
            raise WaveError(f"no {name} samples")
    return max(abs(vctrl[-1] - target[-1]), abs(vint[-1] - target[-1]))


def leakage(current, points):
    """Largest leakage magnitude over a sweep that must have at least the given points."""
    if len(current) < points:
        raise WaveError(f"leak sweep has {len(current)} points, {points} wanted")
    return max(abs(value) for value in current)
