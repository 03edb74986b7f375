import os
import re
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
    [(0, 64, 1, 3), (5e-9, 70, 0, 1), (6.2e-9, 72, 0, 1)],
    [(0, 64, 1, 3), (5e-9, 70, 0, 1), (7e-9, 72, 0, 1), (7.001e-9, 64, 1, 3)],
])
def test_bad_program_fails(program):
    with pytest.raises(SimulationError):
        logic.program_lines(program)


def test_writes_one_shortest_period_apart_are_taken():
    lines = logic.program_lines([(0, 64, 1, 3), (1e-12, 70, 0, 1), (1.251e-9, 72, 0, 1), (2.501e-9, 64, 0, 1)])
    assert lines == ["0 64 1 3", "1 70 0 1", "1251 72 0 1", "2501 64 0 1"]


def test_missing_build_fails(tmp_path):
    with pytest.raises(SimulationError, match="make cosim"):
        logic.acc_subcircuit([(0, 64, 1, 3)], tmp_path / "run", root=tmp_path)


def expected_positions(idle, writes, count):
    """Positions after each edge for an idle word and legal writes, given as {edge: word}."""
    k, b, m = idle
    position, residue = 32, 0
    positions = []
    for edge in range(count):
        total = residue + b
        carry = 1 if total >= m else 0
        residue = total - m * carry
        position = (position + k + carry) % 256
        positions.append(position)
        if edge in writes:
            if writes[edge][2] != m:
                residue = 0
            k, b, m = writes[edge]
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
    positions = expected_positions((64, 1, 3), {write_edge: (170, 2, 3)}, edges)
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


@pytest.fixture(scope="module")
def wrapper_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wrapper")
    binary = folder / "hanzet_acc_cosim_tb.vvp"
    sources = [os.path.join(ROOT, "tests", "cases", "hanzet_acc_cosim_tb.sv"),
               os.path.join(ROOT, "rtl", "cosim", "hanzet_acc_cosim.sv"),
               os.path.join(ROOT, "rtl", "hanzet_acc.sv")]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary)] + sources,
                   check=True, capture_output=True, text=True)
    return folder, binary


def run_wrapper(wrapper_bench, lines, period, edges):
    """The wrapper's sel and cyc after each clk edge, with clk edges at 2 ns plus whole periods in ps."""
    folder, binary = wrapper_bench
    program = folder / "program.txt"
    program.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+program{program}", f"+period{period}", f"+edges{edges}"],
                            capture_output=True, text=True)
    rows = []
    for line in result.stdout.splitlines():
        if re.fullmatch(r"\d+ \d+", line):
            rows.append(tuple(int(field) for field in line.split()))
    return result, rows


def test_wrapper_takes_writes_on_separate_edges(wrapper_bench):
    # clk edges at 2, 6, 10 and 14 ns, so the writes at 5.0 and 6.5 ns are sampled at 6 and 10 ns
    lines = logic.program_lines([(0, 64, 1, 3), (5.0e-9, 170, 2, 3), (6.5e-9, 100, 0, 1)])
    result, rows = run_wrapper(wrapper_bench, lines, 4000, 6)
    assert result.returncode == 0, result.stdout
    assert "error" not in result.stdout
    positions = expected_positions((64, 1, 3), {1: (170, 2, 3), 2: (100, 0, 1)}, 6)
    assert rows == [(position % 16, ((position - 8) % 256) // 16) for position in positions]


@pytest.mark.parametrize("times, period", [
    ((5.0e-9, 5.5e-9), 1250),
    ((6.5e-9, 8.0e-9), 4000),
])
def test_wrapper_stops_on_writes_between_two_edges(wrapper_bench, times, period):
    lines = ["0 64 1 3"] + [f"{round(moment * 1e12)} {70 + index} 0 1" for index, moment in enumerate(times)]
    result, _ = run_wrapper(wrapper_bench, lines, period, 8)
    assert result.returncode != 0
    assert "error: word program" in result.stdout and "line 3 comes before the write on line 2" in result.stdout


def test_timing_report_figures(tmp_path):
    report = tmp_path / "report.txt"
    report.write_text("Startpoint: residue[0]_reg\n  651.8   data arrival time\n" + GOOD_REPORT
                      + "path_start idle_b[2]\nregister_path_end residue[7]_reg/D\n")
    figures = logic.timing_report(report)
    assert figures == {"period_ps": 1250.0, "worst_slack_ps": 506.0, "used_ps": 744.0, "path_gates": 16,
                       "register_used_ps": 685.7, "register_path_gates": 17}


GOOD_REPORT = ("period_ps 1250.0\nworst_slack_ps 506.0\nused_ps 744.0\npath_gates 16\n"
               "register_used_ps 685.7\nregister_path_gates 17\n")


@pytest.mark.parametrize("text", [
    "",
    GOOD_REPORT.replace("path_gates 16\n", ""),
    GOOD_REPORT.replace("used_ps 744.0", "used_ps 7a4.0"),
    GOOD_REPORT.replace("worst_slack_ps 506.0", "worst_slack_ps nan"),
    GOOD_REPORT + "used_ps 744.0\n",
    GOOD_REPORT.replace("used_ps 744.0", "used_ps 506.0"),
    GOOD_REPORT.replace("register_used_ps 685.7", "register_used_ps 750.0"),
    GOOD_REPORT.replace("period_ps 1250.0", "period_ps 0"),
    GOOD_REPORT.replace("register_path_gates 17", "register_path_gates 17.5"),
])
def test_bad_timing_report_fails(tmp_path, text):
    report = tmp_path / "report.txt"
    report.write_text(text)
    with pytest.raises(SimulationError):
        logic.timing_report(report)


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(SimulationError, match="no timing report"):
        logic.timing_report(tmp_path / "report.txt")
