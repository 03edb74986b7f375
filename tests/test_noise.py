import math

import pytest

from hanzet_bench.noise import NoiseError, error_transfer, interpolate, jitter_rms, white_and_corner

GRID = [10 ** (3 + k / 10) for k in range(71)]


def flat(_frequency):
    return 1.0


def test_white_noise_without_the_loop_matches_the_integral():
    # 60 nV/rtHz at 1.5 GHz/V from 100 kHz to 200 MHz: sqrt(S K^2 (1/f1 - 1/f2)) / (2 pi f0)
    density = [60e-9] * len(GRID)
    expected = math.sqrt((60e-9 * 1.5e9) ** 2 * (1 / 1e5 - 1 / 2e8)) / (2 * math.pi * 3.2e9)
    assert jitter_rms(GRID, density, 1.5e9, 3.2e9, transfer=flat) == pytest.approx(expected, rel=2e-3)
    assert expected == pytest.approx(14.15e-12, rel=1e-3)


def test_flicker_adds_its_own_integral():
    corner = 2e5
    density = [60e-9 * math.sqrt(1 + corner / f) for f in GRID]
    white = 1 / 1e5 - 1 / 2e8
    flicker = corner / 2 * (1 / 1e5 ** 2 - 1 / 2e8 ** 2)
    expected = 60e-9 * 1.5e9 * math.sqrt(white + flicker) / (2 * math.pi * 3.2e9)
    assert jitter_rms(GRID, density, 1.5e9, 3.2e9, transfer=flat) == pytest.approx(expected, rel=5e-3)


def test_jitter_scales_with_density_and_gain_and_falls_with_f0():
    density = [40e-9] * len(GRID)
    base = jitter_rms(GRID, density, 1.0e9, 3.2e9)
    assert jitter_rms(GRID, [2 * value for value in density], 1.0e9, 3.2e9) == pytest.approx(2 * base)
    assert jitter_rms(GRID, density, 2.0e9, 3.2e9) == pytest.approx(2 * base)
    assert jitter_rms(GRID, density, 1.0e9, 6.4e9) == pytest.approx(base / 2)


def test_error_transfer_of_the_loop():
    # at the crossover |G| = 1 and G lies at -180 + atan(5) - atan(1/5) degrees, so |E| = 1/|1 + G| = 0.9014
    assert error_transfer(6e6) == pytest.approx(0.9014, abs=1e-3)
    # high pass: small well inside the loop, one far outside, a little peaking between
    assert error_transfer(1e5) < 0.01
    assert error_transfer(1e5) < error_transfer(1e6) < error_transfer(6e6)
    assert error_transfer(2e9) == pytest.approx(1.0, abs=1e-3)
    peak = max(error_transfer(f) for f in GRID)
    assert 1.05 < peak < 1.3


def test_the_loop_takes_most_of_the_low_frequency_noise():
    low = [100e-9 if f < 1e6 else 0.0 for f in GRID]
    high = [100e-9 if f >= 1e6 else 0.0 for f in GRID]
    assert jitter_rms(GRID, low, 1.5e9, 3.2e9) < 0.2 * jitter_rms(GRID, high, 1.5e9, 3.2e9)


def test_white_level_and_flicker_corner():
    for corner in (5e4, 2e5):
        density = [30e-9 * math.sqrt(1 + corner / f) for f in GRID]
        white, found = white_and_corner(GRID, density)
        assert white == pytest.approx(30e-9, rel=0.02)
        assert found == pytest.approx(corner, rel=0.1)


def test_no_corner_inside_the_spectrum_is_zero_and_a_corner_below_it_fails():
    white, corner = white_and_corner(GRID, [30e-9] * len(GRID))
    assert (white, corner) == (pytest.approx(30e-9), 0.0)
    rising = [30e-9 * math.sqrt(1 + 1e9 / f) for f in GRID]
    with pytest.raises(NoiseError):
        white_and_corner(GRID, rising)


def test_interpolation_on_log_axes():
    assert interpolate([1e3, 1e5], [1e-6, 1e-8], 1e4) == pytest.approx(1e-7)
    with pytest.raises(NoiseError):
        interpolate([1e3, 1e5], [1e-6, 1e-8], 1e6)


@pytest.mark.parametrize("frequency, density", [
    ([], []),
    ([1e3], [1e-8]),
    ([1e3, 1e4], [1e-8]),
    ([1e3, 1e4], [1e-8, float("nan")]),
    ([1e4, 1e3], [1e-8, 1e-8]),
    ([0.0, 1e3], [1e-8, 1e-8]),
    ([1e3, 1e4], ["1e-8", 1e-8]),
])
def test_missing_or_garbled_spectrum_fails(frequency, density):
    with pytest.raises(NoiseError):
        jitter_rms(frequency, density, 1.5e9, 3.2e9)


def test_band_outside_the_spectrum_or_bad_gain_fails():
    short = [f for f in GRID if f < 1e8]
    with pytest.raises(NoiseError):
        jitter_rms(short, [30e-9] * len(short), 1.5e9, 3.2e9)
    with pytest.raises(NoiseError):
        jitter_rms(GRID, [30e-9] * len(GRID), 0.0, 3.2e9)
