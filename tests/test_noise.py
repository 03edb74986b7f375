import math
import os

import pytest

from hanzet_bench import noise
from hanzet_bench.noise import NoiseError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_raw_file_gives_the_input_density():
    frequencies, densities = noise.input_density(os.path.join(CASES, "noise_five.raw"))
    assert frequencies == pytest.approx([1e3, 1e5, 1e7, 1e9, 1e11])
    assert densities[0] == pytest.approx(2e-23 * 101)
    assert densities[-1] == pytest.approx(2e-23 * (1 + 1e-6))


def test_truncated_or_missing_raw_file_fails(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_ascii_raw(os.path.join(CASES, "noise_truncated.raw"))
    with pytest.raises(NoiseError):
        noise.read_ascii_raw(str(tmp_path / "none.raw"))
    text = open(os.path.join(CASES, "noise_five.raw")).read().replace("inoise_spectrum", "other")
    (tmp_path / "renamed.raw").write_text(text)
    with pytest.raises(NoiseError):
        noise.input_density(str(tmp_path / "renamed.raw"))
    (tmp_path / "bad.raw").write_text(text.replace("4.494441010848846e-11", "4.49x"))
    with pytest.raises(NoiseError):
        noise.read_ascii_raw(str(tmp_path / "bad.raw"))


def test_flicker_fit_recovers_white_level_and_corner():
    frequencies = [10 ** (3 + k / 10) for k in range(51)]
    densities = [3e-23 * (1 + 2e5 / f) for f in frequencies]
    white, corner = noise.fit_flicker(frequencies, densities, 1e3, 1e8)
    assert white == pytest.approx(3e-23, rel=1e-6)
    assert corner == pytest.approx(2e5, rel=1e-6)


def test_flicker_fit_uses_only_its_band():
    frequencies = [10 ** (3 + k / 10) for k in range(71)]
    densities = [3e-23 * (1 + 2e5 / f) * (5 if f > 1e8 else 1) for f in frequencies]
    white, _ = noise.fit_flicker(frequencies, densities, 1e3, 1e8)
    assert white == pytest.approx(3e-23, rel=1e-6)


def test_flicker_fit_refuses_bad_input():
    with pytest.raises(NoiseError):
        noise.fit_flicker([1e3, 1e4, 1e5], [1, 1, 1], 1e3, 1e8)
    with pytest.raises(NoiseError):
        noise.fit_flicker([1e3, 1e4, 1e5, 1e6], [1, 1, 0, 1], 1e3, 1e8)


def test_spectrum_table_reads_the_measured_points_log_log():
    frequencies = [1e3, 1e5, 1e7, 1e9]
    densities = [4e-13, 4e-13, 4e-17, 1e-18]
    table = noise.spectrum_table(frequencies, densities, 1e3, 1e9, 10)
    assert len(table) == 61
    assert table[0] == pytest.approx((1e3, 4e-13))
    assert table[-1] == pytest.approx((1e9, 1e-18))
    for f, density in table:
        if 1e5 <= f <= 1e7:
            assert density == pytest.approx(4e-13 * (f / 1e5) ** -2, rel=1e-9)
    assert noise.density_at(frequencies, densities, 1e6) == pytest.approx(4e-15, rel=1e-12)
    assert noise.density_at(frequencies, densities, 1e8) == pytest.approx(2e-18, rel=1e-12)


def test_spectrum_table_from_the_raw_file():
    frequencies, densities = noise.input_density(os.path.join(CASES, "noise_five.raw"))
    table = noise.spectrum_table(frequencies, densities, 1e3, 1e9, 1)
    assert [f for f, _ in table] == pytest.approx([10.0 ** k for k in range(3, 10)])
    assert table[2][1] == pytest.approx(math.sqrt(2e-23 * 101 * 2e-23 * 2), rel=1e-9)
    assert table[4][1] == pytest.approx(2e-23 * (1 + 1e-2), rel=1e-9)


def test_spectrum_table_refuses_bad_input():
    frequencies = [1e3, 1e5, 1e7, 1e9]
    with pytest.raises(NoiseError):
        noise.spectrum_table(frequencies, [1, 1, 1, 1], 1e3, 1e10, 10)
    with pytest.raises(NoiseError):
        noise.spectrum_table(frequencies, [1, 1, 1, 1], 1e2, 1e9, 10)
    with pytest.raises(NoiseError):
        noise.spectrum_table(frequencies, [1, 0, 1, 1], 1e3, 1e9, 10)
    with pytest.raises(NoiseError):
        noise.spectrum_table(frequencies, [1, 1, math.nan, 1], 1e3, 1e9, 10)
    with pytest.raises(NoiseError):
        noise.spectrum_table([1e3, 1e7, 1e5, 1e9], [1, 1, 1, 1], 1e3, 1e9, 10)
    with pytest.raises(NoiseError):
        noise.spectrum_table(frequencies, [1, 1, 1], 1e3, 1e9, 10)
    with pytest.raises(NoiseError):
        noise.density_at([1e3], [1], 1e3)


def test_edge_jitter_and_its_phase_noise():
    jitter = noise.edge_jitter(25.0, 1.5e-16, 4e10, 4)
    assert jitter == pytest.approx(math.sqrt(4 * 1.380649e-23 * 298.15 / 1.5e-16) / 4e10)
    assert noise.edge_jitter(25.0, 3e-16, 4e10, 4) == pytest.approx(jitter / math.sqrt(2))
    assert noise.sampled_phase_noise(1e-12, 4e8) == pytest.approx(2 * (2 * math.pi * 4e8 * 1e-12) ** 2 / 4e8)
    with pytest.raises(NoiseError):
        noise.edge_jitter(25.0, 0.0, 4e10, 4)
    with pytest.raises(NoiseError):
        noise.sampled_phase_noise(1e-12, 0)
