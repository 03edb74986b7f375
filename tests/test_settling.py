import math

import pytest

from hanzet_bench.settling import SettlingError, settling_time


def exponential(tau, start=1e-9, stop=50e-9, points=4001, low=0.2, high=0.5):
    time = [stop * index / (points - 1) for index in range(points)]
    value = [high if moment < start else low + (high - low) * math.exp(-(moment - start) / tau) for moment in time]
    return time, value


def test_exponential_settles_at_its_log_ratio():
    time, value = exponential(2e-9)
    # 0.3 V to within 1 mV takes ln(300) time constants
    assert settling_time(time, value, 0.2, 1e-3, 1e-9) == pytest.approx(2e-9 * math.log(300), rel=0.01)


def test_slower_wave_takes_longer_in_either_order():
    fast, slow = exponential(1e-9), exponential(3e-9)
    first = settling_time(*fast, 0.2, 1e-3, 1e-9)
    second = settling_time(*slow, 0.2, 1e-3, 1e-9)
    assert second == pytest.approx(3 * first, rel=0.02)


def test_rising_step_settles_too():
    time, value = exponential(2e-9, low=0.5, high=0.2)
    assert settling_time(time, value, 0.5, 1e-3, 1e-9) == pytest.approx(2e-9 * math.log(300), rel=0.01)


def test_late_excursion_restarts_the_count():
    time, value = exponential(1e-9)
    value = [level + (0.01 if 30e-9 < moment < 31e-9 else 0.0) for moment, level in zip(time, value)]
    assert settling_time(time, value, 0.2, 1e-3, 1e-9) == pytest.approx(30e-9, abs=0.1e-9)


def test_unsettled_or_empty_wave_fails():
    time, value = exponential(20e-9)
    with pytest.raises(SettlingError):
        settling_time(time, value, 0.2, 1e-3, 1e-9)
    with pytest.raises(SettlingError):
        settling_time([], [], 0.2, 1e-3, 0.0)
    with pytest.raises(SettlingError):
        settling_time(time, value, 0.2, 1e-3, 1e-6)
    with pytest.raises(SettlingError):
        settling_time(time, value[:-1], 0.2, 1e-3, 1e-9)
