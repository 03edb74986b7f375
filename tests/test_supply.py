import pytest

from hanzet_bench import supply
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
