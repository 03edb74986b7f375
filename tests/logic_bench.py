"""Runs of the whole logic around its counting stand-in (tests/cases/hanzet_logic_tb.sv)."""

import os
import re
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
RTL = [os.path.join(ROOT, "rtl", name) for name in (
    "hanzet_logic.sv", "hanzet_sync.sv", "hanzet_watch.sv", "hanzet_regs.sv", "hanzet_seq.sv",
    "hanzet_port.sv", "hanzet_acc.sv")]

CTRL, BAND, TRIM, WORD_K, WORD_B, WORD_M, STATUS, KVCO = range(8)
LOCKED, LOST_LOCK, CAL_DONE, CAL_FAIL, REF_LOST, WORD_ERROR, COPY_PENDING, REFUSED, RUNNING, N_BUSY = (
    1 << bit for bit in range(10))


def ctrl(n, enable=True, out_en=False, band_override=False, trim_override=False):
    return int(enable) | int(out_en) << 1 | int(band_override) << 2 | int(trim_override) << 3 | n << 4


def build(folder, parameters=None):
    binary = os.path.join(folder, "hanzet_logic_tb.vvp")
    options = [f"-Phanzet_logic_tb.{name}={value}" for name, value in (parameters or {}).items()]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", binary] + options
                   + [os.path.join(ROOT, "tests", "cases", "hanzet_logic_tb.sv")] + RTL,
                   check=True, capture_output=True, text=True)
    return binary


class Run:
    def __init__(self, text):
        self.reads, self.events, self.periods, self.pins, self.timeouts = [], [], [], [], []
        self.ratios = []
        done = False
        for line in text.splitlines():
            fields = line.split()
            if not fields or "$finish" in line:
                continue
            kind = fields[0]
            if kind == "read":
                self.reads.append((float(fields[1]), int(fields[2]), int(fields[3])))
            elif kind == "event":
                self.events.append((float(fields[1]), fields[2], int(fields[3])))
            elif kind == "period":
                self.periods.append((float(fields[1]), float(fields[2]), int(fields[3])))
                self.ratios.append(int(fields[4]))
            elif kind == "pins":
                names = ("bias_en", "pfd_en", "band", "trim", "preset", "nsel", "out_en", "locked", "ref_lost")
                assert re.fullmatch(r"[\d.]+( \d+){9}", " ".join(fields[1:])), f"unknown pins line {line!r}"
                self.pins.append(dict(zip(("time",) + names, [float(fields[1])] + [int(f) for f in fields[2:]])))
            elif kind == "timeout":
                self.timeouts.append((float(fields[1]), fields[2]))
            elif kind == "done":
                done = True
            else:
                raise AssertionError(f"unknown or garbled line {line!r}")
        assert done, "the testbench did not finish:\n" + text

    def read(self, address, index=-1):
        return [data for _, where, data in self.reads if where == address][index]

    def event_times(self, name, value):
        return [time for time, which, level in self.events if which == name and level == value]


def simulate(binary, steps, folder, name, fmid=4.0e9, bandstep=0.25e9, kvco=1.45e9):
    path = os.path.join(folder, f"{name}.txt")
    with open(path, "w") as handle:
        handle.write("\n".join(steps) + "\n")
    result = subprocess.run(["vvp", "-n", binary, f"+steps{path}", f"+fmid={fmid:.6e}",
                             f"+bandstep={bandstep:.6e}", f"+kvco={kvco:.6e}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return Run(result.stdout)
