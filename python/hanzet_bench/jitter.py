"""Period jitter that a disturbance adds, from runs with and without it."""

import math

from .waves import WaveError


def check_periods(periods, name):
    if len(periods) < 2:
        raise WaveError(f"{name}: {len(periods)} periods, at least two are needed")
    for value in periods:
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise WaveError(f"{name}: period {value!r} is not a positive number")


def added_periods(clean, disturbed):
    """Each disturbed period less the same period of the clean run.

    Both runs must hold the same number of periods. A lost or added edge
    moves a period by half a clean period or more, so the runs would be
    paired wrongly, and that fails. A move of a ring step or two is kept,
    because it is what a late or early phase pick under ripple looks like.
    """
    check_periods(clean, "clean run")
    check_periods(disturbed, "disturbed run")
    if len(clean) != len(disturbed):
        raise WaveError(f"{len(disturbed)} disturbed periods against {len(clean)} clean ones")
    added = [later - earlier for earlier, later in zip(clean, disturbed)]
    for index, (period, value) in enumerate(zip(clean, added)):
        if abs(value) >= period / 2:
            raise WaveError(f"period {index} moved {value * 1e12:.1f} ps, half a period or more: "
                            f"the runs are not paired")
    return added


def peak_to_peak(values):
    if not values:
        raise WaveError("no values")
    return max(values) - min(values)


def midpoints(edges):
    """Time halfway through each period between consecutive edges."""
    return [(earlier + later) / 2 for earlier, later in zip(edges, edges[1:])]


# a ripple fit needs spare points beyond its three unknowns, and a spread of the ripple's phase
LEAST_POINTS = 5
LEAST_CYCLES = 0.5
LEAST_SPREAD = 1e-3


def solve(matrix, vector):
    """Solution of a small linear system by elimination with partial pivoting."""
    size = len(vector)
    matrix = [list(row) for row in matrix]
    vector = list(vector)
    for pivot in range(size):
        best = max(range(pivot, size), key=lambda row: abs(matrix[row][pivot]))
        matrix[pivot], matrix[best] = matrix[best], matrix[pivot]
        vector[pivot], vector[best] = vector[best], vector[pivot]
        for row in range(size):
            if row != pivot:
                share = matrix[row][pivot] / matrix[pivot][pivot]
                matrix[row] = [a - share * b for a, b in zip(matrix[row], matrix[pivot])]
                vector[row] -= share * vector[pivot]
    return [vector[row] / matrix[row][row] for row in range(size)]


def determinant(matrix):
    (a, b, c), (d, e, f), (g, h, i) = matrix
    return a * (e * i - f * h) - b * (d * i - f * g) + c * (d * h - e * g)


def fit_ripple(times, values, frequency):
    """Least-squares sinusoid of a known frequency through values taken at times.

    values = a sin(2 pi f t) + b cos(2 pi f t) + offset. Returns the
    peak-to-peak 2 sqrt(a^2 + b^2), the phase in degrees of
    sin(2 pi f t + phase) against a ripple sin(2 pi f t) from t = 0, the
    offset, and the rms of what the fit leaves. Too few points, a span of
    under half a ripple cycle, or times that sample too few of the ripple's
    phases (a spacing near a whole ripple period) cannot decide the fit, and
    fail.
    """
    if len(times) != len(values):
        raise WaveError(f"{len(values)} values at {len(times)} times")
    if len(times) < LEAST_POINTS:
        raise WaveError(f"{len(times)} points, at least {LEAST_POINTS} are needed for a ripple fit")
    for value in list(times) + list(values) + [frequency]:
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise WaveError(f"{value!r} is not a number")
    if not frequency > 0:
        raise WaveError(f"ripple frequency {frequency} is not positive")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WaveError("times do not rise")
    cycles = (times[-1] - times[0]) * frequency
    if cycles < LEAST_CYCLES:
        raise WaveError(f"the points span {cycles:.3g} of a ripple cycle, at least {LEAST_CYCLES} are needed")

    angles = [2 * math.pi * frequency * moment for moment in times]
    columns = [[math.sin(angle) for angle in angles], [math.cos(angle) for angle in angles], [1.0] * len(angles)]
    count = len(angles)
    matrix = [[sum(x * y for x, y in zip(first, second)) / count for second in columns] for first in columns]
    if determinant(matrix) < LEAST_SPREAD:
        raise WaveError("the times sample too few phases of the ripple to separate sine, cosine and offset")
    vector = [sum(x * y for x, y in zip(column, values)) / count for column in columns]
    sine, cosine, offset = solve(matrix, vector)

    left = [value - (sine * math.sin(angle) + cosine * math.cos(angle) + offset)
            for angle, value in zip(angles, values)]
    return {
        "pp": 2 * math.hypot(sine, cosine),
        "phase_deg": math.degrees(math.atan2(cosine, sine)),
        "offset": offset,
        "residual_rms": math.sqrt(sum(value * value for value in left) / count),
    }


def worst_phase_pp(fits):
    """Peak-to-peak of the summed sinusoids at their worst relative phase: the sum of their peak-to-peaks."""
    if not fits:
        raise WaveError("no ripple fits")
    return sum(fit["pp"] for fit in fits.values())


def ripple_pp(rails, fits, added):
    """The ripple figure: the larger of the summed fitted peak-to-peaks and the summed raw ones.

    The fit leaves out whatever is not at the ripple frequency, such as a
    single period a ring step long, and the raw spread of eight samples can
    miss a sinusoid's peak, so the figure takes whichever reads more. fits
    and added must hold exactly the rails named.
    """
    if not rails:
        raise WaveError("no rails")
    for name, table in (("fits", fits), ("added periods", added)):
        if set(table) != set(rails):
            raise WaveError(f"{name} of {sorted(table)}, rails {sorted(rails)} wanted")
    for rail in rails:
        for value in [fits[rail].get("pp")] + list(added[rail]):
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise WaveError(f"{rail}: {value!r} is not a number")
    raw = sum(peak_to_peak(added[rail]) for rail in rails)
    return max(worst_phase_pp(fits), raw)
