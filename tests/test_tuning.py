import math

import pytest

from hanzet_bench import tuning
from hanzet_bench.tuning import TuningError


def line(low, slope, start=0.15, stop=0.55, points=5):
    step = (stop - start) / (points - 1)
    return [(start + k * step, low + slope * k * step) for k in range(points)]


def test_span_and_slopes_of_a_line():
    curve = line(3.0e9, 0.8e9)
    assert tuning.span(curve) == pytest.approx((3.0e9, 3.32e9))
    assert tuning.slopes(curve) == pytest.approx([0.8e9] * 4)


def test_slopes_keep_their_sign():
    curve = line(3.0e9, -0.5e9)
    assert all(s == pytest.approx(-0.5e9) for s in tuning.slopes(curve))


def test_slopes_within_keep_only_chords_in_range():
    curve = [(0.15, 2.6e9), (0.25, 2.7e9), (0.35, 2.9e9), (0.45, 3.7e9), (0.55, 3.8e9)]
    assert tuning.slopes_within(curve, 2.8e9, 3.6e9) == pytest.approx([2e9, 8e9])
    assert tuning.slopes_within(curve, 4.0e9, 5.0e9) == []
    with pytest.raises(TuningError):
        tuning.slopes_within(curve, 3.6e9, 2.8e9)


def test_overlap_share_of_the_narrower_span():
    fast = line(3.2e9, 1.0e9)  # 3.2 to 3.6
    slow = line(2.9e9, 0.8e9)  # 2.9 to 3.22
    assert tuning.overlap_share(fast, slow) == pytest.approx(0.02e9 / 0.32e9)
    assert tuning.overlap_share(slow, fast) == pytest.approx(0.02e9 / 0.32e9)


def test_gap_gives_a_negative_share():
    fast = line(3.5e9, 0.5e9)
    slow = line(3.0e9, 0.5e9)
    assert tuning.overlap_share(fast, slow) == pytest.approx(-0.3e9 / 0.2e9)


def test_least_overlap_finds_the_worst_pair_in_either_order():
    curves = [line(3.4e9, 1e9), line(3.1e9, 1e9), line(2.95e9, 1e9)]
    share, position = tuning.least_overlap(curves)
    assert position == 0
    assert share == pytest.approx(0.1e9 / 0.4e9)
    share, position = tuning.least_overlap(list(reversed(curves)))
    assert position == 1
    assert share == pytest.approx(0.1e9 / 0.4e9)


def test_crossing_interpolates_vctrl_and_slope():
    curve = [(0.15, 3.0e9), (0.35, 3.2e9), (0.55, 3.6e9)]
    vctrl, slope = tuning.crossing(curve, 3.3e9)
    assert vctrl == pytest.approx(0.40)
    assert slope == pytest.approx(2.0e9)
    assert tuning.crossing(curve, 3.7e9) is None


def test_operating_point_prefers_the_middle_of_the_window():
    curves = {2: line(3.1e9, 1e9), 3: line(2.95e9, 1e9), 4: line(2.7e9, 1e9)}
    band, vctrl, slope = tuning.operating_point(curves, 3.2e9)
    assert band == 3
    assert vctrl == pytest.approx(0.40)
    assert slope == pytest.approx(1e9)
    assert tuning.operating_point(curves, 5e9) is None


@pytest.mark.parametrize("curve", [
    [],
    [(0.15, 3e9)],
    [(0.15, 3e9), (0.15, 3.1e9)],
    [(0.35, 3e9), (0.15, 3.1e9)],
    [(0.15, 3e9), (0.35, math.nan)],
    [(0.15, 3e9), (0.35, -1.0)],
    [(0.15, 3e9), ("0.35", 3.1e9)],
])
def test_garbled_curves_fail(curve):
    with pytest.raises(TuningError):
        tuning.slopes(curve)


def test_flat_curve_has_no_overlap_share():
    with pytest.raises(TuningError):
        tuning.overlap_share([(0.15, 3e9), (0.55, 3e9)], line(3e9, 1e9))


def test_one_curve_is_not_enough():
    with pytest.raises(TuningError):
        tuning.least_overlap([line(3e9, 1e9)])


def ring_run(frequency, p1_share=1 / 16, p8_share=0.5, stop=3e-9, points=200, current=-2e-3):
    count = int(stop * frequency * points)
    time = [stop * index / count for index in range(count + 1)]

    def phase(share):
        return [0.35 + 0.3 * math.sin(2 * math.pi * (frequency * t - share)) for t in time]

    return {"time": time, "p0": phase(0.0), "p1": phase(p1_share), "p8": phase(p8_share),
            "vctrl": [0.3] * len(time), "iring": [current] * len(time)}


def test_ring_points_known_run():
    rows = tuning.ring_points(ring_run(3.2e9), [(0.2e-9, 2.8e-9)], 0.35, 0.7, 1e-12, 4)
    assert len(rows) == 1
    assert rows[0]["frequency"] == pytest.approx(3.2e9, rel=1e-4)
    assert rows[0]["vctrl"] == pytest.approx(0.3)
    assert rows[0]["ring_power"] == pytest.approx(1.4e-3)
    assert rows[0]["band"] == 4


def test_ring_points_refuses_a_wrong_mode_or_a_coarse_step():
    with pytest.raises(TuningError):
        tuning.ring_points(ring_run(3.2e9, p1_share=1 / 8), [(0.2e-9, 2.8e-9)], 0.35, 0.7, 1e-12, 0)
    with pytest.raises(TuningError):
        tuning.ring_points(ring_run(3.2e9, p8_share=0.25), [(0.2e-9, 2.8e-9)], 0.35, 0.7, 1e-12, 0)
    with pytest.raises(TuningError):
        tuning.ring_points(ring_run(3.2e9), [(0.2e-9, 2.8e-9)], 0.35, 0.7, 10e-12, 0)


def test_ring_points_needs_edges():
    with pytest.raises(TuningError):
        tuning.ring_points(ring_run(3.2e9), [(0.2e-9, 0.7e-9)], 0.35, 0.7, 1e-12, 0)
    flat = ring_run(3.2e9)
    flat["p8"] = [0.1] * len(flat["time"])
    with pytest.raises(TuningError):
        tuning.ring_points(flat, [(0.2e-9, 2.8e-9)], 0.35, 0.7, 1e-12, 0)
