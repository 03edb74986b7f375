"""The loop model against the transistor runs.

Two comparisons are made, and the worse one is the model's error.

Settling: the model is started from the settling run's state at release
(band, trim, the preset level on both filter nodes and the first measured
phase error) with no step. Each run's phase errors are divided by its own
first error, and the error is the largest difference between the two
normalised trajectories over every reference cycle of the transistor run,
in percent of the initial error. A model whose loop is too slow, too fast,
underdamped where the run is not, or that slips a cycle, fails it.

Step: the model is started twice from the ten-cycle runs' state (the lock
voltage on both nodes and the measured phase error), without and with the
20 ps reference step. The divider edge's movement with the step after ten
reference cycles is compared with the same difference of the two transistor
runs, in percent of the transistors' movement.
"""

import math


class AgreementError(Exception):
    pass


FIELDS = ("k", "ref", "fb", "error", "vctrl")


def parse_cycles(text):
    """Rows of the model's step output, one "cycle k ref_s fb_s error_s vctrl_v" line a reference cycle.

    Blank lines and lines starting with # are skipped; any other line is an
    error, as are cycles out of order and values that are not finite.
    """
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] != "cycle" or len(fields) != 6:
            raise AgreementError(f"model output line {number} is not a cycle line: {line.strip()[:80]}")
        try:
            values = [int(fields[1])] + [float(field) for field in fields[2:]]
        except ValueError:
            raise AgreementError(f"model output line {number} has a value that is not a number") from None
        if not all(math.isfinite(value) for value in values[1:]):
            raise AgreementError(f"model output line {number} has a value that is not finite")
        if values[0] != len(rows):
            raise AgreementError(f"model output line {number} is cycle {values[0]}, expected {len(rows)}")
        rows.append(dict(zip(FIELDS, values)))
    if not rows:
        raise AgreementError("the model printed no cycles")
    return rows


def trajectory_error_pct(transistor, model):
    """Largest difference of the two phase-error trajectories, each normalised by its first error, in percent."""
    if len(transistor) < 2:
        raise AgreementError("the transistor trajectory has fewer than two cycles")
    if len(model) < len(transistor):
        raise AgreementError(f"the model gave {len(model)} cycles for {len(transistor)} of the run")
    if transistor[0] == 0 or model[0] == 0:
        raise AgreementError("an initial phase error of zero cannot normalise a trajectory")
    return 100 * max(abs(t / transistor[0] - m / model[0]) for t, m in zip(transistor, model))


def moved(without, with_step, cycle):
    """How far the divider edge of one cycle moved with the step, from two model runs."""
    if min(len(without), len(with_step)) <= cycle:
        raise AgreementError(f"the model runs end before cycle {cycle}")
    return with_step[cycle]["fb"] - without[cycle]["fb"]


def step_error_pct(transistor_moved, model_moved):
    """Model's error on the step response, in percent of the transistors' movement."""
    if transistor_moved == 0:
        raise AgreementError("the transistor runs show no movement to compare with")
    return 100 * abs(model_moved - transistor_moved) / abs(transistor_moved)
