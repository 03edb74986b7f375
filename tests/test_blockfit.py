import math

import pytest

from hanzet_bench import blockfit
from hanzet_bench.blockfit import BlockError


def response(tau, start=1e-9, stop=4e-9, step=1e-12, initial=0.46, size=0.8e-3, delay=20e-12):
    time = [k * step for k in range(int(stop / step) + 1)]
    value = [initial + (size * (1 - math.exp(-(t - start - delay) / tau)) if t > start + delay else 0.0)
             for t in time]
    return time, value


def test_single_pole_of_a_known_step():
    assert blockfit.single_pole(*response(80e-12), 1e-9) == pytest.approx(80e-12, rel=1e-3)
    assert blockfit.single_pole(*response(160e-12), 1e-9) == pytest.approx(160e-12, rel=1e-3)


def test_single_pole_of_a_falling_step():
    time, value = response(100e-12, size=-1e-3)
    assert blockfit.single_pole(time, value, 1e-9) == pytest.approx(100e-12, rel=1e-3)


def test_single_pole_refuses_an_unsettled_or_missing_step():
    with pytest.raises(BlockError):
        blockfit.single_pole(*response(2e-9), 1e-9)
    time, value = response(80e-12)
    with pytest.raises(BlockError):
        blockfit.single_pole(time, [0.46] * len(time), 1e-9)
    with pytest.raises(BlockError):
        blockfit.single_pole(time[:5], value[:5], 1e-9)
    with pytest.raises(BlockError):
        blockfit.single_pole(time, value, -1.0)


def test_overlaps_in_either_order():
    up = ([1e-9, 3.5e-9], [1.04e-9, 3.54e-9])
    down = ([1.01e-9, 3.49e-9], [1.05e-9, 3.545e-9])
    assert blockfit.overlaps(*up, *down) == pytest.approx([0.03e-9, 0.04e-9])
    assert blockfit.overlaps(*down, *up) == pytest.approx([0.03e-9, 0.04e-9])


def test_overlaps_refuse_unended_or_disjoint_pulses():
    with pytest.raises(BlockError):
        blockfit.overlaps([1e-9], [], [1e-9], [1.1e-9])
    with pytest.raises(BlockError):
        blockfit.overlaps([1e-9], [1.1e-9], [2e-9], [2.1e-9])


def test_lock_voltage_inside_and_past_the_curve():
    curve = [(0.15, 2.9e9), (0.25, 3.1e9), (0.35, 3.3e9), (0.55, 3.5e9)]
    assert blockfit.lock_voltage(curve, 3.2e9) == pytest.approx(0.30)
    assert blockfit.lock_voltage(list(reversed(curve)), 3.4e9) == pytest.approx(0.45)
    assert blockfit.lock_voltage(curve, 2.8e9) == pytest.approx(0.10)
    with pytest.raises(BlockError):
        blockfit.lock_voltage([(0.15, 3.3e9), (0.25, 3.1e9)], 3.2e9)


def test_lock_drift_is_scaled_to_the_whole_range_in_either_order():
    cold = [(0.15, 3.0e9), (0.55, 3.4e9)]
    hot = [(0.15, 2.96e9), (0.55, 3.36e9)]
    assert blockfit.lock_drift(cold, 25, hot, 100, 3.2e9) == pytest.approx(0.04 * 100 / 75)
    assert blockfit.lock_drift(hot, 100, cold, 0, 3.2e9) == pytest.approx(0.04)
    with pytest.raises(BlockError):
        blockfit.lock_drift(cold, 25, hot, 25, 3.2e9)


def test_interpolate_holds_the_ends():
    points = [(0.15, -2e-9), (0.35, 1e-9), (0.55, 3e-9)]
    assert blockfit.interpolate(points, 0.25) == pytest.approx(-0.5e-9)
    assert blockfit.interpolate(points, 0.7) == pytest.approx(3e-9)
    with pytest.raises(BlockError):
        blockfit.interpolate([], 0.3)
