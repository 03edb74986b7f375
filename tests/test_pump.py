import math

import pytest

from hanzet_bench import pump
from hanzet_bench.pump import PumpError


def test_mismatch_is_against_the_mean():
    assert pump.mismatch_pct(103e-6, 97e-6) == pytest.approx(6.0)
    assert pump.mismatch_pct(97e-6, 103e-6) == pytest.approx(6.0)


def test_worst_mismatch_in_either_order():
    pairs = [(40e-6, 40.4e-6), (41e-6, 40e-6), (40e-6, 40e-6)]
    assert pump.worst_mismatch_pct(pairs) == pytest.approx(100 / 40.5)
    assert pump.worst_mismatch_pct(pairs[::-1]) == pytest.approx(100 / 40.5)


def test_reversed_switch_fails():
    with pytest.raises(PumpError):
        pump.mismatch_pct(40e-6, -40e-6)
    with pytest.raises(PumpError):
        pump.mismatch_pct(math.nan, 40e-6)
    with pytest.raises(PumpError):
        pump.worst_mismatch_pct([])


def test_steps_of_a_geometric_trim():
    currents = [20e-6 * 1.1133 ** code for code in range(16)]
    steps = pump.steps_pct(currents)
    assert len(steps) == 15
    assert steps == pytest.approx([11.33] * 15, abs=1e-6)


def test_a_falling_code_shows_as_a_negative_step():
    steps = pump.steps_pct([20e-6, 22e-6, 21e-6])
    assert steps[0] == pytest.approx(10.0)
    assert steps[1] == pytest.approx(-100 / 22)
    with pytest.raises(PumpError):
        pump.steps_pct([20e-6])


def test_droop_takes_the_worse_end():
    assert pump.droop_pct([37e-6, 39e-6], 40e-6) == pytest.approx(7.5)
    assert pump.droop_pct([39e-6, 37e-6], 40e-6) == pytest.approx(7.5)
    assert pump.droop_pct([41e-6, 42e-6], 40e-6) == pytest.approx(-2.5)
    with pytest.raises(PumpError):
        pump.droop_pct([], 40e-6)


def test_charge_sign():
    assert pump.charge_sign(0.12e-15, -0.14e-15) == 1
    assert pump.charge_sign(-0.12e-15, 0.14e-15) == -1
    assert pump.charge_sign(0.12e-15, 0.02e-15) == 0
    with pytest.raises(PumpError):
        pump.charge_sign(math.nan, 0.0)
