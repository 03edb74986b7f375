import types

import pytest

from hanzet_bench import spice

bench = spice.bench_module("ring")


def test_fit_windows_for_the_model_and_loop_benches():
    expected = [(4e-9, 6e-9), (9e-9, 11e-9), (14e-9, 16e-9), (19e-9, 21e-9)]
    for window, wanted in zip(bench.schedule(), expected, strict=True):
        assert window == pytest.approx(wanted, abs=1e-15)


def test_tuning_windows():
    expected = [(3e-9, 4.5e-9), (6.5e-9, 8e-9), (10e-9, 11.5e-9), (13.5e-9, 15e-9)]
    for window, wanted in zip(bench.schedule(bench.TUNING_TIMING), expected, strict=True):
        assert window == pytest.approx(wanted, abs=1e-15)


def test_tuning_windows_hold_three_cycles_of_the_slowest_band():
    # band 7 at the low end of the window at slow, the lowest frequency of any tuning run
    slowest = 2.297e9
    for start, stop in bench.schedule(bench.TUNING_TIMING):
        assert (stop - start) * slowest > 3


def test_staircase_steps_after_each_window():
    corner = types.SimpleNamespace(vdd=0.75)
    points = [float(value) for value in bench.staircase(bench.levels(corner), bench.TUNING_TIMING).split()]
    times, values = points[0::2], points[1::2]
    assert times == pytest.approx([0, 4.5e-9, 4.52e-9, 8e-9, 8.02e-9, 11.5e-9, 11.52e-9], abs=1e-15)
    assert values == pytest.approx([0.15, 0.15, 0.3, 0.3, 0.45, 0.45, 0.6])


def test_deck_stops_at_the_end_of_the_last_window(tmp_path):
    corner = types.SimpleNamespace(vdd=0.7, temp=27.0, header="header.spice", netlist="cells.spice", name="tt")
    text = bench.deck(corner, 3, "kit.sp", 4e-12, folder=str(tmp_path), timing=bench.TUNING_TIMING)
    assert ".param tstop = 1.5e-08" in text
    assert "4.5e-09 0.15 4.52e-09" in (tmp_path / "staircase.sp").read_text()


def test_timing_must_be_positive():
    with pytest.raises(spice.SimulationError):
        bench.schedule((3e-9, 0.0, 1.5e-9))
