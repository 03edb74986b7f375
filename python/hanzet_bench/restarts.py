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


def capture_errors(starts, stops, rises, falls, pc0_rises, schedules, least_pulse, tolerance, first_cycle=2):
    """Faults of the output over a run of stops and restarts, as a list of (kind, time).

    starts are the retimed enable's rises and stops the raw en's falls, and
    schedules holds for each start the periods, in s, that must follow its
    first edge before its stop or the end of the run. Each restart must give
    its first edge at pc0 edge first_cycle, each run must hold exactly its
    scheduled edges, each period must be its scheduled length within
    tolerance, the output must not rise between a stop and the next start,
    and must fall there if it was high at the stop, and every high and low time must be at least least_pulse. A
    stop may lengthen the pulse it falls in, never shorten one.
    """
    if len(stops) < len(starts) - 1:
        raise WaveError(f"{len(starts)} starts for {len(stops)} stops")
    if len(schedules) != len(starts):
        raise WaveError(f"{len(schedules)} schedules for {len(starts)} starts")
    if not least_pulse > 0 or not tolerance > 0:
        raise WaveError("least pulse and tolerance must be positive")
    if any(not period > 0 for schedule in schedules for period in schedule):
        raise WaveError("every scheduled period must be positive")
    if not rises or not falls:
        raise WaveError("the output never switches")

    errors = []
    for start, count in zip(starts, first_cycles(starts, rises, pc0_rises)):
        if count != first_cycle:
            errors.append(("first edge", start))

    for index, (start, schedule) in enumerate(zip(starts, schedules)):
        end = stops[index] if index < len(stops) else float("inf")
        inside = [rise for rise in rises if start < rise < end]
        if len(inside) != len(schedule) + 1:
            errors.append(("edges", start))
        for earlier, later, period in zip(inside, inside[1:], schedule):
            if abs(later - earlier - period) > tolerance:
                errors.append(("period", later))
        if index < len(stops):
            restart = starts[index + 1] if index + 1 < len(starts) else float("inf")
            errors += [("edge after stop", rise) for rise in rises if end < rise < restart]
            last = max((rise for rise in rises if rise < end), default=None)
            high = last is not None and not any(last < fall < end for fall in falls)
            if high and not any(end < fall < restart for fall in falls):
                errors.append(("no fall after stop", end))

    edges = sorted([(rise, "rise") for rise in rises] + [(fall, "fall") for fall in falls])
    for (moment, kind), (after, next_kind) in zip(edges, edges[1:]):
        if kind == next_kind:
            raise WaveError(f"two {kind}s in a row at {moment:.4g} and {after:.4g} s")
        if after - moment < least_pulse:
            errors.append(("high" if kind == "rise" else "low", after))
    return errors
