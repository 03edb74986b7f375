"""Schedule and edge figures of the period synthesiser's output."""

from .waves import WaveError, value_at

POSITIONS = 256


def position(sel, cyc):
    """Step position of the next output edge, from the sel and cyc that the accumulator presents.

    cyc is ((position - 8) mod 256) div 16 and sel is position mod 16.
    """
    for name, value in (("sel", sel), ("cyc", cyc)):
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 16:
            raise WaveError(f"{name} = {value!r} is not a 4-bit value")
    return (16 * cyc + (sel - 8) % 16 + 8) % POSITIONS


def bus_value(time, bits, moment, supply, margin=0.25):
    """Unsigned value of a bus of waveforms, bit 0 first, at one moment.

    A bit that lies within margin times supply of mid-rail is read as neither
    level and fails, so a read taken while a bit switches is never guessed.
    """
    if not bits:
        raise WaveError("the bus has no bits")
    value = 0
    for index, wave in enumerate(bits):
        level = value_at(time, wave, moment) / supply
        if level >= 0.5 + margin:
            value |= 1 << index
        elif level > 0.5 - margin:
            raise WaveError(f"bit {index} is at {level:.2f} of the supply at {moment:.4g} s")
    return value


def scheduled_lengths(positions):
    """Steps from each scheduled edge to the next, modulo 256."""
    if len(positions) < 2:
        raise WaveError(f"{len(positions)} positions, at least two are needed")
    return [(later - earlier) % POSITIONS for earlier, later in zip(positions, positions[1:])]


def period_errors(rises, lengths, step):
    """Each measured period less its scheduled length in steps, in seconds."""
    if len(rises) != len(lengths) + 1:
        raise WaveError(f"{len(rises)} edges for {len(lengths)} scheduled periods")
    if not step > 0:
        raise WaveError(f"step {step} is not positive")
    return [later - earlier - length * step
            for earlier, later, length in zip(rises, rises[1:], lengths)]


def repeat_mean_error(periods, word, modulus, step):
    """Mean period over the largest whole number of repeats of modulus, less word times step."""
    if isinstance(modulus, bool) or not isinstance(modulus, int) or modulus < 1:
        raise WaveError(f"modulus {modulus!r} is not a positive integer")
    count = len(periods) // modulus * modulus
    if count == 0:
        raise WaveError(f"{len(periods)} periods hold no whole repeat of {modulus}")
    return sum(periods[:count]) / count - word * step


def phase_delays(rises, phases, phase_rises, period):
    """Time from the latest rising edge of each edge's scheduled phase to the edge itself.

    phase_rises maps a phase number to its rising crossings. An edge with no
    edge of its phase in the ring period before it fails.
    """
    if len(rises) != len(phases):
        raise WaveError(f"{len(rises)} edges for {len(phases)} scheduled phases")
    delays = []
    for moment, phase in zip(rises, phases):
        if phase not in phase_rises:
            raise WaveError(f"no crossings for phase {phase}")
        earlier = [edge for edge in phase_rises[phase] if moment - period < edge <= moment]
        if not earlier:
            raise WaveError(f"no edge of phase {phase} in the ring period before {moment:.4g} s")
        delays.append(moment - earlier[-1])
    return delays


def transition_times(time, value, low, high, edge="rise"):
    """Durations of the edges of value from level low to level high (or back for 'fall').

    Each edge is timed from its last crossing of the starting level to the
    first crossing of the final level after it.
    """
    if edge not in ("rise", "fall"):
        raise WaveError(f"unknown edge {edge!r}")
    if not low < high:
        raise WaveError(f"levels {low} and {high} are not in order")
    if len(time) != len(value) or len(time) < 2:
        raise WaveError("time and value differ in length or are too short")

    start_level, end_level = (low, high) if edge == "rise" else (high, low)
    sign = 1.0 if edge == "rise" else -1.0

    def crossing(index, level):
        before, after = value[index - 1], value[index]
        return time[index - 1] + (time[index] - time[index - 1]) * (level - before) / (after - before)

    durations, started = [], None
    for index in range(1, len(time)):
        before = sign * (value[index - 1] - start_level)
        after = sign * (value[index] - start_level)
        if before < 0.0 <= after:
            started = crossing(index, start_level)
        before = sign * (value[index - 1] - end_level)
        after = sign * (value[index] - end_level)
        if before < 0.0 <= after and started is not None:
            durations.append(crossing(index, end_level) - started)
            started = None
        if sign * (value[index] - start_level) < 0.0:
            started = None
    return durations
