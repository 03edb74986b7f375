import pytest

from hanzet_bench import decks, spice
from hanzet_bench.spice import SimulationError


class Corner:
    header = "/corner/header.spice"
    netlist = "/corner/cells.spice"


@pytest.mark.parametrize("text, value", [
    ("2.5n", 2.5e-9), ("4.2g", 4.2e9), ("1meg", 1e6), ("3M", 3e-3), ("-3p", -3e-12),
    ("1e-12", 1e-12), ("100", 100.0), (".5u", 0.5e-6),
])
def test_numbers_with_suffixes(text, value):
    assert decks.number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["2.5x", "", "n", "{vdd}", "1..2"])
def test_garbled_numbers_fail(text):
    with pytest.raises(SimulationError):
        decks.number(text)


def test_parameters_leave_out_expressions():
    text = "title\n.param code = 7\n.param stop = {start+9*period}\n.PARAM edge=20p\n* .param skew = 3p\n"
    assert decks.parameters(text) == {"code": 7.0, "edge": pytest.approx(20e-12)}


def test_run_parameters_need_the_deck_and_every_name(tmp_path):
    (tmp_path / "pump.sp").write_text("pump\n.param state = 2.5n\n.param settle = 3n\n")
    assert decks.run_parameters(str(tmp_path), "pump", ["state"]) == {"state": pytest.approx(2.5e-9)}
    with pytest.raises(SimulationError):
        decks.run_parameters(str(tmp_path), "pump", ["state", "first_settle"])
    with pytest.raises(SimulationError):
        decks.run_parameters(str(tmp_path), "divider", ["state"])


def test_standalone_resolves_the_includes():
    text = "deck\n.include header.sp\n.include netlist.sp\n.include kit.sp\n.include options.sp\nR1 a 0 1k\n"
    lines = decks.standalone(text, Corner(), "/run/kit_cells.sp").splitlines()
    assert lines[1:5] == [".include /corner/header.spice", ".include /corner/cells.spice",
                          ".include /run/kit_cells.sp", spice.OPTIONS]
    assert lines[5] == "R1 a 0 1k"
    with pytest.raises(SimulationError):
        decks.standalone(text.replace(".include kit.sp\n", ""), Corner(), "/run/kit_cells.sp")


@pytest.mark.parametrize("name, wanted", [
    ("pump_current", ["code", "first_settle", "settle", "state"]),
    ("pump_pfd", ["trim", "start", "period", "tail"]),
    ("pump_leak", ["margin", "sweep_step"]),
    ("divider", ["nsel", "clock", "start", "periods", "skipped"]),
])
def test_bench_decks_carry_what_their_measurements_read(name, wanted):
    text = spice.load_deck(name)
    found = decks.parameters(text)
    assert set(wanted) <= set(found)
    decks.standalone(text, Corner(), "/run/kit_cells.sp")


def test_pump_current_deck_schedule():
    values = decks.parameters(spice.load_deck("pump_current", {"code": 11}))
    assert values["code"] == 11
    assert values["first_settle"] + 2 * values["settle"] + 6 * values["state"] == pytest.approx(26e-9)
