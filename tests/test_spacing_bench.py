import pytest

from hanzet_bench import spice

bench = spice.bench_module("spacing")


def test_ten_fixed_seeds():
    assert bench.SEEDS == list(range(1, 11))


def test_slots():
    assert bench.slots({}) == 11
    assert bench.slots({"SPACING_SLOTS": "2"}) == 2
    for bad in ("0", "two"):
        with pytest.raises(spice.SimulationError):
            bench.slots({"SPACING_SLOTS": bad})


def test_the_run_stops_after_the_last_edge():
    # en at 3 ns, 4 ring cycles and 17 periods of 65 steps at 3.2 GHz with 1% to spare, then 100 ps
    steps = 4 * 16 + 17 * 65 + 1
    assert bench.stop_time(3.2e9) == pytest.approx(3e-9 + steps / (16 * 3.2e9 * 0.99) + 100e-12, abs=1e-12)


def test_seed_option_is_checked():
    with pytest.raises(SystemExit):
        bench.main(["--seeds", "0"])
    with pytest.raises(SystemExit):
        bench.main(["--seeds", "11"])


def test_only_the_seed_runs_take_the_longer_step():
    assert bench.MAX_STEP == pytest.approx(2e-12)
    assert bench.SEED_STEP == pytest.approx(3e-12)
