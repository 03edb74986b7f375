"""The loop model's parameter file, and the figures that its analyse command prints."""

import math
import re

SCALARS = ["temperature_c", "vdd", "reference_hz", "bias_pole_hz", "trim_codes", "divider_delay_s",
           "pfd_reset_s", "pfd_charge_c", "leak_a", "target_crossover_hz", "kvco_error"]
PAIRS = ["window_v", "drift_v", "ring_noise", "pump_noise"]
BANDS = 8
LEAST_TRIMS = 3

# entries that only the analysis reads, which a file of step scope leaves out with the noises
SCOPES = ("analysis", "step")
ANALYSIS_ONLY = {"target_crossover_hz", "kvco_error", "drift_v", "ring_noise", "pump_noise"}
SOURCES = ["ring", "pump", "bias", "filter", "reference"]
ANALYSIS = ["bw_min_mhz", "bw_max_mhz", "pm_min_deg", "jitter_rms_ps", "spur_dbc"]


class ModelFileError(Exception):
    pass


def number(value, key):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelFileError(f"{key}: {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelFileError(f"{key}: {value} is not finite")
    return f"{value:.6g}"


def spectrum_text(points, key):
    """A table of (f, density) pairs, frequency rising and every density positive."""
    try:
        points = [(float(f), float(density)) for f, density in points]
    except (TypeError, ValueError):
        raise ModelFileError(f"{key} is not a list of frequency, density pairs") from None
    if len(points) < 2:
        raise ModelFileError(f"{key} has {len(points)} points, at least 2 needed")
    if any(not f > 0 or not density > 0 for f, density in points):
        raise ModelFileError(f"{key} has a frequency or density that is not positive")
    if any(not f1 > f0 for (f0, _), (f1, _) in zip(points, points[1:])):
        raise ModelFileError(f"{key} frequencies do not rise")
    return " ".join(f"{number(f, key)} {number(density, key)}" for f, density in points)


def parameter_text(values, comments=(), scope="analysis"):
    """Text of a parameter file from a dict of entries, checked as the model checks it.

    values holds corner (a word), the scalars, the pairs, filter (r, c1, c2),
    bias_noise [(f, density), ...],
    bands {band: [(vctrl, frequency), ...]}, trims {code: [(vctrl, up, down), ...]},
    reference_noise and optionally selector_delay_s, preset_v (low, mid, high) and
    preset_settle_s. A file of step scope leaves out the noises, the drift and
    the trim rule's targets, and needs one band and one trim code at least.
    """
    if scope not in SCOPES:
        raise ModelFileError(f"scope {scope!r} is not one of {', '.join(SCOPES)}")
    analysis = scope == "analysis"
    lines = [f"# {comment}" for comment in comments]
    corner = values.get("corner")
    if not isinstance(corner, str) or not re.fullmatch(r"\w+", corner):
        raise ModelFileError(f"corner: {corner!r} is not one word")
    lines.append(f"corner {corner}")
    for key in SCALARS:
        if not analysis and key in ANALYSIS_ONLY:
            continue
        if key not in values:
            raise ModelFileError(f"{key} is missing")
        lines.append(f"{key} {number(values[key], key)}")
    for key in PAIRS + ["filter"]:
        if not analysis and key in ANALYSIS_ONLY:
            continue
        entry = values.get(key)
        size = 3 if key == "filter" else 2
        if entry is None or len(entry) != size:
            raise ModelFileError(f"{key} needs {size} numbers")
        lines.append(f"{key} " + " ".join(number(item, key) for item in entry))
    if analysis:
        if values.get("bias_noise") is None:
            raise ModelFileError("bias_noise is missing")
        lines.append("bias_noise " + spectrum_text(values["bias_noise"], "bias_noise"))
    low, high = values["window_v"]
    if not 0 < low < high < values["vdd"]:
        raise ModelFileError(f"window_v {low} to {high} does not lie inside the rail")
    if analysis:
        if "reference_noise" not in values:
            raise ModelFileError("reference_noise is missing")
        lines.append(f"reference_noise {number(values['reference_noise'], 'reference_noise')}")
    if "selector_delay_s" in values:
        lines.append(f"selector_delay_s {number(values['selector_delay_s'], 'selector_delay_s')}")
    if "preset_v" in values:
        levels = values["preset_v"]
        if len(levels) != 3 or not 0 < levels[0] < levels[1] < levels[2] < values["vdd"]:
            raise ModelFileError(f"preset_v {levels} is not three rising levels inside the rail")
        lines.append("preset_v " + " ".join(number(level, "preset_v") for level in levels))
    if "preset_settle_s" in values:
        if not float(values["preset_settle_s"]) > 0:
            raise ModelFileError("preset_settle_s must be positive")
        lines.append(f"preset_settle_s {number(values['preset_settle_s'], 'preset_settle_s')}")

    bands = values.get("bands", {})
    if analysis and sorted(bands) != list(range(BANDS)):
        raise ModelFileError(f"bands {sorted(bands)} are not 0 to {BANDS - 1}")
    if not bands or not set(bands) <= set(range(BANDS)):
        raise ModelFileError(f"bands {sorted(bands)} are not one or more of 0 to {BANDS - 1}")
    for band in sorted(bands):
        points = sorted(bands[band])
        if len(points) < 4:
            raise ModelFileError(f"band {band} has {len(points)} points, at least 4 needed")
        if any(not f > 0 for _, f in points):
            raise ModelFileError(f"band {band} has a frequency that is not positive")
        lines.append(f"band {band} " + " ".join(f"{number(v, 'band')} {number(f, 'band')}" for v, f in points))

    trims = values.get("trims", {})
    least = LEAST_TRIMS if analysis else 1
    if len(trims) < least:
        raise ModelFileError(f"{len(trims)} trim codes, at least {least} needed")
    for code in sorted(trims):
        if not 0 <= code < values["trim_codes"]:
            raise ModelFileError(f"trim code {code} is outside 0 to {values['trim_codes'] - 1}")
        points = sorted(trims[code])
        if any(not up > 0 or not down > 0 for _, up, down in points):
            raise ModelFileError(f"trim {code} has a current that is not positive")
        lines.append(f"trim {code} " + " ".join(
            f"{number(v, 'trim')} {number(up, 'trim')} {number(down, 'trim')}" for v, up, down in points))
    return "\n".join(lines) + "\n"


FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def analysis(text):
    """Figures of the model's analyse output, with every required one present and finite."""
    found, cases = {}, 0
    for line in text.splitlines():
        if line.startswith("case "):
            cases += 1
            continue
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = number(match.group(2), match.group(1))
    wanted = ANALYSIS + [f"jitter_share_{source}_pct" for source in SOURCES]
    missing = [name for name in wanted if name not in found]
    if missing:
        raise ModelFileError(f"the model printed no {', '.join(missing)}")
    if not cases:
        raise ModelFileError("the model printed no case")
    return {name: float(found[name]) for name in wanted}, cases
