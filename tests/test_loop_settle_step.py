"""The loop bench's settling run falls back to the smaller step cap only when ngspice gives up."""
import bisect
import math
import threading
import types

import pytest

from hanzet_bench import spice

# loaded without the bench's report of its CPU minutes at exit
register, spice.report_cpu = spice.report_cpu, lambda: None
try:
    loop = spice.bench_module("loop")
finally:
    spice.report_cpu = register


def stand_in(monkeypatch, failures):
    """settle_once replaced; each run raises the next of failures (None: it passes)."""
    made = []

    def once(corner, kit, plan, step, tag=""):
        made.append(step)
        failure = failures.pop(0)
        if failure:
            raise spice.SimulationError(failure)
        return "judge", {"step": step}

    monkeypatch.setattr(loop, "settle_once", once)
    return made


def held_slots():
    slots = threading.BoundedSemaphore(3)
    slots.acquire()
    return slots


def assert_given_back(slots):
    for _ in range(3):
        assert slots.acquire(blocking=False)


def test_settling_run_takes_the_normal_step_when_it_passes(monkeypatch):
    made = stand_in(monkeypatch, [None])
    slots = held_slots()
    judge, stop, step = loop.settle_run(None, None, None, slots)
    assert step == loop.SETTLE_STEP == stop["step"]
    assert made == [loop.SETTLE_STEP]
    assert_given_back(slots)


def test_settling_run_falls_back_when_the_step_collapses(monkeypatch):
    made = stand_in(monkeypatch, [
        "ngspice log line 90: doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22", None])
    slots = held_slots()
    _, stop, step = loop.settle_run(None, None, None, slots)
    assert step == loop.FALLBACK_STEP == stop["step"] < loop.SETTLE_STEP
    assert made == [loop.SETTLE_STEP, loop.FALLBACK_STEP]
    assert_given_back(slots)


def test_settling_run_other_failures_are_not_retried(monkeypatch):
    made = stand_in(monkeypatch, ["ngspice log line 3: Error: unknown subckt cp", None])
    slots = held_slots()
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        loop.settle_run(None, None, None, slots)
    assert len(made) == 1
    assert_given_back(slots)


def test_settling_run_fails_when_the_fallback_collapses_too(monkeypatch):
    collapse = "doAnalyses: TRAN:  Timestep too small"
    made = stand_in(monkeypatch, [collapse, collapse])
    slots = held_slots()
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        loop.settle_run(None, None, None, slots)
    assert len(made) == 2
    assert_given_back(slots)


def test_settling_run_goes_in_chunks_of_whole_cycles_to_the_cap(monkeypatch):
    corner = types.SimpleNamespace(vdd=0.7, rfilter_scale=1.2, cfilter_scale=1.2)
    timing = {"release": 11.7918e-9, "stop": 11.7918e-9 + loop.settle_cap(corner) * loop.PERIOD, "error": -1.125e-9}
    monkeypatch.setattr(loop, "settle_job", lambda corner, kit, plan, step, tag: (("folder", "deck", "settle"), timing))
    calls = []

    def run(folder, deck, name, vectors, ends, decide, urgent=False):
        calls.append((vectors, ends, urgent))
        return "log", None, ends[-1]

    monkeypatch.setattr(loop.chunked, "run", run)
    judge, stop = loop.settle_once(corner, None, None, loop.SETTLE_STEP)
    vectors, ends, urgent = calls[0]
    # 150 ns and eight R C1 of 187.2 ns at slow, rounded up to whole reference cycles
    assert loop.settle_cap(corner) == 660
    assert urgent and "v(ref)" in vectors and "v(fb)" in vectors and "v(vctrl)" in vectors
    assert ends[0] == pytest.approx(timing["release"] + 4 * loop.PERIOD)
    assert ends[-1] == timing["stop"] and len(ends) == 165
    assert all(later > earlier for earlier, later in zip(ends, ends[1:]))
    assert stop["reason"] == "cap" and stop["reached"] == timing["stop"]
    # a run stopped before its judge had two windows fails, never passes
    with pytest.raises(loop.waves.WaveError, match="cannot be judged"):
        loop.judge_settle(judge, stop)


# the judge on a growing record

RELEASE = 10e-9
GRID = 10e-12


def level(time, rises, high=1.25e-9, edge=20e-12):
    index = bisect.bisect_right(rises, time + edge / 2) - 1
    if index < 0:
        return 0.0
    since = time - rises[index]
    rising = min(max((since + edge / 2) / edge, 0.0), 1.0)
    return 0.7 * (rising if since <= high else max(0.0, 1.0 - (since - high) / edge))


def chunks(errors, vctrl=lambda time: 0.35):
    """Samples of ref, fb and vctrl in chunks of four reference cycles, fb leading ref by -errors[k]."""
    feedbacks = [RELEASE + 0.3e-9 + k * loop.PERIOD for k in range(len(errors) + 1)]
    references = [edge - error for edge, error in zip(feedbacks, errors)]
    stop = references[-1] + loop.PERIOD
    grid = [k * GRID for k in range(int(stop / GRID))]
    samples = {"time": grid, "v(ref)": [level(t, references) for t in grid],
               "v(fb)": [level(t, feedbacks) for t in grid], "v(vctrl)": [vctrl(t) for t in grid]}
    ends = [RELEASE + k * loop.CHUNK_CYCLES * loop.PERIOD for k in range(1, 10000)]
    start = 0
    for end in ends:
        index = bisect.bisect_right(grid, end)
        if index >= len(grid):
            break
        yield end, {name: values[start:index] for name, values in samples.items()}
        start = index


def judged(errors, vctrl=lambda time: 0.35, error=-1.125e-9):
    corner = types.SimpleNamespace(vdd=0.7)
    judge = loop.SettleJudge(corner, {"release": RELEASE, "error": error})
    for end, samples in chunks(errors, vctrl):
        reason = judge(samples, end)
        if reason:
            return judge, reason, end
    return judge, None, end


def test_the_judge_stops_a_settled_run_at_the_first_chunk_that_passes():
    errors = [-1.125e-9 * 0.85 ** k + 1e-12 for k in range(200)]
    judge, reason, end = judged(errors)
    assert reason == "settled"
    result = judge.result
    assert result["settled"] and abs(result["trend"]) <= 0.5e-12
    assert result["static_offset"] == pytest.approx(1e-12, abs=0.05e-12)
    # one chunk earlier the window before the last still reached back into the approach
    count = len(result["errors"])
    assert count >= 82 and lock_judge(errors[:count])["settled"]
    assert not lock_judge(errors[:count - loop.CHUNK_CYCLES])["settled"]


def lock_judge(errors):
    references = [RELEASE + 0.3e-9 + k * loop.PERIOD - error for k, error in enumerate(errors)]
    feedbacks = [RELEASE + 0.3e-9 + k * loop.PERIOD for k in range(len(errors) + 1)]
    return loop.lock.settling(references, feedbacks, [0.35] * (len(errors) - 1), loop.ACQUIRED_WITHIN, RELEASE)


def test_the_judge_waits_out_the_zero_tail():
    approach = [-1.125e-9 * 0.7 ** k for k in range(20)]
    tail = [-1.5e-12 + 6.5e-12 * math.exp(-k * loop.PERIOD / 187e-9) for k in range(400)]
    judge, reason, end = judged(approach + tail)
    assert reason == "settled"
    # the later window starting m cycles into the tail trails the earlier one by
    # 6.5 ps exp(-m d) (exp(40 d) - 1) times the mean of exp(-j d) over its 40 cycles, d = 2.5 / 187
    d = loop.PERIOD / 187e-9
    shape = sum(math.exp(-j * d) for j in range(40)) / 40 * (math.exp(40 * d) - 1)
    expected = 40 + math.log(6.5e-12 * shape / 0.5e-12) / d
    tail_cycles = len(judge.result["errors"]) - 20
    assert expected < tail_cycles <= expected + loop.CHUNK_CYCLES + 1
    assert abs(judge.result["trend"]) <= 0.5e-12


def test_the_judge_stops_at_a_slip():
    # acquired, then a frequency error walks the divider a whole period away
    errors = [-1.125e-9 * 0.7 ** k for k in range(20)] + [-25e-12 * k for k in range(150)]
    wrapped = [(error + loop.PERIOD / 2) % loop.PERIOD - loop.PERIOD / 2 for error in errors]
    judge, reason, end = judged(wrapped)
    assert reason == "slip"
    assert end < RELEASE + 160 * loop.PERIOD


def test_the_judge_refuses_a_run_that_starts_elsewhere():
    errors = [1.125e-9 * 0.85 ** k for k in range(100)]
    with pytest.raises(loop.waves.WaveError, match="starts"):
        judged(errors)


def test_a_run_still_moving_reaches_the_cap_undecided():
    errors = [-1.125e-9 * 0.85 ** k for k in range(150)]
    judge, reason, end = judged(errors, vctrl=lambda time: 0.35 + 1e4 * time)
    assert reason is None
    assert judge.result is not None and not judge.result["settled"]
    # 39 period means, 38 periods apart
    assert judge.result["vctrl_move"] == pytest.approx(38 * loop.PERIOD * 1e4, rel=1e-3)
