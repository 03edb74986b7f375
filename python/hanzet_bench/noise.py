"""Noise spectra from ngspice .noise, their white and flicker parts, and the reference path's estimate."""

import math

BOLTZMANN = 1.380649e-23


class NoiseError(Exception):
    pass


def read_ascii_raw(path):
    """Vectors of an ngspice ASCII raw file of real values, by name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None
    names, points, start = [], None, None
    for index, line in enumerate(lines):
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "real" not in line:
            raise NoiseError(f"{path}: only real raw files are read")
        elif line.startswith("Variables:"):
            position = index + 1
            while position < len(lines) and not lines[position].startswith("Values:"):
                fields = lines[position].split()
                if len(fields) >= 2:
                    names.append(fields[1])
                position += 1
            start = position + 1
            break
    if not names or points is None or start is None:
        raise NoiseError(f"{path}: no variables or point count")
    numbers = []
    for line in lines[start:]:
        fields = line.split()
        if not fields:
            continue
        # each point opens with its index
        if len(numbers) % len(names) == 0:
            fields = fields[1:]
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise NoiseError(f"{path}: bad value {field!r}") from None
            if not math.isfinite(value):
                raise NoiseError(f"{path}: value is not finite")
            numbers.append(value)
    if len(numbers) != points * len(names):
        raise NoiseError(f"{path}: {len(numbers)} values for {points} points of {len(names)} vectors")
    return {name: numbers[offset::len(names)] for offset, name in enumerate(names)}


def input_density(path):
    """Frequencies and the input-referred noise density squared (A^2/Hz or V^2/Hz) of a .noise raw file."""
    vectors = read_ascii_raw(path)
    for name in ("frequency", "inoise_spectrum"):
        if name not in vectors:
            raise NoiseError(f"{path}: no vector {name}")
    return vectors["frequency"], [value * value for value in vectors["inoise_spectrum"]]


def fit_flicker(frequencies, densities, low, high):
    """White level s and flicker corner fc of densities s (1 + fc/f) between low and high.

    Least squares on the relative error, which weighs every decade alike.
    """
    pairs = [(f, d) for f, d in zip(frequencies, densities) if low <= f <= high]
    if len(pairs) < 4:
        raise NoiseError(f"{len(pairs)} points between {low:.3g} and {high:.3g} Hz, at least 4 needed")
    if any(not d > 0 for _, d in pairs):
        raise NoiseError("a noise density is not positive")
    # minimise the sum of ((a + b/f) / d - 1)^2 over a and b
    saa = sab = sbb = sa = sb = 0.0
    for f, d in pairs:
        u, v = 1 / d, 1 / (f * d)
        saa += u * u
        sab += u * v
        sbb += v * v
        sa += u
        sb += v
    determinant = saa * sbb - sab * sab
    if determinant <= 0:
        raise NoiseError("the noise fit is singular")
    white = (sa * sbb - sb * sab) / determinant
    flicker = (saa * sb - sab * sa) / determinant
    if white <= 0:
        raise NoiseError(f"the fitted white level {white:.3g} is not positive")
    return white, max(flicker, 0.0) / white


def density_at(frequencies, densities, f):
    """Density at f, straight in log-log between the two measured points around it."""
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise NoiseError(f"{len(frequencies)} frequencies and {len(densities)} densities, at least 2 pairs needed")
    if any(not b > a for a, b in zip(frequencies, frequencies[1:])) or not frequencies[0] > 0:
        raise NoiseError("the noise frequencies do not rise from above 0")
    if any(not (d > 0 and math.isfinite(d)) for d in densities):
        raise NoiseError("a noise density is not positive and finite")
    # the sweep's own end points may differ from the nominal ones in the last digit
    tolerance = 1e-9
    if not frequencies[0] * (1 - tolerance) <= f <= frequencies[-1] * (1 + tolerance):
        raise NoiseError(f"{f:.4g} Hz is outside the measured {frequencies[0]:.4g} to {frequencies[-1]:.4g} Hz")
    above = next((k for k, value in enumerate(frequencies) if value >= f), len(frequencies) - 1)
    above = max(above, 1)
    f0, f1 = frequencies[above - 1], frequencies[above]
    d0, d1 = densities[above - 1], densities[above]
    return d0 * (d1 / d0) ** (math.log(f / f0) / math.log(f1 / f0))


def spectrum_table(frequencies, densities, low, high, per_decade):
    """(f, density) at per_decade points a decade from low to high, read off the measured spectrum."""
    if not 0 < low < high or per_decade < 1:
        raise NoiseError(f"bad table {low:.4g} to {high:.4g} Hz at {per_decade} points a decade")
    steps = round(per_decade * math.log10(high / low))
    grid = [low * 10 ** (k / per_decade) for k in range(steps + 1)]
    return [(f, density_at(frequencies, densities, f)) for f in grid]


def edge_jitter(temperature_c, capacitance, slope, stages):
    """Rms time jitter of a chain of logic stages from kT/C on each switching node (s)."""
    if not capacitance > 0 or not slope > 0 or not stages > 0:
        raise NoiseError(f"bad edge: {capacitance} F, {slope} V/s, {stages} stages")
    kelvin = temperature_c + 273.15
    return math.sqrt(stages * BOLTZMANN * kelvin / capacitance) / slope


def sampled_phase_noise(jitter, frequency):
    """Flat one-sided phase noise (rad^2/Hz) of an edge of rms jitter sampled once a cycle at frequency."""
    if not jitter >= 0 or not frequency > 0:
        raise NoiseError(f"bad jitter {jitter} s or frequency {frequency} Hz")
    return 2 * (2 * math.pi * frequency * jitter) ** 2 / frequency
