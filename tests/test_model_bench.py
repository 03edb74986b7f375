"""The model bench's cut pfd and divider runs, measured on made-up records with known answers."""
import os
import types

import pytest

from hanzet_bench import blockfit, decks, spice, waves

# loaded without the bench's report of its CPU minutes at exit
register, spice.report_cpu = spice.report_cpu, lambda: None
try:
    model = spice.bench_module("model")
    pump = spice.bench_module("pump")
finally:
    spice.report_cpu = register

START, PERIOD, TAIL = 1.2e-9, 2.5e-9, 0.5e-9
VDD = 0.7
STEP = 1e-12


def pulse(time, rise, width, edge=10e-12):
    if time < rise or time > rise + width + edge:
        return 0.0
    return VDD * min((time - rise) / edge, 1.0, (rise + width + edge - time) / edge)


def write_pfd(folder, current, up_width, down_width, cycles=pump.CYCLES, stop=None):
    """A pfd run whose up and down pulse at each reference edge, with current into the filter meanwhile."""
    os.makedirs(folder, exist_ok=True)
    deck = spice.load_deck("pump_pfd", {"stop": f"{{start+{cycles}*period-tail}}"})
    with open(os.path.join(folder, "pfd.sp"), "w") as handle:
        handle.write(deck)
    edges = [START + k * PERIOD for k in range(cycles)]
    stop = START + cycles * PERIOD - TAIL if stop is None else stop
    with open(os.path.join(folder, "pfd.txt"), "w") as handle:
        for index in range(int(stop / STEP) + 1):
            time = index * STEP
            up = sum(pulse(time, edge, up_width) for edge in edges)
            down = sum(pulse(time, edge, down_width) for edge in edges)
            sense = current if any(edge <= time < edge + up_width for edge in edges) else 0.0
            values = [sense, up, down, 0.0, 0.0, 0.0]
            handle.write(" ".join(f"{time:.6e} {value:.6e}" for value in values) + "\n")


def corner_in(tmp_path):
    return types.SimpleNamespace(folder=str(tmp_path), vdd=VDD)


def test_pfd_run_is_cut_to_the_zero_skew_cycles():
    deck = model.pfd_job(types.SimpleNamespace(folder="/tmp", header="h", netlist="n"), "kit.sp", pump)[1]
    assert f".param stop = {{start+{pump.CYCLES}*period-tail}}" in deck
    assert pump.CYCLES == 3 and pump.GROUPS * pump.CYCLES == 9


def test_zero_skew_charge_and_reset(tmp_path):
    # 50 uA for 40 ps each cycle is 2 fC, and the shorter down pulse is the overlap
    write_pfd(os.path.join(tmp_path, "pfd"), 50e-6, 40e-12, 30e-12)
    charge, reset = model.measure_zero_skew(pump, corner_in(tmp_path))
    assert charge == pytest.approx(2e-15, rel=0.03)
    assert reset == pytest.approx(30e-12, abs=1e-12)


def test_zero_skew_reset_swapped_pulses(tmp_path):
    write_pfd(os.path.join(tmp_path, "pfd"), 50e-6, 30e-12, 60e-12)
    # the shorter up pulse is the overlap this time
    _, reset = model.measure_zero_skew(pump, corner_in(tmp_path))
    assert reset == pytest.approx(30e-12, abs=1e-12)


def test_zero_skew_run_that_stops_short_fails(tmp_path):
    write_pfd(os.path.join(tmp_path, "pfd"), 50e-6, 40e-12, 30e-12, stop=START + 2 * PERIOD)
    with pytest.raises(spice.SimulationError):
        model.measure_zero_skew(pump, corner_in(tmp_path))


def test_zero_skew_without_overlap_fails(tmp_path):
    write_pfd(os.path.join(tmp_path, "pfd"), 50e-6, 40e-12, 0.0)
    with pytest.raises((blockfit.BlockError, waves.WaveError)):
        model.measure_zero_skew(pump, corner_in(tmp_path))


def test_zero_skew_garbled_record_fails(tmp_path):
    folder = os.path.join(tmp_path, "pfd")
    write_pfd(folder, 50e-6, 40e-12, 30e-12)
    with open(os.path.join(folder, "pfd.txt"), "a") as handle:
        handle.write("1e-8 nan\n")
    with pytest.raises(waves.WaveError):
        model.measure_zero_skew(pump, corner_in(tmp_path))


def test_divider_run_counts_its_own_periods():
    corner = types.SimpleNamespace(folder="/tmp", header="h", netlist="n")
    folder, deck, name = model.divider_job(corner, "kit.sp")
    found = decks.parameters(deck)
    assert name == "divider" and folder.endswith("divider")
    assert found["nsel"] == model.N - 7 and found["periods"] == model.DIVIDER_PERIODS < 24
