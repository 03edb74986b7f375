"""Impulse sensitivity of the ring from charge kicks, and the phase noise it gives with device noise."""

import math


class SensitivityError(Exception):
    pass


def kick_times(start, period, count, cycles):
    """Kick k at start + k (cycles + 1/count) periods, so the kicks walk once through the cycle."""
    if count < 2 or cycles < 1 or not period > 0:
        raise SensitivityError(f"bad kick plan: {count} kicks, {cycles} cycles apart, period {period}")
    return [start + k * (cycles + 1 / count) * period for k in range(count)]


def kick_source(times, width, name="vkickshape", node="kickshape"):
    """PWL source of unit triangles of the given base, starting at each time, each of area width/2."""
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6e} 0", f"{time + width / 2:.6e} 1", f"{time + width:.6e} 0"]
    lines = [f"{name} {node} 0 pwl("]
    for index in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[index:index + 8]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def last_before(edges, moment):
    index = None
    for position, edge in enumerate(edges):
        if edge < moment:
            index = position
        else:
            break
    return index


def phase_shifts(reference, kicked, kicks, charge, settle=2):
    """Phase in the cycle at each kick and the phase change it caused per unit charge (rad/C).

    reference and kicked are the rising edges of one output in the unkicked
    and kicked runs, which start alike. Each kick's phase change is read from
    the edge shift it adds between the last edge before it and the last edge
    before the next kick, at least settle cycles later. A phase advance is
    positive. The phase in the cycle is counted from the kicked run's last
    edge before the kick.
    """
    if not charge:
        raise SensitivityError("the kick charge is zero")
    if len(reference) < 3 or len(kicked) < 3:
        raise SensitivityError("too few edges")
    count = min(len(reference), len(kicked))
    first = last_before(kicked, kicks[0])
    if first is None:
        raise SensitivityError("no edge before the first kick")
    if len(reference) - 1 - first < 2:
        raise SensitivityError("too few edges after the first kick")
    # the period once the ring has settled from its start
    period = (reference[-1] - reference[first]) / (len(reference) - 1 - first)
    for index in range(first + 1):
        if abs(reference[index] - kicked[index]) > 1e-3 * period:
            raise SensitivityError(f"the runs differ at edge {index}, before any kick")

    rows = []
    for number, kick in enumerate(kicks):
        before = last_before(kicked, kick)
        following = kicks[number + 1] if number + 1 < len(kicks) else math.inf
        after = last_before(kicked, following)
        # an advanced run can fit one more edge than the unkicked run before the stop
        if after is not None:
            after = min(after, count - 1)
        if before is None or after is None or after - before < settle:
            raise SensitivityError(f"kick {number} at {kick:.4g} s has no settled edge after it")
        shift = (reference[after] - kicked[after]) - (reference[before] - kicked[before])
        phase = ((kick - kicked[before]) / period) % 1.0
        rows.append((phase, 2 * math.pi * shift / period / charge))
    return rows


def periodic_moments(rows):
    """Mean and rms over one cycle of samples (phase in cycles, value), by the trapezoid rule with wrap."""
    if len(rows) < 3:
        raise SensitivityError(f"{len(rows)} samples of the cycle, at least 3 needed")
    ordered = sorted(rows)
    if any(not 0 <= phase < 1 for phase, _ in ordered):
        raise SensitivityError("a phase lies outside one cycle")
    closed = ordered + [(ordered[0][0] + 1, ordered[0][1])]
    mean = square = 0.0
    for (x0, y0), (x1, y1) in zip(closed, closed[1:]):
        mean += (x1 - x0) * (y0 + y1) / 2
        square += (x1 - x0) * (y0 * y0 + y1 * y1) / 2
    return mean, math.sqrt(square)


def ring_noise(sensitivity_rms, sensitivity_dc, white, corner, nodes):
    """Coefficients a2 and a3 of S_phi(f) = a2/f^2 + a3/f^3 for nodes alike and independent.

    Hajimiri's relation S_phi(f) = Gamma_rms^2 (i_n^2/df) / (8 pi^2 f^2 q_max^2)
    is used with the sensitivities in rad/C, which are Gamma/q_max. The flicker
    part of each node's noise current, white * corner / f, sees the cycle's
    mean sensitivity instead of its rms.
    """
    if nodes < 1 or white < 0 or corner < 0:
        raise SensitivityError(f"bad noise input: {nodes} nodes, {white} A^2/Hz, corner {corner} Hz")
    a2 = nodes * sensitivity_rms ** 2 * white / (8 * math.pi ** 2)
    a3 = nodes * sensitivity_dc ** 2 * white * corner / (8 * math.pi ** 2)
    return a2, a3
