import subprocess

import pytest

from hanzet_bench import bandfit, loopfit, sequencer
from logic_bench import (BAND, CAL_DONE, CAL_FAIL, CTRL, KVCO, LOCKED, LOST_LOCK, RTL, STATUS, TRIM, build,
                         ctrl, simulate)
from test_sequencer import TT_CURRENTS, TT_EDGES

REFERENCE = 400e6
VDD = 0.7
WINDOW = (0.15, 0.55)
ROOM = 0.02
EDGES = sequencer.trim_edges(TT_CURRENTS, **TT_EDGES)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("seq")
    return build(str(folder)), str(folder)


class Loop:
    """The testbench's stand-in ring, and what the sequencer should make of it."""

    def __init__(self, fmid, bandstep, kvco, n=8):
        self.fmid, self.bandstep, self.kvco, self.n = fmid, bandstep, kvco, n
        self.target = n * REFERENCE

    def ring(self, band, v):
        return self.fmid - band * self.bandstep + self.kvco * (v - VDD / 2)

    def lock(self, band):
        return VDD / 2 + (self.target - self.ring(band, VDD / 2)) / self.kvco

    def searched(self):
        return bandfit.search(lambda band: self.ring(band, VDD / 2), self.target)[0]

    def kept(self):
        return bandfit.keep_band(self.searched(), self.lock, lambda band: (ROOM, ROOM), WINDOW)

    def difference(self):
        return self.kvco * 0.4 * VDD * 600 / (self.n * REFERENCE)

    def marginal(self):
        """True when one count could turn a decision of the search or of the window test."""
        trials = bandfit.search(lambda band: self.ring(band, VDD / 2), self.target)[1]
        if any(abs(self.ring(trial, VDD / 2) / self.target - 1) * 64 < 1.5 for trial in trials):
            return True
        volts_a_count = 0.4 * VDD / self.difference()
        limits = (WINDOW[0] + ROOM, WINDOW[1] - ROOM)
        return any(abs(entry["lock"] - limit) < 1.5 * volts_a_count
                   for entry in self.kept()["tried"] for limit in limits)

    def run(self, bench, name, extra=()):
        binary, folder = bench
        steps = ["reset", "wait 50", f"write {CTRL} {ctrl(self.n)}", "waitfor locked 1 20000",
                 f"read {BAND}", f"read {TRIM}", f"read {KVCO}", f"read {STATUS}", "pins"] + list(extra)
        return simulate(binary, steps, folder, name, fmid=self.fmid, bandstep=self.bandstep, kvco=self.kvco)


@pytest.mark.parametrize("top", ["hanzet_seq", "hanzet_regs", "hanzet_watch", "hanzet_port", "hanzet_logic"])
def test_lint(top):
    subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", top] + RTL,
                   check=True, capture_output=True, text=True)


@pytest.mark.parametrize("top", ["hanzet_seq", "hanzet_regs", "hanzet_watch", "hanzet_port", "hanzet_logic"])
def test_yosys_lint(top):
    script = (f"read_slang -Wextra -Wconversion -Werror --top {top} {' '.join(RTL)}; hierarchy -check -top {top}; "
              "proc; opt; check -assert")
    subprocess.run(["yosys", "-q", "-p", script], check=True, capture_output=True, text=True)


def test_calibration_at_tt(bench):
    loop = Loop(4.0e9, 0.25e9, 1.45e9)
    run = loop.run(bench, "tt")
    assert not run.timeouts
    kept = loop.kept()
    assert kept["fits"] and run.read(BAND) & 7 == kept["band"] == 3
    difference = run.read(KVCO)
    assert abs(difference - loop.difference()) <= 2
    assert run.read(TRIM) & 15 == sequencer.trim_code(EDGES, difference) == 9
    assert run.read(STATUS) & (LOCKED | CAL_DONE | CAL_FAIL) == LOCKED | CAL_DONE
    assert run.pins[-1]["pfd_en"] == 1 and run.pins[-1]["preset"] == 0


# R2: at N = 8 and 0.8 GHz/V with bands 0.3 GHz apart, the search at the
# middle preset ends on band 2 (69 counts in 64 at phase 0), which locks only
# at 0.0375 V; band 3 (63 counts) locks at 0.4125 V
PLACEMENTS = [index / 8 for index in range(8)]


@pytest.mark.parametrize("phase", PLACEMENTS)
def test_band_placements(bench, phase):
    loop = Loop(4.05e9 + phase * 0.3e9, 0.3e9, 0.8e9)
    kept = loop.kept()
    run = loop.run(bench, f"placement_{phase:.3f}")
    band = run.read(BAND) & 7
    if loop.marginal():
        assert band in [entry["band"] for entry in kept["tried"]] + [kept["band"] + 1, kept["band"] - 1]
    else:
        assert band == kept["band"]
    assert kept["fits"]
    assert not run.timeouts and run.read(STATUS) & LOCKED
    assert WINDOW[0] + ROOM <= loop.lock(band) <= WINDOW[1] - ROOM


def test_placement_that_at_least_64_would_keep(bench):
    loop = Loop(4.05e9, 0.3e9, 0.8e9)
    at_least_64 = max(band for band in range(8) if loop.ring(band, VDD / 2) * 64 / loop.target >= 64)
    assert at_least_64 == loop.searched() == 2
    assert loop.lock(2) < WINDOW[0] and loop.kept()["band"] == 3
    run = loop.run(bench, "at_least_64")
    assert run.read(BAND) & 7 == 3 and run.read(STATUS) & LOCKED


def test_slow_corner_kvco_and_trim(bench):
    # the slow corner's Kvco at lock, 0.99 GHz/V, with bands 0.2 GHz apart
    loop = Loop(3.5e9, 0.2e9, 0.99e9)
    run = loop.run(bench, "slow")
    difference = run.read(KVCO)
    assert abs(difference - loop.difference()) <= 2 and abs(difference - 52) <= 2
    # 2 counts in 52 are 3.8%, inside the 4.5% share of the gain budget
    assert 2 / difference < 0.045
    trim = run.read(TRIM) & 15
    assert trim == sequencer.trim_code(EDGES, difference)
    exact = loopfit.choose_trim(TT_CURRENTS, loopfit.pump_target(8, 6.2e6, 10e3, loop.kvco))
    assert abs(trim - exact) <= 1 and trim == 12
    assert run.read(BAND) & 7 == loop.kept()["band"] == 1 and run.read(STATUS) & LOCKED


@pytest.mark.parametrize("name, loop", [
    ("low_gain", Loop(3.3e9, 0.1e9, 0.2e9)),
    ("no_band", Loop(4.6e9, 1.2e9, 0.8e9)),
])
def test_cal_fail(bench, name, loop):
    if name == "low_gain":
        assert loop.difference() < 32
    else:
        assert not loop.kept()["fits"]
    run = loop.run(bench, name, ["wait 2000", f"read {STATUS}", "pins"])
    assert run.timeouts and not run.event_times("locked", 1)
    assert run.read(STATUS) & (LOCKED | CAL_FAIL | CAL_DONE) == CAL_FAIL
    assert run.pins[-1]["pfd_en"] == 0 and run.pins[-1]["locked"] == 0


def test_loss_of_lock_restarts(bench):
    loop = Loop(4.0e9, 0.25e9, 1.45e9)
    steps = [f"write {CTRL} {ctrl(8, out_en=True)}", "waitfor out_en 1 1000", "wait 200",
             "offset -6e8", "pins", "waitfor locked 0 5000", "pins", f"read {STATUS}", "waitfor locked 1 20000",
             f"read {STATUS}", f"read {BAND}", "pins"]
    run = loop.run(bench, "loss", steps)
    assert not run.timeouts
    lost = run.event_times("locked", 0)[-1]
    stopped = run.event_times("out_en", 0)[-1]
    released = run.event_times("pfd_en", 1)
    # two bad windows of 128 reference cycles (320 ns) after the step, the
    # first of which may hold part of the step, then the output stops
    step = run.pins[1]["time"]
    assert 320 < lost - step <= 3 * 320 + 5 and 0 < stopped - lost < 10
    assert run.read(STATUS, -2) & (LOST_LOCK | LOCKED) == LOST_LOCK
    assert run.read(STATUS) & (LOST_LOCK | LOCKED) == LOST_LOCK | LOCKED
    assert run.read(BAND) & 7 == Loop(3.4e9, 0.25e9, 1.45e9).kept()["band"] == 0 and released[-1] > stopped


def test_band_override_skips_search(bench):
    loop = Loop(4.0e9, 0.25e9, 1.45e9)
    binary, folder = bench
    steps = ["reset", "wait 50", f"write {BAND} 4", f"write {TRIM} 5",
             f"write {CTRL} {ctrl(8, band_override=True, trim_override=True)}", "waitfor locked 1 20000",
             f"read {BAND}", f"read {TRIM}", f"read {STATUS}"]
    run = simulate(binary, steps, folder, "override", fmid=loop.fmid, bandstep=loop.bandstep, kvco=loop.kvco)
    assert run.read(BAND) == 4 << 8 | 4 and run.read(TRIM) == 5 << 8 | 5 and run.read(STATUS) & LOCKED
