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


def steps_pct(currents):
    """Rise from each trim code to the next, in percent; codes in order."""
    if len(currents) < 2:
        raise PumpError(f"{len(currents)} codes, at least two are needed")
    for value in currents:
        check_current(value)
    return [100 * (later / earlier - 1) for earlier, later in zip(currents, currents[1:])]


def droop_pct(ends, middle):
    """Largest fall of the current at the window ends against the middle, in percent.

    A rise at both ends reads negative.
    """
    check_current(middle, "middle current")
    if not ends:
        raise PumpError("no window ends")
    return max(100 * (middle - check_current(end, "end current")) / middle for end in ends)


def charge_sign(lead, lag):
    """+1 when a leading reference adds charge and a lagging one removes it, -1 for the reverse, else 0."""
    for value in (lead, lag):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PumpError(f"charge {value!r} is not a number")
    if lead > 0 > lag:
        return 1
    if lead < 0 < lag:
        return -1
    return 0
