"""Runs of the Verilated logic inside the loop model, and what they show."""

import math
import os
import re
import subprocess

CTRL, BAND, TRIM, WORD_K, WORD_B, WORD_M, STATUS, KVCO = range(8)
LOCKED, LOST_LOCK, CAL_DONE, CAL_FAIL, REF_LOST, WORD_ERROR, COPY_PENDING, REFUSED, RUNNING, N_BUSY = (
    1 << bit for bit in range(10))
PINS = ("bias_en", "pfd_en", "band", "trim", "preset", "nsel", "out_en", "locked", "ref_lost")
RELEASED, LOW, MID, HIGH = range(4)


class LogicRunError(Exception):
    pass


def ctrl(n, enable=True, out_en=False, band_override=False, trim_override=False):
    return int(enable) | int(out_en) << 1 | int(band_override) << 2 | int(trim_override) << 3 | n << 4


NUMBER = r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
LINES = {
    "event": re.compile(rf"event ({NUMBER}) (\w+) (\d+)"),
    "read": re.compile(rf"read ({NUMBER}) (\d+) (\d+)"),
    "edge": re.compile(rf"edge ({NUMBER}) (-?\d+) (\d+)"),
    "pins": re.compile(rf"pins ({NUMBER})((?: \d+){{{len(PINS)}}}) ({NUMBER})"),
    "timeout": re.compile(rf"timeout ({NUMBER}) (\w+)"),
    "done": re.compile(rf"done ({NUMBER})"),
}


class Run:
    """The lines of one logic run. Times are in ns."""

    def __init__(self, text):
        self.events, self.reads, self.edges, self.pins, self.timeouts = [], [], [], [], []
        self.end = None
        for line in text.splitlines():
            if not line.strip():
                continue
            kind = line.split()[0]
            match = LINES.get(kind) and LINES[kind].fullmatch(line.strip())
            if not match:
                raise LogicRunError(f"unknown or garbled line {line!r}")
            if self.end is not None:
                raise LogicRunError(f"a line after done: {line!r}")
            time = float(match.group(1))
            if kind == "event":
                if match.group(2) not in PINS:
                    raise LogicRunError(f"event of an unknown pin {match.group(2)!r}")
                self.events.append((time, match.group(2), int(match.group(3))))
            elif kind == "read":
                self.reads.append((time, int(match.group(2)), int(match.group(3))))
            elif kind == "edge":
                self.edges.append((time, int(match.group(2)), int(match.group(3))))
            elif kind == "pins":
                values = [int(value) for value in match.group(2).split()]
                self.pins.append(dict(zip(PINS, values), time=time, vctrl=float(match.group(3))))
            elif kind == "timeout":
                self.timeouts.append((time, match.group(2)))
            else:
                self.end = time
        if self.end is None:
            raise LogicRunError("the run did not reach the end of its script")

    def read(self, address, index=-1):
        found = [data for _, where, data in self.reads if where == address]
        if not found:
            raise LogicRunError(f"the run has no read of register {address}")
        return found[index]

    def times(self, name, value):
        return [time for time, which, level in self.events if which == name and level == value]

    def periods(self, start=-math.inf, stop=math.inf):
        """(time of the later edge, period in ns, steps, N) of each pair of edges in one run of the output."""
        found = []
        for (t0, p0, n0), (t1, p1, n1) in zip(self.edges, self.edges[1:]):
            if start <= t1 <= stop and not any(t0 < time <= t1 for time in self.times("out_en", 1)):
                found.append((t1, t1 - t0, p1 - p0, n1))
        return found


def run_model(binary, params, script, folder, name, limit_us=200):
    """Runs one script and returns its Run; a run that fails or stops early is an error."""
    if not os.path.exists(binary):
        raise LogicRunError(f"{binary} is missing: run make model")
    path = os.path.join(folder, f"{name}.steps")
    with open(path, "w") as handle:
        handle.write("\n".join(script) + "\n")
    try:
        result = subprocess.run([binary, "logic", params, path, "--limit-us", f"{limit_us:g}"],
                                capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise LogicRunError(f"{name}: the model ran past 600 s") from None
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicRunError(f"{name}: the model exited with {result.returncode}: {result.stderr.strip()[-300:]}")
    return Run(result.stdout)


def cold_start(run, reference_hz, lock_window, lock_windows):
    """Time of each step of the sequence from enable to lock and to the first output edge, in us.

    The run must start from reset with the output requested, so that every
    step shows as a pin event: bias_en rising, the first trial band, each
    preset, the release with pfd_en, locked and the first output edge.
    """
    def first(name, value, after=-math.inf):
        found = [time for time in run.times(name, value) if time > after]
        if not found:
            raise LogicRunError(f"no {name} = {value} event after {after:.1f} ns")
        return found[0]

    start = first("bias_en", 1)
    search = min(time for time, name, _ in run.events if name == "band" and time >= start) \
        if any(name == "band" and time >= start for time, name, _ in run.events) else None
    if search is None:
        raise LogicRunError("the band search left no band event")
    released = first("preset", RELEASED, start)
    locked = first("locked", 1, released)
    edges = [time for time, _, _ in run.edges if time > locked]
    if not edges:
        raise LogicRunError("no output edge after lock")

    presets = [(time, level) for time, name, level in run.events if name == "preset" and start < time < released]
    if len(presets) < 3 or presets[0][1] != LOW:
        raise LogicRunError(f"the presets after the search are {[level for _, level in presets]}")
    steps = {"mid_wait": search - start, "search": presets[0][0] - search, "low": 0.0, "high": 0.0}
    counts = 0
    for (time, level), (later, _) in zip(presets, presets[1:] + [(released, RELEASED)]):
        if level == LOW and later != released and counts % 2 == 0:
            steps["low"] += later - time
            counts += 1
        elif level == HIGH and counts % 2 == 1:
            steps["high"] += later - time
            counts += 1
        else:
            steps["preset"] = later - time
    if counts < 2 or counts % 2 or "preset" not in steps:
        raise LogicRunError(f"the presets {[level for _, level in presets]} are not low and high counts and a preset")
    windows = lock_windows * lock_window / reference_hz * 1e9
    steps["acquire"] = locked - released - windows
    steps["lock_windows"] = windows
    steps["output"] = edges[0] - locked
    steps = {name: value / 1e3 for name, value in steps.items()}
    steps["bands_counted"] = counts // 2
    steps["total"] = (locked - start) / 1e3
    return steps


SEARCH_WINDOW = 64
KVCO_FLOOR = 32
# a decision this close to its threshold, in counts, may go either way on the phase of the count
UNSURE_COUNTS = 1.5


class Curves:
    """What the sequencer meets at each band, from the model's sequence command."""

    def __init__(self, text, reference_hz):
        self.reference_hz = reference_hz
        self.presets, self.locks, self.currents = {}, {}, {}
        for line in text.splitlines():
            words = line.split()
            try:
                if words[0] == "band" and len(words) == 5:
                    self.presets[int(words[1])] = [float(word) for word in words[2:]]
                elif words[0] == "lock" and len(words) == 4 and words[3] == "none":
                    self.locks[int(words[1]), int(words[2])] = math.inf
                elif words[0] == "lock" and len(words) == 5:
                    self.locks[int(words[1]), int(words[2])] = float(words[3])
                elif words[0] == "trim" and len(words) == 3:
                    self.currents[int(words[1])] = float(words[2])
                else:
                    raise ValueError
            except (ValueError, IndexError):
                raise LogicRunError(f"garbled sequence line {line!r}") from None
        if sorted(self.presets) != list(range(8)) or len(self.locks) != 24 or not self.currents:
            raise LogicRunError("the sequence output lacks bands, lock voltages or currents")

    def count(self, band, preset, n, window):
        return self.presets[band][preset] * window / (n * self.reference_hz)

    def difference(self, band, n, window=600):
        return self.count(band, 2, n, window) - self.count(band, 0, n, window)


def outcomes(curves, parameters, n):
    """Bands on which the sequencer may end at N (None for cal_fail), every unsure decision taken both ways."""
    window = parameters["KVCO_WINDOW"]
    span = parameters["PRESET_HIGH_MV"] - parameters["PRESET_LOW_MV"]
    floor = parameters["WINDOW_LOW_MV"] + parameters["ROOM_BELOW_MV"] - parameters["PRESET_LOW_MV"]
    ceiling = parameters["WINDOW_HIGH_MV"] - parameters["ROOM_ABOVE_MV"] - parameters["PRESET_LOW_MV"]

    def ways(value, threshold):
        """Whether value > threshold: (True,), (False,) or both when unsure."""
        if abs(value - threshold) < UNSURE_COUNTS:
            return (True, False)
        return (value > threshold,)

    def search(band, bit):
        if bit < 0:
            return counted(band, False)
        trial = band | 1 << bit
        found = set()
        for kept in ways(curves.count(trial, 1, n, SEARCH_WINDOW), SEARCH_WINDOW + 0.5):
            found |= search(trial if kept else band, bit - 1)
        return found

    def counted(band, neighbour):
        low = curves.count(band, 0, n, window)
        difference = curves.difference(band, n, window)
        found = set()
        for weak in ways(KVCO_FLOOR - 0.5, difference):
            if weak:
                found.add(None)
                continue
            # the lock voltage's place above the low preset, in counts of the difference
            place = window - low
            for fast in ways(floor * difference / span, place):
                if fast:
                    found |= {None} if neighbour or band == 7 else counted(band + 1, True)
                    continue
                for slow in ways(place, ceiling * difference / span):
                    if slow:
                        found |= {None} if neighbour or band == 0 else counted(band - 1, True)
                    else:
                        found.add(band)
        return found

    return search(0, 2)


def periods_failures(run, word_steps, n, start=-math.inf, stop=math.inf, alternate=0):
    """Failures of the output periods between start and stop against the word and the ring's nominal step."""
    found = run.periods(start, stop)
    if not found:
        return [f"no output period between {start:.0f} and {stop:.0f} ns"]
    failures = []
    allowed = {word_steps + extra for extra in range(alternate + 1)}
    wrong = sorted({steps for _, _, steps, _ in found} - allowed)
    if wrong:
        failures.append(f"periods of {wrong} steps against {sorted(allowed)}")
    step = 1e9 / (16 * n * REFERENCE_HZ)
    shortest = min(period for _, period, _, _ in found)
    if shortest < (word_steps - 1) * step:
        failures.append(f"a period of {shortest:.4f} ns, under the word {word_steps} less one step")
    return failures


REFERENCE_HZ = 400e6
