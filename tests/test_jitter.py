import math

import pytest

from hanzet_bench import jitter
from hanzet_bench.waves import WaveError

STEP = 19.53e-12
CLEAN = [64 * STEP, 64 * STEP, 65 * STEP, 64 * STEP]


def moved(shifts):
    return [period + shift for period, shift in zip(CLEAN, shifts)]


def test_added_periods_keep_order_and_sign():
    added = jitter.added_periods(CLEAN, moved([1e-12, -2e-12, 0.0, 3e-12]))
    assert added == pytest.approx([1e-12, -2e-12, 0.0, 3e-12], abs=1e-18)


def test_unequal_counts_fail():
    with pytest.raises(WaveError):
        jitter.added_periods(CLEAN, CLEAN[:3])


def test_a_pick_one_step_late_is_kept():
    added = jitter.added_periods(CLEAN, moved([0.0, STEP, -STEP, 0.0]))
    assert added == pytest.approx([0.0, STEP, -STEP, 0.0], abs=1e-18)


def test_a_lost_edge_is_not_paired():
    # the lost edge merges two periods, and every later edge moves a period early
    disturbed = [CLEAN[0], CLEAN[1] + CLEAN[2], CLEAN[3], 64 * STEP]
    with pytest.raises(WaveError):
        jitter.added_periods(CLEAN, disturbed)


def test_an_added_edge_is_not_paired():
    disturbed = [CLEAN[0], 20 * STEP, CLEAN[1] - 20 * STEP, CLEAN[2]]
    with pytest.raises(WaveError):
        jitter.added_periods(CLEAN, disturbed)


@pytest.mark.parametrize("bad", [[], [64 * STEP], [64 * STEP, float("nan")], [64 * STEP, -1e-9]])
def test_garbled_periods_fail(bad):
    with pytest.raises(WaveError):
        jitter.added_periods(bad, bad)


RIPPLE = 100e6


def rises(count=9, start=4.3e-9, step=STEP):
    edges, moment = [start], start
    for index in range(count - 1):
        moment += (65 if index % 3 == 2 else 64) * step
        edges.append(moment)
    return edges


def sinusoid(times, pp, phase_deg, offset=0.0):
    return [pp / 2 * math.sin(2 * math.pi * RIPPLE * t + math.radians(phase_deg)) + offset for t in times]


def test_midpoints_lie_halfway():
    assert jitter.midpoints([1.0, 3.0, 7.0]) == [2.0, 5.0]


@pytest.mark.parametrize("pp, phase_deg", [(6e-12, -90.0), (6e-12, 90.0), (3e-12, 180.0), (4e-12, 30.0)])
def test_fit_gives_amplitude_and_phase(pp, phase_deg):
    times = jitter.midpoints(rises())
    fit = jitter.fit_ripple(times, sinusoid(times, pp, phase_deg, offset=0.4e-12), RIPPLE)
    assert fit["pp"] == pytest.approx(pp, rel=1e-9)
    assert math.cos(math.radians(fit["phase_deg"] - phase_deg)) == pytest.approx(1.0, abs=1e-9)
    assert fit["offset"] == pytest.approx(0.4e-12, abs=1e-21)
    assert fit["residual_rms"] == pytest.approx(0.0, abs=1e-21)


def test_fit_reads_the_sinusoid_between_its_samples():
    # the samples of one ripple cycle in eighths miss a peak, which the raw spread reads low
    times = jitter.midpoints(rises())
    values = sinusoid(times, 6e-12, 25.0)
    assert jitter.peak_to_peak(values) < 5.6e-12
    assert jitter.fit_ripple(times, values, RIPPLE)["pp"] == pytest.approx(6e-12, rel=1e-9)


def test_fit_leaves_what_is_not_at_the_ripple_frequency():
    times = jitter.midpoints(rises())
    values = [value + (0.5e-12 if index % 2 else -0.5e-12)
              for index, value in enumerate(sinusoid(times, 5e-12, 45.0))]
    fit = jitter.fit_ripple(times, values, RIPPLE)
    assert fit["pp"] == pytest.approx(5e-12, abs=0.3e-12)
    assert fit["residual_rms"] > 0.3e-12


def test_two_rails_add_at_their_worst_relative_phase():
    times = jitter.midpoints(rises())
    for analog, digital in ((3e-12, 5e-12), (5e-12, 3e-12)):
        fits = {"vdda": jitter.fit_ripple(times, sinusoid(times, analog, 180.0), RIPPLE),
                "vddd": jitter.fit_ripple(times, sinusoid(times, digital, -90.0), RIPPLE)}
        assert fits["vdda"]["pp"] == pytest.approx(analog, rel=1e-9)
        assert fits["vddd"]["pp"] == pytest.approx(digital, rel=1e-9)
        worst = jitter.worst_phase_pp(fits)
        assert worst == pytest.approx(8e-12, rel=1e-9)

        # the sum of the two sinusoids at every relative phase never spreads further
        dense = [index * 1e-11 for index in range(1000)]
        spreads = []
        for shift in range(0, 360, 5):
            summed = [a + b for a, b in zip(sinusoid(dense, analog, 0.0), sinusoid(dense, digital, shift))]
            spreads.append(jitter.peak_to_peak(summed))
        assert max(spreads) == pytest.approx(worst, rel=1e-3)


def test_no_fits_fail():
    with pytest.raises(WaveError):
        jitter.worst_phase_pp({})


def test_too_few_points_fail():
    times = jitter.midpoints(rises(count=5))
    with pytest.raises(WaveError):
        jitter.fit_ripple(times, sinusoid(times, 6e-12, 0.0), RIPPLE)


def test_a_span_under_half_a_ripple_cycle_fails():
    # eight periods of 16 steps span 2.5 ns, a quarter of the 10 ns ripple cycle
    edges = [4.3e-9 + index * 16 * STEP for index in range(9)]
    times = jitter.midpoints(edges)
    with pytest.raises(WaveError):
        jitter.fit_ripple(times, sinusoid(times, 6e-12, 0.0), RIPPLE)


def test_periods_of_a_whole_ripple_cycle_fail():
    times = [4.3e-9 + index / RIPPLE for index in range(8)]
    with pytest.raises(WaveError):
        jitter.fit_ripple(times, [1e-12] * 8, RIPPLE)


@pytest.mark.parametrize("garble", ["nan", "length", "order", "frequency"])
def test_garbled_fit_inputs_fail(garble):
    times = jitter.midpoints(rises())
    values = sinusoid(times, 6e-12, 0.0)
    frequency = RIPPLE
    if garble == "nan":
        values[3] = float("nan")
    elif garble == "length":
        values = values[:-1]
    elif garble == "order":
        times[2], times[3] = times[3], times[2]
    else:
        frequency = 0.0
    with pytest.raises(WaveError):
        jitter.fit_ripple(times, values, frequency)


# the ripple figure: fitted sum or raw sum, whichever is larger

RAILS = ("vdda", "vddd")


def rail_runs(analog, digital):
    """Fits and added periods of two rails from their added periods at the same midpoints."""
    times = jitter.midpoints(rises())
    added = {"vdda": analog(times), "vddd": digital(times)}
    fits = {rail: jitter.fit_ripple(times, values, RIPPLE) for rail, values in added.items()}
    return fits, added


def test_fit_larger_than_raw():
    # a 25 degree phase puts no sample on either peak
    fits, added = rail_runs(lambda times: sinusoid(times, 2e-12, 25.0), lambda times: sinusoid(times, 6e-12, 25.0))
    raw = jitter.peak_to_peak(added["vdda"]) + jitter.peak_to_peak(added["vddd"])
    assert raw < 7.5e-12
    assert jitter.ripple_pp(RAILS, fits, added) == pytest.approx(8e-12, rel=1e-9)


def test_raw_larger_than_fit():
    # alternate periods 1.5 ps either side fit to nothing at 100 MHz
    def alternating(times):
        return [0.75e-12 if index % 2 else -0.75e-12 for index in range(len(times))]

    fits, added = rail_runs(lambda times: sinusoid(times, 1e-12, 0.0), alternating)
    assert fits["vddd"]["pp"] < 0.2e-12
    raw = jitter.peak_to_peak(added["vdda"]) + 1.5e-12
    assert jitter.ripple_pp(RAILS, fits, added) == pytest.approx(raw, rel=1e-9)
    assert raw > fits["vdda"]["pp"] + fits["vddd"]["pp"] + 0.5e-12


@pytest.mark.parametrize("larger", ["vdda", "vddd"])
def test_unequal_rails_in_either_order(larger):
    big, small = (lambda times: sinusoid(times, 7e-12, 40.0)), (lambda times: sinusoid(times, 2e-12, -60.0))
    fits, added = rail_runs(big, small) if larger == "vdda" else rail_runs(small, big)
    assert fits[larger]["pp"] == pytest.approx(7e-12, rel=1e-9)
    fitted = 9e-12
    raw = sum(jitter.peak_to_peak(values) for values in added.values())
    assert jitter.ripple_pp(RAILS, fits, added) == pytest.approx(max(fitted, raw), rel=1e-9)

    # a step outlier on either rail carries the figure past the fitted sum
    added[larger][4] += STEP
    fits[larger] = jitter.fit_ripple(jitter.midpoints(rises()), added[larger], RIPPLE)
    assert jitter.ripple_pp(RAILS, fits, added) > STEP


def test_one_step_outlier_in_the_vddd_run_shows():
    # fast: vdda near 1 ps and vddd near 2.5 ps p-p, and one vddd period a ring step long
    edges = rises()
    times = jitter.midpoints(edges)
    clean = [later - earlier for earlier, later in zip(edges, edges[1:])]
    analog = [period + shift for period, shift in zip(clean, sinusoid(times, 1e-12, 10.0))]
    digital = [period + shift for period, shift in zip(clean, sinusoid(times, 2.5e-12, -80.0))]
    digital[3] += STEP
    added = {"vdda": jitter.added_periods(clean, analog), "vddd": jitter.added_periods(clean, digital)}
    fits = {rail: jitter.fit_ripple(times, values, RIPPLE) for rail, values in added.items()}

    # the fit spreads the step over the cycle and reads under the 12 ps row
    assert jitter.worst_phase_pp(fits) < 12e-12
    assert jitter.ripple_pp(RAILS, fits, added) >= 19.5e-12


@pytest.mark.parametrize("garble", ["no rails", "fit missing", "periods missing", "empty", "extra", "nan"])
def test_garbled_ripple_inputs_fail(garble):
    fits, added = rail_runs(lambda times: sinusoid(times, 2e-12, 0.0), lambda times: sinusoid(times, 3e-12, 0.0))
    rails = RAILS
    if garble == "no rails":
        rails, fits, added = (), {}, {}
    elif garble == "fit missing":
        del fits["vddd"]
    elif garble == "periods missing":
        del added["vdda"]
    elif garble == "empty":
        added["vddd"] = []
    elif garble == "extra":
        fits["vss"], added["vss"] = fits["vdda"], added["vdda"]
    else:
        added["vdda"][2] = float("nan")
    with pytest.raises(WaveError):
        jitter.ripple_pp(rails, fits, added)
