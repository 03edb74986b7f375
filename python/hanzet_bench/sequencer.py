"""Parameters of the sequencer (hanzet_seq) from the loop's figures."""

import math

from .loopfit import FitError

TRIM_CODES = 16
EDGE_SCALE = 16


def gain_product(crossover_hz, resistance, window_cycles, span_v, reference_hz):
    """Pump current times the KVCO count difference that meets the crossover, in A.

    With Kvco taken from two counts over window_cycles reference cycles at
    presets span_v apart, fc = Icp R Kvco / (2 pi N) reduces to
    Icp D = 2 pi fc T span / (R f_ref), so N drops out.
    """
    if min(crossover_hz, resistance, window_cycles, span_v, reference_hz) <= 0:
        raise FitError("the crossover, resistance, window, preset span and reference must be positive")
    return 2 * math.pi * crossover_hz * window_cycles * span_v / (resistance * reference_hz)


def trim_edges(currents, crossover_hz, resistance, window_cycles, span_v, reference_hz):
    """Upper edge of each trim code as a KVCO difference, in sixteenths of a count.

    The code chosen is the number of edges above 16 D, so that the current
    lies nearest the target on a log scale, a tie going to the lower code.
    """
    if len(currents) != TRIM_CODES:
        raise FitError(f"{len(currents)} pump currents, expected {TRIM_CODES}")
    if any(not math.isfinite(current) or current <= 0 for current in currents):
        raise FitError("a pump current is not positive")
    if any(later <= earlier for earlier, later in zip(currents, currents[1:])):
        raise FitError("the pump currents do not rise with the code")
    product = gain_product(crossover_hz, resistance, window_cycles, span_v, reference_hz)
    edges = [math.ceil(EDGE_SCALE * product / math.sqrt(low * high)) for low, high in zip(currents, currents[1:])]
    if edges[0] >= 1 << 16:
        raise FitError(f"the lowest code's edge {edges[0]} does not fit 16 bits")
    return edges


def trim_code(edges, difference):
    """Trim code that hanzet_seq chooses for a KVCO difference."""
    return sum(1 for edge in edges if EDGE_SCALE * difference < edge)


def verilog_edges(edges):
    """The TRIM_EDGES parameter value, code 14's edge first."""
    return "{" + ", ".join(f"16'd{edge}" for edge in reversed(edges)) + "}"
