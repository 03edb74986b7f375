"""Lock of the closed loop: the settling run's judgement and the ten-cycle runs' figures."""

import bisect
import math
import re

from . import loopfit, waves
from .waves import WaveError

# settled tail, as the architecture's Verification section defines lock
TAIL = 40
TAIL_SPREAD = 2e-12
TAIL_MEAN = 10e-12
TAIL_VCTRL = 0.5e-3
TAIL_TREND = 0.5e-12


def reference_source(rises, period, stop, edge=20e-12):
    """PWL source of the reference (node ref_src, high at {vdd}), rising at the given times.

    Edges go on every period after the last given one up to stop, and a
    half-period high time follows each rise.
    """
    if not rises or period <= 0:
        raise WaveError("the reference needs a first edge and a positive period")
    times = list(rises)
    if any(later - earlier < period / 2 for earlier, later in zip(times, times[1:])):
        raise WaveError("reference edges closer than half a period")
    if times[0] < edge:
        raise WaveError(f"first reference edge at {times[0]:.3g} s, before its own rise time")
    while times[-1] + period < stop:
        times.append(times[-1] + period)
    points = ["0 0"]
    for rise in times:
        points += [f"{rise - edge / 2:.6e} 0", f"{rise + edge / 2:.6e} {{vdd}}",
                   f"{rise + period / 2 - edge / 2:.6e} {{vdd}}", f"{rise + period / 2 + edge / 2:.6e} 0"]
    lines = ["Vref_src ref_src 0 pwl("]
    for index in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[index:index + 8]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def check_start(errors, intended, tolerance):
    """Refuse a settling run whose first phase error is not the one it was set up with.

    A run whose filter or divider did not start where the bench placed them
    settles from another state, and its trajectory cannot be compared with
    the model's.
    """
    if not errors:
        raise WaveError("the settling run has no phase error to check its start")
    if abs(errors[0] - intended) > tolerance:
        raise WaveError(f"the settling run starts {errors[0] * 1e12:.1f} ps off, not the intended "
                        f"{intended * 1e12:.1f} ps")
    return errors[0]


def cycle_means(time, value, edges):
    """Time average of value over each interval between consecutive edges."""
    if len(edges) < 2:
        raise WaveError("fewer than two edges to average between")
    return [waves.mean_over(time, value, start, stop) for start, stop in zip(edges, edges[1:])]


def slips_after_acquisition(references, feedbacks, errors, acquired_within):
    """Index of the reference edge where acquisition ends (None if it never does) and the slips after it.

    A slip is a window of one reference period, centred on a reference edge
    after acquisition, that does not hold exactly one feedback edge, so an
    error passing through zero is no slip. Only windows that the feedback
    edges span are counted, so the record may end anywhere.
    """
    acquired = next((index for index, error in enumerate(errors) if abs(error) <= acquired_within), None)
    if acquired is None:
        return None, [], []
    period = (references[-1] - references[0]) / (len(references) - 1)
    bounds = [edge - period / 2 for edge in references[acquired:]] + [references[-1] + period / 2]
    frame = [edge for edge in bounds if feedbacks[0] < edge < feedbacks[-1]]
    if len(frame) < 2:
        return acquired, frame, []
    counts = loopfit.cycle_counts(feedbacks, frame)
    return acquired, frame, [edge for edge, count in zip(frame, counts) if count != 1]


def settling(references, feedbacks, vctrl_means, acquired_within, release=None):
    """Judge a settling run from its edges.

    references and feedbacks are the rising edges after release, and
    vctrl_means the mean vctrl over each reference period (one fewer than
    the reference edges). Each reference edge is paired with the nearest
    feedback edge, and the error is feedback minus reference.

    Acquisition ends at the first reference edge whose error lies within
    acquired_within, and no cycle may slip after it. Lock then asks that the
    last TAIL errors lie within TAIL_SPREAD of their mean, that mean within
    TAIL_MEAN of zero, the per-period mean of vctrl across them move less
    than TAIL_VCTRL, and the mean of the TAIL errors before them differ from
    theirs by at most TAIL_TREND (trend, last window minus the one before).
    The settling time runs from release (the first reference edge when
    release is None) to the first reference edge after which every error
    stays within TAIL_SPREAD of the tail's mean.
    """
    if len(references) < 2 * TAIL + 2:
        raise WaveError(f"{len(references)} reference edges, at least {2 * TAIL + 2} are needed for two windows")
    if len(vctrl_means) != len(references) - 1:
        raise WaveError(f"{len(vctrl_means)} vctrl means for {len(references)} reference edges")
    errors = loopfit.edge_errors(references, feedbacks)

    acquired, frame, slips = slips_after_acquisition(references, feedbacks, errors, acquired_within)
    if acquired is not None and len(frame) < TAIL:
        raise WaveError(f"{len(frame)} reference periods after acquisition lie among the divider edges")

    tail = errors[-TAIL:]
    mean = sum(tail) / TAIL
    spread = max(abs(error - mean) for error in tail)
    trend = mean - sum(errors[-2 * TAIL:-TAIL]) / TAIL
    vctrl_tail = vctrl_means[-(TAIL - 1):]
    vctrl_move = max(vctrl_tail) - min(vctrl_tail)

    settled_from = len(errors)
    while settled_from > 0 and abs(errors[settled_from - 1] - mean) <= TAIL_SPREAD:
        settled_from -= 1
    start = references[0] if release is None else release
    settle_time = references[settled_from] - start if settled_from < len(errors) else None

    held = (acquired is not None and not slips and spread <= TAIL_SPREAD and abs(mean) < TAIL_MEAN
            and vctrl_move < TAIL_VCTRL and abs(trend) <= TAIL_TREND)
    return {
        "settled": held,
        "errors": errors,
        "acquired": acquired,
        "slips": slips,
        "static_offset": mean,
        "spread": spread,
        "trend": trend,
        "worst": max(tail, key=abs),
        "vctrl_move": vctrl_move,
        "settle_time": settle_time,
    }


class Record:
    """Rising edges of ref and fb after start, and the mean vctrl between reference edges, of a growing run.

    Samples arrive in chunks. The last sample of a chunk is scanned with the
    next one, because a sample that lies exactly on the level counts as an
    edge only if the one after it leaves the level upwards. So the edges
    and means equal those of the whole record read at once, up to the
    second-to-last sample.
    """

    def __init__(self, level, start):
        self.level, self.start = level, start
        self.time, self.ref, self.fb, self.vctrl = [], [], [], []
        self.references, self.feedbacks, self.means = [], [], []
        self.scanned = 0

    def extend(self, samples):
        for name in ("time", "ref", "fb", "vctrl"):
            if name not in samples:
                raise WaveError(f"the chunk has no {name}")
        time = samples["time"]
        if any(len(samples[name]) != len(time) for name in ("ref", "fb", "vctrl")):
            raise WaveError("the chunk's vectors differ in length")
        if self.time and time and time[0] <= self.time[-1]:
            raise WaveError(f"a chunk starts at {time[0]:.6g} s, not after {self.time[-1]:.6g} s")
        if any(later < earlier for earlier, later in zip(time, time[1:])):
            raise WaveError("time runs backwards inside a chunk")
        self.time += time
        self.ref += samples["ref"]
        self.fb += samples["fb"]
        self.vctrl += samples["vctrl"]

        # pairs of samples up to the second-to-last, from the pair that the last chunk left
        first, last = max(self.scanned - 1, 0), len(self.time) - 1
        if last - first < 2:
            return
        for edges, values in ((self.references, self.ref), (self.feedbacks, self.fb)):
            edges += waves.crossings(self.time[first:last + 1], values[first:last + 1], self.level, "rise",
                                     self.start, self.time[last - 1])
        self.scanned = last
        while len(self.means) < len(self.references) - 1:
            begin, end = self.references[len(self.means)], self.references[len(self.means) + 1]
            low = max(bisect.bisect_right(self.time, begin) - 1, 0)
            high = min(bisect.bisect_left(self.time, end) + 1, len(self.time))
            self.means.append(waves.mean_over(self.time[low:high], self.vctrl[low:high], begin, end))

    def edges(self, period):
        """Reference edges with a divider edge after them, the divider edges and the means between them."""
        if not self.feedbacks:
            return [], [], []
        references = [edge for edge in self.references if edge < self.feedbacks[-1] - period / 2]
        return references, list(self.feedbacks), self.means[:max(len(references) - 1, 0)]


def ten_figures(runs, n, step, word, cycles, half, start):
    """Figures of the two ten-cycle runs, without and with the reference step.

    runs holds the two records in that order, each with time, fb, pc0 and
    clk. Divider edges count from the first after start, which lies half a
    reference period before the edge that the step's reference edge meets.
    Returns the worst count error against n,
    the worst mean output period against the word (K, B, M) times the
    measured ring step, and how far the divider edge moved with the step at
    the tenth edge after first, as a share of the step.
    """
    if len(runs) != 2:
        raise WaveError(f"{len(runs)} ten-cycle records, expected two")
    k, b, m = word
    figures = {"count_error": 0, "out_period_error": 0.0}
    feedback = []
    for data in runs:
        for name in ("time", "fb", "pc0", "clk"):
            if name not in data:
                raise WaveError(f"the ten-cycle record has no {name}")
        fb = waves.crossings(data["time"], data["fb"], half, "rise", start)
        clock = waves.crossings(data["time"], data["pc0"], half, "rise")
        counts = loopfit.cycle_counts(clock, fb[:cycles + 1])
        if len(counts) < cycles:
            raise WaveError(f"{len(counts)} divider cycles in a ten-cycle run, expected {cycles}")
        figures["count_error"] = max(figures["count_error"], max(abs(count - n) for count in counts))
        feedback.append(fb)

        # the first two output edges follow the enable
        outputs = waves.crossings(data["time"], data["clk"], half, "rise")[2:]
        groups = (len(outputs) - 1) // m
        if groups < 3:
            raise WaveError(f"{len(outputs)} output edges in a ten-cycle run, too few for three repeats of {m}")
        span = outputs[:groups * m + 1]
        ring = [edge for edge in clock if span[0] <= edge <= span[-1]]
        ring_step = waves.mean_period(ring) / 16
        error = abs(waves.mean_period(span) - (k + b / m) * ring_step)
        figures["out_period_error"] = max(figures["out_period_error"], error)

    if min(len(edges) for edges in feedback) <= cycles:
        raise WaveError(f"a run ends before divider edge {cycles}")
    moved = feedback[1][cycles] - feedback[0][cycles]
    figures["moved"] = moved
    figures["correction_pct"] = 100 * moved / step
    return figures


# nodes of the start run that the loop deck holds inside xdut, and the logic bits with their buffers
START_BLOCKS = ("xpfd.", "xcp.", "xlf.", "xbias.")
START_NETS = ("vctrl", "vint", "up", "upb", "dn", "dnb", "ibias", "vbn", "vbp", "vpreset_low", "vpreset_mid",
              "vpreset_high")
START_BITS = ("bias_en", "pfd_en", "preset0", "preset1", "trim0", "trim1", "trim2", "trim3")
START_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def initial_conditions(text, prefix="xdut."):
    """.ic lines for the loop deck from the node voltages that wrnodev wrote at the end of the start run.

    The pfd, pump, filter and bias nodes and the nets between them move
    under prefix; the logic bits and their buffers keep their names. Every
    block must be there, and so must vctrl and vint.
    """
    lines, seen = [], set()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = START_LINE.match(line.strip())
        if not match:
            raise WaveError(f"start node line {number} is not an .ic line: {line.strip()[:80]}")
        node, value = match.group(1).lower(), match.group(2)
        try:
            volts = float(value)
        except ValueError:
            raise WaveError(f"start node line {number} has a value that is not a number") from None
        if not math.isfinite(volts):
            raise WaveError(f"start node line {number} has a value that is not finite")
        block = next((name for name in START_BLOCKS if node.startswith(name)), None)
        if block or node in START_NETS:
            seen.add(block or node)
            lines.append(f".ic v({prefix}{node})={volts:.9g}")
        elif node in START_BITS or node.startswith(tuple(f"xbuf_{bit}." for bit in START_BITS)):
            lines.append(f".ic v({node})={volts:.9g}")
    missing = [name for name in START_BLOCKS + ("vctrl", "vint") if name not in seen]
    if missing:
        raise WaveError(f"the start run has no node of {', '.join(name.rstrip('.') for name in missing)}")
    return "\n".join(lines) + "\n"


def edge_between(edges, voltages, vctrl, tolerance):
    """Time of the first edge of edges[0] at vctrl, on a straight line between two runs.

    edges holds the divider edges of two runs at the control voltages in
    voltages. The same edge of the second run is the one nearest in time,
    and it must lie within tolerance, or the two runs count the divider
    differently.
    """
    if len(edges) != 2 or len(voltages) != 2:
        raise WaveError(f"{len(edges)} edge lists for {len(voltages)} voltages, expected two of each")
    if voltages[0] == voltages[1]:
        raise WaveError("the two runs are at the same control voltage")
    if not edges[0] or not edges[1]:
        raise WaveError("a run has no divider edge after its earliest time")
    first = edges[0][0]
    other = min(edges[1], key=lambda edge: abs(edge - first))
    if abs(other - first) > tolerance:
        raise WaveError(f"the runs' divider edges lie {abs(other - first) * 1e12:.1f} ps apart, "
                        f"more than {tolerance * 1e12:.1f} ps")
    return first + (other - first) * (vctrl - voltages[0]) / (voltages[1] - voltages[0])


def drift(run, cycles, half, start):
    """Phase drift of a run over cycles reference cycles from the first reference edge after start.

    Each of the cycles + 1 reference edges is paired with its nearest
    divider edge, and the drift is the largest distance of their phase
    error from the first one's. Returns the drift and the errors.
    """
    for name in ("time", "ref", "fb"):
        if name not in run:
            raise WaveError(f"the ten-cycle record has no {name}")
    references = waves.crossings(run["time"], run["ref"], half, "rise", start)[:cycles + 1]
    feedbacks = waves.crossings(run["time"], run["fb"], half, "rise", start)
    if len(references) <= cycles:
        raise WaveError(f"{len(references)} reference edges in the ten-cycle record, expected {cycles + 1}")
    errors = loopfit.edge_errors(references, feedbacks)
    paired = [reference + error for reference, error in zip(references, errors)]
    if len(set(paired)) != len(paired):
        raise WaveError("two reference edges pair with the same divider edge")
    return max(abs(error - errors[0]) for error in errors), errors
