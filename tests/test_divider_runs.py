import pytest

from hanzet_bench import divider_runs
from hanzet_bench.counting import CountError

CLOCK = 1 / 4.2e9
EDGE = 20e-12
STEP = 1e-12
HIGH = 0.7


def wave(rises, high_time, stop):
    """Samples of a clock with linear 20 ps edges, mid-rail on each rise."""
    count = int(round(stop / STEP))
    time = [index * STEP for index in range(count + 1)]
    value, position = [], 0
    for moment in time:
        while position + 1 < len(rises) and rises[position + 1] - EDGE / 2 <= moment:
            position += 1
        level = 0.0
        for rise in rises[max(0, position - 1):position + 1]:
            fall = rise + high_time
            if rise - EDGE / 2 <= moment <= fall + EDGE / 2:
                level = HIGH * min(1.0, (moment - rise) / EDGE + 0.5, (fall - moment) / EDGE + 0.5)
        value.append(level)
    return time, value


def run(ratio, delays, cycles=30 * 8):
    """A clock and an output whose rises follow every ratio-th clock rise by the given delays."""
    stop = (cycles + 1) * CLOCK
    clock_rises = [0.2e-9 + k * CLOCK for k in range(cycles)]
    time, clock = wave(clock_rises, CLOCK / 2, stop)
    output_rises = [clock_rises[k] + delays[index % len(delays)]
                    for index, k in enumerate(range(0, cycles, ratio))]
    _, output = wave(output_rises, ratio * CLOCK / 2, stop)
    return time, clock, output


def test_divide_by_eight_with_its_delay():
    time, clock, output = run(8, [45e-12])
    errors, delay, periods = divider_runs.check(time, clock, output, HIGH / 2, 8, 3, 24)
    assert errors == 0
    assert delay == pytest.approx(45e-12, abs=0.5e-12)
    assert periods == 26


def test_wrong_ratio_counts_every_period():
    time, clock, output = run(8, [45e-12])
    errors, _, periods = divider_runs.check(time, clock, output, HIGH / 2, 7, 3, 24)
    assert errors == periods == 26
    errors, _, _ = divider_runs.check(time, clock, output, HIGH / 2, 9, 3, 24)
    assert errors == 26


def test_longest_delay_in_either_order():
    time, clock, output = run(8, [30e-12, 60e-12])
    assert divider_runs.check(time, clock, output, HIGH / 2, 8, 3, 24)[1] == pytest.approx(60e-12, abs=0.5e-12)
    time, clock, output = run(8, [60e-12, 30e-12])
    assert divider_runs.check(time, clock, output, HIGH / 2, 8, 3, 24)[1] == pytest.approx(60e-12, abs=0.5e-12)


def test_one_long_period_is_one_error():
    cycles = 30 * 8
    stop = (cycles + 1) * CLOCK
    clock_rises = [0.2e-9 + k * CLOCK for k in range(cycles)]
    time, clock = wave(clock_rises, CLOCK / 2, stop)
    counts = [0] + [8 * k + (1 if k > 12 else 0) for k in range(1, 29)]
    _, output = wave([clock_rises[count] + 40e-12 for count in counts], 4 * CLOCK, stop)
    errors, _, _ = divider_runs.check(time, clock, output, HIGH / 2, 8, 3, 24)
    assert errors == 1


def test_too_few_or_no_output_edges_fail():
    time, clock, output = run(8, [45e-12])
    with pytest.raises(CountError):
        divider_runs.check(time, clock, output, HIGH / 2, 8, 3, 27)
    with pytest.raises(CountError):
        divider_runs.check(time, clock, [0.0] * len(time), HIGH / 2, 8, 3, 24)
    with pytest.raises(CountError):
        divider_runs.check(time, [0.0] * len(time), output, HIGH / 2, 8, 3, 24)
