import types

import pytest

from hanzet_bench import logicrun, sequencer, spice
from hanzet_bench.logicrun import CAL_DONE, CAL_FAIL, LOCKED, RUNNING

# loaded without the bench's report of its CPU minutes at exit
register, spice.report_cpu = spice.report_cpu, lambda: None
try:
    bench = spice.bench_module("logic")
finally:
    spice.report_cpu = register

EDGES = [3000 - 150 * code for code in range(15)]
PARAMETERS = {"KVCO_WINDOW": 600, "PRESET_LOW_MV": 210, "PRESET_HIGH_MV": 490, "WINDOW_LOW_MV": 150,
              "WINDOW_HIGH_MV": 550, "ROOM_BELOW_MV": 20, "ROOM_ABOVE_MV": 20, "TRIM_EDGES": EDGES}


def curves():
    middle = [3.2e9 + (3.5 - band) * 0.25e9 for band in range(8)]
    lines = [f"band {band} {f - 0.21e9:.6e} {f:.6e} {f + 0.21e9:.6e}" for band, f in enumerate(middle)]
    lines += [f"lock {n} {band} {0.35 + (n * 4e8 - f) / 1.5e9:.6f} 1.5e9" for n in (7, 8, 9)
              for band, f in enumerate(middle)]
    return logicrun.Curves("\n".join(lines + ["trim 0 1e-5"]) + "\n", 400e6)


def corner(run=None):
    return types.SimpleNamespace(name="tt", parameters=PARAMETERS, window=(0.15, 0.55), run=lambda *_: run)


def calibration(band=3, trim=None, kvco=79, status=LOCKED | CAL_DONE | RUNNING, vctrl=0.27, lost=False):
    trim = sequencer.trim_code(EDGES, kvco) if trim is None else trim
    lines = ["event 5000.0 locked 1"] + (["event 5500.0 locked 0"] if lost else []) + [
        f"read 6000.0 1 {band}", f"read 6000.0 2 {trim}", f"read 6000.0 7 {kvco}", f"read 6000.0 6 {status}",
        f"pins 6000.0 1 1 {band} {trim} 0 1 1 1 0 {vctrl}", "done 6000.0"]
    return logicrun.Run("\n".join(lines) + "\n")


def test_a_right_calibration_passes():
    # band 3 at 3.325 GHz in the middle, D = 0.42 GHz 600 / 3.2 GHz = 78.75
    assert bench.calibrated(corner(), calibration(), 8, curves(), {3}) == []


@pytest.mark.parametrize("changes, words", [
    ({"band": 2}, "band 2"),
    ({"kvco": 82}, "KVCO 82"),
    ({"kvco": 76}, "KVCO 76"),
    ({"trim": 0}, "trim 0"),
    ({"status": CAL_FAIL}, "not locked"),
    ({"vctrl": 0.12}, "outside the window"),
    ({"lost": True}, "lost"),
])
def test_each_calibration_fault_fails(changes, words):
    failures = bench.calibrated(corner(), calibration(**changes), 8, curves(), {3})
    assert any(words in failure for failure in failures), failures


def test_at_least_64_takes_the_slowest_band_with_64_counts():
    found = curves()
    # bands 2 and 3 read 71.5 and 66.5 counts at the middle preset, band 4 61.5
    assert bench.at_least_64_band(found) == 3
    found.presets[4][1] = 3.2e9 * 64.6 / 64
    assert bench.at_least_64_band(found) == 4


def stopped(extra_edge=False, late_fall=False):
    fall = 6010.0 if late_fall else 6000.3
    lines = ["event 5000.0 out_en 1", "edge 5500.0 0 8", "edge 5501.953125 100 8", "edge 6000.0 200 8",
             f"event {fall} out_en 0"] + (["edge 6100.0 300 8"] if extra_edge else []) + [
        "read 6200.0 6 1", "event 6300.0 out_en 1", "edge 6301.0 500 8", "edge 6302.953125 600 8",
        "done 6400.0"]
    return logicrun.Run("\n".join(lines) + "\n")


def test_stop_checks():
    assert bench.stop_case(corner(stopped()), "stop", False) == []
    assert any("high pulse" in failure for failure in bench.stop_case(corner(stopped(late_fall=True)), "stop", False))
    assert any("while the output was stopped" in failure
               for failure in bench.stop_case(corner(stopped(extra_edge=True)), "stop", False))
