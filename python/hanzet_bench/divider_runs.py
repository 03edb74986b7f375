"""Measurement of the divider bench's runs."""

from . import counting, waves


def check(time, clock, output, level, ratio, skipped, periods):
    """(wrong periods, longest clock-to-output delay, periods checked) of one divider run.

    The first skipped output edges are dropped as start-up, and every later
    output period inside the clock record is counted, at least the given number.
    """
    clock_edges = waves.crossings(time, clock, level, "rise")
    output_edges = waves.crossings(time, output, level, "rise")
    if not clock_edges:
        raise counting.CountError("the clock never rises")
    output_edges = [edge for edge in output_edges[skipped:] if edge < clock_edges[-1]]
    if len(output_edges) < periods + 1:
        raise counting.CountError(f"{len(output_edges)} output edges after the start, {periods + 1} needed")
    errors = counting.errors(clock_edges, output_edges, ratio)
    delay = max(counting.delays(clock_edges, output_edges))
    return errors, delay, len(output_edges) - 1
