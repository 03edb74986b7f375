"""The band and control voltage at which the ring runs at a target frequency."""

from . import loopfit, tuning


class OperatingError(Exception):
    pass


BANDS = list(range(8))
FIRST = [3, 4]


def reaches(curve, target):
    frequencies = [frequency for _, frequency in curve]
    return min(frequencies) <= target <= max(frequencies)


def next_bands(curves, target, bands=BANDS):
    """Bands still to be measured before every band that reaches target is known.

    Band code 0 is the fastest. The measured bands must be neighbours; the
    search stops on each side at a band that misses target on that side or at
    the end of the bank.
    """
    if not curves:
        return list(FIRST)
    measured = sorted(curves)
    if measured != list(range(measured[0], measured[-1] + 1)):
        raise OperatingError(f"measured bands {measured} are not neighbours")
    wanted = []
    fastest, slowest = measured[0], measured[-1]
    if fastest > bands[0] and min(f for _, f in curves[fastest]) <= target:
        wanted.append(fastest - 1)
    if slowest < bands[-1] and max(f for _, f in curves[slowest]) >= target:
        wanted.append(slowest + 1)
    return wanted


def lock_point(curves, target):
    """Band whose crossing of target lies nearest the middle of its sweep, and the vctrl there.

    The band is chosen on chords; the vctrl comes from a quadratic through
    that band's points.
    """
    point = tuning.operating_point(curves, target)
    if point is None:
        raise OperatingError(f"no band reaches {target / 1e9:.3f} GHz (measured {sorted(curves)})")
    band = point[0]
    vctrls = [vctrl for vctrl, _ in curves[band]]
    frequencies = [frequency for _, frequency in curves[band]]
    degree = 2 if len(vctrls) > 2 else 1
    try:
        vctrl = loopfit.solve_rising(loopfit.polyfit(vctrls, frequencies, degree), target, vctrls[0], vctrls[-1])
    except loopfit.FitError:
        vctrl = point[1]
    return band, vctrl


def search(measure, target, bands=BANDS):
    """Measure bands with measure(list of bands) -> {band: curve} until the lock point is known."""
    curves = {}
    wanted = next_bands(curves, target, bands)
    while wanted:
        found = measure(wanted)
        missing = sorted(set(wanted) - set(found))
        if missing:
            raise OperatingError(f"bands {missing} were not measured")
        curves.update({band: found[band] for band in wanted})
        wanted = next_bands(curves, target, bands)
    return lock_point(curves, target), curves


def refine(measure, vctrl, target, span=0.05):
    """vctrl for target from two runs at a fixed control voltage, span apart around vctrl.

    measure(list of vctrl) returns their frequencies. The ring bench's
    staircase integrates with a step of a fiftieth of the band's fastest
    cycle, which reads the ring up to 1.4% slow (band 5 at tt, about 40 mV
    of vctrl), so the fit only places these two points.
    """
    if not span > 0:
        raise OperatingError(f"span {span} is not positive")
    points = [vctrl - span / 2, vctrl + span / 2]
    low, high = measure(points)
    if not high > low > 0:
        raise OperatingError(f"frequency does not rise with vctrl: {low:.4g} Hz at {points[0]:.4g} V, "
                             f"{high:.4g} Hz at {points[1]:.4g} V")
    return points[0] + (target - low) * span / (high - low)
