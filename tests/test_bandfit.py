import math

import pytest

from hanzet_bench import bandfit
from hanzet_bench.loopfit import FitError


def staircase_record(frequencies, vctrls, windows, step=2e-12):
    """A square wave on p0 whose frequency and vctrl step with the windows."""
    stop = windows[-1][1]
    time, p0, vctrl = [], [], []
    moment, phase = 0.0, 0.0
    while moment <= stop + step:
        index = next((k for k, (_, end) in enumerate(windows) if moment <= end), len(windows) - 1)
        phase += frequencies[index] * step
        time.append(moment)
        p0.append(0.7 if phase % 1 < 0.5 else 0.0)
        vctrl.append(vctrls[index])
        moment += step
    ring = {"time": time, "p0": p0, "vctrl": vctrl}
    bias = {"vbn": [0.7] * len(time), "vbp": [0.45 - 0.5 * v for v in vctrl], "vring": [0.3 + 0.2 * v for v in vctrl],
            "preset_low": [0.2] * len(time), "preset_mid": [0.33] * len(time), "preset_high": [0.46] * len(time)}
    return ring, bias


def test_schedule_and_staircase():
    windows = bandfit.schedule(1.5e-9, 1e-9, 1.3e-9, 3)
    assert [edge for pair in windows for edge in pair] == pytest.approx([1.5e-9, 2.8e-9, 3.8e-9, 5.1e-9, 6.1e-9, 7.4e-9])
    text = bandfit.staircase([0.15, 0.35, 0.55], windows)
    assert text.startswith("Vsource source 0 pwl(0 0.15 2.8e-09 0.15 2.82e-09 0.35 5.1e-09 0.35 5.12e-09 0.55)")
    with pytest.raises(FitError):
        bandfit.staircase([0.15, 0.35], windows)
    with pytest.raises(FitError):
        bandfit.schedule(1e-9, 1e-9, 1e-9, 1)


def test_measure_recovers_each_step():
    windows = bandfit.schedule(1e-9, 0.5e-9, 1e-9, 3)
    frequencies, vctrls = [3.0e9, 3.2e9, 3.4e9], [0.2, 0.35, 0.5]
    ring, bias = staircase_record(frequencies, vctrls, windows)
    points, presets = bandfit.measure(ring, bias, windows, 0.35)
    assert [point["frequency"] for point in points] == pytest.approx(frequencies, rel=2e-3)
    assert [point["vctrl"] for point in points] == pytest.approx(vctrls)
    assert points[1]["vbn"] == pytest.approx(0.7)
    assert [point["vbp"] for point in points] == pytest.approx([0.35, 0.275, 0.2])
    assert [point["vring"] for point in points] == pytest.approx([0.34, 0.37, 0.4])
    assert presets == pytest.approx({"low": 0.2, "mid": 0.33, "high": 0.46})


def test_measure_fails_on_a_stopped_ring_or_a_missing_vector():
    windows = bandfit.schedule(1e-9, 0.5e-9, 1e-9, 3)
    ring, bias = staircase_record([3.0e9, 3.2e9, 3.4e9], [0.2, 0.35, 0.5], windows)
    stopped = dict(ring, p0=[0.0] * len(ring["time"]))
    with pytest.raises(FitError):
        bandfit.measure(stopped, bias, windows, 0.35)
    for name in ("vbp", "vring"):
        partial = {key: value for key, value in bias.items() if key != name}
        with pytest.raises(FitError):
            bandfit.measure(ring, partial, windows, 0.35)


def test_measure_fails_when_vctrl_does_not_rise():
    windows = bandfit.schedule(1e-9, 0.5e-9, 1e-9, 3)
    ring, bias = staircase_record([3.0e9, 3.2e9, 3.4e9], [0.5, 0.35, 0.2], windows)
    with pytest.raises(FitError):
        bandfit.measure(ring, bias, windows, 0.35)


def line(slope, offset):
    return [{"vctrl": v, "frequency": offset + slope * v} for v in (0.15, 0.25, 0.35, 0.45, 0.55)]


def test_lock_voltage_and_gain():
    points = line(1.5e9, 2.7e9)
    assert bandfit.lock_voltage(points, 3.2e9) == pytest.approx(1 / 3, rel=1e-6)
    assert bandfit.lock_voltage(points, 2.0e9) == -math.inf
    assert bandfit.lock_voltage(points, 4.0e9) == math.inf
    assert bandfit.lock_voltage(points, 2.4e9, extend=True) == pytest.approx(-0.2)
    assert bandfit.lock_voltage(points, 3.6e9, extend=True) == pytest.approx(0.6)
    assert bandfit.secant_gain(points, 0.2, 0.46) == pytest.approx(1.5e9)
    with pytest.raises(FitError):
        bandfit.secant_gain(points, 0.46, 0.2)


def test_search_ends_on_the_slowest_band_still_fast_enough():
    # band 0 fastest, 100 MHz a band
    frequencies = [3.6e9 - 0.1e9 * band for band in range(8)]
    band, trials = bandfit.search(lambda b: frequencies[b], 3.25e9)
    assert band == 3 and trials == [4, 2, 3]
    band, _ = bandfit.search(lambda b: frequencies[b], 3.35e9)
    assert band == 2
    band, _ = bandfit.search(lambda b: frequencies[b], 4.0e9)
    assert band == 0


def test_rooms_split_the_drift_by_temperature():
    # the lock voltage rises 0.03 V from 25 C to 100 C, so 0.04 V over the range
    below, above = bandfit.rooms(0.30, 0.33, 25, 100)
    assert (below, above) == (pytest.approx(0.01), pytest.approx(0.03))
    # a corner at the hot end needs room below only, and a falling drift turns the sides round
    assert bandfit.rooms(0.33, 0.30, 100, 0) == (pytest.approx(0.03), pytest.approx(0.0))
    assert bandfit.rooms(0.30, 0.33, 100, 0) == (pytest.approx(0.0), pytest.approx(0.03))
    assert bandfit.rooms(0.30, math.inf, 25, 100) == (math.inf, math.inf)
    with pytest.raises(FitError):
        bandfit.rooms(0.3, 0.3, 25, 25)


def test_keep_band_steps_to_the_side_that_leaves_the_window():
    locks = {5: 0.218, 6: 0.385, 4: 0.05}
    rooms = {5: (0.08, 0.0), 6: (0.05, 0.0), 4: (0.05, 0.0)}
    kept = bandfit.keep_band(5, locks.get, rooms.get, (0.15, 0.585))
    assert kept["fits"] and (kept["band"], kept["lock"], kept["room"]) == (6, 0.385, (0.05, 0.0))
    assert kept["margin"] == pytest.approx(0.185)
    # the same band is kept when the measured drift leaves room below
    rooms[5] = (0.05, 0.0)
    assert bandfit.keep_band(5, locks.get, rooms.get, (0.15, 0.585))["band"] == 5
    # room above only: a low lock voltage is kept, and one near the top goes to the faster band
    assert bandfit.keep_band(5, locks.get, lambda b: (0.0, 0.3), (0.15, 0.585))["band"] == 5
    locks = {3: 0.56, 2: 0.30}
    assert bandfit.keep_band(3, locks.get, lambda b: (0.0, 0.04), (0.15, 0.585))["band"] == 2


def test_keep_band_reports_a_failed_calibration():
    # too little room in either band: the one with more margin is named, in both orders
    window = (0.15, 0.55)
    kept = bandfit.keep_band(4, {4: 0.232, 5: 0.388}.get, {4: (0.154, 0.0), 5: (0.25, 0.0)}.get, window)
    assert not kept["fits"] and kept["band"] == 5
    assert kept["margin"] == pytest.approx(0.388 - 0.25 - 0.15)
    kept = bandfit.keep_band(4, {4: 0.232, 5: 0.388}.get, {4: (0.10, 0.0), 5: (0.30, 0.0)}.get, window)
    assert not kept["fits"] and kept["band"] == 4
    assert [entry["band"] for entry in kept["tried"]] == [4, 5]
    with pytest.raises(FitError):
        bandfit.keep_band(7, {7: -math.inf}.get, lambda b: (0.0, 0.0), (0.15, 0.585))


def test_nearest_preset_in_both_orders():
    presets = {"low": 0.2, "mid": 0.33, "high": 0.46}
    assert bandfit.nearest_preset(presets, 0.27) == "mid"
    assert bandfit.nearest_preset(presets, 0.26) == "low"
    assert bandfit.nearest_preset({"low": 0.46, "mid": 0.33, "high": 0.2}, 0.26) == "high"
    with pytest.raises(FitError):
        bandfit.nearest_preset({"low": 0.2, "mid": 0.33}, 0.3)
