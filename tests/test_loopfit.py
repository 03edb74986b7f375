import math

import pytest

from hanzet_bench import loopfit
from hanzet_bench.loopfit import FitError
from hanzet_bench.waves import WaveError


def test_polyfit_recovers_a_quadratic():
    xs = [0.1, 0.2, 0.3, 0.4, 0.5]
    ys = [2.0 + 3.0 * x - 1.5 * x * x for x in xs]
    assert loopfit.polyfit(xs, ys, 2) == pytest.approx([2.0, 3.0, -1.5], rel=1e-9)


def test_polyfit_needs_enough_points():
    with pytest.raises(FitError):
        loopfit.polyfit([0.1, 0.2], [1.0, 2.0], 2)


def test_spice_poly_matches_polyval():
    coefficients = [2.9e9, 8e8, -1e8]
    text = loopfit.spice_poly(coefficients, "x")
    value = eval(text.replace("pow", "math.pow"), {"math": math, "x": 0.3})
    assert value == pytest.approx(loopfit.polyval(coefficients, 0.3), rel=1e-9)


def test_solve_rising_and_out_of_range():
    coefficients = [2.8e9, 1e9]
    assert loopfit.solve_rising(coefficients, 3.2e9, 0.0, 0.7) == pytest.approx(0.4, rel=1e-9)
    with pytest.raises(FitError):
        loopfit.solve_rising(coefficients, 3.6e9, 0.0, 0.7)


def test_solve_monotonic_follows_a_falling_fit():
    # frequency against vbp falls: 4.0 GHz at 0.2 V to 2.4 GHz at 0.6 V
    falling = [4.8e9, -4e9]
    assert loopfit.solve_monotonic(falling, 3.2e9, 0.2, 0.6) == pytest.approx(0.4, rel=1e-9)
    assert loopfit.solve_monotonic(falling, 3.6e9, 0.2, 0.6) == pytest.approx(0.3, rel=1e-9)
    rising = [2.8e9, 1e9]
    assert loopfit.solve_monotonic(rising, 3.2e9, 0.0, 0.7) == pytest.approx(0.4, rel=1e-9)
    for target in (2.0e9, 4.5e9):
        with pytest.raises(FitError):
            loopfit.solve_monotonic(falling, target, 0.2, 0.6)
    with pytest.raises(FitError):
        loopfit.solve_monotonic(falling, 3.2e9, 0.6, 0.2)


def test_pump_target_of_the_plan():
    # 40 uA, 10 kOhm and 0.78 GHz/V give the planned 6.2 MHz at N = 8
    current = loopfit.pump_target(8, 6.2e6, 10e3, 0.78e9)
    assert current == pytest.approx(40e-6, rel=0.01)
    with pytest.raises(FitError):
        loopfit.pump_target(8, 6.2e6, 10e3, -1.0)


def test_choose_trim_in_both_orders():
    assert loopfit.choose_trim([20e-6, 40e-6, 80e-6], 45e-6) == 1
    assert loopfit.choose_trim([80e-6, 40e-6, 20e-6], 45e-6) == 1
    with pytest.raises(FitError):
        loopfit.choose_trim([20e-6, -1e-6], 20e-6)


def test_edge_errors_sign():
    assert loopfit.edge_errors([1.0, 2.0], [1.1, 2.05]) == pytest.approx([0.1, 0.05])
    assert loopfit.edge_errors([1.0, 2.0], [0.9, 1.95]) == pytest.approx([-0.1, -0.05])
    with pytest.raises(WaveError):
        loopfit.edge_errors([], [1.0])


def test_cycle_counts():
    clock = [0.05 + 0.1 * k for k in range(40)]
    assert loopfit.cycle_counts(clock, [0.1, 0.9, 1.8]) == [8, 9]
    with pytest.raises(WaveError):
        loopfit.cycle_counts(clock, [0.1])


def test_cycle_counts_refuses_a_clock_that_stops_early():
    clock = [0.05 + 0.1 * k for k in range(15)]
    with pytest.raises(WaveError):
        loopfit.cycle_counts(clock, [0.1, 0.9, 1.8])
    with pytest.raises(WaveError):
        loopfit.cycle_counts(clock[5:], [0.1, 0.9, 1.4])
    with pytest.raises(WaveError):
        loopfit.cycle_counts([], [0.1, 0.9])


def test_interpolate_log_inside_and_beyond():
    codes, currents = [3, 7, 11], [30e-6, 45e-6, 67.5e-6]
    assert loopfit.interpolate_log(codes, currents, 7) == pytest.approx(45e-6)
    assert loopfit.interpolate_log(codes, currents, 5) == pytest.approx((30e-6 * 45e-6) ** 0.5)
    assert loopfit.interpolate_log(codes, currents, 15) == pytest.approx(67.5e-6 * 1.5)
    assert loopfit.interpolate_log(codes, currents, 0) == pytest.approx(30e-6 / 1.5 ** 0.75)
    assert loopfit.interpolate_log([11, 3, 7], [67.5e-6, 30e-6, 45e-6], 9) == pytest.approx(
        loopfit.interpolate_log(codes, currents, 9))
    with pytest.raises(FitError):
        loopfit.interpolate_log([3], [30e-6], 5)
