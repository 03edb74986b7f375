import random

import pytest

from logic_bench import (CAL_DONE, COPY_PENDING, CTRL, LOCKED, REF_LOST, REFUSED, RUNNING, STATUS, WORD_B,
                         WORD_ERROR, WORD_K, WORD_M, build, ctrl, simulate)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    return build(str(folder)), str(folder)


def running_with(word_k, n=8):
    return ["reset", "wait 50", f"write {WORD_K} {word_k}", f"write {CTRL} {ctrl(n, out_en=True)}",
            "waitfor out_en 1 20000", "wait 100"]


def n_of(run, index=-1):
    return run.read(CTRL, index) >> 4 & 15


# P4: N = 8 with 72 in use, the tile writes 64 while the host writes N = 9
# within the synchroniser latency, in both orders
OFFSETS = [0.4 * index for index in range(26)]


@pytest.mark.parametrize("order", ["tile_first", "n_first"])
def test_word_and_n_race(bench, order):
    binary, folder = bench
    outcomes = set()
    for offset in OFFSETS:
        if order == "tile_first":
            race = ["tileat 0 64 0 1", f"wait {offset:.2f}", f"write {CTRL} {ctrl(9, out_en=True)}"]
        else:
            race = [f"tileat {offset:.2f} 64 0 1", f"write {CTRL} {ctrl(9, out_en=True)}"]
        steps = running_with(72) + ["pins"] + race + [
            "wait 300", f"read {CTRL}", f"read {WORD_K}", f"read {STATUS}", "pins",
            "waitfor out_en 1 20000", "wait 300", f"read {CTRL}", f"read {WORD_K}", f"read {STATUS}"]
        run = simulate(binary, steps, folder, f"race_{order}_{offset:.2f}")
        race_start = run.pins[0]["time"]
        n = n_of(run)
        status = run.read(STATUS)
        assert n == n_of(run, 0) and run.read(WORD_K) == run.read(WORD_K, 0)
        assert status & WORD_ERROR and status & LOCKED and status & RUNNING
        after = [steps for time, _, steps in run.periods if time > race_start + 300]
        assert after
        if n == 9:
            assert run.read(WORD_K) == 72 and not status & REFUSED
            assert run.event_times("out_en", 0) and min(after) >= 72
        else:
            assert n == 8 and run.read(WORD_K) == 64 and status & REFUSED
            assert run.event_times("out_en", 0) == [0.0] and set(after) == {64}
        outcomes.add(n)

    # a tile word taken before the port closes always wins, and the port
    # closes within a few output periods of the N write
    assert outcomes == ({8} if order == "tile_first" else {8, 9})


@pytest.mark.parametrize("word_k, n, accepted", [(64, 9, False), (71, 9, False), (72, 9, True), (64, 7, True)])
def test_n_against_the_word(bench, word_k, n, accepted):
    binary, folder = bench
    steps = running_with(word_k) + ["pins", f"write {CTRL} {ctrl(n, out_en=True)}", "wait 300",
                                    f"read {STATUS}", "waitfor out_en 1 20000", "wait 300",
                                    f"read {CTRL}", f"read {STATUS}"]
    run = simulate(binary, steps, folder, f"n_{word_k}_{n}")
    start = run.pins[0]["time"]
    after = [steps for time, _, steps in run.periods if time > start + 300]
    if accepted:
        assert n_of(run) == n and not run.read(STATUS, 0) & (REFUSED | WORD_ERROR)
        assert run.event_times("out_en", 0)[-1] > start and set(after) == {word_k}
    else:
        assert n_of(run) == 8 and run.read(STATUS, 0) & (REFUSED | WORD_ERROR) == REFUSED | WORD_ERROR
        assert set(after) == {word_k} and run.event_times("out_en", 0) == [0.0]


@pytest.mark.parametrize("phase_ps", [0, 417, 1234, 2111])
def test_reference_loss(bench, phase_ps):
    binary, folder = bench
    steps = running_with(100) + ["pins", "refstop", "wait 200", "pins", f"refstart {phase_ps}", "wait 100",
                                 f"read {STATUS}", "waitfor locked 1 20000", "waitfor out_en 1 1000",
                                 "wait 300", f"read {STATUS}", "pins"]
    run = simulate(binary, steps, folder, f"reference_{phase_ps}")
    stop = run.pins[0]["time"]
    back = run.pins[1]["time"]
    lost = run.event_times("ref_lost", 1)
    assert len(lost) == 1 and stop < lost[0] < back

    # eight divider cycles of 2.5 ns after the last beat of the reference
    # seen, plus the beat's own two cycles and the synchroniser
    assert 20 <= lost[0] - stop <= 20 + 5 + 10
    for name in ("pfd_en", "locked", "out_en"):
        assert any(stop < time < back for time in run.event_times(name, 0)), name
    assert run.pins[1]["ref_lost"] == 1 and run.pins[1]["pfd_en"] == 0 and run.pins[1]["locked"] == 0
    assert run.pins[1]["out_en"] == 0

    # cleared once the reference is back, and the sequence starts again
    assert run.read(STATUS, 0) & (LOCKED | REF_LOST) == 0
    assert not run.timeouts and run.read(STATUS) & LOCKED and run.read(STATUS) & REF_LOST == 0
    assert run.event_times("ref_lost", 0)[-1] > back
    assert all(steps == 100 for _, _, steps in run.periods)
    assert all(period >= 100 * 1e12 / (16 * 3.2e9) - 0.5 for _, period, _ in run.periods)


def test_tile_words_are_copied_back(bench):
    binary, folder = bench
    steps = running_with(128) + ["tile 170 2 3", "tile 204 4 5", "tile 80 1 3", "wait 100",
                                 f"read {WORD_K}", f"read {WORD_B}", f"read {WORD_M}", f"read {STATUS}",
                                 "tile 63 0 1", "wait 100", f"read {WORD_K}", f"read {STATUS}"]
    run = simulate(binary, steps, folder, "copy")
    assert (run.read(WORD_K, 0), run.read(WORD_B), run.read(WORD_M)) == (80, 1, 3)
    assert not run.read(STATUS, 0) & WORD_ERROR
    assert run.read(WORD_K) == 80 and run.read(STATUS) & WORD_ERROR
    periods = [steps for _, _, steps in run.periods]
    assert periods[:3] == [128] * 3 and periods[-1] in (80, 81)


def test_stop_without_an_output_clock_gives_way(bench):
    binary, folder = bench
    steps = ["reset", "wait 50", "clock 0", f"write {CTRL} {ctrl(8, out_en=True)}", "waitfor out_en 1 20000",
             "wait 100", "pins", f"write {CTRL} {ctrl(8)}", "waitfor out_en 0 1000", "pins", f"read {STATUS}"]
    run = simulate(binary, steps, folder, "dead_clock")
    assert not run.timeouts and not run.periods
    # STOP_TIMEOUT reference cycles (128, 320 ns) after the stop request
    waited = run.pins[1]["time"] - run.pins[0]["time"]
    assert 320 < waited < 340
    assert run.read(STATUS) & (LOCKED | RUNNING) == LOCKED


def test_disable_stops_everything(bench):
    binary, folder = bench
    steps = running_with(100) + ["pins", f"write {CTRL} {ctrl(8, enable=False, out_en=True)}", "wait 100",
                                 "pins", f"read {STATUS}"]
    run = simulate(binary, steps, folder, "disable")
    pins = run.pins[-1]
    assert (pins["bias_en"], pins["pfd_en"], pins["out_en"], pins["locked"]) == (0, 0, 0, 0)
    assert run.read(STATUS) & (LOCKED | RUNNING) == 0
    assert run.event_times("out_en", 0)[-1] < run.event_times("pfd_en", 0)[-1]


def test_word_left_behind_by_a_lost_reference_is_flagged(bench):
    binary, folder = bench
    # the second word is taken while the first is still being copied, and the
    # reference stops before either copy is through
    steps = running_with(128) + ["tile 100 0 1", "tile 90 0 1", "refstop", "wait 100", "refstart 700",
                                 "waitfor out_en 1 20000", "wait 300", f"read {WORD_K}", f"read {STATUS}"]
    run = simulate(binary, steps, folder, "left_behind")
    restarted = run.event_times("out_en", 1)[-1]
    word = run.read(WORD_K)
    assert word in (128, 100) and run.read(STATUS) & WORD_ERROR
    assert {steps for time, _, steps in run.periods if time > restarted} == {word}


def test_enable_after_a_reference_lost_while_disabling(bench):
    binary, folder = bench
    # the reference stops while a disable is stopping the output, so the bias
    # can go off before the watchdog has seen the reference again
    steps = running_with(100) + [f"write {CTRL} {ctrl(8, enable=False)}", "refstop", "wait 100", "pins",
                                 "refstart 300", "wait 200", "pins", f"read {STATUS}",
                                 f"write {CTRL} {ctrl(8, out_en=True)}", "waitfor out_en 1 20000", "pins",
                                 f"read {STATUS}"]
    run = simulate(binary, steps, folder, "lost_while_disabling")
    assert run.pins[0]["ref_lost"] == 1 and run.pins[1]["bias_en"] == 0
    assert run.read(STATUS, 0) & (REF_LOST | CAL_DONE) == REF_LOST
    assert not run.timeouts and run.pins[2]["ref_lost"] == 0
    assert run.read(STATUS) & (LOCKED | REF_LOST | RUNNING) == LOCKED | RUNNING


@pytest.mark.parametrize("seed", range(6))
def test_random_words_and_n_writes(bench, seed):
    binary, folder = bench
    generator = random.Random(seed)
    steps = running_with(90)
    for _ in range(16):
        if generator.random() < 0.25:
            steps.append(f"write {CTRL} {ctrl(generator.choice([7, 8, 9]), out_en=True)}")
        else:
            m = generator.choice([1, 3, 5, 256])
            word = (generator.randint(60, 100), generator.randrange(m), m)
            steps.append("tileat {:.2f} {} {} {}".format(generator.uniform(0, 4), *word))
        steps.append(f"wait {generator.uniform(0.5, 30):.2f}")
    steps += ["wait 300", "waitfor out_en 1 20000", "wait 200", f"read {CTRL}", f"read {WORD_K}", f"read {WORD_B}",
              f"read {WORD_M}", f"read {STATUS}", f"write {CTRL} {ctrl(n_of_last(steps), out_en=False)}", "wait 200",
              f"read {STATUS}"]
    run = simulate(binary, steps, folder, f"random_{seed}")
    assert run.periods and not run.timeouts

    # no period is ever shorter than 8N steps at the N in use
    assert all(steps >= 8 * n for (_, _, steps), n in zip(run.periods, run.ratios))

    # the registers hold the word in use, and nothing is left in flight
    k, b, m = run.read(WORD_K), run.read(WORD_B), run.read(WORD_M)
    last = [steps for _, _, steps in run.periods[-3 * m:]] if m <= 5 else []
    assert k >= 8 * n_of(run, 0) and b < m
    if last:
        assert set(last) <= {k, k + 1}
    assert not run.read(STATUS) & (RUNNING | COPY_PENDING)


def n_of_last(steps):
    writes = [int(step.split()[2]) for step in steps if step.startswith(f"write {CTRL} ")]
    return writes[-1] >> 4 if writes else 8
