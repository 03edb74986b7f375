import pytest

from hanzet_bench.supply import SupplyError, pct_per_10mv, worst_pct_per_10mv


def test_known_sensitivity_and_sign():
    # 3.199 and 3.239 GHz at -5 and +5 mV: 1.243% per 10 mV
    assert pct_per_10mv(3.199e9, 3.239e9, 0.005) == pytest.approx(1.2426, abs=1e-3)
    assert pct_per_10mv(3.239e9, 3.199e9, 0.005) == pytest.approx(-1.2426, abs=1e-3)
    # the same change over a 10 mV step each way is half as steep
    assert pct_per_10mv(3.199e9, 3.239e9, 0.01) == pytest.approx(0.6213, abs=1e-3)


def test_worst_takes_the_largest_magnitude_in_either_order():
    small, large = (3.2e9, 3.201e9), (3.21e9, 3.2e9)
    assert worst_pct_per_10mv([small, large], 0.005) == pytest.approx(0.3120, abs=1e-3)
    assert worst_pct_per_10mv([large, small], 0.005) == pytest.approx(0.3120, abs=1e-3)


@pytest.mark.parametrize("pairs", [[], [(0.0, 3.2e9)], [(float("nan"), 3.2e9)], [("3.2e9", 3.2e9)]])
def test_missing_or_garbled_input_fails(pairs):
    with pytest.raises(SupplyError):
        worst_pct_per_10mv(pairs, 0.005)


def test_zero_step_fails():
    with pytest.raises(SupplyError):
        pct_per_10mv(3.2e9, 3.21e9, 0.0)
