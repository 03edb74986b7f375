import pytest

from hanzet_bench import supply
from hanzet_bench.supply import SupplyError, pct_per_10mv, worst_pct_per_10mv
from hanzet_bench.waves import WaveError

PERIOD = 1.25e-9


def pulsed(periods, peak, duty=0.25):
    """Current of peak for the first duty of every period, else zero."""
    time, current = [], []
    for index in range(periods):
        start = index * PERIOD
        for moment, value in ((start, peak), (start + duty * PERIOD, peak), (start + duty * PERIOD + 1e-15, 0.0),
                              (start + PERIOD - 1e-15, 0.0)):
            time.append(moment)
            current.append(value)
    time.append(periods * PERIOD)
    current.append(peak)
    return time, current


def test_mean_power_over_whole_periods():
    time, current = pulsed(6, 4e-3)
    edges = [index * PERIOD for index in range(7)]
    assert supply.mean_power(time, current, 0.7, edges, 4) == pytest.approx(0.7e-3, rel=1e-5)


def test_window_starts_at_the_first_edge_given():
    time, current = pulsed(6, 4e-3)
    edges = [index * PERIOD + 0.5 * PERIOD for index in range(5)]
    # a quarter-period pulse, so a window of whole periods holds it wherever it starts
    assert supply.mean_power(time, current, 0.7, edges, 4) == pytest.approx(0.7e-3, rel=1e-5)
    assert supply.mean_power(time, current, 0.7, [0.0, 0.5 * PERIOD], 1) == pytest.approx(1.4e-3, rel=1e-5)


def test_too_few_edges_fail():
    time, current = pulsed(3, 1e-3)
    with pytest.raises(WaveError):
        supply.mean_power(time, current, 0.7, [0.0, PERIOD], 2)


def test_reversed_ammeter_fails():
    time, current = pulsed(3, -1e-3)
    with pytest.raises(WaveError):
        supply.mean_power(time, current, 0.7, [0.0, PERIOD, 2 * PERIOD], 2)


@pytest.mark.parametrize("periods, voltage", [(0, 0.7), (1.5, 0.7), (1, 0.0), (1, float("nan"))])
def test_garbled_arguments_fail(periods, voltage):
    time, current = pulsed(3, 1e-3)
    with pytest.raises(WaveError):
        supply.mean_power(time, current, voltage, [0.0, PERIOD, 2 * PERIOD], periods)


def test_shares_add_to_one():
    shares = supply.shares({"ring": 3e-3, "pump": 1e-3})
    assert shares == {"ring": pytest.approx(0.75), "pump": pytest.approx(0.25)}


def test_shares_of_nothing_fail():
    with pytest.raises(WaveError):
        supply.shares({})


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
