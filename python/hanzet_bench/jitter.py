"""Period jitter that a disturbance adds, from runs with and without it."""

import math

from .waves import WaveError


def check_periods(periods, name):
    if len(periods) < 2:
        raise WaveError(f"{name}: {len(periods)} periods, at least two are needed")
    for value in periods:
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise WaveError(f"{name}: period {value!r} is not a positive number")


def added_periods(clean, disturbed, step):
    """Each disturbed period less the same period of the clean run.

    Both runs must hold the same number of periods. A difference of half a
    step or more means that an edge was lost or added, so the periods would
    be paired wrongly, and it fails.
    """
    check_periods(clean, "clean run")
    check_periods(disturbed, "disturbed run")
    if len(clean) != len(disturbed):
        raise WaveError(f"{len(disturbed)} disturbed periods against {len(clean)} clean ones")
    if not step > 0:
        raise WaveError(f"step {step} is not positive")
    added = [later - earlier for earlier, later in zip(clean, disturbed)]
    for index, value in enumerate(added):
        if abs(value) >= step / 2:
            raise WaveError(f"period {index} moved {value * 1e12:.1f} ps, half a step or more: "
                            f"the runs are not paired")
    return added


def peak_to_peak(values):
    if not values:
        raise WaveError("no values")
    return max(values) - min(values)


def worst_added(clean, runs, step):
    """Largest peak-to-peak of the added periods over the disturbed runs, and that run's name.

    runs maps a name to its periods.
    """
    if not runs:
        raise WaveError("no disturbed runs")
    spreads = {name: peak_to_peak(added_periods(clean, periods, step)) for name, periods in runs.items()}
    name = max(spreads, key=lambda key: spreads[key])
    return spreads[name], name
