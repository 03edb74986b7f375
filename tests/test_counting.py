import pytest

from hanzet_bench import counting
from hanzet_bench.counting import CountError

PERIOD = 1 / 4.2e9
LAG = 40e-12


def clock(count):
    return [k * PERIOD for k in range(count)]


def divided(ratios, first=3):
    edges, position = [], first
    for ratio in [0] + ratios:
        position += ratio
        edges.append(position * PERIOD + LAG)
    return edges


def test_steady_ratio_reads_exactly():
    assert counting.ratios(clock(100), divided([9] * 8)) == [9] * 8


def test_long_and_short_periods_are_both_counted():
    output = divided([8, 9, 8, 7, 8])
    assert counting.ratios(clock(100), output) == [8, 9, 8, 7, 8]
    assert counting.errors(clock(100), output, 8) == 2


def test_no_errors_at_the_right_ratio_only():
    output = divided([7] * 20)
    assert counting.errors(clock(200), output, 7) == 0
    assert counting.errors(clock(200), output, 8) == 20


def test_delay_is_the_lag_not_a_period_more():
    assert counting.delays(clock(100), divided([8] * 5)) == pytest.approx([LAG] * 6, abs=1e-15)


def test_output_outside_the_clock_fails():
    with pytest.raises(CountError):
        counting.ratios(clock(20), divided([9] * 5))


def test_garbled_edges_fail():
    with pytest.raises(CountError):
        counting.ratios(clock(100), [5e-9, 3e-9, 7e-9])
    with pytest.raises(CountError):
        counting.ratios([], divided([8]))
    with pytest.raises(CountError):
        counting.delays(clock(100), [1e-9])
