"""Spacing of the ring's 16 phases, at the synthesiser's output and at the phase buffers."""

from . import selection
from .waves import WaveError

PHASES = 16


def output_spacing(rises, positions):
    """Error of each adjacent phase spacing from output edges that step one phase at a time.

    rises are the output's rising edges and positions the step position that
    the accumulator scheduled for each. Every period must advance exactly one
    phase (K = 1 mod 16), so 16 periods cover every spacing once, the wrap
    from phase 15 to phase 0 included. The step is the run's own mean
    output period over the periods divided by the mean scheduled length, so
    the errors of a whole turn add to zero. Returns the errors, indexed by the
    phase that each spacing starts from, and the step.
    """
    if len(rises) != len(positions):
        raise WaveError(f"{len(rises)} edges for {len(positions)} scheduled positions")
    if len(rises) != PHASES + 1:
        raise WaveError(f"{len(rises)} output edges, {PHASES + 1} are needed for every spacing")
    if any(later <= earlier for earlier, later in zip(rises, rises[1:])):
        raise WaveError("output edges are not in time order")
    lengths = selection.scheduled_lengths(positions)
    if any(length % PHASES != 1 for length in lengths):
        raise WaveError(f"scheduled lengths {lengths} do not step one phase a period")
    starts = [position % PHASES for position in positions[:-1]]

    step = (rises[-1] - rises[0]) / sum(lengths)
    errors = [0.0] * PHASES
    for phase, earlier, later, length in zip(starts, rises, rises[1:], lengths):
        errors[phase] = later - earlier - length * step
    return errors, step


def ring_spacing(phase_rises, start, stop):
    """Error of each adjacent spacing of the phase buffers' rising edges between start and stop.

    phase_rises maps each phase to its rising crossings. Each phase's offset
    from p0 is its mean over the whole ring cycles in the window, each edge
    looked for within half a step of where it belongs, and the step is the
    mean p0 period over 16. Returns the errors, indexed by the phase that
    each spacing starts from, and the step.
    """
    missing = [phase for phase in range(PHASES) if phase not in phase_rises]
    if missing:
        raise WaveError(f"no crossings for phases {missing}")
    cycles = [edge for edge in phase_rises[0] if start <= edge <= stop]
    if len(cycles) < 3:
        raise WaveError(f"{len(cycles)} p0 edges between {start:.4g} and {stop:.4g} s, at least three are needed")
    period = (cycles[-1] - cycles[0]) / (len(cycles) - 1)
    step = period / PHASES

    offsets = [0.0]
    for phase in range(1, PHASES):
        found = []
        for edge in cycles[:-1]:
            low, high = edge + (phase - 0.5) * step, edge + (phase + 0.5) * step
            inside = [moment for moment in phase_rises[phase] if low <= moment < high]
            if len(inside) != 1:
                raise WaveError(f"{len(inside)} edges of p{phase} where one belongs, near {low + step / 2:.4g} s")
            found.append(inside[0] - edge)
        offsets.append(sum(found) / len(found))
    offsets.append(period)
    return [later - earlier - step for earlier, later in zip(offsets, offsets[1:])], step


def worst(runs):
    """Largest error in magnitude over runs {label: errors by phase}: (error, label, phase).

    The first run in order and the lowest phase win a tie.
    """
    found = None
    for label, errors in runs.items():
        if not errors:
            raise WaveError(f"run {label} has no spacing errors")
        for phase, error in enumerate(errors):
            if found is None or abs(error) > abs(found[0]):
                found = (error, label, phase)
    if found is None:
        raise WaveError("no runs to pick a worst from")
    return found


def rms(runs):
    """Root mean square of every spacing error of every run."""
    values = [error for errors in runs.values() for error in errors]
    if not values:
        raise WaveError("no spacing errors")
    return (sum(value * value for value in values) / len(values)) ** 0.5
