import pytest

from hanzet_bench.restarts import capture_errors, first_cycles
from hanzet_bench.waves import WaveError

CYCLE = 0.3125e-9
STEP = CYCLE / 16
WORDS = [181, 110, 76, 64]
HIGH = 2 * CYCLE


def run(start, words, first=2):
    """pc0 edges from start, and output rises from pc0 edge first on at the words' lengths, with falls."""
    pc0 = [start + (k + 0.5) * CYCLE for k in range(80)]
    rises = [pc0[first - 1] + 10e-12]
    for word in words:
        rises.append(rises[-1] + word * STEP)
    return pc0, rises, [rise + HIGH for rise in rises]


def periods(words):
    return [word * STEP for word in words]


def two_runs(second_first=2):
    """A run of one period stopped in its second high pulse, and a restart through every word."""
    pc0a, rises_a, falls_a = run(0.0, WORDS[:1])
    stop = rises_a[-1] + CYCLE
    falls_a[-1] = stop + 5 * CYCLE
    start = 10e-9
    pc0b, rises_b, falls_b = run(start, WORDS, second_first)
    pc0 = [edge for edge in pc0a if edge < start] + pc0b
    return [0.0, start], [stop], rises_a + rises_b, falls_a + falls_b, pc0


def judge(starts, stops, rises, falls, pc0, schedules=None):
    schedules = [periods(WORDS[:1]), periods(WORDS)] if schedules is None else schedules
    return capture_errors(starts, stops, rises, falls, pc0, schedules, 500e-12, 4e-12)


def test_clean_restarts_have_no_errors():
    assert judge(*two_runs()) == []


@pytest.mark.parametrize("first", [1, 3, 9])
def test_first_edge_on_the_wrong_pc0_edge(first):
    starts, stops, rises, falls, pc0 = two_runs(first)
    assert [kind for kind, _ in judge(starts, stops, rises, falls, pc0)] == ["first edge"]
    assert first_cycles(starts, rises, pc0) == [2, first]


def test_early_edge_a_counter_cycle_short():
    starts, stops, rises, falls, pc0 = two_runs()
    # a hit one ring cycle early after the 181-step period moves every later edge
    rises[3] -= CYCLE
    falls[3] -= CYCLE
    kinds = [kind for kind, _ in judge(starts, stops, rises, falls, pc0)]
    assert kinds == ["period", "period"]


def test_missed_edge_leaves_a_run_short():
    starts, stops, rises, falls, pc0 = two_runs()
    errors = judge(starts, stops, rises[:-1], falls[:-1], pc0)
    assert errors == [("edges", starts[1])]


def test_extra_edge_in_a_run():
    starts, stops, rises, falls, pc0 = two_runs()
    rises.append(rises[-1] + 64 * STEP)
    falls.append(rises[-1] + HIGH)
    assert [kind for kind, _ in judge(starts, stops, rises, falls, pc0)] == ["edges"]


def test_runt_after_a_stop():
    starts, stops, rises, falls, pc0 = two_runs()
    # the stopped pulse falls on time and a runt follows 234 ps later
    falls[1] = rises[1] + HIGH
    rises.insert(2, falls[1] + 234e-12)
    falls.insert(2, rises[2] + HIGH)
    kinds = sorted(kind for kind, _ in judge(starts, stops, rises, falls, pc0))
    assert kinds == ["edge after stop", "low"]


def test_edge_after_a_stop_with_full_pulses():
    starts, stops, rises, falls, pc0 = two_runs()
    falls[1] = rises[1] + HIGH
    rises.insert(2, falls[1] + 600e-12)
    falls.insert(2, rises[2] + HIGH)
    assert judge(starts, stops, rises, falls, pc0) == [("edge after stop", rises[2])]


def test_short_high_in_either_order_of_pulses():
    for short in (2, 3):
        starts, stops, rises, falls, pc0 = two_runs()
        falls[short] = rises[short] + 300e-12
        assert judge(starts, stops, rises, falls, pc0) == [("high", falls[short])]


def test_period_off_by_a_step_either_way():
    for sign in (1, -1):
        starts, stops, rises, falls, pc0 = two_runs()
        rises[3] += sign * STEP
        falls[3] += sign * STEP
        errors = judge(starts, stops, rises, falls, pc0)
        assert [kind for kind, _ in errors] == ["period", "period"]


def test_schedule_read_in_order():
    starts, stops, rises, falls, pc0 = two_runs()
    swapped = [periods(WORDS[:1]), periods([WORDS[0], WORDS[2], WORDS[1], WORDS[3]])]
    kinds = [kind for kind, _ in judge(starts, stops, rises, falls, pc0, swapped)]
    assert kinds == ["period", "period"]


def test_restart_without_an_edge_counts():
    pc0, rises, falls = run(0.0, WORDS[:1])
    errors = judge([0.0, 10e-9], [6e-9], rises, falls, pc0, [periods(WORDS[:1]), []])
    assert errors == [("first edge", 10e-9), ("edges", 10e-9)]
    assert first_cycles([0.0, 10e-9], rises, pc0) == [2, None]


@pytest.mark.parametrize("broken", ["no starts", "few stops", "silent", "two rises", "zero period",
                                    "few schedules"])
def test_garbled_input_fails(broken):
    starts, stops, rises, falls, pc0 = two_runs()
    schedules = [periods(WORDS[:1]), periods(WORDS)]
    if broken == "no starts":
        starts, schedules = [], []
    elif broken == "few stops":
        stops = []
    elif broken == "silent":
        rises, falls = [], []
    elif broken == "two rises":
        falls = falls[1:]
    elif broken == "zero period":
        schedules[1][2] = 0.0
    elif broken == "few schedules":
        schedules = schedules[:1]
    with pytest.raises(WaveError):
        capture_errors(starts, stops, rises, falls, pc0, schedules, 500e-12, 4e-12)


def test_output_held_high_through_a_stop():
    starts, stops, rises, falls, pc0 = two_runs()
    # the stopped pulse falls only after the restart
    falls[1] = starts[1] + 100e-12
    errors = judge(starts, stops, rises, falls, pc0)
    assert ("no fall after stop", stops[0]) in errors


def test_stop_in_a_low_time_needs_no_fall():
    starts, stops, rises, falls, pc0 = two_runs()
    falls[1] = rises[1] + HIGH
    stops = [falls[1] + 100e-12]
    assert judge(starts, stops, rises, falls, pc0) == []
