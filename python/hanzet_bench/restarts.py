"""Output edges across stops and restarts of the selector."""

from .waves import WaveError


def first_cycles(starts, rises, pc0_rises):
    """pc0 edges from each start to the first output edge after it, or None where none follows."""
    if not starts:
        raise WaveError("no restarts to judge")
    counts = []
    for index, start in enumerate(starts):
        end = starts[index + 1] if index + 1 < len(starts) else float("inf")
        later = [rise for rise in rises if start < rise < end]
        if not later:
            counts.append(None)
            continue
        counts.append(sum(1 for edge in pc0_rises if start < edge <= later[0]))
    return counts


def capture_errors(starts, stops, rises, falls, pc0_rises, period, least_pulse, tolerance, first_cycle=2):
    """Faults of the output over a run of stops and restarts, as a list of (kind, time).

    starts are the retimed enable's rises and stops the raw en's falls. Each
    restart must give its first edge at pc0 edge first_cycle, every period
    between two rises inside one run must be period within tolerance, and every
    high and low time must be at least least_pulse. A stop may lengthen the
    pulse it falls in, never shorten one.
    """
    if len(stops) < len(starts) - 1:
        raise WaveError(f"{len(starts)} starts for {len(stops)} stops")
    if not period > 0 or not least_pulse > 0 or not tolerance > 0:
        raise WaveError("period, least pulse and tolerance must be positive")
    if not rises or not falls:
        raise WaveError("the output never switches")

    errors = []
    for start, count in zip(starts, first_cycles(starts, rises, pc0_rises)):
        if count != first_cycle:
            errors.append(("first edge", start))

    for index, start in enumerate(starts):
        end = stops[index] if index < len(stops) else float("inf")
        inside = [rise for rise in rises if start < rise < end]
        for earlier, later in zip(inside, inside[1:]):
            if abs(later - earlier - period) > tolerance:
                errors.append(("period", later))

    edges = sorted([(rise, "rise") for rise in rises] + [(fall, "fall") for fall in falls])
    for (moment, kind), (after, next_kind) in zip(edges, edges[1:]):
        if kind == next_kind:
            raise WaveError(f"two {kind}s in a row at {moment:.4g} and {after:.4g} s")
        if after - moment < least_pulse:
            errors.append(("high" if kind == "rise" else "low", after))
    return errors
