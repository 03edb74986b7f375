"""Readers of the sign-off run folders for the datasheet's plots."""

import csv
import math
import os
import re
import statistics
import tomllib

from . import loopfit, waves
from .waves import WaveError


class PlotDataError(Exception):
    pass


TUNING_COLUMNS = ["corner", "band", "vctrl_v", "frequency_ghz", "ring_power_mw"]
BANDS = list(range(8))
WINDOW_MARGIN = 0.15

# where the loop bench's settling run leaves its waves, inside the corner's run folder
SETTLE_RUN = dict(folder="settle", waves="settle.txt", deck="settle.sp", stop="settle.stop",
                  vectors=["ref", "fb", "vctrl", "vint", "vbp"])

NOISE_SOURCES = ["ring", "pump", "bias", "filter", "reference", "total"]

SPICE_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def finite(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotDataError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotDataError(f"{where}: {text!r} is not finite")
    return value


def spice_number(text, where):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise PlotDataError(f"{where}: {text!r} is not a SPICE number")
    return finite(match.group(1), where) * SPICE_SUFFIXES.get(match.group(2), 1.0)


# ring bench

def read_tuning(path):
    """Corner name and the curves of a ring bench's tuning.csv.

    The curves are a dict from band to (vctrl in V, frequency in GHz) pairs in
    rising vctrl. Every band of BANDS must be there with two points or more.
    """
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise PlotDataError(f"cannot read {path}: {error}") from None
    if not rows or rows[0] != TUNING_COLUMNS:
        raise PlotDataError(f"{path}: header is not {','.join(TUNING_COLUMNS)}")

    corners, curves = set(), {}
    for number, row in enumerate(rows[1:], 2):
        where = f"{path}:{number}"
        if not row:
            continue
        if len(row) != len(TUNING_COLUMNS):
            raise PlotDataError(f"{where}: {len(row)} columns, expected {len(TUNING_COLUMNS)}")
        try:
            band = int(row[1])
        except ValueError:
            raise PlotDataError(f"{where}: band {row[1]!r} is not a whole number") from None
        vctrl = finite(row[2], where)
        frequency = finite(row[3], where)
        if frequency <= 0:
            raise PlotDataError(f"{where}: frequency {frequency} is not positive")
        corners.add(row[0])
        curves.setdefault(band, []).append((vctrl, frequency))

    if len(corners) != 1:
        raise PlotDataError(f"{path}: expected one corner, found {sorted(corners)}")
    if sorted(curves) != BANDS:
        raise PlotDataError(f"{path}: bands {sorted(curves)}, expected {BANDS}")
    for band, points in curves.items():
        points.sort()
        levels = [vctrl for vctrl, _ in points]
        if len(set(levels)) != len(levels) or len(levels) < 2:
            raise PlotDataError(f"{path}: band {band} needs two or more distinct vctrl points")
    return corners.pop(), curves


def control_windows(limits_path):
    """Control window (low, high in V) of each corner, from the corners' vdd in the limits file."""
    try:
        with open(limits_path, "rb") as handle:
            settings = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotDataError(f"cannot read {limits_path}: {error}") from None
    windows = {}
    for corner in settings.get("corner", []):
        try:
            windows[corner["name"]] = (WINDOW_MARGIN, float(corner["vdd"]) - WINDOW_MARGIN)
        except (KeyError, TypeError, ValueError):
            raise PlotDataError(f"{limits_path}: a corner without a name or vdd") from None
    if not windows:
        raise PlotDataError(f"{limits_path}: no corners")
    return windows


# loop bench, settling run

def deck_parameters(deck_path, names):
    """Values of a deck's .param lines for the given names; each must be there."""
    try:
        with open(deck_path) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotDataError(f"cannot read {deck_path}: {error}") from None
    values = {}
    for name in names:
        match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise PlotDataError(f"{deck_path}: no .param {name} line")
        values[name] = spice_number(match.group(1), deck_path)
    return values


def stop_time(path):
    """Time reached by a run made in chunks, from the stop file that it leaves."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotDataError(f"cannot read {path}: {error}") from None
    match = re.search(r"^reached = (\S+)$", text, re.MULTILINE)
    if not match:
        raise PlotDataError(f"{path}: no reached line")
    return finite(match.group(1), path)


def read_settling(corner_folder):
    """Phase errors per reference cycle and the vctrl trace of the loop bench's settling run.

    The run must reach the time at which the bench stopped it. Each reference edge after release is
    paired with the nearest divider edge, and the error is divider minus
    reference (positive when the divider is late). Edges are taken at the
    middle of the reference's swing. The last reference edge is left out when
    no divider edge follows it within the run. vctrl_means holds the mean
    vctrl over each reference period between those edges.
    """
    folder = os.path.join(corner_folder, SETTLE_RUN["folder"])
    release = deck_parameters(os.path.join(folder, SETTLE_RUN["deck"]), ["release"])["release"]
    reached = stop_time(os.path.join(folder, SETTLE_RUN["stop"]))
    try:
        data = waves.read_wrdata(os.path.join(folder, SETTLE_RUN["waves"]), SETTLE_RUN["vectors"])
    except WaveError as error:
        raise PlotDataError(str(error)) from None

    # ngspice can stop short and still exit 0
    if data["time"][-1] < reached * (1 - 1e-6):
        raise PlotDataError(f"{folder}: the run ends at {data['time'][-1]:.4g} s, before {reached:.4g} s")

    low, high = min(data["ref"]), max(data["ref"])
    if high - low < 0.1:
        raise PlotDataError(f"{folder}: the reference swings {high - low:.3g} V")
    level = (low + high) / 2
    references = waves.crossings(data["time"], data["ref"], level, "rise", release)
    feedbacks = waves.crossings(data["time"], data["fb"], level, "rise", release)
    if len(references) < 2 or not feedbacks:
        raise PlotDataError(f"{folder}: {len(references)} reference and {len(feedbacks)} divider edges after release")

    period = statistics.median(waves.differences(references))
    references = [edge for edge in references if edge < feedbacks[-1] - period / 2]
    if not references:
        raise PlotDataError(f"{folder}: no reference edge before the last divider edge")
    errors = loopfit.edge_errors(references, feedbacks)
    means = [waves.mean_over(data["time"], data["vctrl"], start, stop)
             for start, stop in zip(references, references[1:])]
    return {"release": release, "period": period, "edges": references, "errors": errors,
            "time": data["time"], "vctrl": data["vctrl"], "vctrl_means": means}


# model

def read_noise(text, source="noise output"):
    """Phase noise lines of build/hanzet_model noise, by source in dBc/Hz.

    Returns a dict with 'f_hz' and one list for each of NOISE_SOURCES. Every
    non-blank line must be a noise line, and the frequencies must rise.
    """
    result = {"f_hz": []}
    result.update((name, []) for name in NOISE_SOURCES)
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        where = f"{source}:{number}"
        if fields[0] != "noise" or len(fields) != 2 + len(NOISE_SOURCES):
            raise PlotDataError(f"{where}: not a noise line: {line.strip()!r}")
        values = [finite(field, where) for field in fields[1:]]
        if result["f_hz"] and values[0] <= result["f_hz"][-1]:
            raise PlotDataError(f"{where}: frequency does not rise")
        result["f_hz"].append(values[0])
        for name, value in zip(NOISE_SOURCES, values[1:]):
            result[name].append(value)
    if len(result["f_hz"]) < 2:
        raise PlotDataError(f"{source}: fewer than two noise lines")
    return result
