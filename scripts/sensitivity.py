#!/usr/bin/env python3
"""Phase spacing per sigma of threshold mismatch, one device type at a time (schematic).

Run through signoff sim for its corner: `make sensitivity CORNER=slow`. The table goes to the file
named on the command line and its figures to stdout.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import operating, spice, synthesis, waves  # noqa: E402
from hanzet_bench import threshold_sensitivity as sens  # noqa: E402

spice.report_cpu()

TARGET = 3.2e9
BUFFER = "BUFx2_ASAP7_75t_R"
MAX_STEP = 2e-12

# band walk at the middle of the window, then a second point for the chord
FIRST_BAND = 4
MIDDLE = 0.5
SLOPE_STEP = 0.08
WINDOW_MARGIN = 0.15

# ring runs: the rail settles, then whole ring cycles are read
RING_CYCLES = 4
RING_TAIL_CYCLES = 1.5

# Path runs compare edges with a nominal run whose ring is the same, so en rises before the rail
# has fully settled. K = 64 from idle keeps phase 0 on every edge, and three output rises give
# the two periods that the timing measurement checks against the schedule.
EN_TIME = 1.5e-9
WORD = (64, 0, 1)
PERIODS = 2
NSEL = 1
FREQUENCY_MARGIN = 0.98
PATH_TAIL = 0.25e-9

# name, device path under its top subcircuit, instances on the ring (a node or a stage)
RING_TYPES = [
    ("tail pmos", ["X0", "Ntailp"], 8),
    ("enable nmos", ["X0", "Ntailn"], 8),
    ("inverter pmos", ["X0", "Ninvpa"], 16),
    ("inverter nmos", ["X0", "Ninvna"], 16),
    ("keeper pmos", ["X0", "Nkeeppa"], 16),
    ("keeper nmos", ["X0", "Nkeepna"], 16),
    ("band capacitor 0", ["X0", "Ncapa0"], 16),
    ("band capacitor 1", ["X0", "Ncapa1"], 16),
    ("band capacitor 2", ["X0", "Ncapa2"], 16),
    ("fixed capacitor", ["X0", "Ncapfa"], 16),
    ("ring buffer pmos", ["Xp0", "Nbufp"], 16),
    ("ring buffer nmos", ["Xp0", "Nbufn"], 16),
]

# the ring buffers sit on one phase's own path, so they count to the path
PATH_GROUP_RING_DECK = {"ring buffer pmos", "ring buffer nmos"}

# phase 0's rising output edge: its gate, pair input a and set steering input 0, then the devices
# that every phase's rising edge shares, which move no spacing
PATH_TYPES = [
    ("phase gate nmos p", ["Xslice0", "Xpass", "Nnp"], "own"),
    ("phase gate nmos open", ["Xslice0", "Xpass", "Nno"], "own"),
    ("phase gate pmos p", ["Xslice0", "Xpass", "Npp"], "own"),
    ("pair pmos", ["Xpair0", "Npa"], "own"),
    ("steering input", ["Xset", "Nn0"], "own"),
    ("steering enable", ["Xset", "Nne"], "shared"),
    ("latch set pmos", ["Nq1p"], "shared"),
    ("latch set nmos", ["Nq1n"], "shared"),
]


def write_netlist(folder, netlist):
    path = os.path.join(folder, "cells_shifted.sp")
    with open(path, "w") as handle:
        handle.write(netlist)
    with open(os.path.join(folder, "netlist.sp"), "w") as handle:
        handle.write(f".include {path}\n")


def check_threshold(corner):
    """The delvtrand that the runs apply must be taken and must lower an nmos current."""
    folder = os.path.join(corner.folder, "threshold_check")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "header.sp"), "w") as handle:
        handle.write(f".include {os.path.abspath(corner.header)}\n")
    log = spice.run(folder, spice.load_deck("threshold_check", {"shift": f"{sens.DELVTRAND:g}"}), "check")
    currents = spice.measures(log, ["i(vnominal)", "i(vshifted)"])
    nominal, shifted = abs(currents["i(vnominal)"]), abs(currents["i(vshifted)"])
    if not 0 < shifted < 0.99 * nominal:
        raise spice.SimulationError(f"delvtrand {sens.DELVTRAND:g} moves the nmos current from {nominal:.4g} "
                                    f"to {shifted:.4g} A, it must lower it")
    return shifted / nominal


def ring_frequency(corner, kit, band, vctrl, name):
    return operating.fixed_frequencies(corner, kit, band, [vctrl], prefix=name)[0]


def operating_point(corner, kit):
    """Band nearest the target at the middle of the window, and vctrl for the target on its chord."""
    vctrl = MIDDLE * corner.vdd
    found = {FIRST_BAND: ring_frequency(corner, kit, FIRST_BAND, vctrl, f"band{FIRST_BAND}_")}
    band = FIRST_BAND
    # band code 0 is the fastest
    direction = -1 if found[band] < TARGET else 1
    while 0 <= band + direction <= 7:
        band += direction
        found[band] = ring_frequency(corner, kit, band, vctrl, f"band{band}_")
        if (found[band] < TARGET) != (direction == -1):
            break
    band = min(found, key=lambda key: abs(found[key] - TARGET))
    other = vctrl + (SLOPE_STEP if found[band] < TARGET else -SLOPE_STEP)
    second = ring_frequency(corner, kit, band, other, "slope")
    slope = (second - found[band]) / (other - vctrl)
    if not slope > 0:
        raise spice.SimulationError(f"band {band}: frequency does not rise with vctrl")
    chosen = vctrl + (TARGET - found[band]) / slope
    chosen = min(max(chosen, WINDOW_MARGIN), corner.vdd - WINDOW_MARGIN)
    return band, chosen, found[band] + slope * (chosen - vctrl)


def ring_job(corner, kit, name, band, vctrl, tstop, netlist):
    folder = os.path.join(corner.folder, name)
    spice.write_includes(folder, corner, kit)
    if netlist is not None:
        write_netlist(folder, netlist)
    values = {"band": band, "vctrl": f"{vctrl:.6g}", "tstop": f"{tstop:.6g}", "max_step": f"{MAX_STEP:.3g}"}
    return folder, spice.load_deck("sensitivity", values), "ring"


def ring_spacings(corner, folder, tstop):
    names = [f"p{k}" for k in range(sens.PHASES)]
    data = spice.waves(os.path.join(folder, "phases.txt"), names, tstop)
    rises = [waves.crossings(data["time"], data[name], corner.vdd / 2, "rise") for name in names]
    return sens.ring_spacings(rises, synthesis.RAIL_SETTLE, RING_CYCLES)


def path_job(corner, kit, name, band, vctrl, tstop, netlist):
    folder = os.path.join(corner.folder, name)
    values = {"band": band, "vctrl": f"{vctrl:.6g}", "nsel": NSEL, "en_time": f"{EN_TIME:.6g}",
              "tstop": f"{tstop:.6g}", "max_step": f"{MAX_STEP:.3g}"}
    deck = synthesis.prepare(folder, corner, kit, [(0.0, *WORD)], values)
    if netlist is not None:
        write_netlist(folder, netlist)
    return folder, deck, "timing"


def path_rises(corner, folder, tstop):
    data = spice.waves(os.path.join(folder, synthesis.WAVES), synthesis.PROBES, tstop)
    result = synthesis.measure(data, corner.vddd, WORD, PERIODS)
    if len(result["rises"]) != PERIODS + 1:
        raise waves.WaveError(f"{len(result['rises'])} output rises, {PERIODS + 1} are needed")
    return result


def main(table_path):
    try:
        corner = spice.Corner()
        with open(corner.netlist) as handle:
            netlist = handle.read()
        kit = spice.kit_cells([BUFFER], os.path.join(corner.folder, "kit_cells.sp"))
        ratio = check_threshold(corner)
        band, vctrl, expected = operating_point(corner, kit)

        ring_tstop = synthesis.RAIL_SETTLE + (RING_CYCLES + RING_TAIL_CYCLES) / (expected * FREQUENCY_MARGIN)
        ring_tstop = round(ring_tstop * 1e12) * 1e-12
        jobs, fins = [ring_job(corner, kit, "ring_nominal", band, vctrl, ring_tstop, None)], {}
        for index, (name, path, _) in enumerate(RING_TYPES):
            shifted, fins[name] = sens.perturb(netlist, "ring", path)
            jobs.append(ring_job(corner, kit, f"ring_type{index}", band, vctrl, ring_tstop, shifted))
        spice.run_many(jobs, corner.jobs)
        nominal = ring_spacings(corner, jobs[0][0], ring_tstop)
        ring_period = sum(nominal)

        rows = []
        for (name, path, instances), job in zip(RING_TYPES, jobs[1:]):
            changes = sens.spacing_changes(nominal, ring_spacings(corner, job[0], ring_tstop))
            largest = max(changes, key=abs)
            group = "path" if name in PATH_GROUP_RING_DECK else "ring"
            sigma = sens.ring_sigma(changes, fins[name], instances)
            rows.append({"name": name, "device": "ring." + ".".join(path), "fins": fins[name], "group": group,
                         "shift": largest, "sigma": sigma})

        # first phase-0 edge: en, up to 4.5 ring cycles, two periods, the selector and buffer delay
        steps = 4.5 * 16 + PERIODS * WORD[0]
        path_tstop = EN_TIME + steps / (16 * expected * FREQUENCY_MARGIN) + PATH_TAIL
        path_tstop = round(path_tstop * 1e12) * 1e-12
        jobs = [path_job(corner, kit, "path_nominal", band, vctrl, path_tstop, None)]
        for index, (name, path, _) in enumerate(PATH_TYPES):
            shifted, fins[name] = sens.perturb(netlist, "selector", path)
            jobs.append(path_job(corner, kit, f"path_type{index}", band, vctrl, path_tstop, shifted))
        spice.run_many(jobs, corner.jobs)
        reference = path_rises(corner, jobs[0][0], path_tstop)
        for (name, path, kind), job in zip(PATH_TYPES, jobs[1:]):
            shift = sens.edge_shift(reference["rises"], path_rises(corner, job[0], path_tstop)["rises"])
            sigma = sens.path_sigma(shift, fins[name]) if kind == "own" else 0.0
            rows.append({"name": name, "device": "selector." + ".".join(path), "fins": fins[name],
                         "group": "path", "shift": shift, "sigma": sigma})
        overall = sens.totals(rows)
    except (spice.SimulationError, waves.WaveError, sens.SensitivityError, OSError) as error:
        print(f"sensitivity failed: {error}", file=sys.stderr)
        return 1

    heading = (f"Phase spacing sensitivity at {corner.name} (schematic): delvtrand {sens.DELVTRAND * 1e3:g} mV "
               f"on one device at a time (nmos current x {ratio:.3f}), band {band}, vctrl {vctrl:.4f} V, "
               f"ring {1 / ring_period / 1e9:.4f} GHz. Shift: largest spacing change for ring-deck types, "
               f"phase 0's output edge for path types. Sigma per adjacent spacing at "
               f"{sens.SIGMA_ONE_FIN * 1e3:g} mV / sqrt(nfin); shared devices move every edge alike.")
    text = sens.table(rows, overall, heading)
    os.makedirs(os.path.dirname(os.path.abspath(table_path)), exist_ok=True)
    with open(table_path, "w") as handle:
        handle.write(text)

    spice.figure("band", band)
    spice.figure("vctrl_v", vctrl)
    spice.figure("ring_ghz", 1 / ring_period / 1e9)
    spice.figure("current_ratio", ratio)
    # signoff's summary drops figure names with a dot
    for row in rows:
        key = row["name"].replace(" ", "_")
        spice.figure(f"{key}_fins", row["fins"])
        spice.figure(f"{key}_shift_ps", row["shift"] * 1e12)
        spice.figure(f"{key}_sigma_ps", row["sigma"] * 1e12)
        spice.figure(f"{key}_share_pct", row["share"] * 100)
    for group in ("ring", "path", "both"):
        spice.figure(f"{group}_sigma_ps", overall[group] * 1e12)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: sensitivity.py TABLE", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
