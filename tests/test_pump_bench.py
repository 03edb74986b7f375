import types

import pytest

from hanzet_bench import pump_runs, spice
from hanzet_bench.pump import PumpError
from hanzet_bench.waves import WaveError

bench = spice.bench_module("pump")

STEP = 10e-12
IDLE = 0.3e-6
SUPPLY = 6.5e-3
# middle, low end, high end
LEVELS = [(17.4e-6, 17.3e-6), (17.0e-6, 16.9e-6), (17.5e-6, 17.3e-6)]


def write_run(folder, levels, stop_short=0.0):
    """The trim 7 deck as it ran and a wrdata file of the held and supply currents."""
    deck = spice.load_deck("pump_current", {"code": bench.LOOP_TRIM})
    (folder / "pump.sp").write_text(deck)
    windows = pump_runs.current_windows(5e-9, 3e-9, 2.5e-9)
    stop = windows[-1][2][1] - stop_short
    lines = []
    for index in range(int(round(stop / STEP)) + 1):
        moment = index * STEP
        held = IDLE
        for (_, up_window, down_window), (up, down) in zip(windows, levels):
            if up_window[0] + 0.1e-9 < moment <= up_window[1]:
                held += up
            if down_window[0] + 0.1e-9 < moment <= down_window[1]:
                held -= down
        lines.append(f"{moment:.6e} {held:.9e} {moment:.6e} {-SUPPLY:.9e}")
    (folder / "pump.txt").write_text("\n".join(lines) + "\n")


def test_trim_figures_of_known_currents():
    found = bench.trim_figures(LEVELS)
    assert found["mismatch_pct"] == pytest.approx(100 * 0.2 / 17.4)
    assert found["icp_mid_ua"] == pytest.approx(17.35)
    assert found["icp_low_end_ua"] == pytest.approx(16.95)
    assert found["icp_high_end_ua"] == pytest.approx(17.4)
    assert found["droop_mid_pct"] == pytest.approx(100 * 0.4 / 17.35)


def test_a_pump_twice_as_strong_up_fails_the_row():
    found = bench.trim_figures([(34.8e-6, 17.4e-6)] + LEVELS[1:])
    assert found["mismatch_pct"] == pytest.approx(100 / 1.5)
    assert found["mismatch_pct"] > 3


def test_droop_is_against_the_middle_level():
    # with the levels out of order the high end would read as the middle
    assert bench.trim_figures([LEVELS[2], LEVELS[1], LEVELS[0]])["droop_mid_pct"] != pytest.approx(
        bench.trim_figures(LEVELS)["droop_mid_pct"])


def test_missing_levels_or_a_reversed_switch_fail():
    with pytest.raises(PumpError):
        bench.trim_figures(LEVELS[:2])
    with pytest.raises(PumpError):
        bench.trim_figures([(17.4e-6, -17.3e-6)] + LEVELS[1:])


def test_currents_from_the_run_folder(tmp_path):
    write_run(tmp_path, LEVELS)
    corner = types.SimpleNamespace(vdd=0.7)
    rows, power = bench.measure_currents(corner, str(tmp_path))
    for row, level in zip(rows, LEVELS):
        assert row == pytest.approx(level, rel=1e-6)
    assert power == pytest.approx(SUPPLY * 0.7)
    assert bench.trim_figures(rows)["mismatch_pct"] == pytest.approx(100 * 0.2 / 17.4, rel=1e-4)


def test_a_short_or_missing_run_fails(tmp_path):
    corner = types.SimpleNamespace(vdd=0.7)
    write_run(tmp_path, LEVELS, stop_short=1e-9)
    with pytest.raises(spice.SimulationError):
        bench.measure_currents(corner, str(tmp_path))
    (tmp_path / "pump.txt").unlink()
    with pytest.raises(WaveError):
        bench.measure_currents(corner, str(tmp_path))
