"""Power drawn from a block's own supply, and a frequency's sensitivity to its supply."""

import math

from .waves import WaveError, mean_over


def mean_power(time, current, supply, edges, periods):
    """Mean power over exactly periods clock periods, from edges[0] to edges[periods].

    current is the current that the block's ammeter carries into the block,
    so a block always draws positive power and a negative result means a
    reversed source.
    """
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1:
        raise WaveError(f"periods = {periods!r} is not a positive whole number")
    if len(edges) < periods + 1:
        raise WaveError(f"{len(edges)} clock edges for {periods} whole periods")
    if not (isinstance(supply, (int, float)) and math.isfinite(supply) and supply > 0):
        raise WaveError(f"supply {supply!r} is not a positive voltage")
    power = supply * mean_over(time, current, edges[0], edges[periods])
    if power < 0:
        raise WaveError(f"negative power {power:.4g} W: the ammeter is reversed")
    return power


def shares(powers):
    """Each block's power as a share of their sum."""
    total = sum(powers.values())
    if not powers or total <= 0:
        raise WaveError("no power to share")
    return {name: value / total for name, value in powers.items()}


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
