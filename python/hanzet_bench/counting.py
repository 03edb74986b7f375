"""Divide ratios counted from clock and output edges."""


class CountError(Exception):
    pass


def check_edges(edges, name):
    if len(edges) < 2:
        raise CountError(f"{len(edges)} {name} edges, at least two are needed")
    for earlier, later in zip(edges, edges[1:]):
        if later <= earlier:
            raise CountError(f"{name} edges are not in order at {later}")


def ratios(clock, output):
    """Clock edges between each output edge and the next.

    A divider whose output lags its clock by less than a clock period reads
    exactly N. The clock must span every output edge.
    """
    check_edges(clock, "clock")
    check_edges(output, "output")
    if output[0] <= clock[0] or output[-1] > clock[-1]:
        raise CountError("the clock does not span the output edges")
    counts, position = [], 0
    for start, stop in zip(output, output[1:]):
        while clock[position] <= start:
            position += 1
        first = position
        while position < len(clock) and clock[position] < stop:
            position += 1
        counts.append(position - first)
    return counts


def errors(clock, output, ratio):
    """Output periods whose clock count differs from ratio."""
    return sum(1 for count in ratios(clock, output) if count != ratio)


def delays(clock, output):
    """Time from the last clock edge before each output edge to that output edge."""
    check_edges(clock, "clock")
    check_edges(output, "output")
    found, position = [], 0
    for edge in output:
        while position + 1 < len(clock) and clock[position + 1] < edge:
            position += 1
        if clock[position] >= edge:
            raise CountError(f"no clock edge before the output edge at {edge}")
        found.append(edge - clock[position])
    return found
