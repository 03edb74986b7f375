import pytest

from hanzet_bench import spacing
from hanzet_bench.waves import WaveError

STEP = 19.5e-12
PS = 1e-12


def stepping(offsets=None, start_phase=0, step=STEP):
    """Output edges at K = 65 from start_phase, each phase late by its offset in seconds."""
    offsets = offsets or {}
    positions = [32 + start_phase + 65 * index for index in range(17)]
    rises = [1e-9 + 65 * step * index + offsets.get(position % 16, 0.0)
             for index, position in enumerate(positions)]
    return rises, positions


def test_one_late_phase_shows_on_both_its_spacings():
    errors, step = spacing.output_spacing(*stepping({5: 3 * PS}))
    assert step == pytest.approx(STEP)
    assert errors[4] == pytest.approx(3 * PS)
    assert errors[5] == pytest.approx(-3 * PS)
    assert [e for k, e in enumerate(errors) if k not in (4, 5)] == pytest.approx([0.0] * 14, abs=1e-18)


def test_the_wrap_spacing_and_an_early_phase():
    # phase 0 opens and closes the turn, so its own lateness leaves the step alone
    errors, step = spacing.output_spacing(*stepping({0: 2 * PS, 9: -1.5 * PS}, start_phase=0))
    assert step == pytest.approx(STEP)
    assert errors[15] == pytest.approx(2 * PS)
    assert errors[0] == pytest.approx(-2 * PS)
    assert errors[8] == pytest.approx(-1.5 * PS)
    assert errors[9] == pytest.approx(1.5 * PS)
    assert sum(errors) == pytest.approx(0.0, abs=1e-18)


def test_the_step_is_the_mean_output_period_over_65():
    rises, positions = stepping(step=20e-12)
    rises = rises[:-1] + [rises[-1] + 16 * PS]
    errors, step = spacing.output_spacing(rises, positions)
    assert step == pytest.approx(20e-12 + PS / 65)
    assert errors[15] == pytest.approx(15 * PS)
    assert errors[:15] == pytest.approx([-PS] * 15)


def test_too_few_or_wrong_edges_fail():
    rises, positions = stepping()
    with pytest.raises(WaveError, match="17 are needed"):
        spacing.output_spacing(rises[:-1], positions[:-1])
    with pytest.raises(WaveError, match="scheduled positions"):
        spacing.output_spacing(rises, positions[:-1])
    with pytest.raises(WaveError, match="time order"):
        spacing.output_spacing(rises[:3] + [rises[2]] + rises[4:], positions)
    with pytest.raises(WaveError, match="one phase a period"):
        spacing.output_spacing(rises, [32 + 66 * index for index in range(17)])


def ring(offsets=None, cycles=6, step=STEP):
    offsets = offsets or {}
    return {k: [2e-9 + cycle * 16 * step + k * step + offsets.get(k, 0.0) for cycle in range(cycles)]
            for k in range(16)}


def test_ring_spacing_known_answer():
    errors, step = spacing.ring_spacing(ring({3: -2.5 * PS}), 2e-9, 3e-9)
    assert step == pytest.approx(STEP)
    assert errors[2] == pytest.approx(-2.5 * PS)
    assert errors[3] == pytest.approx(2.5 * PS)
    assert errors[0] == pytest.approx(0.0, abs=1e-18)


def test_ring_spacing_refuses_missing_or_garbled_phases():
    phases = ring()
    del phases[7]
    with pytest.raises(WaveError, match="no crossings"):
        spacing.ring_spacing(phases, 2e-9, 3e-9)
    phases = ring()
    phases[7] = phases[7][:2]
    with pytest.raises(WaveError, match="edges of p7"):
        spacing.ring_spacing(phases, 2e-9, 3e-9)
    with pytest.raises(WaveError, match="at least three"):
        spacing.ring_spacing(ring(cycles=2), 2e-9, 3e-9)


def test_worst_is_found_in_either_order():
    runs = {1: [0.5 * PS, -1 * PS], 2: [-4 * PS, 3 * PS], 3: [3.9 * PS, 0.0]}
    assert spacing.worst(runs) == (-4 * PS, 2, 0)
    assert spacing.worst(dict(reversed(list(runs.items())))) == (-4 * PS, 2, 0)
    flipped = {1: [0.0, 1 * PS], 2: [3 * PS, 0.0], 3: [0.0, -5 * PS]}
    assert spacing.worst(flipped) == (-5 * PS, 3, 1)
    assert spacing.worst(dict(reversed(list(flipped.items())))) == (-5 * PS, 3, 1)
    with pytest.raises(WaveError):
        spacing.worst({})
    with pytest.raises(WaveError):
        spacing.worst({1: []})


def test_rms_over_every_spacing():
    assert spacing.rms({1: [3 * PS, -3 * PS], 2: [0.0, 0.0]}) == pytest.approx(3 * PS / 2 ** 0.5)
    with pytest.raises(WaveError):
        spacing.rms({})
