import os
import shutil
import subprocess
import sys

import pytest

from hanzet_bench import reset
from hanzet_bench.spice import SimulationError

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))


def copy_tree(folder):
    for name in ("rtl", "benches", "python"):
        shutil.copytree(os.path.join(ROOT, name), os.path.join(folder, name),
                        ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def bench(root, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, os.path.join(root, "benches", "reset.py")], capture_output=True,
                          text=True, env=env, cwd=root)


def report(values, skip=None, extra=""):
    lines = []
    for phase in reset.PHASES:
        for name in reset.OUTPUTS:
            if (phase, name) != skip:
                lines.append(f"output {phase}.{name} {values.get((phase, name), '0' * reset.WIDTHS.get(name, 1))}")
    return "\n".join(lines) + extra + "\ndone\n"


def test_design_has_no_unknown_output(tmp_path):
    result = bench(ROOT, tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "unknown_outputs = 0"


def test_planted_x_is_counted(tmp_path):
    root = copy_tree(str(tmp_path / "copy"))
    patch = os.path.join(ROOT, "tests", "cases", "reset_unknown.patch")
    subprocess.run(["patch", "-s", "-p1", "-i", patch], cwd=root, check=True)
    result = bench(root, tmp_path / "run")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "unknown_outputs = 1"
    assert "rdata2 holds x or z" in result.stderr


def test_run_that_fails_exits_non_zero(tmp_path):
    root = copy_tree(str(tmp_path / "copy"))
    os.remove(os.path.join(root, "rtl", "hanzet_seq.sv"))
    result = bench(root, tmp_path / "run")
    assert result.returncode != 0 and "iverilog failed" in result.stderr
    assert "unknown_outputs" not in result.stdout


def test_unknown_bits_are_counted_once_an_output():
    text = report({("held", "band"): "0x0", ("released", "band"): "z00", ("released", "rdata3"): "0" * 15 + "z"})
    assert reset.unknown_outputs(text) == ["band", "rdata3"]
    assert reset.unknown_outputs(report({})) == []


@pytest.mark.parametrize("text", [
    "",
    report({}).replace("done\n", ""),
    report({}, skip=("released", "locked")),
    report({}, extra="\noutput held.locked 0"),
    report({("held", "trim"): "000"}),
    report({}, extra="\noutput held.spare 0"),
    report({}, extra="\nERROR: something"),
    report({("held", "sel"): "01a1"}),
])
def test_garbled_report_fails(text):
    with pytest.raises(SimulationError):
        reset.unknown_outputs(text)
