#!/usr/bin/env python3
"""Charge pump on its bias: up and down currents over the control window at the loop's trim.

The model and loop benches load this script for their own pump current and pfd runs.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import decks, pump, pump_runs, spice  # noqa: E402

spice.report_cpu()

KIT = ["BUFx2_ASAP7_75t_R"]
LOOP_TRIM = 7

# mean of each current over the last part of its window
MEASURE = 1.2e-9

# pfd run: three reference cycles at each skew, on time, fb late, fb early
GROUPS = 3
CYCLES = 3
COUNTED = 2
CYCLE_LEAD = 1e-9


def current_deck(corner, code, kit):
    return decks.standalone(spice.load_deck("pump_current", {"code": code}), corner, kit)


def measure_currents(corner, folder):
    """Up and down current at each level, in window order (middle, low end, high end), and idle power."""
    values = decks.run_parameters(folder, "pump", ["first_settle", "settle", "state"])
    windows = pump_runs.current_windows(values["first_settle"], values["settle"], values["state"])
    data = spice.waves(os.path.join(folder, "pump.txt"), ["ihold", "isupply"], windows[-1][2][1])
    rows, supply = pump_runs.currents(data["time"], data["ihold"], data["isupply"], windows, MEASURE)
    return rows, supply * corner.vdd


def measure_pfd(corner, folder):
    values = decks.run_parameters(folder, "pfd", ["start", "period", "tail"])
    start, period = values["start"], values["period"]
    edges = [start + k * period for k in range(GROUPS * CYCLES)]
    stop = edges[-1] + period - values["tail"]
    names = ["isense", "up", "dn", "ipfd", "icp", "ibias"]
    data = spice.waves(os.path.join(folder, "pfd.txt"), names, stop)
    time = data["time"]

    groups = [edges[group * CYCLES + CYCLES - COUNTED:(group + 1) * CYCLES] for group in range(GROUPS)]
    charges = pump_runs.charges(time, data["isense"], groups, period, CYCLE_LEAD)
    reset = pump_runs.reset_width(time, {name: data[name] for name in ("up", "dn")}, corner.vdd / 2,
                                  start - 0.5e-9, len(edges))
    power = pump_runs.powers(time, {name: data[name] for name in ("ipfd", "icp", "ibias")}, corner.vdd,
                             edges[1], edges[-1])
    return charges, reset, power


def trim_figures(currents):
    """Mismatch, mean currents and droop from the (up, down) pairs at the middle, low end and high end."""
    if len(currents) != 3:
        raise pump.PumpError(f"{len(currents)} window levels, expected 3")
    middle, low_end, high_end = (sum(pair) / 2 for pair in currents)
    return {"mismatch_pct": pump.worst_mismatch_pct(currents),
            "icp_mid_ua": middle * 1e6,
            "icp_low_end_ua": low_end * 1e6,
            "icp_high_end_ua": high_end * 1e6,
            "droop_mid_pct": pump.droop_pct([low_end, high_end], middle)}


def main():
    try:
        corner = spice.Corner()
        kit = spice.kit_cells(KIT, os.path.join(corner.folder, "kit_cells.sp"))
        folder = os.path.join(corner.folder, f"trim{LOOP_TRIM}")
        spice.run(folder, current_deck(corner, LOOP_TRIM, kit), "pump")
        currents, supply = measure_currents(corner, folder)
        found = trim_figures(currents)
    except (spice.SimulationError, spice.WaveError, pump.PumpError) as error:
        print(f"pump: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        spice.figure(name, value)
    spice.figure("idle_power_uw", supply * 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
