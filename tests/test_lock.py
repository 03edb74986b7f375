import bisect
import math
import os

import pytest

from hanzet_bench import lock
from hanzet_bench.waves import WaveError

PERIOD = 2.5e-9
CASES = os.path.join(os.path.dirname(__file__), "cases")


def record(errors, vctrl=None, start=10e-9):
    references = [start + k * PERIOD for k in range(len(errors))]
    feedbacks = [reference + error for reference, error in zip(references, errors)]
    feedbacks.append(references[-1] + PERIOD + errors[-1])
    means = vctrl if vctrl is not None else [0.35] * (len(errors) - 1)
    return references, feedbacks, means


def judge(errors, vctrl=None):
    return lock.settling(*record(errors, vctrl), PERIOD / 8, 10e-9)


def test_a_decaying_error_settles_with_its_time_and_offset():
    errors = [300e-12 * 0.9 ** k + 3e-12 for k in range(120)]
    result = judge(errors)
    assert result["settled"]
    assert result["static_offset"] == pytest.approx(3e-12, abs=0.1e-12)
    # the error is within 2 ps of its final value from the first k with 300 ps * 0.9^k below about 2 ps
    first = next(k for k in range(120) if abs(errors[k] - result["static_offset"]) <= 2e-12)
    assert result["settle_time"] == pytest.approx(first * PERIOD)
    assert result["acquired"] == 0 and not result["slips"]
    assert result["worst"] == pytest.approx(errors[-40])


def test_either_sign_of_offset():
    assert judge([-6e-12] * 60)["settled"]
    assert judge([6e-12] * 60)["static_offset"] == pytest.approx(6e-12)
    assert not judge([-11e-12] * 60)["settled"]
    assert not judge([11e-12] * 60)["settled"]


def test_an_alternating_error_is_refused():
    errors = [10e-12 if k % 2 else -10e-12 for k in range(80)]
    result = judge(errors)
    assert not result["settled"]
    assert result["static_offset"] == pytest.approx(0, abs=1e-15)


def test_a_limit_cycle_is_refused():
    errors = [10e-12 * math.sin(2 * math.pi * k / 5) for k in range(80)]
    assert not judge(errors)["settled"]


def test_a_slowing_drift_is_refused():
    errors = [8e-12 * (1 - 0.97 ** k) for k in range(50)]
    assert not judge(errors)["settled"]
    # a drift slow enough to stay inside 2 ps still shows in vctrl
    small = [3e-12 * (1 - 0.97 ** k) for k in range(60)]
    vctrl = [0.35 + 2e-3 * (1 - 0.97 ** k) for k in range(59)]
    assert judge(small)["spread"] < 2e-12
    assert not judge(small, vctrl)["settled"]
    assert judge(small)["settled"]


def test_a_cycle_slip_after_acquisition_is_refused():
    references, feedbacks, means = record([1e-12] * 80)
    del feedbacks[20]
    # the edge before the gap is now paired again, and one period holds no divider edge
    result = lock.settling(references, feedbacks, means, PERIOD / 8, 10e-9)
    assert not result["settled"] and result["slips"]


def test_an_error_through_zero_is_no_slip():
    errors = [-300e-12 * 0.9 ** k + 20e-12 for k in range(40)] + [20e-12 - 17e-12 * 0.95 ** k for k in range(80)]
    result = judge(errors)
    assert not result["slips"]
    assert judge([-e for e in errors])["slips"] == []


def test_a_run_that_never_acquires_is_refused():
    result = judge([1.0e-9] * 60)
    assert result["acquired"] is None and not result["settled"]


def test_short_or_mismatched_records_fail():
    with pytest.raises(WaveError):
        judge([1e-12] * 41)
    references, feedbacks, means = record([1e-12] * 60)
    with pytest.raises(WaveError):
        lock.settling(references, feedbacks, means[:-1], PERIOD / 8, 10e-9)


def read_case(name):
    columns = {"reference": [], "feedback": [], "vctrl": []}
    with open(os.path.join(CASES, name)) as handle:
        for line in handle:
            fields = line.split()
            if fields and not fields[0].startswith("#"):
                columns[fields[0]].append(float(fields[1]))
    return columns


def test_a_settled_transistor_run_is_accepted():
    case = read_case("settle_tt.txt")
    result = lock.settling(case["reference"], case["feedback"], case["vctrl"], PERIOD / 8, case["reference"][0])
    assert result["settled"]
    assert abs(result["static_offset"]) < 10e-12


def test_cycle_means():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [0.0, 1.0, 2.0, 3.0]
    assert lock.cycle_means(time, value, [0.0, 1.0, 3.0]) == pytest.approx([0.5, 2.0])
    with pytest.raises(WaveError):
        lock.cycle_means(time, value, [1.0])


def test_reference_source():
    text = lock.reference_source([1e-9], PERIOD, 6e-9)
    assert text.startswith("Vref_src ref_src 0 pwl(")
    assert "9.900000e-10 0 1.010000e-09 {vdd} 2.240000e-09 {vdd} 2.260000e-09 0" in text
    assert "3.490000e-09 0 3.510000e-09 {vdd}" in text
    assert "5.99" not in text and text.rstrip().endswith("4.760000e-09 0\n+ )")
    with pytest.raises(WaveError):
        lock.reference_source([], PERIOD, 6e-9)
    with pytest.raises(WaveError):
        lock.reference_source([1e-9, 1.5e-9], PERIOD, 6e-9)


RING = 312.5e-12


def square(grid, rises, high, edge=2e-12):
    """Samples on grid of a wave rising at each time in rises and high for high seconds."""
    values = []
    for moment in grid:
        index = bisect.bisect_right(rises, moment + edge / 2) - 1
        if index < 0:
            values.append(0.0)
            continue
        since = moment - rises[index]
        level = min(max((since + edge / 2) / edge, 0.0), 1.0)
        if since > high:
            level = max(0.0, 1.0 - (since - high) / edge)
        values.append(0.7 * level)
    return values


def ten_run(shift, counts=None, stop=30e-9):
    """pc0, fb every 8 ring cycles from 3 ns moving by shift(j) at divider edge j, and 64+1/3 steps out."""
    grid = [k * 1e-12 for k in range(int(stop / 1e-12))]
    ring = [0.2e-9 + k * RING for k in range(int((stop - 0.3e-9) / RING))]
    counts = counts or [8] * 11
    fb, index = [], 9
    for j in range(11):
        if index >= len(ring):
            break
        fb.append(ring[index] + 20e-12 + shift(j))
        index += counts[j] if j < len(counts) else 8
    steps = [64, 64, 65] * 20
    out, position = [], 0.5e-9
    for width in steps:
        if position > stop - 0.5e-9:
            break
        out.append(position)
        position += width * RING / 16
    return {"time": grid, "fb": square(grid, fb, 1.25e-9), "pc0": square(grid, ring, RING / 2),
            "clk": square(grid, out, 0.3e-9)}, fb[0]


def test_ten_figures_known_answer():
    still, first = ten_run(lambda j: 0.0)
    moved, _ = ten_run(lambda j: 14e-12 * min(j, 10) / 10)
    figures = lock.ten_figures([still, moved], 8, 20e-12, (64, 1, 3), 10, 0.35, first - PERIOD / 2)
    assert figures["count_error"] == 0
    assert figures["moved"] == pytest.approx(14e-12, abs=0.05e-12)
    assert figures["correction_pct"] == pytest.approx(70, abs=0.3)
    assert figures["out_period_error"] < 0.05e-12


def test_ten_figures_sign_and_count():
    still, first = ten_run(lambda j: 0.0)
    wrong, _ = ten_run(lambda j: -7e-12 * min(j, 10) / 10)
    figures = lock.ten_figures([still, wrong], 8, 20e-12, (64, 1, 3), 10, 0.35, first - PERIOD / 2)
    assert figures["correction_pct"] == pytest.approx(-35, abs=0.3)
    slipped, _ = ten_run(lambda j: 0.0, counts=[8, 8, 9, 8, 8, 8, 8, 8, 8, 8, 8])
    figures = lock.ten_figures([slipped, still], 8, 20e-12, (64, 1, 3), 10, 0.35, first - PERIOD / 2)
    assert figures["count_error"] == 1
    figures = lock.ten_figures([still, slipped], 8, 20e-12, (64, 1, 3), 10, 0.35, first - PERIOD / 2)
    assert figures["count_error"] == 1


def test_ten_figures_refuses_short_or_missing_records():
    still, first = ten_run(lambda j: 0.0)
    short, _ = ten_run(lambda j: 0.0, stop=20e-9)
    with pytest.raises(WaveError):
        lock.ten_figures([still, short], 8, 20e-12, (64, 1, 3), 10, 0.35, first - PERIOD / 2)
    with pytest.raises(WaveError):
        lock.ten_figures([still], 8, 20e-12, (64, 1, 3), 10, 0.35, first - PERIOD / 2)
    broken = dict(still)
    del broken["clk"]
    with pytest.raises(WaveError):
        lock.ten_figures([still, broken], 8, 20e-12, (64, 1, 3), 10, 0.35, first - PERIOD / 2)


def test_start_of_the_settling_run():
    assert lock.check_start([-1122e-12, -900e-12], -1125e-12, 312e-12) == -1122e-12
    assert lock.check_start([1130e-12], 1125e-12, 312e-12) == 1130e-12
    # the filter started short of the preset, so the first error came out elsewhere
    with pytest.raises(lock.WaveError):
        lock.check_start([245e-12, 200e-12], -1125e-12, 312e-12)
    # right size, wrong sign
    with pytest.raises(lock.WaveError):
        lock.check_start([1125e-12], -1125e-12, 312e-12)
    with pytest.raises(lock.WaveError):
        lock.check_start([], -1125e-12, 312e-12)
