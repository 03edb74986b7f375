#!/usr/bin/env python3
"""Settling of the bias's preset buffers into the filter's C1 and C2, through the filter's switches."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import settling, spice  # noqa: E402

spice.report_cpu()

KIT = ["BUFx2_ASAP7_75t_R"]
HOLD = 500e-9
CHANGE = 1e-9
TOLERANCE = 1e-3
STEPS = [("low", "vpreset_low"), ("high", "vpreset_high"), ("mid", "vpreset_mid")]


def measure(folder):
    names = ["vctrl", "vint", "vpreset_low", "vpreset_mid", "vpreset_high"]
    stop = CHANGE + len(STEPS) * HOLD
    data = spice.waves(os.path.join(folder, "preset.txt"), names, stop)
    time = data["time"]
    worst = 0.0
    for index, (name, level) in enumerate(STEPS):
        start, end = CHANGE + index * HOLD, CHANGE + (index + 1) * HOLD
        inside = [k for k, moment in enumerate(time) if start <= moment <= end]
        window = [time[k] for k in inside]
        target = data[level][inside[-1]]
        times = [settling.settling_time(window, [data[node][k] for k in inside], target, TOLERANCE, start)
                 for node in ("vctrl", "vint")]
        print(f"to {name} ({target:.4f} V): vctrl {times[0] * 1e9:.1f} ns, vint {times[1] * 1e9:.1f} ns")
        spice.figure(f"preset_{name}_v", target)
        worst = max(worst, *times)
    return worst


def main():
    try:
        corner = spice.Corner()
        folder = os.path.join(corner.folder, "preset")
        os.makedirs(folder, exist_ok=True)
        kit = spice.kit_cells(KIT, os.path.join(folder, "kit_cells.sp"))
        spice.write_includes(folder, corner, kit)
        deck = spice.load_deck("preset", {"hold": f"{HOLD:.6g}", "change": f"{CHANGE:.6g}"})
        spice.run(folder, deck, "preset")
        spice.figure("settle_ns", measure(folder) * 1e9)
    except (spice.SimulationError, settling.SettlingError) as error:
        print(f"preset bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
