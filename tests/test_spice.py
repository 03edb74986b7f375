import os
import subprocess

import pytest

from hanzet_bench import spice
from hanzet_bench.spice import SimulationError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_clean_log_passes():
    spice.check_log("Circuit: ring\nDoing analysis at TEMP = 25\nNo. of Data Rows : 1201\n")


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09",
    "Error on line 12 or its substitute:",
    "ERROR: fatal error in ngspice",
    "simulation(s) aborted",
])
def test_failed_log_fails(line):
    with pytest.raises(SimulationError):
        spice.check_log("Circuit: ring\n" + line + "\n")


def test_measures_read_and_missing():
    log = "td                  =  1.131989e-11 targ=  2.38e-11\nperiod = 3.125e-10\n"
    assert spice.measures(log, ["td", "period"]) == {"td": 1.131989e-11, "period": 3.125e-10}
    with pytest.raises(SimulationError):
        spice.measures(log, ["tdelay"])


def test_failed_measure_is_not_read_as_a_value():
    with pytest.raises(SimulationError):
        spice.measures("td = failed\n", ["td"])


def test_corner_needs_signoff_environment():
    with pytest.raises(SimulationError):
        spice.Corner({"SIGNOFF_CORNER": "tt"})


def test_corner_garbled_value_fails():
    environ = {name: "1" for name in ["SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                      "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP",
                                      "SIGNOFF_CWIRE", "SIGNOFF_RFILTER_SCALE",
                                      "SIGNOFF_CFILTER_SCALE"]}
    assert spice.Corner(environ).vdd == 1.0
    environ["SIGNOFF_VDD"] = "0.7V"
    with pytest.raises(SimulationError):
        spice.Corner(environ)


def test_kit_cell_of_unknown_name_fails(tmp_path):
    with pytest.raises(SimulationError):
        spice.kit_cells(["nokit_BUFx2"], str(tmp_path / "kit.sp"))


def test_kit_buffer_devices_are_renamed(tmp_path):
    path = spice.kit_cells(["BUFx2_ASAP7_75t_R"], str(tmp_path / "kit.sp"))
    text = open(path).read()
    assert ".subckt BUFx2_ASAP7_75t_R VSS VDD A Y" in text
    devices = [line for line in text.splitlines() if line[:2] in ("NM", "Nm")]
    assert len(devices) == 6
    assert not any(" W=" in line for line in devices)


def test_waves_must_reach_the_end():
    path = os.path.join(CASES, "wrdata_two.txt")
    assert spice.waves(path, ["a", "b"], 2e-12)["a"][-1] == 0.7
    with pytest.raises(SimulationError):
        spice.waves(path, ["a", "b"], 3e-12)


def test_kit_buffer_has_no_short_resistor(tmp_path):
    path = spice.kit_cells(["BUFx2_ASAP7_75t_R"], str(tmp_path / "kit.sp"))
    lines = open(path).read().splitlines()
    resistors = [float(line.split()[3]) for line in lines if line[:1] in "Rr"]
    assert all(value >= spice.SHORT_OHMS for value in resistors)
    assert sum(1 for line in lines if line[:1] in "Cc") > 10
    assert not any(line.startswith("x") for line in lines)


def test_short_resistor_between_ports_fails():
    subcircuits = spice.parse_subcircuits([".subckt nokit_cell a b\n", "r1 a b 1e-5\n", ".ends\n"])
    with pytest.raises(SimulationError):
        spice.flatten_cell("nokit_cell", subcircuits)


def test_short_resistor_merges_into_the_port():
    subcircuits = spice.parse_subcircuits([".subckt nokit_cell a y\n", "r1 a g 1e-5\n",
                                           "c1 g 0 1f\n", "r2 g y 100\n", ".ends\n"])
    text = "".join(spice.flatten_cell("nokit_cell", subcircuits))
    assert "c1 a 0 1f" in text
    assert "r2 a y 100" in text
    assert "r1" not in text


def test_load_deck_replaces_defaults(monkeypatch, tmp_path):
    (tmp_path / "probe.cir").write_text("probe\n.param band = 3\n.param vctrl=0.3\nr1 a 0 {band}\n.end\n")
    monkeypatch.setattr(spice, "DECKS", str(tmp_path))
    text = spice.load_deck("probe", {"band": 5})
    assert ".param band = 5" in text
    assert ".param vctrl=0.3" in text


def test_load_deck_unknown_parameter_or_deck_fails(monkeypatch, tmp_path):
    (tmp_path / "probe.cir").write_text("probe\n.param band = 3\n.end\n")
    monkeypatch.setattr(spice, "DECKS", str(tmp_path))
    with pytest.raises(SimulationError):
        spice.load_deck("probe", {"bands": 5})
    with pytest.raises(SimulationError):
        spice.load_deck("missing", {})


def test_cpu_minutes_grows():
    before = spice.cpu_minutes()
    total = sum(index * index for index in range(200000))
    assert total > 0
    assert spice.cpu_minutes() >= before


def test_other_start_adds_the_rest_start_under_control():
    deck = "title\n.control\nrun\n.endc\n.end"
    assert spice.other_start(deck) == "title\n.control\n" + spice.REST_START + "\nrun\n.endc\n.end"


def test_other_start_removes_the_rest_start():
    deck = "title\n.control\n" + spice.REST_START + "\nrun\n.endc\n.end"
    assert spice.other_start(deck) == "title\n.control\nrun\n.endc\n.end"


def test_other_start_of_a_deck_without_control_is_none():
    assert spice.other_start("title\n.tran 1p 1n\n.end") is None


def test_operating_point_failures_are_recognised():
    assert spice.OPERATING_POINT_FAILED.search("Error: Transient op failed, timestep too small")
    assert spice.OPERATING_POINT_FAILED.search("Error: The operating point could not be simulated successfully.")
    assert not spice.OPERATING_POINT_FAILED.search("Note: Transient op finished successfully")


class FakeNgspice:
    """Stands in for ngspice: each call returns the next (exit code, log) and keeps the deck it read."""

    def __init__(self, answers):
        self.answers, self.decks = list(answers), []

    def __call__(self, command, cwd, **_):
        with open(command[-1]) as handle:
            self.decks.append(handle.read())
        code, log = self.answers.pop(0)
        return type("Result", (), {"returncode": code, "stdout": log})()


def fake_run(tmp_path, monkeypatch, answers):
    fake = FakeNgspice(answers)
    monkeypatch.setattr(spice, "spiceinit", lambda folder: None)
    monkeypatch.setattr(spice.subprocess, "run", fake)
    return fake


def test_run_retries_a_failed_operating_point_with_the_other_start(tmp_path, monkeypatch):
    fake = fake_run(tmp_path, monkeypatch, [(1, "Error: Transient op failed, timestep too small\n"),
                                            (0, "No. of Data Rows : 10\n")])
    deck = "title\n.control\nrun\n.endc\n.end"
    assert spice.run(str(tmp_path), deck, "ring") == "No. of Data Rows : 10\n"
    assert fake.decks == [deck, spice.other_start(deck)]
    assert (tmp_path / "ring.first.log").read_text().startswith("Error: Transient op failed")


def test_run_fails_when_both_starts_fail(tmp_path, monkeypatch):
    failed = (1, "Error: The operating point could not be simulated successfully.\n")
    fake = fake_run(tmp_path, monkeypatch, [failed, failed])
    with pytest.raises(SimulationError):
        spice.run(str(tmp_path), "title\n.control\nrun\n.endc\n.end", "ring")
    assert len(fake.decks) == 2


def test_run_does_not_retry_other_failures(tmp_path, monkeypatch):
    fake = fake_run(tmp_path, monkeypatch, [(1, "Error: unknown subckt ring\n")])
    with pytest.raises(SimulationError):
        spice.run(str(tmp_path), "title\n.control\nrun\n.endc\n.end", "ring")
    assert len(fake.decks) == 1


def test_only_urgent_runs_keep_the_normal_priority(tmp_path, monkeypatch):
    fake = fake_run(tmp_path, monkeypatch, [(0, "No. of Data Rows : 10\n")] * 2)
    commands = []
    monkeypatch.setattr(spice.subprocess, "run", lambda command, cwd, **options: commands.append(command) or fake(command, cwd))
    deck = "title\n.control\nrun\n.endc\n.end"
    spice.run(str(tmp_path), deck, "ring")
    spice.run(str(tmp_path), deck, "settle", urgent=True)
    assert commands[0][:3] == ["nice", "-n", str(spice.BACKGROUND_NICE)] and commands[0][-3:-1] == ["ngspice", "-b"]
    assert commands[0][4:7] == ["-m", "hanzet_bench.slot", "--"]
    assert commands[1][1:5] == ["-m", "hanzet_bench.slot", "--loop", "--"] and commands[1][-3:-1] == ["ngspice", "-b"]


def test_background_prefix_adds_its_niceness():
    before = int(subprocess.run(["nice"], capture_output=True, text=True).stdout)
    prefix = spice.ngspice_command("deck.sp")[:3]
    after = int(subprocess.run(prefix + ["nice"], capture_output=True, text=True).stdout)
    assert after == min(19, before + spice.BACKGROUND_NICE) > before
