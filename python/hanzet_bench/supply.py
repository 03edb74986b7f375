"""Supply sensitivity of a frequency."""

import math


class SupplyError(Exception):
    pass


def pct_per_10mv(below, above, step):
    """Frequency change per 10 mV, in percent of the mean, from runs at supply - step and + step."""
    for value in (below, above, step):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SupplyError(f"bad value {value!r}")
    if below <= 0 or above <= 0:
        raise SupplyError(f"frequencies must be positive, got {below} and {above}")
    if step <= 0:
        raise SupplyError("the supply step must be positive")
    change = (above - below) / ((above + below) / 2)
    return 100 * change * 0.01 / (2 * step)


def worst_pct_per_10mv(pairs, step):
    """Largest magnitude of pct_per_10mv over (below, above) pairs; no pairs is an error."""
    pairs = list(pairs)
    if not pairs:
        raise SupplyError("no frequency pairs")
    return max(abs(pct_per_10mv(below, above, step)) for below, above in pairs)
