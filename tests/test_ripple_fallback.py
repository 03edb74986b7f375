"""The ripple bench makes its three runs again at the smaller step cap only when ngspice gives up."""
import os

import pytest

from hanzet_bench import spice

# loaded without the bench's report of its CPU minutes at exit
register, spice.report_cpu = spice.report_cpu, lambda: None
try:
    ripple = spice.bench_module("ripple")
finally:
    spice.report_cpu = register

TOO_SMALL = "ngspice log line 412: doAnalyses: TRAN:  Timestep too small; time = 1.30017e-08, timestep = 1.25e-22"


def stand_in(monkeypatch, tmp_path, fails):
    """spice.run replaced; fails(name, cap) gives the error a run raises, or None."""
    made = []

    def run(folder, deck, name="deck", urgent=False):
        rail, cap = os.path.basename(folder).split("_")[0], deck["max_step"]
        made.append((rail, cap, folder))
        failure = fails(rail, cap)
        if failure:
            raise spice.SimulationError(failure)
        return "log"

    monkeypatch.setattr(ripple.spice, "run", run)

    def run_at(cap):
        # the deck stands in as its parameters
        jobs = {}
        for name in ripple.RUNS:
            folder = tmp_path / (name if cap == ripple.MAX_STEP else f"{name}_{cap * 1e12:g}ps")
            folder.mkdir(exist_ok=True)
            jobs[name] = (str(folder), {"max_step": cap}, "timing")
        return ripple.run_set(jobs, 2)

    return made, run_at


def test_every_run_at_the_first_cap_stands(monkeypatch, tmp_path):
    made, run_at = stand_in(monkeypatch, tmp_path, lambda rail, cap: None)
    folders, cap = ripple.with_fallback(run_at)
    assert cap == ripple.MAX_STEP == 2.5e-12
    assert sorted((rail, cap) for rail, cap, _ in made) == [("clean", 2.5e-12), ("vdda", 2.5e-12), ("vddd", 2.5e-12)]
    assert list(folders) == ["clean", "vdda", "vddd"]


def test_one_run_too_small_makes_all_three_again(monkeypatch, tmp_path, capsys):
    made, run_at = stand_in(monkeypatch, tmp_path,
                            lambda rail, cap: TOO_SMALL if (rail, cap) == ("vdda", 2.5e-12) else None)
    folders, cap = ripple.with_fallback(run_at)
    assert cap == ripple.FALLBACK_STEP == 2e-12
    assert sorted((rail, cap) for rail, cap, _ in made) == [
        ("clean", 2e-12), ("clean", 2.5e-12), ("vdda", 2e-12), ("vdda", 2.5e-12), ("vddd", 2e-12), ("vddd", 2.5e-12)]

    # the figures read the fallback's folders, and the first runs' logs stay beside them
    assert all(folder.endswith("_2ps") for folder in folders.values())
    assert len({folder for _, _, folder in made}) == 6
    told = capsys.readouterr().err
    assert "vdda run" in told and "vddd run" not in told and "clean run" not in told
    assert "2 ps" in told


def test_a_log_that_says_so_counts_when_ngspice_exits_with_an_error(monkeypatch, tmp_path):
    def fails(rail, cap):
        if (rail, cap) == ("vddd", 2.5e-12):
            (tmp_path / "vddd" / "timing.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            return f"ngspice exit 1 in {tmp_path / 'vddd' / 'timing.log'}"
        return None

    made, run_at = stand_in(monkeypatch, tmp_path, fails)
    assert ripple.with_fallback(run_at)[1] == 2e-12
    assert len(made) == 6


def test_any_other_failure_is_not_retried(monkeypatch, tmp_path):
    made, run_at = stand_in(monkeypatch, tmp_path,
                            lambda rail, cap: "ngspice log line 9: unknown subckt xring" if rail == "clean" else None)
    with pytest.raises(spice.SimulationError, match="unknown subckt") as caught:
        ripple.with_fallback(run_at)
    assert not isinstance(caught.value, ripple.StepTooSmall)
    assert {cap for _, cap, _ in made} == {2.5e-12}


def test_a_fallback_that_stops_short_fails(monkeypatch, tmp_path):
    made, run_at = stand_in(monkeypatch, tmp_path, lambda rail, cap: TOO_SMALL if rail == "vdda" else None)
    with pytest.raises(spice.SimulationError, match="vdda run"):
        ripple.with_fallback(run_at)
    assert sorted({cap for _, cap, _ in made}) == [2e-12, 2.5e-12]
