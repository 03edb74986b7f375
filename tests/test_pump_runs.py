import pytest

from hanzet_bench import pump_runs
from hanzet_bench.waves import WaveError

STEP = 10e-12
IDLE = 0.2e-6
LEVELS = [(40e-6, 38e-6), (36e-6, 33e-6), (39e-6, 41e-6)]


def grid(stop, step=STEP):
    count = int(round(stop / step))
    return [index * step for index in range(count + 1)]


def held_current(windows, levels):
    """Current into the holding source: idle, raised by up and lowered by down in their windows."""
    stop = windows[-1][2][1]
    time = grid(stop)
    value = []
    for moment in time:
        current = IDLE
        for (_, up_window, down_window), (up, down) in zip(windows, levels):
            if up_window[0] + 0.1e-9 < moment <= up_window[1]:
                current += up
            if down_window[0] + 0.1e-9 < moment <= down_window[1]:
                current -= down
        value.append(current)
    return time, value


def test_windows_of_the_bench_schedule():
    windows = pump_runs.current_windows(5e-9, 3e-9, 2.5e-9)
    start, up_window, down_window = windows[0]
    assert start == 0.0
    assert up_window == pytest.approx((5e-9, 7.5e-9))
    assert down_window == pytest.approx((7.5e-9, 10e-9))
    assert windows[1][1][0] == pytest.approx(13e-9)
    assert windows[2][2][1] == pytest.approx(26e-9)
    with pytest.raises(WaveError):
        pump_runs.current_windows(5e-9, 0.0, 2.5e-9)


def test_up_and_down_currents_at_each_level():
    windows = pump_runs.current_windows(5e-9, 3e-9, 2.5e-9)
    time, held = held_current(windows, LEVELS)
    supply = [-150e-6] * len(time)
    rows, drawn = pump_runs.currents(time, held, supply, windows, 1.2e-9)
    assert len(rows) == 3
    for row, level in zip(rows, LEVELS):
        assert row == pytest.approx(level, rel=1e-9)
    assert drawn == pytest.approx(150e-6)


def test_reversed_pump_reads_negative():
    windows = pump_runs.current_windows(5e-9, 3e-9, 2.5e-9)
    time, held = held_current(windows, LEVELS)
    rows, _ = pump_runs.currents(time, [-value for value in held], [0.0] * len(time), windows, 1.2e-9)
    assert rows[0] == pytest.approx((-40e-6, -38e-6), rel=1e-9)


def test_short_record_or_window_fails():
    windows = pump_runs.current_windows(5e-9, 3e-9, 2.5e-9)
    time, held = held_current(windows, LEVELS)
    cut = len(time) // 2
    with pytest.raises(WaveError):
        pump_runs.currents(time[:cut], held[:cut], held[:cut], windows, 1.2e-9)
    with pytest.raises(WaveError):
        pump_runs.currents(time, held, held, windows, 3e-9)


def pulses(starts, width, height, stop):
    time = grid(stop, 1e-12)
    value = [sum(height for start in starts if start < moment <= start + width) for moment in time]
    return time, value


def test_charge_per_group():
    period = 2.5e-9
    edges = [1.2e-9 + k * period for k in range(6)]
    width = 50e-12
    time, lead = pulses(edges[2:4], width, 5e-15 / width, 17e-9)
    _, lag = pulses(edges[4:6], width, -3e-15 / width, 17e-9)
    sense = [a + b for a, b in zip(lead, lag)]
    charges = pump_runs.charges(time, sense, [edges[0:2], edges[2:4], edges[4:6]], period, 1e-9)
    assert charges == pytest.approx([0.0, 5e-15, -3e-15], abs=0.01e-15)
    with pytest.raises(WaveError):
        pump_runs.charges(time, sense, [edges[0:2], []], period, 1e-9)


def square(rises, width, stop):
    time = grid(stop, 1e-12)
    value = [0.7 if any(rise <= moment < rise + width for rise in rises) else 0.0 for moment in time]
    return time, value


def test_reset_width_is_the_shorter_output_in_either_order():
    edges = [1e-9 + k * 1e-9 for k in range(4)]
    time, wide = square(edges, 40e-12, 5e-9)
    _, narrow = square(edges, 32e-12, 5e-9)
    first = pump_runs.reset_width(time, {"up": wide, "dn": narrow}, 0.35, 0.5e-9, 4)
    second = pump_runs.reset_width(time, {"up": narrow, "dn": wide}, 0.35, 0.5e-9, 4)
    assert first == pytest.approx(32e-12, abs=1.5e-12)
    assert second == pytest.approx(32e-12, abs=1.5e-12)


def test_missing_pfd_pulses_fail():
    edges = [1e-9 + k * 1e-9 for k in range(4)]
    time, some = square(edges[:2], 40e-12, 5e-9)
    _, every = square(edges, 40e-12, 5e-9)
    with pytest.raises(WaveError):
        pump_runs.reset_width(time, {"up": every, "dn": some}, 0.35, 0.5e-9, 4)
    with pytest.raises(WaveError):
        pump_runs.reset_width(time, {}, 0.35, 0.5e-9, 4)


def test_power_is_positive_for_drawn_current():
    time = grid(2e-9)
    power = pump_runs.powers(time, {"cp": [-20e-6] * len(time), "pfd": [-5e-6] * len(time)}, 0.7, 0.5e-9, 1.5e-9)
    assert power["cp"] == pytest.approx(14e-6)
    assert power["pfd"] == pytest.approx(3.5e-6)


def test_preset_error_takes_the_worse_node():
    assert pump_runs.preset_error([0.3, 0.203], [0.1, 0.195], [0.2, 0.2]) == pytest.approx(5e-3)
    assert pump_runs.preset_error([0.1, 0.195], [0.3, 0.203], [0.2, 0.2]) == pytest.approx(5e-3)
    with pytest.raises(WaveError):
        pump_runs.preset_error([], [0.2], [0.2])


def test_leakage_magnitude_in_either_order():
    sweep = [1e-12, -3e-12, 2e-12, 0.5e-12, 0.1e-12]
    assert pump_runs.leakage(sweep, 5) == pytest.approx(3e-12)
    assert pump_runs.leakage(sweep[::-1], 5) == pytest.approx(3e-12)
    with pytest.raises(WaveError):
        pump_runs.leakage(sweep[:4], 5)
