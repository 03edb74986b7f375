import math

import pytest

from hanzet_bench import sensitivity
from hanzet_bench.sensitivity import SensitivityError

PERIOD = 300e-12
CHARGE = 0.5e-15


def isf(phase):
    return 2e13 * math.sin(2 * math.pi * phase) + 3e12


def runs(kicks, count=80):
    reference = [k * PERIOD for k in range(count)]
    kicked, shift = [], 0.0
    done = 0
    for edge in reference:
        while done < len(kicks) and kicks[done] < edge + shift:
            phase = ((kicks[done] - (kicked[-1] if kicked else 0.0)) / PERIOD) % 1.0
            shift += isf(phase) * CHARGE * PERIOD / (2 * math.pi)
            done += 1
        kicked.append(edge - shift)
    return reference, kicked


def test_kick_times_walk_through_the_cycle():
    times = sensitivity.kick_times(1e-9, PERIOD, 4, 2)
    assert times == pytest.approx([1e-9 + k * 2.25 * PERIOD for k in range(4)])
    with pytest.raises(SensitivityError):
        sensitivity.kick_times(1e-9, PERIOD, 1, 2)


def test_kick_source_has_one_triangle_a_kick():
    text = sensitivity.kick_source([1e-9, 2e-9], 10e-12)
    assert text.startswith("vkickshape kickshape 0 pwl(")
    assert "1.005000e-09 1" in text and "2.010000e-09 0" in text


def test_phase_shifts_recover_a_known_sensitivity():
    kicks = sensitivity.kick_times(2.1 * PERIOD, PERIOD, 24, 2)
    reference, kicked = runs(kicks)
    rows = sensitivity.phase_shifts(reference, kicked, kicks, CHARGE)
    assert len(rows) == 24
    for phase, value in rows:
        assert value == pytest.approx(isf(phase), rel=1e-6, abs=1e8)


def test_phase_shifts_scale_with_the_charge():
    kicks = sensitivity.kick_times(2.1 * PERIOD, PERIOD, 24, 2)
    reference, kicked = runs(kicks)
    rows = sensitivity.phase_shifts(reference, kicked, kicks, 2 * CHARGE)
    assert rows[3][1] == pytest.approx(isf(rows[3][0]) / 2, rel=1e-6)


def test_a_late_kicked_edge_is_a_negative_shift():
    kicks = [2.5 * PERIOD]
    reference = [k * PERIOD for k in range(8)]
    kicked = reference[:3] + [edge + 1e-12 for edge in reference[3:]]
    (phase, value), = sensitivity.phase_shifts(reference, kicked, kicks, CHARGE)
    assert phase == pytest.approx(0.5)
    assert value == pytest.approx(-2 * math.pi * 1e-12 / PERIOD / CHARGE)


def test_an_extra_kicked_edge_at_the_stop_is_not_read():
    kicks = [2.5 * PERIOD]
    reference = [k * PERIOD for k in range(8)]
    kicked = reference[:3] + [edge - 1e-12 for edge in reference[3:]] + [8 * PERIOD - 1e-12]
    (phase, value), = sensitivity.phase_shifts(reference, kicked, kicks, CHARGE)
    assert phase == pytest.approx(0.5)
    assert value == pytest.approx(2 * math.pi * 1e-12 / PERIOD / CHARGE)


def test_phase_shifts_refuse_bad_runs():
    kicks = sensitivity.kick_times(2.1 * PERIOD, PERIOD, 4, 2)
    reference, kicked = runs(kicks, 20)
    with pytest.raises(SensitivityError):
        sensitivity.phase_shifts(reference, [edge + 5e-12 for edge in kicked], kicks, CHARGE)
    with pytest.raises(SensitivityError):
        sensitivity.phase_shifts(reference, kicked[:9], kicks, CHARGE)
    with pytest.raises(SensitivityError):
        sensitivity.phase_shifts(reference, kicked, kicks, 0)
    with pytest.raises(SensitivityError):
        sensitivity.phase_shifts([], [], kicks, CHARGE)


def test_periodic_moments_of_a_shifted_sine():
    rows = [((k + 0.3) / 32, isf((k + 0.3) / 32)) for k in range(32)]
    mean, rms = sensitivity.periodic_moments(list(reversed(rows)))
    assert mean == pytest.approx(3e12, rel=1e-6)
    assert rms == pytest.approx(math.sqrt(3e12 ** 2 + 2e13 ** 2 / 2), rel=1e-3)


def test_periodic_moments_refuse_short_or_bad_input():
    with pytest.raises(SensitivityError):
        sensitivity.periodic_moments([(0.1, 1.0), (0.5, 2.0)])
    with pytest.raises(SensitivityError):
        sensitivity.periodic_moments([(0.1, 1.0), (0.5, 2.0), (1.2, 3.0)])


def test_ring_noise_by_hajimiri():
    a2, a3 = sensitivity.ring_noise(1e13, 1e12, 2e-23, 1e5, 16)
    assert a2 == pytest.approx(16 * 1e26 * 2e-23 / (8 * math.pi ** 2))
    assert a3 == pytest.approx(16 * 1e24 * 2e-23 * 1e5 / (8 * math.pi ** 2))
    double, _ = sensitivity.ring_noise(1e13, 1e12, 2e-23, 1e5, 32)
    assert double == pytest.approx(2 * a2)
    with pytest.raises(SensitivityError):
        sensitivity.ring_noise(1e13, 1e12, -2e-23, 1e5, 16)
