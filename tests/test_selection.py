import pytest

from hanzet_bench import selection
from hanzet_bench.waves import WaveError

STEP = 1 / 3.2e9 / 16


def encode(position):
    return position % 16, ((position - 8) % 256) >> 4


def test_position_of_the_idle_word():
    assert selection.position(0, 1) == 32


def test_position_round_trip_over_every_step():
    for position in range(256):
        assert selection.position(*encode(position)) == position


def test_position_below_eight_borrows_a_cycle():
    assert encode(7) == (7, 15)
    assert selection.position(7, 15) == 7
    assert selection.position(8, 0) == 8


@pytest.mark.parametrize("sel, cyc", [(16, 0), (0, -1), (1.0, 2), (True, 1)])
def test_position_refuses_values_outside_four_bits(sel, cyc):
    with pytest.raises(WaveError):
        selection.position(sel, cyc)


def bus(values, supply=0.7):
    time = [0.0, 1e-9, 1.01e-9, 2e-9]
    bits = []
    for index in range(4):
        first, second = ((value >> index) & 1 for value in values)
        bits.append([first * supply, first * supply, second * supply, second * supply])
    return time, bits


def test_bus_value_reads_bit_zero_first():
    time, bits = bus((0b0001, 0b1100))
    assert selection.bus_value(time, bits, 0.5e-9, 0.7) == 1
    assert selection.bus_value(time, bits, 1.5e-9, 0.7) == 12


def test_bus_value_refuses_a_bit_in_transition():
    time, bits = bus((0b0001, 0b0010))
    with pytest.raises(WaveError):
        selection.bus_value(time, bits, 1.005e-9, 0.7)


def test_bus_value_refuses_an_empty_bus():
    with pytest.raises(WaveError):
        selection.bus_value([0.0, 1.0], [], 0.5, 0.7)


def test_scheduled_lengths_wrap_modulo_256():
    assert selection.scheduled_lengths([32, 202, 117, 32]) == [170, 171, 171]


def test_scheduled_lengths_need_two_positions():
    with pytest.raises(WaveError):
        selection.scheduled_lengths([32])


def test_period_errors_keep_sign_and_order():
    rises = [0.0, 65 * STEP + 2e-12, 130 * STEP - 1e-12]
    errors = selection.period_errors(rises, [65, 65], STEP)
    assert errors[0] == pytest.approx(2e-12, abs=1e-16)
    assert errors[1] == pytest.approx(-3e-12, abs=1e-16)


def test_period_errors_see_a_lost_ring_cycle():
    rises = [0.0, (65 + 16) * STEP]
    assert selection.period_errors(rises, [65], STEP)[0] == pytest.approx(16 * STEP)


def test_period_errors_refuse_a_count_mismatch():
    with pytest.raises(WaveError):
        selection.period_errors([0.0, 1e-9, 2e-9], [65], STEP)


def test_repeat_mean_uses_whole_repeats_only():
    periods = [length * STEP for length in (170, 171, 171, 170)]
    assert selection.repeat_mean_error(periods, 170 + 2 / 3, 3, STEP) == pytest.approx(0.0, abs=1e-16)


def test_repeat_mean_sees_a_missing_carry():
    periods = [length * STEP for length in (170, 170, 171)]
    assert selection.repeat_mean_error(periods, 170 + 2 / 3, 3, STEP) == pytest.approx(-STEP / 3)


def test_repeat_mean_needs_one_repeat():
    with pytest.raises(WaveError):
        selection.repeat_mean_error([170 * STEP, 171 * STEP], 170 + 2 / 3, 3, STEP)


def test_phase_delays_take_the_scheduled_phase():
    period = 16 * STEP
    phase_rises = {k: [k * STEP + n * period for n in range(4)] for k in range(16)}
    rises = [period + 3 * STEP + 40e-12, 2 * period + 4 * STEP + 45e-12]
    delays = selection.phase_delays(rises, [3, 4], phase_rises, period)
    assert delays == pytest.approx([40e-12, 45e-12], abs=1e-16)


def test_phase_delays_see_a_wrong_phase():
    period = 16 * STEP
    phase_rises = {k: [k * STEP + n * period for n in range(4)] for k in range(16)}
    rises = [period + 4 * STEP + 40e-12]
    assert selection.phase_delays(rises, [3], phase_rises, period)[0] == pytest.approx(STEP + 40e-12)


def test_phase_delays_refuse_a_missing_phase():
    with pytest.raises(WaveError):
        selection.phase_delays([1e-9], [5], {4: [0.9e-9]}, 312.5e-12)


def ramp(rise, fall):
    time = [0.0, 100e-12, 100e-12 + rise, 300e-12, 300e-12 + fall, 500e-12]
    value = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0]
    return time, value


def test_transition_times_of_unequal_edges():
    time, value = ramp(20e-12, 40e-12)
    assert selection.transition_times(time, value, 0.1, 0.9, "rise") == pytest.approx([16e-12], abs=1e-16)
    assert selection.transition_times(time, value, 0.1, 0.9, "fall") == pytest.approx([32e-12], abs=1e-16)


def test_transition_times_ignore_a_runt():
    time = [0.0, 10e-12, 20e-12, 30e-12, 50e-12]
    value = [0.0, 0.5, 0.0, 0.0, 1.0]
    assert selection.transition_times(time, value, 0.1, 0.9, "rise") == pytest.approx([16e-12], abs=1e-16)


def test_transition_times_refuse_swapped_levels():
    time, value = ramp(20e-12, 40e-12)
    with pytest.raises(WaveError):
        selection.transition_times(time, value, 0.9, 0.1, "rise")
