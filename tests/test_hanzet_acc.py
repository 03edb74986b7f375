import os
import re
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = [os.path.join(ROOT, "tests", "cases", "hanzet_acc_tb.sv"), os.path.join(ROOT, "rtl", "hanzet_acc.sv")]


class Reference:
    """The accumulator's position sequence, written from the protocol."""

    def __init__(self):
        self.running = False
        self.word = None
        self.idle = None
        self.position = 32
        self.residue = 0
        self.word_error = False

    def hold(self, idle):
        self.running = False
        self.idle = idle
        self.position = 32
        self.residue = 0
        self.word_error = False

    def in_use(self):
        return self.word if self.running else self.idle

    def edge(self, nsel, write=None):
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
        self.reference.hold(idle)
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
