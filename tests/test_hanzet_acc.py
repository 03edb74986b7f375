import os
import random
import re
import shutil
import subprocess

import pytest

from hanzet_bench import logic

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = [os.path.join(ROOT, "tests", "cases", "hanzet_acc_tb.sv"), os.path.join(ROOT, "rtl", "hanzet_acc.sv")]


class Reference:
    """The accumulator's position sequence, written from the protocol."""

    def __init__(self):
        self.running = False
        self.word = None
        self.idle = None
        self.nsel = 0
        self.position = 32
        self.residue = 0
        self.word_error = False

    def hold(self, idle, nsel):
        self.running = False
        self.idle = idle
        self.nsel = nsel
        self.position = 32
        self.residue = 0
        self.word_error = False

    def in_use(self):
        if self.running:
            return self.word
        return fallback(self.nsel) if refused(self.idle, self.nsel) else self.idle

    def edge(self, nsel, write=None):
        self.nsel = nsel
        if not self.running and refused(self.idle, nsel):
            self.word_error = True
        k, b, m = self.in_use()
        total = self.residue + b
        carry = 1 if total >= m else 0
        self.residue = total - m * carry
        self.position = (self.position + k + carry) % 256
        self.word = (k, b, m)
        self.running = True
        if write is not None:
            if refused(write, nsel):
                self.word_error = True
            else:
                if write[2] != m:
                    self.residue = 0
                self.word = write

    def outputs(self):
        k, b, m = self.in_use()
        early = (self.position - 8) % 256
        return (self.position % 16, early // 16, int(self.word_error), k, b, m)


def refused(word, nsel):
    k, b, m = word
    return not 64 <= k <= 205 or m == 0 or m > 256 or b >= m or k < 8 * (7 + nsel)


def fallback(nsel):
    """The word that stands in for a refused idle word: 8N + 0/1, and K at least 64."""
    return (max(64, 8 * (7 + nsel)), 0, 1)


class Case:
    """Steps for the testbench, with the reference run alongside."""

    def __init__(self, idle, nsel=0):
        self.lines = []
        self.expected = []
        self.positions = []
        self.reference = Reference()
        self.nsel = nsel
        self.hold(idle)

    def hold(self, idle, nsel=None):
        self.nsel = self.nsel if nsel is None else nsel
        self.reference.hold(idle, self.nsel)
        self.lines.append("hold {} {} {} {}".format(self.nsel, *idle))
        self.expected.append(self.reference.outputs())
        self.positions.append(None)

    def edges(self, count, write=None):
        for index in range(count):
            word = write if index == 0 else None
            self.reference.edge(self.nsel, word)
            if word is None:
                self.lines.append(f"edge {self.nsel} 0 0 0 0")
            else:
                self.lines.append("edge {} 1 {} {} {}".format(self.nsel, *word))
            self.expected.append(self.reference.outputs())
            self.positions.append(self.reference.position)


@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("acc")
    binary = folder / "hanzet_acc_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary)] + SOURCES,
                   check=True, capture_output=True, text=True)
    return folder, binary


def simulate(testbench, case, name):
    folder, binary = testbench
    steps = folder / f"{name}.txt"
    steps.write_text("\n".join(case.lines) + "\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+steps{steps}"],
                            capture_output=True, text=True, check=True)
    rows = []
    for line in result.stdout.splitlines():
        if "$finish" in line:
            continue
        assert re.fullmatch(r"\d+( \d+){5}", line), f"unknown or garbled output: {line!r}"
        rows.append(tuple(int(field) for field in line.split()))
    assert len(rows) == len(case.lines), result.stdout
    return rows


def check(testbench, case, name):
    rows = simulate(testbench, case, name)
    for number, (line, row, expected) in enumerate(zip(case.lines, rows, case.expected)):
        assert row == expected, f"step {number} ({line}): got {row}, expected {expected}"
    return rows


def test_lint():
    subprocess.run(["verilator", "--lint-only", "-Wall", os.path.join(ROOT, "rtl", "hanzet_acc.sv")],
                   check=True, capture_output=True, text=True)


def test_yosys_lint():
    script = ("read_slang -Wextra -Wconversion -Werror rtl/hanzet_acc.sv; hierarchy -check -top hanzet_acc; "
              "proc; check -assert")
    subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, check=True, capture_output=True, text=True)


def periods(positions):
    return [(later - earlier) % 256 for earlier, later in zip(positions, positions[1:])]


@pytest.mark.parametrize("word, nsel", [
    ((64, 1, 3), 0),
    ((170, 2, 3), 1),
    ((204, 4, 5), 2),
    ((65, 0, 1), 1),
])
def test_words(testbench, word, nsel):
    k, b, m = word
    case = Case(word, nsel)
    count = 4 * m + 3
    case.edges(count)
    check(testbench, case, f"word_{k}_{b}_{m}")

    # closed form: the first period starts at position 32 with no residue
    positions = [32] + case.positions[1:]
    for index, position in enumerate(positions):
        assert position == (32 + index * k + (index * b) // m) % 256

    spans = periods(positions)
    assert set(spans) <= {k, k + 1}
    for start in range(len(spans) - m + 1):
        assert sum(spans[start:start + m]) == k * m + b


def test_word_change(testbench):
    case = Case((64, 0, 1), nsel=0)
    case.edges(4)
    case.edges(4, write=(204, 4, 5))
    case.edges(6, write=(204, 2, 5))
    case.edges(4, write=(170, 2, 3))
    case.edges(4)
    check(testbench, case, "word_change")

    # writes at edges 4, 8 and 14, each setting the periods from the next edge
    spans = periods([32] + case.positions[1:])
    assert spans[:5] == [64] * 5
    assert spans[5:9] == [204, 205, 205, 205]
    assert sum(spans[9:14]) == 204 * 5 + 2
    assert spans[14] in (204, 205) and spans[15:18] == [170, 171, 171]
    assert sum(spans[18:21]) == 170 * 3 + 2


@pytest.mark.parametrize("write, nsel", [
    ((63, 0, 1), 0),
    ((206, 0, 1), 0),
    ((100, 0, 0), 0),
    ((100, 0, 257), 0),
    ((100, 3, 3), 0),
    ((100, 7, 3), 0),
    ((71, 0, 1), 2),
    ((100, 0, 511), 0),
])
def test_refusals(testbench, write, nsel):
    case = Case((170, 2, 3), nsel)
    case.edges(3)
    case.edges(5, write=write)
    case.edges(1, write=(100, 0, 1))
    case.edges(3)
    rows = check(testbench, case, "refusal_{}_{}_{}_{}".format(nsel, *write))

    assert [row[2] for row in rows[4:]] == [1] * 9
    assert all(row[3:] == (170, 2, 3) for row in rows[:9])
    assert rows[-1][3:] == (100, 0, 1)


@pytest.mark.parametrize("write, nsel", [
    ((64, 0, 1), 0),
    ((205, 255, 256), 0),
    ((72, 0, 1), 2),
    ((64, 0, 1), 1),
])
def test_edges_of_the_range_are_taken(testbench, write, nsel):
    case = Case((170, 2, 3), nsel)
    case.edges(2)
    case.edges(3, write=write)
    rows = check(testbench, case, "taken_{}_{}_{}_{}".format(nsel, *write))
    assert rows[-1][2] == 0 and rows[-1][3:] == write


def test_idle_word_at_enable(testbench):
    case = Case((64, 1, 3), nsel=0)
    case.edges(5)
    case.edges(2, write=(44, 0, 1))
    case.hold((100, 0, 1))
    case.hold((204, 4, 5), nsel=2)
    case.edges(7)
    case.hold((64, 1, 3), nsel=0)
    case.edges(4)
    rows = check(testbench, case, "idle")

    stop = len(case.lines) - 5
    assert rows[stop] == (0, 1, 0, 64, 1, 3)
    assert rows[8] == (0, 1, 0, 100, 0, 1)
    assert rows[9] == (0, 1, 0, 204, 4, 5)
    assert periods([32] + case.positions[10:17]) == [204, 205, 205, 205, 205, 204, 205]


@pytest.mark.parametrize("idle, nsel, start_k", [
    ((10, 0, 1), 0, 64),
    ((100, 3, 0), 0, 64),
    ((100, 3, 3), 1, 64),
    ((100, 0, 257), 0, 64),
    ((206, 0, 1), 1, 64),
    ((63, 0, 1), 0, 64),
    ((71, 0, 1), 2, 72),
    ((100, 44, 44), 2, 72),
])
def test_refused_idle_word(testbench, idle, nsel, start_k):
    case = Case(idle, nsel)
    case.edges(6)
    case.edges(4, write=(170, 2, 3))
    rows = check(testbench, case, "idle_refused_{}_{}_{}_{}".format(nsel, *idle))

    # 8N + 0/1 with K at least 64 stands in, and the flag rises at the first edge
    assert rows[0] == (0, 1, 0, start_k, 0, 1)
    assert all(row[2] == 1 for row in rows[1:])
    spans = periods([32] + case.positions[1:])
    assert spans[:7] == [start_k] * 7
    assert spans[7:] == [170, 171, 171]


@pytest.mark.parametrize("idle, nsel", [
    ((205, 255, 256), 0),
    ((64, 0, 1), 0),
    ((64, 0, 1), 1),
    ((72, 0, 1), 2),
    ((80, 1, 2), 3),
])
def test_idle_word_at_the_edges_of_the_range(testbench, idle, nsel):
    case = Case(idle, nsel)
    case.edges(5)
    rows = check(testbench, case, "idle_taken_{}_{}_{}_{}".format(nsel, *idle))
    assert all(row[2] == 0 and row[3:] == idle for row in rows)


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    binary = folder / "hanzet_acc_pair_tb.vvp"
    sources = [os.path.join(ROOT, "tests", "cases", name)
               for name in ("hanzet_acc_pair_tb.sv", "hanzet_acc_previous.sv")]
    sources.append(os.path.join(ROOT, "rtl", "hanzet_acc.sv"))
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary)] + sources,
                   check=True, capture_output=True, text=True)
    return folder, binary


def run_pair(pair, case, name):
    """Rows of the present and the previous accumulator after each step."""
    folder, binary = pair
    steps = folder / f"{name}.txt"
    steps.write_text("\n".join(case.lines) + "\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+steps{steps}"],
                            capture_output=True, text=True, check=True)
    rows = []
    for line in result.stdout.splitlines():
        if "$finish" in line:
            continue
        assert re.fullmatch(r"\d+( \d+){11}", line), f"unknown or garbled output: {line!r}"
        fields = tuple(int(field) for field in line.split())
        rows.append((fields[:6], fields[6:]))
    assert len(rows) == len(case.lines), result.stdout
    return rows


def legal_word(chance, nsel):
    k = chance.randint(max(64, 8 * (7 + nsel)), 205)
    m = chance.choice([1, 2, 3, 5, 7, 16, 255, 256, chance.randint(1, 256)])
    return (k, chance.randrange(m), m)


def any_word(chance, nsel, word):
    """A write: legal, with the M in use, at an end of the range, or refused for one reason."""
    kind = chance.randrange(10)
    if kind < 4:
        return legal_word(chance, nsel)
    if kind == 4:
        k, _, m = word
        return (max(k, 8 * (7 + nsel)), chance.randrange(m), m)
    if kind == 5:
        return chance.choice([(64, 0, 1), (205, 255, 256), (205, 0, 256), (64, 255, 256), (72, 0, 1)])
    if kind == 6:
        return (chance.choice([0, 63, 206, 255, 8 * (7 + nsel) - 1]), 0, 1)
    if kind == 7:
        return (100, 0, chance.choice([0, 257, 511]))
    if kind == 8:
        m = chance.randint(1, 256)
        return (100, min(255, m + chance.randrange(3)), m)
    return legal_word(chance, nsel)


def random_case(seed, count):
    chance = random.Random(seed)
    nsel = chance.randrange(3)
    case = Case(legal_word(chance, nsel), nsel)
    while len(case.lines) < count:
        if chance.random() < 0.03:
            nsel = chance.choice([0, 1, 2, 2, 3])
            case.hold(legal_word(chance, nsel), nsel)
            continue
        write = None
        if chance.random() < 0.3:
            write = any_word(chance, nsel, case.reference.in_use())
        case.edges(1, write=write)
    return case


def edge_case():
    """Ends of the range, wraps of the position and the longest residue runs."""
    case = Case((205, 255, 256), nsel=0)
    case.edges(520)
    case.edges(3, write=(64, 0, 1))
    case.edges(3, write=(64, 255, 256))
    case.edges(515)
    case.edges(2, write=(205, 0, 256))
    case.edges(2, write=(205, 1, 256))
    case.edges(520)
    case.hold((72, 0, 1), nsel=2)
    case.edges(1, write=(72, 1, 2))
    case.edges(5)
    case.edges(1, write=(71, 0, 1))
    case.edges(1, write=(205, 1, 2))
    case.edges(8)
    case.hold((64, 1, 2), nsel=1)
    case.edges(1, write=(64, 1, 2))
    case.edges(1, write=(64, 0, 2))
    case.edges(1, write=(64, 1, 3))
    case.edges(10)
    return case


@pytest.mark.parametrize("seed", [1, 2, 3, 4])
def test_matches_previous_design_on_random_programs(pair, seed):
    case = random_case(seed, 4000)
    rows = run_pair(pair, case, f"random_{seed}")
    for number, (line, (present, previous), expected) in enumerate(zip(case.lines, rows, case.expected)):
        assert present == previous, f"step {number} ({line}): {present} against {previous} before"
        assert present == expected, f"step {number} ({line}): got {present}, expected {expected}"

    # the programs reach every kind of step
    assert sum(line.startswith("hold") for line in case.lines) >= 20
    assert len({line.split()[1] for line in case.lines}) == 4
    assert any(row[0][2] for row in rows) and not all(row[0][2] for row in rows)


def test_matches_previous_design_at_the_edges(pair):
    case = edge_case()
    rows = run_pair(pair, case, "edges")
    for number, (line, (present, previous), expected) in enumerate(zip(case.lines, rows, case.expected)):
        assert present == previous, f"step {number} ({line}): {present} against {previous} before"
        assert present == expected, f"step {number} ({line}): got {present}, expected {expected}"


def test_previous_design_differs_on_a_refused_idle_word(pair):
    case = Case((100, 3, 0), nsel=0)
    case.edges(4)
    rows = run_pair(pair, case, "idle_differs")
    assert rows[-1][0][2:] == (1, 64, 0, 1)
    assert rows[-1][1][2:] == (0, 100, 3, 0)


def test_next_state_path_fits():
    for tool in ("yosys", "sta", "make"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    flow = os.environ.get("FLOW_HOME")
    assert flow and os.path.isdir(os.path.join(flow, "platforms", "asap7", "lib")), "FLOW_HOME has no asap7 platform"

    report = os.path.join(ROOT, "build", "acc_timing", "report.txt")
    if os.path.exists(report):
        os.remove(report)
    subprocess.run(["make", "-s", "-B", "acc-timing"], cwd=ROOT, check=True, capture_output=True, text=True)
    figures = logic.timing_report(report)

    assert figures["period_ps"] == 1250.0
    assert figures["used_ps"] <= 0.7 * figures["period_ps"], (
        f"{figures['used_ps']} ps of the {figures['period_ps']} ps period, over 70%")


def test_write_on_the_first_edge_after_a_refused_idle_word(testbench):
    case = Case((100, 3, 0), nsel=0)
    case.edges(4, write=(170, 2, 3))
    rows = check(testbench, case, "idle_refused_first_write")
    assert [row[2] for row in rows] == [0, 1, 1, 1, 1]
    assert periods([32] + case.positions[1:]) == [64, 170, 171, 171]
