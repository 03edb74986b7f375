"""Fits of the loop bench: ring gain, pump trim and edge pairing."""

import math

from .waves import WaveError


class FitError(Exception):
    pass


def polyfit(xs, ys, degree):
    """Least-squares polynomial, coefficients from the constant term up."""
    if len(xs) != len(ys):
        raise FitError("x and y differ in length")
    if len(xs) <= degree:
        raise FitError(f"{len(xs)} points cannot fit degree {degree}")
    size = degree + 1
    matrix = [[sum(x ** (row + col) for x in xs) for col in range(size)] for row in range(size)]
    vector = [sum(y * x ** row for x, y in zip(xs, ys)) for row in range(size)]
    for pivot in range(size):
        best = max(range(pivot, size), key=lambda row: abs(matrix[row][pivot]))
        if abs(matrix[best][pivot]) < 1e-300:
            raise FitError("points do not determine the polynomial")
        matrix[pivot], matrix[best] = matrix[best], matrix[pivot]
        vector[pivot], vector[best] = vector[best], vector[pivot]
        for row in range(size):
            if row != pivot:
                share = matrix[row][pivot] / matrix[pivot][pivot]
                matrix[row] = [a - share * b for a, b in zip(matrix[row], matrix[pivot])]
                vector[row] -= share * vector[pivot]
    return [vector[row] / matrix[row][row] for row in range(size)]


def polyval(coefficients, x):
    return sum(c * x ** power for power, c in enumerate(coefficients))


def spice_poly(coefficients, variable):
    """The polynomial as an ngspice expression in variable."""
    terms = [f"({c:.9e})*pow({variable},{power})" if power > 1 else
             (f"({c:.9e})*{variable}" if power == 1 else f"({c:.9e})")
             for power, c in enumerate(coefficients)]
    return "+".join(terms)


def solve_rising(coefficients, target, low, high, steps=60):
    """x in [low, high] where a rising polynomial reaches target, by bisection."""
    below = polyval(coefficients, low) - target
    above = polyval(coefficients, high) - target
    if below > 0 or above < 0:
        raise FitError(f"target {target:.4g} lies outside {polyval(coefficients, low):.4g} "
                       f"to {polyval(coefficients, high):.4g}")
    for _ in range(steps):
        middle = (low + high) / 2
        if polyval(coefficients, middle) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def solve_monotonic(coefficients, target, low, high, steps=60):
    """x in [low, high] where a polynomial that rises or falls across the range reaches target."""
    if high <= low:
        raise FitError(f"empty range {low:.4g} to {high:.4g}")
    if polyval(coefficients, high) >= polyval(coefficients, low):
        return solve_rising(coefficients, target, low, high, steps)
    return solve_rising([-c for c in coefficients], -target, low, high, steps)


def choose_trim(currents, target):
    """Trim code whose current lies nearest the target on a log scale."""
    if not currents:
        raise FitError("no pump currents")
    if any(current <= 0 for current in currents):
        raise FitError("a pump current is not positive")
    return min(range(len(currents)), key=lambda code: abs(math.log(currents[code] / target)))


def pump_target(n, crossover, resistance, kvco):
    """Pump current for a crossover frequency: fc = Icp R Kvco / (2 pi N), Kvco in Hz/V."""
    if kvco <= 0:
        raise FitError("Kvco must be positive")
    return 2 * math.pi * n * crossover / (resistance * kvco)


def edge_errors(reference, feedback):
    """Feedback minus reference for each reference edge, pairing the nearest feedback edge."""
    if not reference or not feedback:
        raise WaveError("no edges to pair")
    errors = []
    for moment in reference:
        nearest = min(feedback, key=lambda edge: abs(edge - moment))
        errors.append(nearest - moment)
    return errors


def cycle_counts(clock, frame):
    """Clock edges between consecutive frame edges.

    The clock must run from before the first frame edge to after the last,
    because a clock that starts late or stops early would be undercounted.
    """
    if len(frame) < 2:
        raise WaveError("fewer than two frame edges")
    if not clock or clock[0] > frame[0] or clock[-1] <= frame[-1]:
        raise WaveError("the clock does not run over the whole frame")
    counts = []
    position = 0
    for start, stop in zip(frame, frame[1:]):
        while position < len(clock) and clock[position] <= start:
            position += 1
        count = 0
        while position + count < len(clock) and clock[position + count] <= stop:
            count += 1
        counts.append(count)
    return counts


def interpolate_log(codes, currents, code):
    """Current at a code from measured codes, straight on a log scale, extended at the ends."""
    if len(codes) != len(currents) or len(codes) < 2:
        raise FitError("at least two measured codes are needed")
    if any(current <= 0 for current in currents):
        raise FitError("a pump current is not positive")
    pairs = sorted(zip(codes, currents))
    segment = 0
    while segment < len(pairs) - 2 and code > pairs[segment + 1][0]:
        segment += 1
    (low, low_current), (high, high_current) = pairs[segment], pairs[segment + 1]
    share = (code - low) / (high - low)
    return math.exp(math.log(low_current) + share * (math.log(high_current) - math.log(low_current)))
