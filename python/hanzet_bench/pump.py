"""Charge-pump figures from measured up and down currents."""

import math


class PumpError(Exception):
    pass


def check_current(value, name="current"):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PumpError(f"{name} {value!r} is not a number")
    if value <= 0:
        raise PumpError(f"{name} {value!r} is not positive: a switch is reversed or dead")
    return value


def mismatch_pct(up, down):
    """Difference of the up and down currents as a share of their mean."""
    check_current(up, "up current")
    check_current(down, "down current")
    return 100 * abs(up - down) / ((up + down) / 2)


def worst_mismatch_pct(pairs):
    """Largest mismatch over (up, down) pairs."""
    if not pairs:
        raise PumpError("no current pairs")
    return max(mismatch_pct(up, down) for up, down in pairs)


def droop_pct(ends, middle):
    """Largest fall of the current at the window ends against the middle, in percent.

    A rise at both ends reads negative.
    """
    check_current(middle, "middle current")
    if not ends:
        raise PumpError("no window ends")
    return max(100 * (middle - check_current(end, "end current")) / middle for end in ends)
