import pytest

from hanzet_bench import jitter
from hanzet_bench.waves import WaveError

STEP = 19.53e-12
CLEAN = [64 * STEP, 64 * STEP, 65 * STEP, 64 * STEP]


def moved(shifts):
    return [period + shift for period, shift in zip(CLEAN, shifts)]


def test_added_periods_keep_order_and_sign():
    added = jitter.added_periods(CLEAN, moved([1e-12, -2e-12, 0.0, 3e-12]), STEP)
    assert added == pytest.approx([1e-12, -2e-12, 0.0, 3e-12], abs=1e-18)


def test_peak_to_peak_of_added_periods():
    spread, name = jitter.worst_added(CLEAN, {"phase": moved([1e-12, -2e-12, 0.0, 3e-12])}, STEP)
    assert spread == pytest.approx(5e-12, abs=1e-18)
    assert name == "phase"


def test_worst_run_in_either_order():
    small = moved([1e-12, 0.0, 0.0, 0.0])
    large = moved([4e-12, -4e-12, 0.0, 0.0])
    for runs in ({"phase": small, "opposed": large}, {"opposed": large, "phase": small}):
        spread, name = jitter.worst_added(CLEAN, runs, STEP)
        assert name == "opposed"
        assert spread == pytest.approx(8e-12, abs=1e-18)


def test_a_constant_shift_adds_nothing():
    spread, _ = jitter.worst_added(CLEAN, {"phase": moved([2e-12] * 4)}, STEP)
    assert spread == pytest.approx(0.0, abs=1e-18)


def test_unequal_counts_fail():
    with pytest.raises(WaveError):
        jitter.added_periods(CLEAN, CLEAN[:3], STEP)


def test_a_lost_edge_is_not_paired():
    with pytest.raises(WaveError):
        jitter.added_periods(CLEAN, moved([0.0, STEP, 0.0, 0.0]), STEP)


@pytest.mark.parametrize("bad", [[], [64 * STEP], [64 * STEP, float("nan")], [64 * STEP, -1e-9]])
def test_garbled_periods_fail(bad):
    with pytest.raises(WaveError):
        jitter.added_periods(bad, bad, STEP)


def test_no_runs_fail():
    with pytest.raises(WaveError):
        jitter.worst_added(CLEAN, {}, STEP)
