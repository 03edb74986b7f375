"""Input-referred noise of the ring's control path and its share of integrated jitter."""

import math


class NoiseError(Exception):
    pass


# the loop of the architecture: crossover near 6 MHz, zero a fifth below it, pole five times above
CROSSOVER = 6e6
ZERO_RATIO = 5.0
POLE_RATIO = 5.0

BAND = (1e5, 2e8)


def check_spectrum(frequency, density):
    if len(frequency) != len(density) or len(frequency) < 2:
        raise NoiseError("a spectrum needs two or more points and one density a frequency")
    for value in list(frequency) + list(density):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NoiseError(f"bad value {value!r} in a spectrum")
    if min(frequency) <= 0 or min(density) < 0:
        raise NoiseError("frequencies must be positive and densities not negative")
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise NoiseError("frequencies must rise")


def error_transfer(frequency, crossover=CROSSOVER, zero_ratio=ZERO_RATIO, pole_ratio=POLE_RATIO):
    """Magnitude of the loop's error transfer 1 / (1 + G) of a type-2, third-order loop."""
    zero, pole, cross = (2 * math.pi * crossover / zero_ratio, 2 * math.pi * crossover * pole_ratio,
                         2 * math.pi * crossover)

    def loop_gain(omega):
        s = 1j * omega
        return (1 + s / zero) / (s * s * (1 + s / pole))

    gain = 1 / abs(loop_gain(cross))
    return abs(1 / (1 + gain * loop_gain(2 * math.pi * frequency)))


def interpolate(frequency, density, point):
    """Density at point, straight on log-log axes between samples."""
    if not frequency[0] <= point <= frequency[-1]:
        raise NoiseError(f"{point:.4g} Hz is outside the spectrum ({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    for index in range(1, len(frequency)):
        if point <= frequency[index]:
            low, high = index - 1, index
            break
    if density[low] <= 0 or density[high] <= 0:
        return density[low] + (density[high] - density[low]) * (point - frequency[low]) / (
            frequency[high] - frequency[low])
    share = math.log(point / frequency[low]) / math.log(frequency[high] / frequency[low])
    return math.exp(math.log(density[low]) + share * math.log(density[high] / density[low]))


def jitter_rms(frequency, density, kvco, f0, band=BAND, steps=2000, transfer=error_transfer):
    """rms timing jitter in seconds from a control-voltage noise density in V per root hertz.

    The phase density is S_v (2 pi Kvco / 2 pi f)^2 |E|^2 in rad^2/Hz, integrated over the band
    on a log grid, and the jitter is the rms phase over 2 pi f0.
    """
    check_spectrum(frequency, density)
    if kvco <= 0 or f0 <= 0:
        raise NoiseError("Kvco and f0 must be positive")
    low, high = band
    total = 0.0
    previous = None
    for step in range(steps + 1):
        point = low * (high / low) ** (step / steps)
        value = interpolate(frequency, density, point) ** 2 * (kvco / point) ** 2 * transfer(point) ** 2
        if previous is not None:
            total += (previous[1] + value) / 2 * (point - previous[0])
        previous = (point, value)
    return math.sqrt(total) / (2 * math.pi * f0)


def white_and_corner(frequency, density, white_band=(3e6, 3e7)):
    """White level (the median density in white_band) and the flicker corner, where the power
    density is twice the white level, found downward from white_band."""
    check_spectrum(frequency, density)
    inside = sorted(value for point, value in zip(frequency, density) if white_band[0] <= point <= white_band[1])
    if not inside:
        raise NoiseError("no point of the spectrum lies in the white band")
    white = inside[len(inside) // 2]
    level = white * math.sqrt(2)
    points = [(point, value) for point, value in zip(frequency, density) if point <= white_band[0]]
    for (upper, upper_value), (lower, lower_value) in zip(points[::-1], points[::-1][1:]):
        if lower_value >= level > upper_value:
            share = math.log(level / upper_value) / math.log(lower_value / upper_value)
            return white, upper * (lower / upper) ** share
    if points and points[0][1] < level:
        return white, 0.0
    raise NoiseError("the flicker corner lies outside the spectrum")
