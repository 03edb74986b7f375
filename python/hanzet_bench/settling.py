"""Settling of a node after a step."""


class SettlingError(Exception):
    pass


def settling_time(time, value, target, tolerance, start):
    """Time from start until value last enters target +- tolerance and stays there to the end.

    A wave that ends outside the band, or holds no sample after start, is an error.
    """
    if len(time) != len(value) or not len(time):
        raise SettlingError("no samples")
    if tolerance <= 0:
        raise SettlingError("the tolerance must be positive")
    indices = [index for index, moment in enumerate(time) if moment >= start]
    if not indices:
        raise SettlingError(f"no sample after {start:.4g} s")
    if abs(value[indices[-1]] - target) > tolerance:
        raise SettlingError(f"ends {value[indices[-1]] - target:+.4g} from the target, outside +-{tolerance:.4g}")
    settled = indices[-1]
    for index in reversed(indices):
        if abs(value[index] - target) > tolerance:
            break
        settled = index
    return time[settled] - start
