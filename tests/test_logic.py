import os
import subprocess

import pytest

from hanzet_bench import logic, spice, waves
from hanzet_bench.spice import SimulationError

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def test_program_lines():
    lines = logic.program_lines([(0, 64, 1, 3), (7.6e-9, 170, 2, 3), (20e-9, 63, 0, 1)])
    assert lines == ["0 64 1 3", "7600 170 2 3", "20000 63 0 1"]


@pytest.mark.parametrize("program", [
    [],
    [(1e-9, 64, 1, 3)],
    [(0, 64, 1, 3), (5e-9, 70, 0, 1), (5e-9, 72, 0, 1)],
    [(0, 64, 1, 3), (5e-9, 70, 0, 1), (4e-9, 72, 0, 1)],
    [(0, 256, 0, 1)],
    [(0, 64, -1, 3)],
    [(0, 64, 1, 512)],
    [(0, 64, 1)],
    [(0, 64.0, 1, 3)],
    [("soon", 64, 1, 3)],
    [(0, 64, 1, 3), (float("nan"), 70, 0, 1)],
])
def test_bad_program_fails(program):
    with pytest.raises(SimulationError):
        logic.program_lines(program)


def test_missing_build_fails(tmp_path):
    with pytest.raises(SimulationError, match="make cosim"):
        logic.acc_subcircuit([(0, 64, 1, 3)], tmp_path / "run", root=tmp_path)


def expected_positions(program_words, write_edge, count):
    """Positions after each edge for an idle word and one write sampled at write_edge."""
    (k, b, m), new = program_words
    position, residue = 32, 0
    positions = []
    for edge in range(count):
        total = residue + b
        carry = 1 if total >= m else 0
        residue = total - m * carry
        position = (position + k + carry) % 256
        positions.append(position)
        if edge == write_edge:
            if new[2] != m:
                residue = 0
            k, b, m = new
    return positions


def logic_level(value, vddd):
    assert value < 0.1 * vddd or value > 0.9 * vddd, f"{value:.3f} V is not a logic level"
    return int(value > 0.5 * vddd)


def test_fixture_in_ngspice(tmp_path):
    subprocess.run(["make", "-s", "cosim"], cwd=ROOT, check=True)
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"

    vddd = 0.7
    period = 1.25e-9
    first_edge = 2e-9
    edges = 10
    stop = first_edge + edges * period
    write_time = first_edge + 4.5 * period
    program = [(0, 64, 1, 3), (write_time, 170, 2, 3)]

    # upper case in the folder name catches ngspice lowering d_cosim's paths
    folder = tmp_path / "Fixture"
    text = logic.acc_subcircuit(program, folder, root=ROOT)
    outputs = ["sel0", "sel1", "sel2", "sel3", "cyc0", "cyc1", "cyc2", "cyc3"]
    deck = f"""* accumulator fixture
.include "{pdk}/asap7/models/ngspice/7nm_TT.pm"
.temp 25
.param vddd={vddd} cwire=0.15f
{text}
vsupply vddd 0 {{vddd}}
vclock clock_source 0 pulse(0 {{vddd}} {first_edge - 10e-12:.6g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})
rclock clock_source clk 50
venable enable_source 0 pwl(0 0 1n 0 1.02n {{vddd}})
renable enable_source en 50
vnsel0 nsel0 0 0
vnsel1 nsel1 0 0
xacc clk en nsel0 nsel1 sel0 sel1 sel2 sel3 cyc0 cyc1 cyc2 cyc3 vddd 0 acc
cload_clk clk 0 1f
* kit cells with a low input stall newton at the default 1 pa current tolerance
.options method=trap abstol=1e-10
.control
tran 2p {stop:.6g} 0 2p
wrdata waves.txt v(clk) {" ".join(f"v({name})" for name in outputs)}
.endc
.end
"""
    spice.run(str(folder), deck)
    data = spice.waves(str(folder / "waves.txt"), ["clk"] + outputs, stop)
    time = data["time"]

    def sample(moment):
        bits = [logic_level(waves.value_at(time, data[name], moment), vddd) for name in outputs]
        return sum(bit << index for index, bit in enumerate(bits[:4])), sum(bit << index for index, bit in enumerate(bits[4:]))

    rises = waves.crossings(time, data["clk"], vddd / 2, "rise")
    assert len(rises) == edges
    assert abs(rises[0] - first_edge) < 50e-12

    # held at position 32 while en is low and up to the first edge
    assert sample(0.9e-9) == (0, 1)
    assert sample(first_edge - 0.1e-9) == (0, 1)

    # the write is sampled at the first edge after its time
    write_edge = next(index for index, rise in enumerate(rises) if rise > write_time)
    assert write_edge == 5
    positions = expected_positions([(64, 1, 3), (170, 2, 3)], write_edge, edges)
    for edge, (rise, position) in enumerate(zip(rises, positions)):
        got = sample(min(rise + 0.9 * period, stop))
        assert got == (position % 16, ((position - 8) % 256) // 16), f"edge {edge} at {rise:.4g} s"


def test_garbled_program_fails_the_run(tmp_path):
    subprocess.run(["make", "-s", "cosim"], cwd=ROOT, check=True)
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"

    folder = tmp_path / "garbled"
    text = logic.acc_subcircuit([(0, 64, 1, 3)], folder, root=ROOT)
    (folder / logic.PROGRAM_FILE).write_text("0 64 1\n")
    deck = f"""* accumulator fixture with a garbled program
.include "{pdk}/asap7/models/ngspice/7nm_TT.pm"
.param vddd=0.7 cwire=0.15f
{text}
vsupply vddd 0 {{vddd}}
xacc 0 0 0 0 sel0 sel1 sel2 sel3 cyc0 cyc1 cyc2 cyc3 vddd 0 acc
.options method=trap abstol=1e-10
.control
tran 2p 20p
.endc
.end
"""
    with pytest.raises(SimulationError):
        spice.run(str(folder), deck)
    assert "error: word program acc_program.txt line 1" in (folder / "deck.log").read_text()
