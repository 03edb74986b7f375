import pytest

from hanzet_bench.restarts import capture_errors, first_cycles
from hanzet_bench.waves import WaveError

CYCLE = 0.3125e-9
PERIOD = 184 * CYCLE / 16
HIGH = 2 * CYCLE


def run(start, count, first=2):
    """pc0 edges from start, and count output rises on pc0 edge first on, with their falls."""
    pc0 = [start + (k + 0.5) * CYCLE for k in range(40)]
    rises = [pc0[first - 1] + 10e-12 + k * PERIOD for k in range(count)]
    return pc0, rises, [rise + HIGH for rise in rises]


def judge(starts, stops, rises, falls, pc0):
    return capture_errors(starts, stops, rises, falls, pc0, PERIOD, 500e-12, 4e-12)


def test_clean_restarts_have_no_errors():
    pc0a, rises_a, falls_a = run(0.0, 2)
    pc0b, rises_b, falls_b = run(10e-9, 2)
    pc0 = [edge for edge in pc0a if edge < 10e-9] + pc0b
    assert judge([0.0, 10e-9], [6e-9], rises_a + rises_b, falls_a + falls_b, pc0) == []


@pytest.mark.parametrize("first", [1, 3, 9])
def test_first_edge_on_the_wrong_pc0_edge(first):
    pc0a, rises_a, falls_a = run(0.0, 2)
    pc0b, rises_b, falls_b = run(10e-9, 2, first)
    pc0 = [edge for edge in pc0a if edge < 10e-9] + pc0b
    errors = judge([0.0, 10e-9], [6e-9], rises_a + rises_b, falls_a + falls_b, pc0)
    assert [kind for kind, _ in errors] == ["first edge"]
    assert first_cycles([0.0, 10e-9], rises_a + rises_b, pc0) == [2, first]


def test_runt_after_a_stop_is_a_short_low_and_period():
    pc0, rises, falls = run(0.0, 2)
    rises.append(falls[-1] + 234e-12)
    falls.append(rises[-1] + HIGH)
    kinds = sorted(kind for kind, _ in judge([0.0], [], rises, falls, pc0))
    assert kinds == ["low", "period"]


def test_short_high_in_either_order_of_pulses():
    for short in (0, 1):
        pc0, rises, falls = run(0.0, 3)
        falls[short] = rises[short] + 300e-12
        errors = judge([0.0], [], rises, falls, pc0)
        assert errors == [("high", falls[short])]


def test_period_off_by_a_step_either_way():
    for sign in (1, -1):
        pc0, rises, falls = run(0.0, 3)
        rises[1] += sign * CYCLE / 16
        falls[1] += sign * CYCLE / 16
        assert [kind for kind, _ in judge([0.0], [], rises, falls, pc0)] == ["period", "period"]


def test_a_stop_may_lengthen_a_period_across_it():
    pc0a, rises_a, falls_a = run(0.0, 2)
    pc0b, rises_b, falls_b = run(20e-9, 2)
    pc0 = [edge for edge in pc0a if edge < 20e-9] + pc0b
    assert judge([0.0, 20e-9], [4e-9], rises_a + rises_b, falls_a + falls_b, pc0) == []


def test_restart_without_an_edge_counts():
    pc0, rises, falls = run(0.0, 2)
    errors = judge([0.0, 10e-9], [6e-9], rises, falls, pc0)
    assert errors == [("first edge", 10e-9)]
    assert first_cycles([0.0, 10e-9], rises, pc0) == [2, None]


@pytest.mark.parametrize("broken", ["no starts", "few stops", "silent", "two rises", "zero period"])
def test_garbled_input_fails(broken):
    pc0, rises, falls = run(0.0, 2)
    starts, stops, period = [0.0, 10e-9], [6e-9], PERIOD
    if broken == "no starts":
        starts = []
    elif broken == "few stops":
        stops = []
    elif broken == "silent":
        rises, falls = [], []
    elif broken == "two rises":
        falls = falls[1:]
    elif broken == "zero period":
        period = 0.0
    with pytest.raises(WaveError):
        capture_errors(starts, stops, rises, falls, pc0, period, 500e-12, 4e-12)
