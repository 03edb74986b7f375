import os
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = [os.path.join(ROOT, "tests", "cases", "hanzet_watch_tb.sv"), os.path.join(ROOT, "rtl", "hanzet_watch.sv"),
           os.path.join(ROOT, "rtl", "hanzet_sync.sv")]


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("watch") / "hanzet_watch_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(path)] + SOURCES,
                   check=True, capture_output=True, text=True)
    return str(path)


def run(binary, ratio, jitter, seed, cycles=2000):
    result = subprocess.run(["vvp", "-n", binary, f"+ratio={ratio}", f"+jitter={jitter}", f"+seed={seed}",
                             f"+cycles={cycles}"], capture_output=True, text=True, check=True)
    samples, lost, stop, done = [], [], None, False
    for line in result.stdout.splitlines():
        fields = line.split()
        if not fields or "$finish" in line:
            continue
        if fields[0] == "sample":
            samples.append((int(fields[1]), int(fields[2])))
        elif fields[0] == "lost":
            lost.append((float(fields[1]), int(fields[2])))
        elif fields[0] == "stop":
            stop = float(fields[1])
        elif fields[0] == "done":
            done = True
        else:
            raise AssertionError(f"unknown line {line!r}")
    assert done and stop is not None and samples
    return samples, lost, stop


# divider from half to 1.8 times the reference, the span of a band search,
# with edges wandering through every phase of the reference
@pytest.mark.parametrize("ratio, jitter, seed", [(0.5, 400, 1), (0.93, 300, 2), (1.0, 0, 3), (1.0, 600, 4),
                                                 (1.07, 300, 5), (1.8, 200, 6)])
def test_gray_count_across_the_crossing(binary, ratio, jitter, seed):
    samples, _, _ = run(binary, ratio, jitter, seed)
    # every sample is a count the divider really held within the two-flop
    # latency, and the count never steps back
    lag = int(3 * ratio) + 2
    started = [(true, seen) for true, seen in samples if true > lag]
    assert len(started) > 1500
    for true, seen in started:
        assert 0 <= true - seen <= lag, (true, seen)
    seen_counts = [seen for _, seen in started]
    assert all(later >= earlier for earlier, later in zip(seen_counts, seen_counts[1:]))
    assert seen_counts[-1] - seen_counts[0] == pytest.approx(ratio * len(started), rel=0.02)


@pytest.mark.parametrize("ratio, jitter, seed", [(0.5, 400, 11), (1.0, 0, 12), (1.0, 500, 13), (1.8, 300, 14)])
def test_watchdog_eight_cycles(binary, ratio, jitter, seed):
    _, lost, stop = run(binary, ratio, jitter, seed)
    # never while the reference runs, then once, eight divider edges after
    # the last reference beat seen
    assert len(lost) == 1
    time, quiet = lost[0]
    assert time > stop and quiet == 8
    period = 2.5 / ratio
    assert 8 * period < time - stop <= (8 + 3) * period + 5.0
