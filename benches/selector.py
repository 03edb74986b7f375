#!/usr/bin/env python3
"""Period synthesis on transistors: ring and bias at a fixed control voltage near 3.2 GHz, the
selector, the output buffer into 20 fF and the period accumulator in d_cosim."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import operating, restarts, spice, synthesis, waves  # noqa: E402

spice.report_cpu()

TARGET = 3.2e9
BUFFER = "BUFx2_ASAP7_75t_R"
MAX_STEP = 2e-12

# en rises once the ring has settled from its start run. Each run ends 0.75 ns after the last
# scheduled edge, which covers its high time and the bus read at its fall.
EN_TIME = synthesis.KICK_SETTLE
TAIL = 0.75e-9
FREQUENCY_MARGIN = 0.98
NSEL = 1

# one whole repeat of M from phase 0
CASES = {
    "fraction": {"word": (170, 2, 3), "periods": 3},
}

# Stops and restarts in one run. The first edge lies at position 32 and the second, after the
# start word, at 213 (sel 5, cycle 12), whose fall is captured at about the pc8 edge where the
# counter reads 15. In the first run en falls inside that high pulse (T3) and stays low for one
# reference period, the shortest stop that the logic makes, and idle must end the pulse before the
# restart. After the restart the port takes 110, 76 and 64. The fall of 213 then loads cycle 3
# over cycle 12 near that pc8 edge, and the two can mix into 15 (T1). 64 from sel 15 to sel 15
# puts the terminal count 49 steps after the edge before, the earliest of any legal word. Times
# are in ring cycles from the predicted edges. The first edge comes 2.5 to 3.5 ring cycles after
# en, so each event keeps half a cycle either side.
EVENT_WORD = (181, 0, 1)
RESTART_WORDS = (110, 76, 64)
FIRST_EDGE_CYCLES = 3.0
FIRST_EDGE_SPREAD = 0.5
STOP_AFTER = 1.0
STOP_TIME = 2.5e-9
WRITE_AFTER_START = 50e-12
WRITE_GAP = 1.3e-9
LEAST_PULSE = 500e-12
PERIOD_TOLERANCE = 4e-12


def tstop_for(case, frequency):
    """End of a run: en, at most 4.5 ring cycles to the first edge, the periods and the last fall."""
    word_k, word_b, word_m = CASES[case]["word"]
    periods = CASES[case]["periods"]
    steps = periods * word_k + (periods * word_b) // word_m + 1
    end = EN_TIME + (4.5 * 16 + steps) / (16 * frequency) + TAIL
    return round(end * 1e12) * 1e-12


def event_times(frequency):
    """Raw en as (time, level) corners, the word program and the end of the run, from the predicted edges."""
    cycle = 1 / frequency
    step = cycle / 16
    first = FIRST_EDGE_CYCLES * cycle

    stop = EN_TIME + first + EVENT_WORD[0] * step + STOP_AFTER * cycle
    start = stop + STOP_TIME
    writes = [start + WRITE_AFTER_START, start + WRITE_AFTER_START + WRITE_GAP,
              start + first + EVENT_WORD[0] * step + STOP_AFTER * cycle]
    program = [(0.0, *EVENT_WORD)] + [(moment, word, 0, 1) for moment, word in zip(writes, RESTART_WORDS)]

    steps = EVENT_WORD[0] + sum(RESTART_WORDS)
    last = start + (FIRST_EDGE_CYCLES + FIRST_EDGE_SPREAD) * cycle + steps * step / FREQUENCY_MARGIN
    levels = [(EN_TIME, 1), (stop, 0), (start, 1)]
    return levels, program, round((last + TAIL) * 1e12) * 1e-12


def event_schedules(step):
    """Periods that each run of the events deck must give, in s."""
    return [[EVENT_WORD[0] * step], [word * step for word in (EVENT_WORD[0], *RESTART_WORDS)]]


def en_source(levels, supply, edge=20e-12):
    """The deck's en source line for a list of (time, level) steps from 0 V."""
    points = ["0 0"]
    level_before = 0
    for moment, level in levels:
        points.append(f"{moment:.6g} {level_before * supply:.6g}")
        points.append(f"{moment + edge:.6g} {level * supply:.6g}")
        level_before = level
    return f"Vset_en set_en 0 pwl({' '.join(points)})"


def events_deck(deck, levels, supply):
    lines = deck.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith("Vset_en ")]
    if len(found) != 1:
        raise spice.SimulationError(f"the timing deck has {len(found)} en sources, one is needed")
    lines[found[0]] = en_source(levels, supply)
    return "\n".join(lines) + "\n"


def measure_events(data, supply):
    """Capture faults of the events run."""
    time, half = data["time"], supply / 2
    en_rises = synthesis.held_rises(time, data["en"], half)
    if len(en_rises) != 2:
        raise waves.WaveError(f"en rises {len(en_rises)} times, 2 are planned")
    stops = waves.crossings(time, data["en"], half, "fall", start=en_rises[0])
    starts = []
    for moment in en_rises:
        found = synthesis.held_rises(time, data["enable"], half, start=moment)
        if not found:
            raise waves.WaveError(f"the retimed enable never rises after {moment:.4g} s")
        starts.append(found[0])
    rises = waves.crossings(time, data["out"], half, "rise", start=starts[0])
    falls = waves.crossings(time, data["out"], half, "fall", start=rises[0] if rises else starts[0])
    pc0_rises = waves.crossings(time, data["pc0"], half, "rise", start=starts[0])
    p0_rises = waves.crossings(time, data["p0"], half, "rise", start=starts[0])
    step = waves.mean_period(p0_rises) / 16
    errors = restarts.capture_errors(starts, stops, rises, falls, pc0_rises, event_schedules(step),
                                     LEAST_PULSE, PERIOD_TOLERANCE)
    counts = restarts.first_cycles(starts, rises, pc0_rises)
    return {
        "errors": errors, "first_cycles": counts, "rises": len(rises),
        "high_min": min(waves.pulse_widths(rises, falls)),
        "low_min": min(waves.pulse_widths(falls, rises)),
    }


def main():
    try:
        corner = spice.Corner()
        kit = spice.kit_cells([BUFFER], os.path.join(corner.folder, "kit_cells.sp"))
        band, vctrl, expected = operating.middle_search(corner, kit, TARGET, MAX_STEP)
        start = operating.start_state(corner, kit, band, vctrl, MAX_STEP)

        jobs, plans = [], []
        for case, plan in CASES.items():
            folder = os.path.join(corner.folder, case)
            tstop = tstop_for(case, min(expected, TARGET) * FREQUENCY_MARGIN)
            values = {"band": band, "vctrl": f"{vctrl:.6g}", "nsel": NSEL, "en_time": f"{EN_TIME:.6g}",
                      "tstop": f"{tstop:.6g}", "max_step": f"{MAX_STEP:.3g}"}
            deck = synthesis.prepare(folder, corner, kit, [(0.0, *plan["word"])], values, start)
            jobs.append((folder, deck, "timing"))
            plans.append((folder, case, tstop))

        events_folder = os.path.join(corner.folder, "events")
        levels, program, events_stop = event_times(expected)
        values = {"band": band, "vctrl": f"{vctrl:.6g}", "nsel": NSEL, "en_time": f"{EN_TIME:.6g}",
                  "tstop": f"{events_stop:.6g}", "max_step": f"{MAX_STEP:.3g}"}
        deck = synthesis.prepare(events_folder, corner, kit, program, values, start)
        jobs.append((events_folder, events_deck(deck, levels, corner.vddd), "timing"))
        spice.run_many(jobs, corner.jobs)

        results = {}
        for folder, case, tstop in plans:
            data = spice.waves(os.path.join(folder, synthesis.WAVES), synthesis.PROBES, tstop)
            plan = CASES[case]
            results[case] = synthesis.measure(data, corner.vddd, plan["word"], plan["periods"])
        data = spice.waves(os.path.join(events_folder, synthesis.WAVES), synthesis.PROBES, events_stop)
        events = measure_events(data, corner.vddd)
    except (spice.SimulationError, waves.WaveError, operating.OperatingError) as error:
        print(f"selector bench failed: {error}", file=sys.stderr)
        return 1

    every = list(results.values())
    periods = [period for result in every for period in result["periods"]]
    delays = [delay for result in every for delay in result["delays"]]
    spice.figure("band", band)
    spice.figure("vctrl_v", vctrl)
    spice.figure("ring_ghz", 1 / results["fraction"]["ring_period"] / 1e9)
    spice.figure("step_ps", results["fraction"]["step"] * 1e12)
    spice.figure("periods", len(periods))
    spice.figure("period_min_ns", min(periods) * 1e9)
    spice.figure("period_max_ns", max(periods) * 1e9)
    spice.figure("period_error_ps", abs(waves.worst([e for r in every for e in r["errors"]])) * 1e12)
    spice.figure("mean_error_ps", abs(waves.worst([r["mean_error"] for r in every])) * 1e12)
    spice.figure("high_min_ps", min(h for r in every for h in r["highs"]) * 1e12)
    spice.figure("high_max_ps", max(h for r in every for h in r["highs"]) * 1e12)
    spice.figure("low_min_ps", min(t for r in every for t in r["lows"]) * 1e12)
    spice.figure("delay_max_ps", max(delays) * 1e12)
    spice.figure("delay_spread_ps", (max(delays) - min(delays)) * 1e12)
    spice.figure("first_edge_cycle_error", max(abs(r["first_cycle"] - 2) for r in every))
    spice.figure("out_edge_max_ps", max(e for r in every for e in r["edges"]) * 1e12)
    spice.figure("out_mhz", results["fraction"]["frequency"] / 1e6)
    for kind, moment in events["errors"]:
        print(f"capture fault: {kind} at {moment * 1e9:.4f} ns", file=sys.stderr)
    # a restart with no edge after it reads -1
    for number, count in enumerate(events["first_cycles"], 1):
        spice.figure(f"restart{number}_pc0_edges", -1 if count is None else count)
    spice.figure("event_edges", events["rises"])
    spice.figure("event_high_min_ps", events["high_min"] * 1e12)
    spice.figure("event_low_min_ps", events["low_min"] * 1e12)
    spice.figure("capture_errors", len(events["errors"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
