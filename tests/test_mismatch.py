import math
import os
import subprocess

import pytest

from hanzet_bench import mismatch, spice
from hanzet_bench.mismatch import MismatchError

LEAF = """* leaf with a wide and a narrow device
.subckt leaf a y vdd vss
Nwide y a vss vss nmos_rvt nfin=16 l=20n $ wide
Nnarrow y a
+ vdd vdd pmos_rvt nfin=1 l=20n
Cy y vss {cwire}
.ends
"""


def netlist(count=50):
    lines = [LEAF, ".subckt middle a y vdd vss", "Xfirst a m vdd vss leaf", "Xsecond m y vdd vss leaf", ".ends"]
    lines.append(".subckt top in out vdd vss")
    lines += [f"Xm{index} in out vdd vss middle" for index in range(count)]
    lines += ["Nown out in vss vss nmos_rvt nfin=4 l=20n", ".ends top"]
    return "\n".join(lines) + "\n"


def by_device(offsets, name):
    return [value for path, (value, _) in offsets.items() if path.endswith("." + name)]


def test_every_instance_gets_its_own_offset():
    text, offsets = mismatch.with_offsets(netlist(), 1)
    wide = by_device(offsets, "nwide")
    assert len(wide) == 100 and len(set(wide)) == 100
    assert len(offsets) == 201 == mismatch.transistor_count(netlist())

    # the two leaves of each middle are drawn apart, not copied
    first = [offsets[f"top.xm{index}.xfirst.nwide"][0] for index in range(50)]
    second = [offsets[f"top.xm{index}.xsecond.nwide"][0] for index in range(50)]
    mean_first, mean_second = sum(first) / 50, sum(second) / 50
    covariance = sum((a - mean_first) * (b - mean_second) for a, b in zip(first, second))
    spread = math.sqrt(sum((a - mean_first) ** 2 for a in first) * sum((b - mean_second) ** 2 for b in second))
    assert abs(covariance / spread) < 0.35

    # each instance is a subcircuit of its own, the top cell and the instance names stay
    assert text.count(".subckt leaf__") == 100
    assert ".subckt top in out vdd vss" in text
    assert "Xm7 in out vdd vss middle__top_xm7" in text
    assert text.count("delvtrand=") == 201


def test_sigma_scales_with_one_over_root_fins():
    _, offsets = mismatch.with_offsets(netlist(400), 3)

    def rms(values):
        return math.sqrt(sum(value * value for value in values) / len(values))

    # 800 draws each: the rms lies within about 5% of its sigma
    assert rms(by_device(offsets, "nwide")) == pytest.approx(5e-3, rel=0.1)
    assert rms(by_device(offsets, "nnarrow")) == pytest.approx(20e-3, rel=0.1)


def test_applied_sigma_is_read_back_from_the_netlist():
    texts = [mismatch.with_offsets(netlist(), seed)[0] for seed in (1, 2)]
    assert mismatch.sigma_one_fin(texts) * 1e3 == pytest.approx(20, abs=1e-4)
    assert mismatch.sigma_one_fin(texts) * 1e3 > 19.99995


def test_read_back_catches_wrong_scaling():
    text = ".subckt a x vss\nN1 x x vss vss nmos_rvt nfin=4 l=20n delvtrand=-0.01\n" \
           "N2 x x vss vss nmos_rvt nfin=1 l=20n delvtrand=0.02\n.ends\n"
    assert mismatch.sigma_one_fin([text]) == pytest.approx(0.02)
    assert mismatch.applied_offsets(text) == [(0.01, 4.0), (-0.02, 1.0)]

    # without the root of nfin, or with a factor of 2, the pooled sigma moves off 20 mV
    missing_root = text.replace("-0.01", "-0.005")
    assert mismatch.sigma_one_fin([missing_root]) == pytest.approx(0.02 * math.sqrt(1.25 / 2))
    doubled = text.replace("-0.01", "-0.02").replace("=0.02", "=0.04")
    assert mismatch.sigma_one_fin([doubled]) == pytest.approx(0.04)

    # a device left without an offset fails
    with pytest.raises(MismatchError, match="no delvtrand"):
        mismatch.sigma_one_fin([text.replace(" delvtrand=0.02", "")])


def test_same_seed_same_netlist():
    assert mismatch.with_offsets(netlist(), 5)[0] == mismatch.with_offsets(netlist(), 5)[0]
    assert mismatch.with_offsets(netlist(), 5)[0] != mismatch.with_offsets(netlist(), 6)[0]


def test_garbled_netlists_fail():
    for text, message in [
        ("", "no subcircuit"),
        (".subckt a x vss\nN1 x x vss vss nmos_rvt nfin=2 l=20n\n", "not closed"),
        (".subckt a x vss\nN1 x x vss vss nmos_rvt l=20n\n.ends\n", "no nfin"),
        (".subckt a x vss\nN1 x x vss vss nmos_rvt nfin=two l=20n\n.ends\n", "not a number"),
        (".subckt a x vss\nX1 x vss missing\n.ends\n", "does not define"),
        (".subckt a x vss\nC1 x vss 1f\n.ends\n", "no transistor"),
        (".subckt a x vss\nN1 x x vss vss nmos_rvt nfin=2 delvtrand=0.01\n.ends\n", "already"),
        ("N1 x x vss vss nmos_rvt nfin=2\n", "outside a subcircuit"),
        ("+ nfin=2\n", "continuation"),
    ]:
        with pytest.raises(MismatchError, match=message):
            mismatch.with_offsets(text, 1)
    with pytest.raises(MismatchError, match="no transistor"):
        mismatch.sigma_one_fin([".subckt a x\n.ends\n"])
    with pytest.raises(MismatchError, match="no netlists"):
        mismatch.sigma_one_fin([])


def test_the_project_netlist_takes_an_offset_on_every_transistor():
    root = os.path.join(os.path.dirname(__file__), "..", "spice")
    text = ""
    for cell in ("bias", "ring", "selector", "outbuf"):
        with open(os.path.join(root, cell + ".sp")) as handle:
            text += handle.read()
    written, offsets = mismatch.with_offsets(text, 1)
    assert len(offsets) == mismatch.transistor_count(text) > 1000
    assert {path.split(".")[0] for path in offsets} == {"bias", "ring", "selector", "outbuf"}
    assert mismatch.sigma_one_fin([written]) * 1e3 == pytest.approx(20, abs=1e-4)


# ngspice itself, about a second: the written offset moves the threshold its own way

def test_a_positive_threshold_offset_lowers_the_current(tmp_path):
    cell = ".subckt one d g vss\nNone d g vss vss nmos_rvt nfin=1 l=20n\n.ends\n"
    spice.spiceinit(str(tmp_path))
    seen = set()
    for seed in range(1, 20):
        written, offsets = mismatch.with_offsets(cell, seed)
        offset = offsets["one.none"][0]
        if (offset > 0) in seen:
            continue
        seen.add(offset > 0)
        assert abs(offset) == pytest.approx(0.02)
        deck = "\n".join([
            "delvtrand check",
            f".include {os.environ.get('PDK_ROOT', '/missing')}/asap7/models/ngspice/7nm_TT.pm",
            written, ".subckt plain d g vss", "Nzero d g vss vss nmos_rvt nfin=1 l=20n", ".ends",
            "Vd d 0 0.7", "Vg g 0 0.4", "Vplain d a 0", "Vshift d b 0",
            "Xplain a g 0 plain", "Xshift b g 0 one",
            ".control", "op", "print i(Vplain) i(Vshift)", ".endc", ".end", ""])
        (tmp_path / "deck.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0
        spice.check_log(done.stdout)
        found = dict(line.split(" = ") for line in done.stdout.splitlines() if line.startswith("i(v"))
        plain, shifted = float(found["i(vplain)"]), float(found["i(vshift)"])
        if offset > 0:
            assert shifted < 0.85 * plain
        else:
            assert shifted > 1.15 * plain
    assert seen == {True, False}
