import math

import pytest

from hanzet_bench import threshold_sensitivity as sens
from hanzet_bench.threshold_sensitivity import SensitivityError

NETLIST = """* cells
.subckt leaf a y vdd vss
Np y a vdd vdd pmos_rvt nfin=3 l=20n
Nn y a vss vss nmos_rvt nfin=4 l=20n
.ends leaf
.subckt middle a y vdd vss
Xleaf a y vdd vss leaf
.ends middle
.subckt top a b y z vdd vss
X0 a y vdd vss middle
X1 b z vdd
+ vss middle
Nout z y vss vss nmos_rvt nfin=6 l=20n
.ends top
"""

STEP = 20e-12
PERIOD = 16 * STEP


def body(text, name):
    lines = sens.joined_lines(text)
    start, end = sens.subcircuit_body(lines, name)
    return lines[start + 1:end]


# netlist edits

def test_perturb_moves_one_instance_only():
    text, fins = sens.perturb(NETLIST, "top", ["X1", "Xleaf", "Nn"])
    assert fins == 4
    top = body(text, "top")
    assert top[0].split()[-1] == "middle"
    assert top[1].split() == ["X1", "b", "z", "vdd", "vss", "middle_shifted"]
    assert body(text, "middle_shifted") == ["Xleaf a y vdd vss leaf_shifted"]
    leaf = body(text, "leaf_shifted")
    assert leaf[1].endswith("nfin=4 l=20n delvtrand=-0.02")
    assert "delvtrand" not in leaf[0]
    assert "delvtrand" not in "".join(body(text, "leaf"))


def test_perturb_device_in_top():
    text, fins = sens.perturb(NETLIST, "top", ["Nout"], delvtrand=-0.01)
    assert fins == 6
    assert body(text, "top")[2].endswith("delvtrand=-0.01")
    assert "_shifted" not in text


def test_shift_raises_the_threshold():
    # a positive delvtrand lowers the kit's threshold, so the applied one is negative
    assert sens.DELVTRAND == pytest.approx(-0.020)


def test_fins_of():
    assert sens.fins_of(NETLIST, "top", ["X0", "Xleaf", "Np"]) == 3


@pytest.mark.parametrize("top, path", [
    ("top", ["X2", "Xleaf", "Nn"]),
    ("top", ["X0", "Xleaf", "Nq"]),
    ("nowhere", ["Nout"]),
    ("top", ["X0"]),
    ("top", []),
])
def test_perturb_refuses_a_missing_path(top, path):
    with pytest.raises(SensitivityError):
        sens.perturb(NETLIST, top, path)


def test_perturb_refuses_a_second_delvtrand():
    text, _ = sens.perturb(NETLIST, "top", ["Nout"])
    with pytest.raises(SensitivityError):
        sens.perturb(text, "top", ["Nout"])


def test_perturb_refuses_a_device_without_fins():
    with pytest.raises(SensitivityError):
        sens.perturb(NETLIST.replace("nfin=6 ", ""), "top", ["Nout"])


def test_duplicate_subcircuit_fails():
    with pytest.raises(SensitivityError):
        sens.perturb(NETLIST + ".subckt leaf a y vdd vss\n.ends\n", "top", ["X0", "Xleaf", "Nn"])


# ring spacings

def ring_rises(spacings, cycles, start=1e-9):
    rises = [[] for _ in range(16)]
    for cycle in range(cycles):
        moment = start + cycle * sum(spacings)
        for phase in range(16):
            rises[phase].append(moment)
            moment += spacings[phase]
    rises[0].append(start + cycles * sum(spacings))
    return rises


def test_ring_spacings_known():
    spacings = [STEP + (k - 7.5) * 0.1e-12 for k in range(16)]
    found = sens.ring_spacings(ring_rises(spacings, 5), 0.5e-9, 4)
    assert found == pytest.approx(spacings, abs=1e-18)


def test_ring_spacings_skip_edges_before_start():
    spacings = [STEP] * 16
    spacings[2] += 1e-12
    spacings[3] -= 1e-12
    rises = ring_rises([STEP] * 16, 2, start=0.2e-9)
    later = ring_rises(spacings, 4, start=0.2e-9 + 2 * PERIOD)
    rises = [early[:-1] + late if phase == 0 else early + late for phase, (early, late)
             in enumerate(zip(rises, later))]
    assert sens.ring_spacings(rises, 0.2e-9 + 2 * PERIOD - 1e-12, 4) == pytest.approx(spacings, abs=1e-18)


def test_ring_spacings_swapped_phases_fail():
    rises = ring_rises([STEP] * 16, 5)
    rises[3], rises[4] = rises[4], rises[3]
    with pytest.raises(SensitivityError):
        sens.ring_spacings(rises, 0.0, 4)


def test_ring_spacings_missing_edge_fails():
    rises = ring_rises([STEP] * 16, 5)
    del rises[7][2]
    with pytest.raises(SensitivityError):
        sens.ring_spacings(rises, 0.0, 4)


def test_ring_spacings_short_run_fails():
    with pytest.raises(SensitivityError):
        sens.ring_spacings(ring_rises([STEP] * 16, 3), 0.0, 4)
    with pytest.raises(SensitivityError):
        sens.ring_spacings(ring_rises([STEP] * 16, 5)[:15], 0.0, 4)


def test_spacing_changes_remove_the_period():
    nominal = [STEP] * 16
    shifted = [STEP + 0.05e-12] * 16
    shifted[4] += 0.3e-12
    shifted[5] -= 0.1e-12
    changes = sens.spacing_changes(nominal, shifted)
    common = 0.2e-12 / 16
    expected = [-common] * 16
    expected[4] += 0.3e-12
    expected[5] -= 0.1e-12
    assert changes == pytest.approx(expected, abs=1e-18)
    assert sum(changes) == pytest.approx(0, abs=1e-18)


def test_spacing_changes_need_sixteen():
    with pytest.raises(SensitivityError):
        sens.spacing_changes([STEP] * 16, [STEP] * 15)


# sigmas

def test_scale():
    assert sens.scale(1) == pytest.approx(1.0)
    assert sens.scale(4) == pytest.approx(0.5)
    with pytest.raises(SensitivityError):
        sens.scale(0)


def test_ring_sigma_one_a_node():
    # one edge 1 ps late: two spacings change by +1 and -1 ps
    changes = [0.0] * 16
    changes[3], changes[4] = 1e-12, -1e-12
    assert sens.ring_sigma(changes, 4, 16) == pytest.approx(math.sqrt(2) * 0.5e-12)


def test_ring_sigma_one_a_stage_is_half_the_variance():
    changes = [0.0] * 16
    changes[2], changes[10] = 0.6e-12, 0.6e-12
    changes[3], changes[11] = -0.6e-12, -0.6e-12
    assert sens.ring_sigma(changes, 1, 8) == pytest.approx(math.sqrt(0.5 * 4 * 0.36) * 1e-12)
    assert sens.ring_sigma(changes, 1, 16) == pytest.approx(math.sqrt(4 * 0.36) * 1e-12)


def test_ring_sigma_refuses_other_counts():
    with pytest.raises(SensitivityError):
        sens.ring_sigma([0.0] * 16, 4, 4)


def test_edge_shift_sign_and_mean():
    nominal = [1.0e-9, 2.25e-9, 3.5e-9]
    assert sens.edge_shift(nominal, [t + 0.4e-12 for t in nominal]) == pytest.approx(0.4e-12, abs=1e-20)
    assert sens.edge_shift(nominal, [1.0e-9 - 0.2e-12, 2.25e-9 - 0.4e-12, 3.5e-9]) == pytest.approx(-0.2e-12,
                                                                                                   abs=1e-20)


@pytest.mark.parametrize("nominal, shifted", [([], []), ([1e-9, 2e-9], [1e-9])])
def test_edge_shift_needs_matching_edges(nominal, shifted):
    with pytest.raises(SensitivityError):
        sens.edge_shift(nominal, shifted)


def test_path_sigma():
    assert sens.path_sigma(0.6e-12, 9) == pytest.approx(math.sqrt(2) * 0.2e-12)
    assert sens.path_sigma(-0.6e-12, 9) == pytest.approx(math.sqrt(2) * 0.2e-12)
    assert sens.path_sigma(0.6e-12, 9, instances=2) == pytest.approx(0.4e-12)
    with pytest.raises(SensitivityError):
        sens.path_sigma(0.6e-12, 9, instances=0)


# totals

def rows(first, second):
    return [{"name": "a", "group": "ring", "sigma": first}, {"name": "b", "group": "path", "sigma": second},
            {"name": "c", "group": "path", "sigma": 0.0}]


@pytest.mark.parametrize("ring, path", [(0.3e-12, 0.4e-12), (0.4e-12, 0.3e-12)])
def test_totals_both_orders(ring, path):
    table = rows(ring, path)
    overall = sens.totals(table)
    assert overall["ring"] == pytest.approx(ring)
    assert overall["path"] == pytest.approx(path)
    assert overall["both"] == pytest.approx(0.5e-12)
    assert table[0]["share"] == pytest.approx(ring ** 2 / 0.25e-24)
    assert table[1]["share"] == pytest.approx(path ** 2 / 0.25e-24)
    assert table[2]["share"] == 0


def test_totals_refuse_bad_rows():
    with pytest.raises(SensitivityError):
        sens.totals([{"name": "a", "group": "bias", "sigma": 1e-12}])
    with pytest.raises(SensitivityError):
        sens.totals(rows(0.0, 0.0))


def test_table_lists_every_row():
    table = [dict(row, device="x.N", fins=4, shift=1e-12) for row in rows(0.3e-12, 0.4e-12)]
    overall = sens.totals(table)
    text = sens.table(table, overall, "heading")
    assert text.startswith("heading\n")
    assert "both sigma per adjacent spacing: 0.500 ps" in text
    assert sum(line.startswith(("a ", "b ", "c ")) for line in text.splitlines()) == 3
