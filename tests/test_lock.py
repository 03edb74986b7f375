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
    errors = [300e-12 * 0.9 ** k + 3e-12 for k in range(160)]
    result = judge(errors)
    assert result["settled"]
    assert result["static_offset"] == pytest.approx(3e-12, abs=0.1e-12)
    # the error is within 2 ps of its final value from the first k with 300 ps * 0.9^k below about 2 ps
    first = next(k for k in range(120) if abs(errors[k] - result["static_offset"]) <= 2e-12)
    assert result["settle_time"] == pytest.approx(first * PERIOD)
    assert result["acquired"] == 0 and not result["slips"]
    assert result["worst"] == pytest.approx(errors[-40])


def test_either_sign_of_offset():
    assert judge([-6e-12] * 90)["settled"]
    assert judge([6e-12] * 90)["static_offset"] == pytest.approx(6e-12)
    assert not judge([-11e-12] * 90)["settled"]
    assert not judge([11e-12] * 90)["settled"]


def test_an_alternating_error_is_refused():
    errors = [10e-12 if k % 2 else -10e-12 for k in range(90)]
    result = judge(errors)
    assert not result["settled"]
    assert result["static_offset"] == pytest.approx(0, abs=1e-15)


def test_a_limit_cycle_is_refused():
    errors = [10e-12 * math.sin(2 * math.pi * k / 5) for k in range(90)]
    assert not judge(errors)["settled"]


def test_a_slowing_drift_is_refused():
    errors = [8e-12 * (1 - 0.97 ** k) for k in range(90)]
    assert not judge(errors)["settled"]
    # a drift slow enough to stay inside 2 ps and 0.5 ps between windows still shows in vctrl
    small = [3e-12 * (1 - 0.95 ** k) for k in range(100)]
    vctrl = [0.35 + 16e-3 * (1 - 0.95 ** k) for k in range(99)]
    assert judge(small)["spread"] < 2e-12 and abs(judge(small)["trend"]) < 0.5e-12
    assert not judge(small, vctrl)["settled"]
    assert judge(small)["settled"]


def test_a_cycle_slip_after_acquisition_is_refused():
    references, feedbacks, means = record([1e-12] * 90)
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
    result = judge([1.0e-9] * 90)
    assert result["acquired"] is None and not result["settled"]


def test_short_or_mismatched_records_fail():
    with pytest.raises(WaveError):
        judge([1e-12] * 41)
    references, feedbacks, means = record([1e-12] * 90)
    with pytest.raises(WaveError):
        lock.settling(references, feedbacks, means[:-1], PERIOD / 8, 10e-9)


def test_a_record_too_short_for_two_windows_fails():
    # settled from the first edge, but one edge short of two windows and the two edges around them
    with pytest.raises(WaveError, match="two windows"):
        judge([1e-12] * 81)
    assert judge([1e-12] * 82)["settled"]


def zero_tail(cycles, span, sign=1):
    """-1.5 + 6.5 exp(-t / span) ps, t counted from the first of the last cycles, after a settled approach."""
    approach = [sign * (-1.5e-12 + 6.5e-12 * math.exp((30 - k) * PERIOD / span)) for k in range(30)]
    return approach + [sign * (-1.5e-12 + 6.5e-12 * math.exp(-k * PERIOD / span)) for k in range(cycles)]


def window_means(errors):
    return sum(errors[-80:-40]) / 40, sum(errors[-40:]) / 40


def test_a_run_still_on_the_zero_tail_is_refused():
    # the last 40 cycles alone pass spread, offset and vctrl, and only the trend refuses them
    errors = zero_tail(80, 187e-9)
    vctrl = [0.35 - 60e-6 * math.exp(-k * PERIOD / 187e-9) for k in range(len(errors) - 1)]
    result = judge(errors, vctrl)
    earlier, later = window_means(errors)
    assert later - earlier == pytest.approx(-2.10e-12, abs=0.01e-12)
    assert result["trend"] == pytest.approx(later - earlier, rel=1e-9)
    assert result["spread"] < 2e-12 and abs(result["static_offset"]) < 10e-12 and result["vctrl_move"] < 0.5e-3
    assert not result["settled"]
    rising = judge(zero_tail(80, 187e-9, -1), vctrl)
    assert rising["trend"] == pytest.approx(2.10e-12, abs=0.01e-12)
    assert not rising["settled"]


def test_the_trend_limit_in_both_directions():
    for step, settled in ((0.4e-12, True), (0.6e-12, False), (-0.4e-12, True), (-0.6e-12, False)):
        errors = [-1e-12] * 50 + [-1e-12 + step] * 40
        result = judge(errors)
        assert result["trend"] == pytest.approx(step, abs=1e-18)
        assert result["settled"] == settled


def read_case(name):
    columns = {"reference": [], "feedback": [], "vctrl": []}
    with open(os.path.join(CASES, name)) as handle:
        for line in handle:
            fields = line.split()
            if fields and not fields[0].startswith("#"):
                columns[fields[0]].append(float(fields[1]))
    return columns


def test_a_settled_transistor_run_is_accepted():
    # the 2 ps run at tt, whose last two windows agree within 0.4 ps
    case = read_case("settle_tt.txt")
    result = lock.settling(case["reference"], case["feedback"], case["vctrl"], PERIOD / 8, case["reference"][0])
    earlier, later = window_means(result["errors"])
    assert earlier == pytest.approx(1.30e-12, abs=0.01e-12)
    assert later == pytest.approx(0.93e-12, abs=0.01e-12)
    assert result["trend"] == pytest.approx(-0.37e-12, abs=0.01e-12)
    assert result["settled"]
    assert abs(result["static_offset"]) < 10e-12


def wave(stop=60e-9, step=7e-12):
    """ref at 400 MHz and fb 40 ps behind it, with vctrl a ramp; one ref sample touches 0.35 V and falls back."""
    time = [k * step for k in range(int(stop / step))]
    ref = [0.35 + 0.35 * math.sin(2 * math.pi * (t - 0.3e-9) / PERIOD) for t in time]
    fb = [0.35 + 0.35 * math.sin(2 * math.pi * (t - 0.34e-9) / PERIOD) for t in time]
    vctrl = [0.3 + 1e6 * t for t in time]
    ref[1113], ref[1114], ref[1115], ref[1116] = 0.344, 0.35, 0.349, 0.356
    return {"time": time, "ref": ref, "fb": fb, "vctrl": vctrl}


def test_a_record_read_in_chunks_equals_the_whole():
    data = wave()
    # the whole record but its last sample, which a record keeps for the next chunk
    references = lock.waves.crossings(data["time"][:-1], data["ref"][:-1], 0.35, "rise", 1e-9)
    feedbacks = lock.waves.crossings(data["time"][:-1], data["fb"][:-1], 0.35, "rise", 1e-9)
    means = lock.cycle_means(data["time"], data["vctrl"], references)
    assert len(references) == 23
    assert len([edge for edge in references if data["time"][1113] < edge < data["time"][1117]]) == 1
    # a chunk ending on the sample that touches the level, one just after it, and single samples
    for cuts in ([1115, 3000, 5000], [1116, 1117, 1118, 6000], list(range(1105, 1125)) + [8000]):
        record = lock.Record(0.35, 1e-9)
        bounds = [0] + cuts + [len(data["time"])]
        for begin, end in zip(bounds, bounds[1:]):
            record.extend({name: values[begin:end] for name, values in data.items()})
        assert record.references == references
        assert record.feedbacks == feedbacks
        assert record.means == means


def test_a_record_takes_the_last_sample_with_the_next_chunk():
    data = wave(stop=10e-9)
    edges = lock.waves.crossings(data["time"], data["ref"], 0.35, "rise")
    # the chunk ends on the first sample past the third reference edge
    cut = next(index for index, time in enumerate(data["time"]) if time > edges[2]) + 1
    record = lock.Record(0.35, 0.0)
    record.extend({name: values[:cut] for name, values in data.items()})
    assert record.references == edges[:2]
    record.extend({name: values[cut:] for name, values in data.items()})
    assert record.references == edges
    references, feedbacks, means = record.edges(PERIOD)
    # the last reference edge has no divider edge after it
    assert references == edges[:-1] and len(means) == len(references) - 1
    assert means[0] == pytest.approx(0.3 + 1e6 * (edges[0] + edges[1]) / 2, rel=1e-9)


def test_a_record_refuses_garbled_chunks():
    data = wave(stop=10e-9)
    record = lock.Record(0.35, 0.0)
    record.extend({name: values[:500] for name, values in data.items()})
    with pytest.raises(WaveError):
        record.extend({name: values[400:600] for name, values in data.items()})
    with pytest.raises(WaveError):
        record.extend({name: values[600:700] for name, values in data.items() if name != "fb"})
    with pytest.raises(WaveError):
        record.extend(dict({name: values[600:700] for name, values in data.items()}, vctrl=[0.3] * 99))
    backwards = {name: values[600:700] for name, values in data.items()}
    backwards["time"] = list(reversed(backwards["time"]))
    with pytest.raises(WaveError):
        record.extend(backwards)


def test_a_transistor_run_still_on_the_zero_tail_is_refused():
    # the 3 ps run at tt of a fixed 150 ns plus five R C1, which had not settled by its end at 812 ns
    case = read_case("settle_tt_fixed.txt")
    result = lock.settling(case["reference"], case["feedback"], case["vctrl"], PERIOD / 8, 11.7918e-9)
    earlier, later = window_means(result["errors"])
    assert earlier == pytest.approx(-2.566e-12, abs=0.001e-12)
    assert later == pytest.approx(-1.526e-12, abs=0.001e-12)
    assert result["trend"] == pytest.approx(1.039e-12, abs=0.001e-12)
    # every other test passes
    assert result["spread"] < 2e-12 and result["vctrl_move"] < 0.5e-3 and not result["slips"]
    assert result["acquired"] is not None and abs(result["static_offset"]) < 10e-12
    assert not result["settled"]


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


def drift_run(errors, first=3.3e-9, stop=30e-9):
    """ref from first every period and fb following each by its error, sampled every picosecond."""
    grid = [k * 1e-12 for k in range(int(stop / 1e-12))]
    references = [first + k * PERIOD for k in range(int((stop - first) / PERIOD) + 1)]
    feedbacks = [reference + errors[min(k, len(errors) - 1)] for k, reference in enumerate(references)]
    return {"time": grid, "ref": square(grid, references, PERIOD / 2), "fb": square(grid, feedbacks, 1.25e-9)}


def test_drift_of_a_steady_walk_in_either_direction():
    for slope in (0.8e-12, -0.6e-12):
        errors = [1.5e-12 + slope * k for k in range(11)]
        drift, found = lock.drift(drift_run(errors), 10, 0.35, 3.3e-9 - PERIOD / 2)
        assert drift == pytest.approx(abs(slope) * 10, abs=0.02e-12)
        assert found[0] == pytest.approx(1.5e-12, abs=0.02e-12)
        assert len(found) == 11


def test_drift_takes_the_larger_side_in_both_orders():
    up_first = [0, 3e-12, -4e-12, 1e-12] + [0.0] * 7
    down_first = [0, -3e-12, 4e-12, -1e-12] + [0.0] * 7
    for errors in (up_first, down_first):
        drift, _ = lock.drift(drift_run(errors), 10, 0.35, 3.3e-9 - PERIOD / 2)
        assert drift == pytest.approx(4e-12, abs=0.02e-12)
    # the eleventh edge is out of the ten cycles
    drift, _ = lock.drift(drift_run([0.0] * 11 + [9e-12]), 10, 0.35, 3.3e-9 - PERIOD / 2)
    assert drift < 0.02e-12


def test_drift_refuses_garbled_records():
    still = drift_run([0.0] * 11)
    broken = dict(still)
    del broken["ref"]
    with pytest.raises(WaveError):
        lock.drift(broken, 10, 0.35, 3.3e-9 - PERIOD / 2)
    with pytest.raises(WaveError):
        lock.drift(drift_run([0.0] * 11, stop=20e-9), 10, 0.35, 3.3e-9 - PERIOD / 2)
    silent = dict(still, fb=[0.0] * len(still["time"]))
    with pytest.raises(WaveError):
        lock.drift(silent, 10, 0.35, 3.3e-9 - PERIOD / 2)
    # a divider edge missing in the middle pairs two reference edges with one divider edge
    grid = still["time"]
    feedbacks = [3.3e-9 + k * PERIOD for k in range(11) if k != 5]
    with pytest.raises(WaveError):
        lock.drift(dict(still, fb=square(grid, feedbacks, 1.25e-9)), 10, 0.35, 3.3e-9 - PERIOD / 2)


START_NODES = """* Intermediate Transient Solution
* Circuit: bias, pump, pfd and filter held at the lock voltage
* Recorded at simulation time: 5e-09
.ic v(vdda) = 0.7
.ic v(set_bias_en) = 0.7
.ic v(xbuf_bias_en.x_pm_bufx2_asap7_75t_r%4_54) = 1.1574e-07
.ic v(bias_en) = 0.7
.ic v(trim3) = 0.7
.ic v(ref) = 0
.ic v(xpfd.rst) = 0.7
.ic v(up) = 1.2e-07
.ic v(xcp.vbp) = 0.418955
.ic v(xcp.xmatch.pa) = 0.41
.ic v(vctrl) = 0.2836
.ic v(vint) = 0.2836
.ic v(xlf.p0b) = 0.7
.ic v(xbias.gref) = 0.2
.ic v(vbp) = 0.374533
"""


def test_initial_conditions_move_the_blocks_into_the_loop():
    lines = lock.initial_conditions(START_NODES).splitlines()
    assert ".ic v(xdut.xcp.vbp)=0.418955" in lines
    assert ".ic v(xdut.xcp.xmatch.pa)=0.41" in lines
    assert ".ic v(xdut.vctrl)=0.2836" in lines and ".ic v(xdut.vint)=0.2836" in lines
    assert ".ic v(xdut.vbp)=0.374533" in lines and ".ic v(xdut.up)=1.2e-07" in lines
    assert ".ic v(xdut.xpfd.rst)=0.7" in lines and ".ic v(xdut.xbias.gref)=0.2" in lines
    assert ".ic v(bias_en)=0.7" in lines and ".ic v(trim3)=0.7" in lines
    assert ".ic v(xbuf_bias_en.x_pm_bufx2_asap7_75t_r%4_54)=1.1574e-07" in lines
    # supplies, sources and the pfd's inputs are the loop deck's own
    assert not any("vdda" in line or "set_" in line or "(ref)" in line for line in lines)
    assert len(lines) == 12


def test_initial_conditions_refuse_a_garbled_or_partial_run():
    with pytest.raises(WaveError, match="xcp"):
        lock.initial_conditions("\n".join(line for line in START_NODES.splitlines() if "xcp." not in line))
    with pytest.raises(WaveError, match="vint"):
        lock.initial_conditions(START_NODES.replace(".ic v(vint) = 0.2836\n", ""))
    with pytest.raises(WaveError, match="not an .ic line"):
        lock.initial_conditions(START_NODES + "Node data saved\n")
    with pytest.raises(WaveError, match="not a number"):
        lock.initial_conditions(START_NODES.replace("= 0.374533", "= high"))
    with pytest.raises(WaveError, match="not finite"):
        lock.initial_conditions(START_NODES.replace("= 0.374533", "= nan"))
    with pytest.raises(WaveError):
        lock.initial_conditions("")


def test_edge_between_two_lock_runs():
    edges = [[3.30e-9, 5.80e-9], [3.2e-9, 3.34e-9, 5.84e-9]]
    assert lock.edge_between(edges, [0.27, 0.29], 0.285, PERIOD / 4) == pytest.approx(3.33e-9, abs=1e-16)
    assert lock.edge_between(edges, [0.29, 0.27], 0.285, PERIOD / 4) == pytest.approx(3.31e-9, abs=1e-16)
    # beyond the two voltages the line goes on
    assert lock.edge_between(edges, [0.27, 0.29], 0.30, PERIOD / 4) == pytest.approx(3.36e-9, abs=1e-16)


def test_edge_between_refuses_runs_that_disagree():
    with pytest.raises(WaveError, match="apart"):
        lock.edge_between([[3.30e-9], [3.30e-9 + PERIOD / 2]], [0.27, 0.29], 0.28, PERIOD / 4)
    with pytest.raises(WaveError):
        lock.edge_between([[3.30e-9], []], [0.27, 0.29], 0.28, PERIOD / 4)
    with pytest.raises(WaveError):
        lock.edge_between([[3.30e-9], [3.31e-9]], [0.28, 0.28], 0.28, PERIOD / 4)
    with pytest.raises(WaveError):
        lock.edge_between([[3.30e-9]], [0.27], 0.28, PERIOD / 4)
