"""The loop bench's settling run falls back to the smaller step cap only when ngspice gives up."""
import threading

import pytest

from hanzet_bench import spice

# loaded without the bench's report of its CPU minutes at exit
register, spice.report_cpu = spice.report_cpu, lambda: None
try:
    loop = spice.bench_module("loop")
finally:
    spice.report_cpu = register


def stand_in(monkeypatch, failures):
    """settle_job and spice.run replaced; each run raises the next of failures (None: it passes)."""
    made = []
    monkeypatch.setattr(loop, "settle_job", lambda corner, kit, plan, step: (("folder", "deck", "settle"), {"step": step}))

    def run(folder, deck, name, urgent=False):
        made.append(urgent)
        failure = failures.pop(0)
        if failure:
            raise spice.SimulationError(failure)
        return "log"

    monkeypatch.setattr(loop.spice, "run", run)
    return made


def test_settling_run_takes_the_normal_step_when_it_passes(monkeypatch):
    made = stand_in(monkeypatch, [None])
    slots = threading.BoundedSemaphore(3)
    slots.acquire()
    job, timing, step = loop.settle_run(None, None, None, slots)
    assert step == loop.SETTLE_STEP == timing["step"]
    assert made == [True]
    for _ in range(3):  # the slot was given back
        assert slots.acquire(blocking=False)


def test_settling_run_falls_back_when_the_step_collapses(monkeypatch):
    made = stand_in(monkeypatch, [
        "ngspice log line 90: doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22", None])
    slots = threading.BoundedSemaphore(3)
    slots.acquire()
    _, timing, step = loop.settle_run(None, None, None, slots)
    assert step == loop.FALLBACK_STEP == timing["step"] < loop.SETTLE_STEP
    assert made == [True, True]
    for _ in range(3):
        assert slots.acquire(blocking=False)


def test_settling_run_other_failures_are_not_retried(monkeypatch):
    made = stand_in(monkeypatch, ["ngspice log line 3: Error: unknown subckt cp", None])
    slots = threading.BoundedSemaphore(3)
    slots.acquire()
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        loop.settle_run(None, None, None, slots)
    assert len(made) == 1


def test_settling_run_fails_when_the_fallback_collapses_too(monkeypatch):
    collapse = "doAnalyses: TRAN:  Timestep too small"
    made = stand_in(monkeypatch, [collapse, collapse])
    slots = threading.BoundedSemaphore(3)
    slots.acquire()
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        loop.settle_run(None, None, None, slots)
    assert len(made) == 2
