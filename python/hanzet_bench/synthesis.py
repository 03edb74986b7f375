"""Runs of the timing deck: its files, and the output periods against the accumulator's schedule."""

import math
import os
import re

from . import selection, waves
from .logic import acc_subcircuit
from .spice import load_deck, write_includes
from .waves import WaveError

DECK = "timing"
WAVES = "timing.txt"
PHASES = [f"p{k}" for k in range(16)]
BUS = ["sel0", "sel1", "sel2", "sel3", "cyc0", "cyc1", "cyc2", "cyc3"]

# the columns of the deck's wrdata line, in order
PROBES = ["clkout", "out", "en", "pc0", "enable"] + PHASES + BUS + ["i_selector", "i_outbuf"]

IDLE_POSITION = 32

# A run starts with the ring still, from an operating point or from initial conditions, and its
# rail away from where it runs, so the ring is off frequency until the rail's decoupling has
# settled (about 0.5 ns a time constant). Every run that reads the ring's frequency or the
# selector's periods waits this long first.
RAIL_SETTLE = 3.0e-9

# A run whose rail and bias come from a start run (start_conditions) waits less. Under uic the
# kit's devices leave their .ic voltages on the first step (vbp jumps by 0.4 V at slow), and the bias
# takes about 1 ns to come back, so the rail is held at its start through 1 Ohm until then. Without
# the hold the rail fell 20 mV and the ring took 3 ns to settle again.
START_HOLD = 1.0e-9
HOLD_OHMS = 1.0
KICK_SETTLE = 1.5e-9

# the rail's start when no start run is given
RAIL_START = ".ic v(xring.vring)={vdd-rail_drop}\n"

# nodes that a timing run takes from a start run of ring and bias: the bias, its outputs and bits,
# and the ring's rail and band lines, while the ring's phases keep their kick
START_BLOCKS = ("xbias.",)
START_NETS = ("vbn", "vbp", "ibias", "vpreset_low", "vpreset_mid", "vpreset_high", "bias_en", "band0", "band1",
              "band2", "xring.vring", "xring.line0", "xring.line1", "xring.line2")
START_NEEDED = ("xbias.", "vbn", "vbp", "xring.vring")
START_LINE = re.compile(r"^\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def start_conditions(text):
    """.ic lines of the timing deck from the node voltages that wrnodev wrote at the end of a start run."""
    lines, seen = [], set()
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = START_LINE.match(line.strip())
        if not match:
            raise WaveError(f"start node line {number} is not an .ic line: {line.strip()[:80]}")
        node = match.group(1).lower()
        try:
            volts = float(match.group(2))
        except ValueError:
            raise WaveError(f"start node line {number} has a value that is not a number") from None
        if not math.isfinite(volts):
            raise WaveError(f"start node line {number} has a value that is not finite")
        block = next((name for name in START_BLOCKS if node.startswith(name)), None)
        if block or node in START_NETS:
            seen.add(block or node)
            lines.append(f".ic v({node})={volts:.9g}")
    missing = [name for name in START_NEEDED if name not in seen]
    if missing:
        raise WaveError(f"the start run has no node {', '.join(name.rstrip('.') for name in missing)}")
    rail = next(line for line in lines if line.startswith(".ic v(xring.vring)=")).split("=")[1]
    lines.append(f"Vrail_holding rail_holding 0 pwl(0 1 {START_HOLD:.6g} 1 {START_HOLD + 20e-12:.6g} 0)")
    lines.append(f"Brail_hold xring.vring 0 i=v(rail_holding)*(v(xring.vring)-{rail})/{HOLD_OHMS:g}")
    return "\n".join(lines) + "\n"


def prepare(folder, corner, kit, program, values, start=None):
    """Deck text for one run in folder, with its include files and the accumulator written there.

    start holds the .ic lines of the rail and bias from start_conditions; without it the rail
    starts rail_drop below vdd and the bias from 0 V.
    """
    write_includes(folder, corner, kit)
    with open(os.path.join(folder, "acc.sp"), "w") as handle:
        handle.write(acc_subcircuit(program, folder, corner.root))
    with open(os.path.join(folder, "start.sp"), "w") as handle:
        handle.write(RAIL_START if start is None else start)
    return load_deck(DECK, values)


# A run that starts from initial conditions can pass a node through mid-rail for a few
# picoseconds while the kit buffers come up, so a rise counts only if it holds this long.
LEAST_HOLD = 100e-12


def held_rises(time, values, half, start=0.0):
    """Rises through half that stay above it for at least LEAST_HOLD (or to the end of the run)."""
    rises = waves.crossings(time, values, half, "rise", start=start)
    falls = waves.crossings(time, values, half, "fall", start=start)
    return [rise for rise in rises if not any(rise < fall < rise + LEAST_HOLD for fall in falls)]


def enable_time(data, supply):
    """First held rise of the selector's retimed enable after en's first held rise."""
    half = supply / 2
    en = held_rises(data["time"], data["en"], half)
    if not en:
        raise WaveError("en never rises")
    enable = held_rises(data["time"], data["enable"], half, start=en[0])
    if not enable:
        raise WaveError("the retimed enable never rises")
    return enable[0]


def output_rises(data, supply, count, node="out"):
    """Up to count rising edges of the output from the retimed enable on."""
    start = enable_time(data, supply)
    return waves.crossings(data["time"], data[node], supply / 2, "rise", start=start)[:count]


def measure(data, supply, word, wanted):
    """Figures of up to wanted output periods of one run.

    Every period that the run holds is measured, up to wanted, so a run that
    ends early or drops edges shows as fewer periods, not as a failure.
    """
    time, half = data["time"], supply / 2
    word_k, word_b, word_m = word
    start = enable_time(data, supply)
    rises = waves.crossings(time, data["out"], half, "rise", start=start)
    falls = waves.crossings(time, data["out"], half, "fall", start=start)
    selector_rises = waves.crossings(time, data["clkout"], half, "rise", start=start)
    selector_falls = waves.crossings(time, data["clkout"], half, "fall", start=start)

    # a period counts once its closing edge and the bus read at its opening fall are there
    count = min(len(rises), len(selector_rises)) - 1
    count = min(count, wanted)
    while count > 0 and not any(fall > selector_rises[count - 1] for fall in selector_falls):
        count -= 1
    if count < 2:
        raise WaveError(f"{count} output periods after the enable, at least two are needed")
    rises = rises[:count + 1]
    selector_rises = selector_rises[:count + 1]

    # the ring's own step over the measured span
    p0_rises = waves.crossings(time, data["p0"], half, "rise", start=start, stop=rises[-1])
    ring_period = waves.mean_period(p0_rises)
    step = ring_period / 16

    # schedule as the accumulator presented it at each falling edge
    bits = [data[name] for name in BUS]
    idle = selection.bus_value(time, bits, start, supply)
    if selection.position(idle & 15, idle >> 4) != IDLE_POSITION:
        raise WaveError(f"the accumulator presents position {selection.position(idle & 15, idle >> 4)} "
                        f"while idle")
    positions = [IDLE_POSITION]
    for rise in selector_rises[:-1]:
        fall = next(moment for moment in selector_falls if moment > rise)
        code = selection.bus_value(time, bits, fall, supply)
        positions.append(selection.position(code & 15, code >> 4))
    lengths = selection.scheduled_lengths(positions)
    if any(length not in (word_k, word_k + 1) for length in lengths):
        raise WaveError(f"scheduled lengths {lengths} do not follow the word {word_k} + {word_b}/{word_m}")

    periods = waves.differences(rises)
    errors = selection.period_errors(rises, lengths, step)
    mean_error = selection.repeat_mean_error(periods, word_k + word_b / word_m, word_m, step)

    # the first edge falls on p0 as the counter reaches 2
    pc0_rises = waves.crossings(time, data["pc0"], half, "rise", start=start, stop=selector_rises[0])
    phase_rises = {k: waves.crossings(time, data[f"p{k}"], half, "rise") for k in range(16)}
    delays = selection.phase_delays(selector_rises, [position % 16 for position in positions],
                                    phase_rises, ring_period)

    highs = waves.pulse_widths(rises, falls)
    lows = waves.pulse_widths(falls, rises[1:])
    low, high = 0.1 * supply, 0.9 * supply
    first, last = rises[0] - step, rises[-1]
    out_time = [t for t in time if first <= t <= last]
    out_value = [v for t, v in zip(time, data["out"]) if first <= t <= last]
    edges = (selection.transition_times(out_time, out_value, low, high, "rise")
             + selection.transition_times(out_time, out_value, low, high, "fall"))
    if len(edges) < 2 * count:
        raise WaveError(f"{len(edges)} timed output edges for {count} periods")

    return {
        "ring_period": ring_period, "step": step, "periods": periods, "errors": errors,
        "mean_error": mean_error, "delays": delays, "first_cycle": len(pc0_rises),
        "highs": highs, "lows": lows, "edges": edges, "rises": rises, "positions": positions,
        "frequency": 1 / waves.mean_period(rises),
    }
