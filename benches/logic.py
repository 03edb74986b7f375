#!/usr/bin/env python3
"""The Verilated logic closed around the loop model with each corner's parameters, self-checking."""

import math
import os
import random
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import logicparams, logicrun, sequencer, spice  # noqa: E402
from hanzet_bench.logicrun import (BAND, CAL_DONE, CAL_FAIL, CTRL, KVCO, LOCKED, LOST_LOCK, REF_LOST,  # noqa: E402
                                   REFUSED, RUNNING, STATUS, TRIM, WORD_B, WORD_ERROR, WORD_K, WORD_M,
                                   LogicRunError, ctrl, periods_failures)

spice.report_cpu()

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CORNERS = ("tt", "slow", "fast")
REFERENCE = 400e6
LOCK_LIMIT_NS = 40000
PLACEMENTS = 8
SEED = 1


def binary(corner):
    return os.path.join(ROOT, "build", "logic", f"hanzet_model_{corner}")


def params_path(corner):
    return os.path.join(ROOT, "tests", "cases", f"logic_{corner}.params")


class Corner:
    """A corner's parameter set, the sequencer parameters built into its model, and its curves."""

    def __init__(self, name, folder):
        self.name, self.folder = name, folder
        os.makedirs(folder, exist_ok=True)
        self.path = params_path(name)
        self.binary = binary(name)
        for path in (self.path, self.binary):
            if not os.path.exists(path):
                raise LogicRunError(f"{path} is missing: run make logic-params and make model")
        with open(self.path) as handle:
            self.text = handle.read()
        self.entries = logicparams.read(self.text)
        self.parameters = logicparams.sequencer_parameters(self.entries)
        self.window = tuple(self.entries["window_v"])
        self.curves = self.curves_of(self.path)

    def curves_of(self, path):
        result = subprocess.run([self.binary, "sequence", path], capture_output=True, text=True, timeout=60)
        if result.returncode != 0:
            raise LogicRunError(f"sequence of {path}: {result.stderr.strip()}")
        return logicrun.Curves(result.stdout, REFERENCE)

    def shaped(self, name, scale=1.0, flatten=1.0, lift=1.0):
        """A copy of the set with every band's frequencies scaled and flattened about the middle preset,
        and bands 0 to 4 lifted once more."""
        middle = self.entries["preset_v"][1]
        lines = []
        for line in self.text.splitlines():
            words = line.split()
            if words and words[0] == "band":
                points = [(float(v), float(f)) for v, f in zip(words[2::2], words[3::2])]
                centre = interpolate(points, middle)
                factor = scale * (lift if int(words[1]) <= 4 else 1.0)
                shaped = [(v, factor * (centre + flatten * (f - centre))) for v, f in points]
                line = f"band {words[1]} " + " ".join(f"{v:.6g} {f:.9g}" for v, f in shaped)
            lines.append(line)
        path = os.path.join(self.folder, f"{name}.params")
        with open(path, "w") as handle:
            handle.write("\n".join(lines) + "\n")
        return path, self.curves_of(path)

    def run(self, name, script, path=None):
        return logicrun.run_model(self.binary, path or self.path, script, self.folder, name)


def interpolate(points, x):
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            return y0 + (x - x0) / (x1 - x0) * (y1 - y0)
    raise LogicRunError(f"{x} V lies outside a band's measured points")


def start(n=8, out_en=True, words=()):
    return ["reset", "wait 50"] + [f"write {address} {value}" for address, value in words] + [
        f"write {CTRL} {ctrl(n, out_en=out_en)}"]


def running(word_k=100, n=8):
    return start(n, words=[(WORD_K, word_k)]) + [f"waitfor out_en 1 {LOCK_LIMIT_NS}", "wait 200"]


def n_of(run, index=-1):
    return run.read(CTRL, index) >> 4 & 15


def calibrated(corner, run, n, curves, expected):
    """Failures of a calibration against the sequencer's rule on the curves it met."""
    failures = []
    status = run.read(STATUS)
    if run.timeouts:
        failures.append(f"timed out waiting for {run.timeouts[0][1]}")
    if status & (LOCKED | CAL_DONE | CAL_FAIL) != LOCKED | CAL_DONE:
        failures.append(f"status {status:#x} is not locked and calibrated")
    band, trim, difference = run.read(BAND) & 7, run.read(TRIM) & 15, run.read(KVCO)
    if band not in expected:
        failures.append(f"band {band}, expected {sorted(b for b in expected if b is not None)}"
                        + (" or cal_fail" if None in expected else ""))
    if abs(difference - curves.difference(band, n, corner.parameters["KVCO_WINDOW"])) > 2:
        failures.append(f"KVCO {difference} against {curves.difference(band, n):.1f} from the curve")
    if trim != sequencer.trim_code(corner.parameters["TRIM_EDGES"], difference):
        failures.append(f"trim {trim} is not the table's code for KVCO {difference}")
    vctrl = run.pins[-1]["vctrl"] if run.pins else math.nan
    if not corner.window[0] <= vctrl <= corner.window[1]:
        failures.append(f"vctrl {vctrl:.4f} V at lock lies outside the window")
    first = run.times("locked", 1)
    if first and any(time > first[0] for time in run.times("locked", 0)):
        failures.append("lock was lost after it was declared")
    return failures


def lock_case(corner, n):
    script = start(n) + [f"waitfor locked 1 {LOCK_LIMIT_NS}", f"read {BAND}", f"read {TRIM}", f"read {KVCO}",
                         "waitfor out_en 1 2000", "wait 2000", f"read {STATUS}", "pins"]
    run = corner.run(f"lock_{corner.name}_n{n}", script)
    failures = calibrated(corner, run, n, corner.curves, logicrun.outcomes(corner.curves, corner.parameters, n))
    opened = run.times("out_en", 1)
    if not opened:
        return failures + ["the output never started"]
    failures += periods_failures(run, 128, n, opened[0])
    found = run.periods(opened[0])
    if found:
        mean = sum(period for _, period, _, _ in found) / len(found)
        nominal = 128 * 1e9 / (16 * n * REFERENCE)
        if abs(mean / nominal - 1) > 1e-3:
            failures.append(f"mean period {mean:.5f} ns against {nominal:.5f} ns in lock")
    return failures


def placements(corner):
    """Shifts of every band across one band span at N = 8, and the placement of the review's R2."""
    target = 8 * REFERENCE
    middle = [corner.curves.presets[band][1] for band in range(8)]
    band = max(b for b in range(8) if middle[b] > target)
    ratio = middle[band - 1] / middle[band] if band > 0 else middle[band] / middle[band + 1]
    cases = [(f"placement_{corner.name}_{index}", target / middle[band] * ratio ** (index / PLACEMENTS), 1.0)
             for index in range(PLACEMENTS)]
    scale, lift = at_least_64(corner)
    cases.append((f"placement_{corner.name}_at_least_64", scale, 1.0, lift))
    return cases


def at_least_64(corner):
    """Scale and lift with which a search for at least 64 counts ends on a band that locks under the window.

    The measured bands overlap too much for that, so band 5 is placed 3% under
    the target at the middle preset and bands 0 to 4 are lifted until band 4
    locks 20 mV under the window. Band 4 then reads 64 or more counts and band
    5 at most 62, as bands 2 and 3 did in the review's case.
    """
    target = 8 * REFERENCE
    scale = 0.97 * target / corner.curves.presets[5][1]
    low, high = 1.0, 2.0
    for _ in range(30):
        lift = 0.5 * (low + high)
        _, curves = corner.shaped(f"search_{corner.name}", scale, 1.0, lift)
        if curves.locks[8, 4] < corner.window[0] - 0.02:
            high = lift
        else:
            low = lift
    _, curves = corner.shaped(f"search_{corner.name}", scale, 1.0, high)
    kept = at_least_64_band(curves)
    if kept != 4 or not curves.locks[8, 4] < corner.window[0]:
        raise LogicRunError(f"no placement at {corner.name} makes a search for at least 64 counts keep "
                            f"a band locking under the window (band {kept})")
    return scale, high


def at_least_64_band(curves):
    """Slowest band that reads at least 64 counts at the middle preset, counted without a phase error."""
    counts = [curves.count(band, 1, 8, 64) for band in range(8)]
    return max(band for band in range(8) if math.floor(counts[band] - 0.5) >= 64)


def placement_case(corner, name, scale, flatten, lift=1.0):
    path, curves = corner.shaped(name, scale, flatten, lift)
    expected = logicrun.outcomes(curves, corner.parameters, 8)
    script = start(8) + [f"waitfor locked 1 {LOCK_LIMIT_NS}", f"read {BAND}", f"read {TRIM}", f"read {KVCO}",
                         f"read {STATUS}", "pins"]
    run = corner.run(name, script, path)
    if expected == {None}:
        return ["the placement has no band that fits, so it shows nothing of the band rule"]
    failures = calibrated(corner, run, 8, curves, expected)
    if name.endswith("at_least_64"):
        kept = at_least_64_band(curves)
        if run.read(BAND) & 7 == kept:
            failures.append(f"ended on band {kept}, which locks at {curves.locks[8, kept]:.3f} V")
    return failures


def slow_trim_case(corner):
    """The slow corner's Kvco, and the trim against the exact loop-gain target."""
    script = start(8) + [f"waitfor locked 1 {LOCK_LIMIT_NS}", f"read {BAND}", f"read {TRIM}", f"read {KVCO}",
                         f"read {STATUS}", "pins"]
    run = corner.run("slow_kvco_trim", script)
    expected = logicrun.outcomes(corner.curves, corner.parameters, 8)
    failures = calibrated(corner, run, 8, corner.curves, expected)
    band, trim = run.read(BAND) & 7, run.read(TRIM) & 15
    exact = corner.curves.difference(band, 8)
    presets = corner.entries["preset_v"]
    product = sequencer.gain_product(corner.entries["target_crossover_hz"][0], corner.entries["filter"][0],
                                     corner.parameters["KVCO_WINDOW"], presets[2] - presets[0], REFERENCE)
    gain = corner.curves.currents[trim] * exact / product
    if abs(math.log(gain)) > math.log(1.12):
        failures.append(f"trim {trim} gives {gain:.3f} of the loop-gain target at the exact Kvco")
    return failures


def n_change_case(corner, word, accepted):
    script = running(word) + ["pins", f"write {CTRL} {ctrl(9, out_en=True)}", "wait 300", f"read {STATUS}",
                              f"waitfor out_en 1 {LOCK_LIMIT_NS}", "wait 500", f"read {CTRL}", f"read {STATUS}",
                              "pins"]
    run = corner.run(f"n9_after_k{word}", script)
    written = run.pins[0]["time"]
    failures = [f"timed out waiting for {name}" for _, name in run.timeouts]
    stops = [time for time in run.times("out_en", 0) if time > written]
    if accepted:
        if n_of(run) != 9 or run.read(STATUS, 0) & (REFUSED | WORD_ERROR):
            failures.append(f"N = 9 refused with K = {word} (N {n_of(run)}, status {run.read(STATUS, 0):#x})")
        if not stops:
            failures.append("the output did not stop for the change of N")
        else:
            failures += periods_failures(run, word, 9, run.times("out_en", 1)[-1])
    else:
        if n_of(run) != 8 or run.read(STATUS, 0) & (REFUSED | WORD_ERROR) != REFUSED | WORD_ERROR:
            failures.append(f"N = 9 taken with K = {word} (N {n_of(run)}, status {run.read(STATUS, 0):#x})")
        if stops:
            failures.append("the output stopped for a refused N")
        failures += periods_failures(run, word, 8, written)
    failures += [f"a period of {steps} steps at N = {n}" for _, _, steps, n in run.periods() if steps < 8 * n]
    if not run.read(STATUS) & LOCKED:
        failures.append("not locked at the end")
    return failures


def reference_case(corner):
    phase = random.Random(SEED).uniform(0, 2500)
    script = running(64) + ["pins", "refstop", "wait 200", "pins", f"refstart {phase:.1f}", "wait 100",
                            f"read {STATUS}", f"waitfor locked 1 {LOCK_LIMIT_NS}", "waitfor out_en 1 2000",
                            "wait 500", f"read {STATUS}", "pins"]
    run = corner.run("reference_restart", script)
    stopped, back = run.pins[0]["time"], run.pins[1]["time"]
    failures = [f"timed out waiting for {name}" for _, name in run.timeouts]
    if not any(stopped < time < back for time in run.times("ref_lost", 1)):
        failures.append("ref_lost was not set while the reference was stopped")
    for name in ("pfd_en", "locked", "out_en"):
        if not any(stopped < time < back for time in run.times(name, 0)):
            failures.append(f"{name} did not fall while the reference was stopped")
    if run.read(STATUS) & (LOCKED | REF_LOST) != LOCKED or run.pins[-1]["ref_lost"]:
        failures.append(f"status {run.read(STATUS):#x} after the restart")
    failures += periods_failures(run, 64, 8)
    return failures + [f"reference restarted {phase:.1f} ps after the stop"] * bool(failures)


def stop_case(corner, name, in_high_pulse):
    aim = ["clkrise", "wait 0.1"] if in_high_pulse else []
    script = running(100) + ["wait 300"] + aim + [f"write {CTRL} {ctrl(8)}", "wait 300", "pins",
                                                  f"read {STATUS}", f"write {CTRL} {ctrl(8, out_en=True)}",
                                                  "waitfor out_en 1 2000", "wait 300", "pins"]
    run = corner.run(name, script)
    failures = [f"timed out waiting for {name}" for _, name in run.timeouts]
    falls = run.times("out_en", 0)
    if len(falls) != 1:
        return failures + [f"out_en fell {len(falls)} times"]
    before = [time for time, _, _ in run.edges if time <= falls[0]]
    ring_cycle = 1e9 / (8 * REFERENCE)
    if not before or falls[0] - before[-1] > 2 * ring_cycle:
        failures.append("out_en fell outside the high pulse of the last edge")
    if any(falls[0] < time < run.times("out_en", 1)[-1] for time, _, _ in run.edges):
        failures.append("an edge came while the output was stopped")
    if run.read(STATUS) & RUNNING:
        failures.append("still running after the stop")
    return failures + periods_failures(run, 100, 8)


def word_stopped_case(corner):
    words = [(WORD_M, 3), (WORD_B, 1), (WORD_K, 90)]
    script = start(8, out_en=False) + [f"waitfor locked 1 {LOCK_LIMIT_NS}"] + [
        f"write {address} {value}" for address, value in words] + [
        f"read {WORD_K}", f"read {WORD_B}", f"read {WORD_M}", f"write {CTRL} {ctrl(8, out_en=True)}",
        "waitfor out_en 1 2000", "wait 300", "pins"]
    run = corner.run("word_while_stopped", script)
    failures = [f"timed out waiting for {name}" for _, name in run.timeouts]
    if (run.read(WORD_K), run.read(WORD_B), run.read(WORD_M)) != (90, 1, 3):
        failures.append("the idle word was not taken")
    steps = [steps for _, _, steps, _ in run.periods()]
    whole = len(steps) // 3 * 3
    if whole < 6 or sum(steps[:whole]) != whole // 3 * 271:
        failures.append(f"periods {steps[:9]} do not average 90 + 1/3")
    return failures + periods_failures(run, 90, 8, alternate=1)


def word_running_case(corner):
    script = running(100) + ["tile 150 0 1", "wait 30", "tile 80 0 1", "wait 30", f"read {WORD_K}",
                             f"read {STATUS}"]
    run = corner.run("word_while_running", script)
    steps = [steps for _, _, steps, _ in run.periods()]
    order = [value for index, value in enumerate(steps) if index == 0 or steps[index - 1] != value]
    failures = []
    if order != [100, 150, 80]:
        failures.append(f"periods went {order}, not 100, 150 and 80")
    if steps.count(150) < 2:
        failures.append(f"150 held for {steps.count(150)} periods")
    if run.read(WORD_K) != 80 or run.read(STATUS) & WORD_ERROR:
        failures.append(f"WORD_K {run.read(WORD_K)} and status {run.read(STATUS):#x} after the changes")
    return failures


def race_case(corner, order):
    """P4: the tile writes 64 within the synchroniser latency of N = 9, with 72 in use."""
    failures = []
    for index in range(13):
        offset = 0.8 * index
        if order == "tile_first":
            race = ["tileat 0 64 0 1", f"wait {offset:.2f}", f"write {CTRL} {ctrl(9, out_en=True)}"]
        else:
            race = [f"tileat {offset:.2f} 64 0 1", f"write {CTRL} {ctrl(9, out_en=True)}"]
        script = running(72) + ["pins"] + race + [
            "wait 300", f"read {CTRL}", f"read {WORD_K}", f"read {STATUS}", f"waitfor out_en 1 {LOCK_LIMIT_NS}",
            "wait 300", f"read {CTRL}", f"read {WORD_K}", f"read {STATUS}"]
        run = corner.run(f"race_{order}_{index}", script)
        begun = run.pins[0]["time"]
        n, word, status = n_of(run), run.read(WORD_K), run.read(STATUS)
        after = [steps for time, _, steps, _ in run.periods(begun + 300)]
        where = f"offset {offset:.1f} ns"
        if run.timeouts or not status & LOCKED or not status & RUNNING or not after:
            failures.append(f"{where}: not locked and running at the end")
        elif n == 9 and (word != 72 or status & REFUSED or min(after) < 72):
            failures.append(f"{where}: N = 9 with word {word}, status {status:#x}, periods {sorted(set(after))}")
        elif n == 8 and (word != 64 or not status & REFUSED or set(after) != {64}):
            failures.append(f"{where}: N = 8 with word {word}, status {status:#x}, periods {sorted(set(after))}")
        elif n not in (8, 9):
            failures.append(f"{where}: N = {n}")
        failures += [f"{where}: a period of {steps} steps at N = {n}" for _, _, steps, n in run.periods() if steps < 8 * n]
    return failures


def slow_preset_case(corner):
    """P3: each count starts only once the preset has settled, at the corner with the slowest preset."""
    script = start(8) + [f"waitfor locked 1 {LOCK_LIMIT_NS}", f"read {BAND}", f"read {TRIM}", f"read {KVCO}",
                         f"read {STATUS}", "pins"]
    run = corner.run("slow_preset", script)
    failures = calibrated(corner, run, 8, corner.curves, logicrun.outcomes(corner.curves, corner.parameters, 8))
    settle = corner.entries["preset_settle_s"][0] * 1e9
    window = corner.parameters["KVCO_WINDOW"] / REFERENCE * 1e9
    # the last preset before the release is the one nearest the lock voltage, with no count
    presets = [(time, level) for time, name, level in run.events if name == "preset"]
    released = [index for index, (_, level) in enumerate(presets) if level == logicrun.RELEASED]
    presets = presets[:released[0]] if released else presets
    counted = [(time, later) for (time, level), (later, _) in zip(presets, presets[1:])
               if level in (logicrun.LOW, logicrun.HIGH)]
    if len(counted) < 2:
        failures.append(f"{len(counted)} counts at the low and high presets")
    for time, later in counted:
        if later - time < settle + window:
            failures.append(f"a preset held {later - time:.1f} ns, under its settling {settle:.1f} ns and the count")
    return failures


def bad_n_case(corner):
    script = running(100)
    for n in (6, 10, 0, 15):
        script += [f"write {CTRL} {ctrl(n, out_en=True)}", "wait 100", f"read {CTRL}", f"read {STATUS}",
                   f"write {STATUS} {REFUSED | WORD_ERROR}"]
    # a second N while the first is in progress
    script += [f"write {CTRL} {ctrl(9, out_en=True)}", f"write {CTRL} {ctrl(7, out_en=True)}", f"read {STATUS}",
               f"waitfor out_en 1 {LOCK_LIMIT_NS}", "wait 300", f"read {CTRL}"]
    run = corner.run("bad_n", script)
    failures = []
    for index, n in enumerate((6, 10, 0, 15)):
        if n_of(run, index) != 8 or not run.read(STATUS, index) & REFUSED:
            failures.append(f"N = {n} was not refused")
    if not run.read(STATUS, 4) & REFUSED or n_of(run) != 9:
        failures.append(f"N = 7 during the change to 9 was not refused (N {n_of(run)})")
    first_stop = run.times("out_en", 0)
    failures += periods_failures(run, 100, 8, stop=first_stop[0] if first_stop else math.inf)
    return failures


BAD_IDLE = [
    ("K of 63", WORD_K, 63), ("K of 206", WORD_K, 206), ("K with bit 8 set", WORD_K, 0x140),
    ("M of 0", WORD_M, 0), ("M of 257", WORD_M, 257), ("M with bit 9 set", WORD_M, 0x203),
    ("B not below M", WORD_B, 1), ("B with bit 8 set", WORD_B, 0x100),
]


def bad_idle_case(corner):
    script = start(8, out_en=False) + ["wait 100"]
    for _, address, value in BAD_IDLE:
        script += [f"write {address} {value}", f"read {address}", f"read {STATUS}",
                   f"write {STATUS} {REFUSED | WORD_ERROR}"]
    # below 8N at N = 9, and any word while the output runs
    script += [f"write {CTRL} {ctrl(9)}", "wait 100", f"write {WORD_K} 71", f"read {WORD_K}", f"read {STATUS}",
               f"write {STATUS} {REFUSED | WORD_ERROR}", f"write {CTRL} {ctrl(9, out_en=True)}",
               f"waitfor out_en 1 {LOCK_LIMIT_NS}", "wait 100", f"write {WORD_K} 100", f"read {WORD_K}",
               f"read {STATUS}"]
    run = corner.run("bad_idle_words", script)
    failures = [f"timed out waiting for {name}" for _, name in run.timeouts]
    defaults = {WORD_K: 128, WORD_B: 0, WORD_M: 1}
    seen = {address: 0 for address in defaults}
    for index, (what, address, _) in enumerate(BAD_IDLE + [("K of 71 at N = 9", WORD_K, 71),
                                                           ("a word while running", WORD_K, 100)]):
        value = run.read(address, seen[address])
        seen[address] += 1
        status = run.read(STATUS, index)
        if value != defaults[address] or status & (REFUSED | WORD_ERROR) != REFUSED | WORD_ERROR:
            failures.append(f"{what}: register {value}, status {status:#x}")
    return failures


def bad_tile_case(corner):
    words = [(63, 0, 1), (206, 0, 1), (100, 1, 1), (100, 0, 0), (100, 0, 257)]
    script = running(100)
    for word in words:
        script += ["tile {} {} {}".format(*word), "wait 20", f"read {STATUS}", f"read {WORD_K}",
                   f"write {STATUS} {WORD_ERROR}"]
    script += [f"write {CTRL} {ctrl(9, out_en=True)}", f"waitfor out_en 1 {LOCK_LIMIT_NS}", "wait 100",
               "tile 71 0 1", "wait 20", f"read {STATUS}", f"read {WORD_K}"]
    run = corner.run("bad_tile_words", script)
    failures = [f"timed out waiting for {name}" for _, name in run.timeouts]
    for index, word in enumerate(words + [(71, 0, 1)]):
        if not run.read(STATUS, index) & WORD_ERROR or run.read(WORD_K, index) != 100:
            failures.append(f"tile word {word} was taken (status {run.read(STATUS, index):#x})")
    for _, _, steps, n in run.periods():
        if steps != 100:
            failures.append(f"a period of {steps} steps at N = {n}")
            break
    return failures


def cal_fail_case(corner, name, scale, flatten):
    path, curves = corner.shaped(name, scale, flatten)
    script = start(8) + ["wait 20000", f"read {STATUS}", "pins"]
    run = corner.run(name, script, path)
    failures = []
    if logicrun.outcomes(curves, corner.parameters, 8) != {None}:
        failures.append("the shaped curves leave a band that fits")
    if run.read(STATUS) & (CAL_FAIL | LOCKED | LOST_LOCK) != CAL_FAIL:
        failures.append(f"status {run.read(STATUS):#x}, not cal_fail alone")
    if run.times("locked", 1) or run.times("out_en", 1):
        failures.append("locked or out_en was asserted")
    if run.pins[-1]["pfd_en"]:
        failures.append("the pfd is still enabled")
    return failures


def cases(corners):
    tt, slow = corners["tt"], corners["slow"]
    found = []
    for corner in corners.values():
        found += [(f"lock_{corner.name}_n{n}", lock_case, (corner, n)) for n in (7, 8, 9)]
        found += [(entry[0], placement_case, (corner,) + entry) for entry in placements(corner)]
    found += [
        ("slow_kvco_trim", slow_trim_case, (slow,)),
        ("n9_refused_after_k64", n_change_case, (tt, 64, False)),
        ("n9_accepted_after_k72", n_change_case, (tt, 72, True)),
        ("reference_restart", reference_case, (tt,)),
        ("stop_mid_run", stop_case, (tt, "stop_mid_run", False)),
        ("stop_in_high_pulse", stop_case, (tt, "stop_in_high_pulse", True)),
        ("word_while_stopped", word_stopped_case, (tt,)),
        ("word_while_running", word_running_case, (tt,)),
        ("race_tile_first", race_case, (tt, "tile_first")),
        ("race_n_first", race_case, (tt, "n_first")),
        ("slow_preset", slow_preset_case, (max(corners.values(),
                                               key=lambda corner: corner.entries["preset_settle_s"][0]),)),
        ("bad_n", bad_n_case, (tt,)),
        ("bad_idle_words", bad_idle_case, (tt,)),
        ("bad_tile_words", bad_tile_case, (tt,)),
        ("cal_fail_no_band", cal_fail_case, (tt, "cal_fail_no_band", 0.6, 1.0)),
        ("cal_fail_low_gain", cal_fail_case, (tt, "cal_fail_low_gain", 1.0, 0.2)),
    ]
    return found


def judge(name, check, arguments):
    try:
        return name, check(*arguments)
    except (LogicRunError, logicparams.ParamsError, IndexError, KeyError, ValueError) as error:
        return name, [f"could not be judged: {type(error).__name__}: {error}"]


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic_bench")
    os.makedirs(folder, exist_ok=True)
    try:
        corners = {}
        for name in CORNERS:
            corners[name] = Corner(name, os.path.join(folder, name))
        found = cases(corners)
    except (LogicRunError, logicparams.ParamsError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    workers = max(1, int(os.environ.get("HANZET_JOBS", "2")))
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda entry: judge(*entry), found))

    failed = 0
    for name, failures in results:
        print(f"logic: {name}: " + ("pass" if not failures else "FAIL: " + "; ".join(failures)), flush=True)
        failed += bool(failures)
    print("logic: every case runs the Verilated logic inside the loop model (model)", flush=True)
    spice.figure("cases", len(results))
    spice.figure("failures", failed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
