#!/usr/bin/env python3
"""Charge pump on its bias: currents over the window and trim, a pfd transient, and the filter preset."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import decks, pump, pump_runs, spice, waves  # noqa: E402

spice.report_cpu()

KIT = ["BUFx2_ASAP7_75t_R"]
CODES = list(range(16))
LOOP_TRIM = 7
REFERENCE_PERIOD = 2.5e-9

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


def measure_preset(folder):
    values = decks.run_parameters(folder, "preset", ["change", "wait"])
    data = spice.waves(os.path.join(folder, "preset.txt"), ["vctrl", "vint", "low"], values["change"] + values["wait"])
    return pump_runs.preset_error(data["vctrl"], data["vint"], data["low"])


def measure_leak(corner, folder):
    values = decks.run_parameters(folder, "leak", ["margin", "sweep_step"])
    span = corner.vdd - 2 * values["margin"]
    points = int((span + values["sweep_step"] / 10) / values["sweep_step"]) + 1
    data = waves.read_wrdata(os.path.join(folder, "leak.txt"), ["ihold"])
    return pump_runs.leakage(data["ihold"], points)


def main():
    try:
        corner = spice.Corner()
        kit = spice.kit_cells(KIT, os.path.join(corner.folder, "kit_cells.sp"))

        def folder(name):
            return os.path.join(corner.folder, name)

        runs = [("pfd", "pump_pfd", {"trim": LOOP_TRIM}, "pfd"),
                ("preset", "pump_preset", {}, "preset"),
                ("leak", "pump_leak", {}, "leak")]
        runs += [(f"trim{code}", "pump_current", {"code": code}, "pump") for code in CODES]
        jobs = []
        for name, deck, values, run_name in runs:
            spice.write_includes(folder(name), corner, kit)
            jobs.append((folder(name), spice.load_deck(deck, values), run_name))
        spice.run_many(jobs, corner.jobs)

        currents, supplies = {}, {}
        for code in CODES:
            currents[code], supplies[code] = measure_currents(corner, folder(f"trim{code}"))
        charges, reset, power = measure_pfd(corner, folder("pfd"))
        preset_error = measure_preset(folder("preset"))
        leak = measure_leak(corner, folder("leak"))

        middle = {code: sum(rows[0]) / 2 for code, rows in currents.items()}
        steps = pump.steps_pct([middle[code] for code in CODES])
        droops = [pump.droop_pct([sum(rows[1]) / 2, sum(rows[2]) / 2], middle[code])
                  for code, rows in currents.items()]
        mismatch = pump.worst_mismatch_pct(currents[LOOP_TRIM])
        mismatch_all = pump.worst_mismatch_pct([pair for rows in currents.values() for pair in rows])
        sign = pump.charge_sign(charges[1], charges[2])
    except (spice.SimulationError, spice.WaveError, pump.PumpError) as error:
        print(f"pump: {error}", file=sys.stderr)
        return 1

    spice.figure("mismatch_pct", mismatch)
    spice.figure("mismatch_all_pct", mismatch_all)
    spice.figure("icp_min_ua", middle[0] * 1e6)
    spice.figure("icp_mid_ua", middle[LOOP_TRIM] * 1e6)
    spice.figure("icp_max_ua", middle[CODES[-1]] * 1e6)
    for name, rows in (("low", 1), ("high", 2)):
        spice.figure(f"icp_{name}_end_ua", sum(currents[LOOP_TRIM][rows]) / 2 * 1e6)
    spice.figure("step_max_pct", max(steps))
    spice.figure("step_min_pct", min(steps))
    spice.figure("droop_pct", max(droops))
    spice.figure("droop_mid_pct", droops[LOOP_TRIM])
    spice.figure("pfd_gain_sign", sign)
    spice.figure("charge_lead_fc", charges[1] * 1e15)
    spice.figure("charge_zero_fc", charges[0] * 1e15)
    spice.figure("charge_lag_fc", charges[2] * 1e15)
    spice.figure("reset_ps", reset * 1e12)
    spice.figure("power_uw", sum(power.values()) * 1e6)
    spice.figure("power_pfd_uw", power["ipfd"] * 1e6)
    spice.figure("power_cp_uw", power["icp"] * 1e6)
    spice.figure("power_bias_uw", power["ibias"] * 1e6)
    spice.figure("idle_power_max_uw", max(supplies.values()) * 1e6)
    spice.figure("preset_error_mv", preset_error * 1e3)
    spice.figure("lf_leak_na", leak * 1e9)
    spice.figure("leak_phase_ps", leak / middle[LOOP_TRIM] * REFERENCE_PERIOD * 1e12)
    return 0


if __name__ == "__main__":
    sys.exit(main())
