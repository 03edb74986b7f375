import math
import os

import pytest

from hanzet_bench import waves
from hanzet_bench.waves import WaveError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sine(frequency, stop, points_per_cycle=64, offset=0.35, amplitude=0.3, delay=0.0):
    count = int(stop * frequency * points_per_cycle)
    time = [stop * index / count for index in range(count + 1)]
    value = [offset + amplitude * math.sin(2 * math.pi * frequency * (t - delay)) for t in time]
    return time, value


def test_rising_crossings_of_a_sine():
    time, value = sine(3.2e9, 2e-9, delay=0.1e-9)
    rises = waves.crossings(time, value, 0.35, "rise")
    assert len(rises) == 7
    assert rises[0] == pytest.approx(0.1e-9, abs=0.05e-12)
    assert rises[1] - rises[0] == pytest.approx(1 / 3.2e9, abs=0.05e-12)


def test_falling_edges_are_half_a_cycle_later():
    time, value = sine(3.2e9, 2e-9, delay=0.1e-9)
    rises = waves.crossings(time, value, 0.35, "rise")
    falls = waves.crossings(time, value, 0.35, "fall")
    assert falls[0] - rises[0] == pytest.approx(0.5 / 3.2e9, abs=0.05e-12)


def test_frequency_is_not_off_by_two():
    time, value = sine(1.6e9, 4e-9)
    assert waves.frequency(time, value, 0.35) == pytest.approx(1.6e9, rel=1e-4)


def test_level_off_centre_moves_edges_by_the_right_amount():
    # a rising sine reaches offset + a sin(x) at x / (2 pi f) after its centre crossing
    time, value = sine(1e9, 3e-9, points_per_cycle=2000, delay=0.1e-9)
    high = waves.crossings(time, value, 0.5, "rise")
    low = waves.crossings(time, value, 0.2, "rise")
    centre = waves.crossings(time, value, 0.35, "rise")
    shift = math.asin(0.15 / 0.3) / (2 * math.pi * 1e9)
    assert high[0] - centre[0] == pytest.approx(shift, abs=0.05e-12)
    assert low[0] - centre[0] == pytest.approx(-shift, abs=0.05e-12)


def test_window_limits_edges():
    time, value = sine(1e9, 5e-9)
    inside = waves.crossings(time, value, 0.35, "rise", start=1.5e-9, stop=3.5e-9)
    assert inside == pytest.approx([2e-9, 3e-9], abs=0.1e-12)


def test_unknown_edge_fails():
    with pytest.raises(WaveError):
        waves.crossings([0, 1], [0, 1], 0.5, "up")


def test_differential_crossings_sign():
    time, plus = sine(1e9, 3e-9)
    minus = [0.7 - v for v in plus]
    rises = waves.differential_crossings(time, plus, minus, "rise")
    falls = waves.differential_crossings(time, plus, minus, "fall")
    assert rises[0] == pytest.approx(1e-9, abs=0.1e-12)
    assert falls[0] == pytest.approx(0.5e-9, abs=0.1e-12)


def test_pulse_widths_pair_each_rise_with_next_fall():
    assert waves.pulse_widths([1.0, 5.0], [0.5, 3.0, 6.5]) == pytest.approx([2.0, 1.5])


def test_mean_period_needs_two_edges():
    with pytest.raises(WaveError):
        waves.mean_period([1.0])
    assert waves.mean_period([0.0, 1.0, 3.0]) == pytest.approx(1.5)


def test_mean_over_a_ramp():
    time = [0.0, 1.0, 2.0]
    value = [0.0, 1.0, 2.0]
    assert waves.mean_over(time, value, 0.5, 1.5) == pytest.approx(1.0)
    with pytest.raises(WaveError):
        waves.mean_over(time, value, -1.0, 1.0)


def test_value_at_interpolates():
    assert waves.value_at([0.0, 2.0], [1.0, 3.0], 0.5) == pytest.approx(1.5)


def test_worst_in_both_orders():
    assert waves.worst([1.0, -3.0, 2.0]) == -3.0
    assert waves.worst([2.0, -3.0, 1.0]) == -3.0
    assert waves.worst([-3.0, 2.0]) == -3.0
    assert waves.worst([2.0, -3.0]) == -3.0
    with pytest.raises(WaveError):
        waves.worst([])


def test_read_wrdata_case():
    data = waves.read_wrdata(os.path.join(CASES, "wrdata_two.txt"), ["a", "b"])
    assert data["time"] == [0.0, 1e-12, 2e-12]
    assert data["b"] == [0.7, 0.35, 0.0]


def test_read_wrdata_missing_file_fails():
    with pytest.raises(WaveError):
        waves.read_wrdata(os.path.join(CASES, "absent.txt"), ["a"])


def test_read_wrdata_garbled_fails():
    with pytest.raises(WaveError):
        waves.read_wrdata(os.path.join(CASES, "wrdata_garbled.txt"), ["a", "b"])


def test_read_wrdata_wrong_columns_fails():
    with pytest.raises(WaveError):
        waves.read_wrdata(os.path.join(CASES, "wrdata_two.txt"), ["a"])
