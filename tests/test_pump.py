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


def test_droop_takes_the_worse_end():
    assert pump.droop_pct([37e-6, 39e-6], 40e-6) == pytest.approx(7.5)
    assert pump.droop_pct([39e-6, 37e-6], 40e-6) == pytest.approx(7.5)
    assert pump.droop_pct([41e-6, 42e-6], 40e-6) == pytest.approx(-2.5)
    with pytest.raises(PumpError):
        pump.droop_pct([], 40e-6)
