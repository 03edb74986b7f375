import math
import os
import subprocess

import pytest

from hanzet_bench import logicparams, logicrun, sequencer
from hanzet_bench.logicrun import CTRL, LOCKED, STATUS, LogicRunError, ctrl

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
CASES = os.path.join(ROOT, "tests", "cases")
MODEL = os.path.join(ROOT, "build", "hanzet_model")
PRESETS = "preset_v 0.21 0.35 0.49\npreset_settle_s 1.5e-07\n"


@pytest.fixture(scope="module")
def model():
    subprocess.run(["make", "-s", "build/hanzet_model"], cwd=ROOT, check=True, capture_output=True)
    return MODEL


@pytest.fixture
def linear(tmp_path):
    path = tmp_path / "linear.params"
    path.write_text(open(os.path.join(CASES, "model_linear.params")).read() + PRESETS)
    return str(path)


def script(tmp_path, lines, name="steps.txt"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return str(path)


COLD_START = ["reset", "wait 50", f"write {CTRL} {ctrl(8, out_en=True)}", "waitfor locked 1 40000",
              "waitfor out_en 1 1000", "wait 100", f"read {STATUS}", "pins"]


# runs of the model

def test_cold_start_locks_on_the_linear_loop(model, linear, tmp_path):
    run = logicrun.run_model(model, linear, COLD_START, str(tmp_path), "cold")
    assert not run.timeouts and run.read(STATUS) & LOCKED
    # band 4 runs at 3.6 GHz at the middle preset and reaches 3.2 GHz at 0.0833 V, under the
    # window, so the sequencer moves to band 5, which locks at 0.35 - 0.4 / 1.5 + 0.2 = 0.2833 V
    assert run.pins[-1]["band"] == 5 and run.pins[-1]["vctrl"] == pytest.approx(0.2833, abs=2e-3)
    found = run.periods()
    assert found and {steps for _, _, steps, _ in found} == {128}
    assert all(period == pytest.approx(2.5, rel=1e-3) for _, period, _, _ in found)


def test_sequence_gives_the_linear_curves(model, linear):
    text = subprocess.run([model, "sequence", linear], capture_output=True, text=True, check=True).stdout
    curves = logicrun.Curves(text, 400e6)
    assert curves.presets[4] == pytest.approx([3.39e9, 3.6e9, 3.81e9])
    assert curves.locks[8, 4] == pytest.approx(0.125 / 1.5, abs=1e-6)
    # beyond the measured points the band goes on straight
    assert curves.locks[8, 0] == pytest.approx((3.2 - 4.275) / 1.5, abs=1e-6)
    assert curves.difference(4, 8) == pytest.approx(0.42e9 * 600 / 3.2e9)
    entries = logicparams.read(open(linear).read())
    for code in range(16):
        assert curves.currents[code] == pytest.approx(logicparams.pump_mean(entries, code, 0.35), rel=1e-6)


@pytest.mark.parametrize("lines, message", [
    (["reset", "jump 3"], "unknown step"),
    (["write 0"], "takes 2 numbers"),
    (["waitfor lock 1 100"], "unknown pin"),
    (["wait -5"], "no negative"),
    (["wait x"], "not a finite number"),
])
def test_bad_scripts_fail(model, linear, tmp_path, lines, message):
    result = subprocess.run([model, "logic", linear, script(tmp_path, lines)], capture_output=True, text=True)
    assert result.returncode == 2 and message in result.stderr


def test_logic_needs_the_presets(model, tmp_path):
    result = subprocess.run([model, "logic", os.path.join(CASES, "model_linear.params"),
                             script(tmp_path, COLD_START)], capture_output=True, text=True)
    assert result.returncode == 2 and "preset_v" in result.stderr


def test_a_run_past_its_limit_fails(model, linear, tmp_path):
    with pytest.raises(LogicRunError, match="exited with 1"):
        logicrun.run_model(model, linear, COLD_START, str(tmp_path), "short", limit_us=1)


def test_a_missing_model_fails(linear, tmp_path):
    with pytest.raises(LogicRunError, match="missing"):
        logicrun.run_model(str(tmp_path / "none"), linear, COLD_START, str(tmp_path), "none")


# reading a run

RUN = """event 0.000000 preset 2
event 75.000000 bias_en 1
event 375.000000 band 4
event 975.000000 preset 1
event 2775.000000 preset 3
event 4577.500000 preset 2
event 4877.500000 pfd_en 1
event 4877.500000 preset 0
event 6160.000000 locked 1
event 6162.500000 out_en 1
edge 6163.000000 1000 8
edge 6165.500000 1128 8
edge 6168.000000 1256 8
read 6170.000000 6 325
pins 6170.000000 1 1 4 9 0 1 1 1 0 0.246058
done 6170.000000
"""


def test_run_reads_every_kind_of_line():
    run = logicrun.Run(RUN)
    assert run.read(STATUS) == 325 and run.pins[0]["band"] == 4 and run.pins[0]["vctrl"] == 0.246058
    assert run.times("locked", 1) == [6160.0] and run.end == 6170.0
    assert run.periods() == [(6165.5, 2.5, 128, 8), (6168.0, 2.5, 128, 8)]


@pytest.mark.parametrize("text, message", [
    (RUN.replace("done 6170.000000\n", ""), "did not reach the end"),
    (RUN.replace("pins 6170.000000 1 1 4 9 0", "pins 6170.000000 1 1 4 9"), "garbled"),
    (RUN.replace("event 375.000000 band", "event 375.000000 bands"), "unknown pin"),
    (RUN + "read 6171.0 6 1\n", "after done"),
    (RUN.replace("edge 6165.500000", "edge 6165.5x"), "garbled"),
])
def test_a_garbled_run_fails(text, message):
    with pytest.raises(LogicRunError, match=message):
        logicrun.Run(text)


def test_a_missing_read_fails():
    with pytest.raises(LogicRunError, match="no read of register 7"):
        logicrun.Run(RUN).read(7)


def test_cold_start_steps():
    steps = logicrun.cold_start(logicrun.Run(RUN), 400e6, 128, 4)
    assert steps["total"] == pytest.approx(6.085)
    assert steps["mid_wait"] == pytest.approx(0.3) and steps["search"] == pytest.approx(0.6)
    assert steps["low"] == pytest.approx(1.8) and steps["high"] == pytest.approx(1.8025)
    assert steps["preset"] == pytest.approx(0.3) and steps["lock_windows"] == pytest.approx(1.28)
    assert steps["acquire"] == pytest.approx(0.0025) and steps["output"] == pytest.approx(0.003)
    assert steps["bands_counted"] == 1


def test_cold_start_counts_a_neighbour():
    text = RUN.replace("event 4577.500000 preset 2\n", "event 3500.000000 preset 1\nevent 4000.000000 preset 3\n"
                       "event 4577.500000 preset 2\n")
    steps = logicrun.cold_start(logicrun.Run(text), 400e6, 128, 4)
    assert steps["bands_counted"] == 2
    assert steps["low"] == pytest.approx(1.8 + 0.5) and steps["high"] == pytest.approx(0.725 + 0.5775)


@pytest.mark.parametrize("old, new, message", [
    ("event 6160.000000 locked 1\n", "", "no locked"),
    ("event 975.000000 preset 1\n", "", "presets after the search"),
    ("event 375.000000 band 4\n", "", "no band event"),
])
def test_cold_start_fails_without_its_steps(old, new, message):
    with pytest.raises(LogicRunError, match=message):
        logicrun.cold_start(logicrun.Run(RUN.replace(old, new)), 400e6, 128, 4)


def test_periods_against_the_word():
    run = logicrun.Run(RUN)
    assert logicrun.periods_failures(run, 128, 8) == []
    assert "129" in logicrun.periods_failures(run, 129, 8)[0]
    # the same steps at half the time, so each step is half the ring's
    fast = logicrun.Run(RUN.replace("6165.500000", "6164.250000").replace("6168.000000 1256", "6165.500000 1256"))
    assert any("under the word" in failure for failure in logicrun.periods_failures(fast, 128, 8))
    assert logicrun.periods_failures(run, 128, 8, start=7000)[0].startswith("no output period")


def test_a_restart_is_not_a_period():
    text = RUN.replace("edge 6168.000000 1256 8\n", "event 6167.000000 out_en 0\nevent 6167.500000 out_en 1\n"
                       "edge 6168.000000 1256 8\n")
    assert [steps for _, _, steps, _ in logicrun.Run(text).periods()] == [128]


# the sequencer's decisions on known curves

def curves_text(middle, slope=1.5e9, step=0.14):
    lines = [f"band {band} {f - slope * step:.6e} {f:.6e} {f + slope * step:.6e}" for band, f in enumerate(middle)]
    lines += [f"lock {n} {band} {0.35 + (n * 4e8 - f) / slope:.6f} {slope:.4e}"
              for n in (7, 8, 9) for band, f in enumerate(middle)]
    return "\n".join(lines + ["trim 0 1e-5"]) + "\n"


PARAMETERS = {"KVCO_WINDOW": 600, "PRESET_LOW_MV": 210, "PRESET_HIGH_MV": 490, "WINDOW_LOW_MV": 150,
              "WINDOW_HIGH_MV": 550, "ROOM_BELOW_MV": 20, "ROOM_ABOVE_MV": 20}


def test_outcome_of_a_clear_search():
    middle = [3.2e9 + (3.5 - band) * 0.25e9 for band in range(8)]
    curves = logicrun.Curves(curves_text(middle), 400e6)
    # band 3 runs 3.9% fast at the middle preset and locks at 0.2667 V, inside the window
    assert logicrun.outcomes(curves, PARAMETERS, 8) == {3}


def test_a_band_under_the_window_moves_to_its_slower_neighbour():
    middle = [3.2e9 + 0.28e9 + (3 - band) * 0.6e9 for band in range(8)]
    curves = logicrun.Curves(curves_text(middle), 400e6)
    # band 3 locks at 0.163 V, under 0.17 V, and band 4 at 0.563 V is above the window's top
    assert logicrun.outcomes(curves, PARAMETERS, 8) == {None}
    middle = [3.2e9 + 0.28e9 + (3 - band) * 0.4e9 for band in range(8)]
    assert logicrun.outcomes(logicrun.Curves(curves_text(middle), 400e6), PARAMETERS, 8) == {4}


def test_a_weak_gain_fails_and_an_unsure_count_goes_both_ways():
    middle = [3.2e9 + (3.5 - band) * 0.25e9 for band in range(8)]
    assert logicrun.outcomes(logicrun.Curves(curves_text(middle, slope=0.2e9), 400e6), PARAMETERS, 8) == {None}
    # band 3 reads 64.5 counts in the search window, on the threshold
    middle = [3.2e9 * (1 + (3 - band) * 0.06) * 64.5 / 64 for band in range(8)]
    assert logicrun.outcomes(logicrun.Curves(curves_text(middle), 400e6), PARAMETERS, 8) == {2, 3}


@pytest.mark.parametrize("text", ["band 0 1 2\n", "lock 8 0 x 1\n", "nonsense\n", ""])
def test_garbled_sequence_output_fails(text):
    with pytest.raises(LogicRunError):
        logicrun.Curves(text, 400e6)


# parameter sets

def test_sequencer_parameters_of_the_tt_set():
    entries = logicparams.read(open(os.path.join(CASES, "logic_tt.params")).read())
    parameters = logicparams.sequencer_parameters(entries)
    settle = entries["preset_settle_s"][0]
    assert parameters["PRESET_WAIT"] == math.ceil(1.1 * settle * 400e6)
    assert parameters["PRESET_WAIT"] * 2.5e-9 >= settle
    assert parameters["ROOM_BELOW_MV"] == math.ceil(entries["drift_v"][0] * 1e3 - 1e-9)
    presets = entries["preset_v"]
    currents = [logicparams.pump_mean(entries, code, presets[1]) for code in range(16)]
    assert parameters["TRIM_EDGES"] == sequencer.trim_edges(currents, 6.2e6, entries["filter"][0], 600,
                                                            presets[2] - presets[0], 400e6)


def test_pump_interpolation_known_answer(linear):
    entries = logicparams.read(open(linear).read())
    assert logicparams.pump_mean(entries, 7, 0.35) == pytest.approx(1.975777735e-05)
    assert logicparams.pump_mean(entries, 3, 0.35) == pytest.approx(
        math.exp(math.log(1.314005038e-05) + 3 / 7 * math.log(1.975777735e-05 / 1.314005038e-05)))


def test_verilator_flags_pack_code_14_on_top():
    flags = logicparams.verilator_flags({"PRESET_WAIT": 68, "TRIM_EDGES": [1, 2, 3]})
    assert flags == ["-GPRESET_WAIT=68", "-GTRIM_EDGES=48'h300020001"]
    with pytest.raises(logicparams.ParamsError):
        logicparams.verilator_flags({"TRIM_EDGES": [1 << 16]})


@pytest.mark.parametrize("old, new", [
    ("preset_settle_s", "# preset_settle_s"),
    ("preset_v", "preset_v 0.3 0.2 0.1 #"),
    ("drift_v", "drift_v x"),
    ("trim_codes", "trim_codes 16\ntrim_codes"),
])
def test_a_bad_parameter_set_fails(old, new):
    text = open(os.path.join(CASES, "logic_tt.params")).read().replace(old, new, 1)
    with pytest.raises(logicparams.ParamsError):
        logicparams.sequencer_parameters(logicparams.read(text))


@pytest.mark.parametrize("corner", logicparams.CORNERS)
def test_committed_sets_are_the_generator_output(corner):
    folder = os.path.join(CASES, "model_run", "model", corner)
    committed = open(os.path.join(CASES, f"logic_{corner}.params")).read()
    assert committed.splitlines()[0].startswith("# generated by scripts/logic_params.py")
    assert logicparams.generated_text(folder) == committed


def test_the_generator_writes_every_corner(tmp_path):
    run = os.path.join(CASES, "model_run", "model")
    subprocess.run(["python3", os.path.join(ROOT, "scripts", "logic_params.py"), "write", run, str(tmp_path)],
                   check=True, capture_output=True)
    assert sorted(os.listdir(tmp_path)) == [f"logic_{corner}.params" for corner in sorted(logicparams.CORNERS)]
    result = subprocess.run(["python3", os.path.join(ROOT, "scripts", "logic_params.py"), "write",
                             str(tmp_path / "nothing"), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1 and "holds no model.params" in result.stderr


@pytest.mark.parametrize("extra, message", [
    ("preset_v 0.21 0.35 0.49\n", "come together"),
    ("preset_v 0.35 0.21 0.49\npreset_settle_s 1e-7\n", "rising"),
    ("preset_v 0.21 0.35 0.49\npreset_settle_s 0\n", "positive"),
    ("preset_v 0.21 0.35\npreset_settle_s 1e-7\n", "takes 3 numbers"),
])
def test_bad_presets_in_the_parameter_file_fail(model, tmp_path, extra, message):
    path = tmp_path / "bad.params"
    path.write_text(open(os.path.join(CASES, "model_linear.params")).read() + extra)
    result = subprocess.run([model, "sequence", str(path)], capture_output=True, text=True)
    assert result.returncode == 2 and message in result.stderr
