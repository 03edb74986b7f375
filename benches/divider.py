#!/usr/bin/env python3
"""Feedback divider at 4.2 GHz for each ratio, loaded by the pfd."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import counting, decks, divider_runs, spice  # noqa: E402

spice.report_cpu()

KIT = ["BUFx2_ASAP7_75t_R"]


def ratio(nsel):
    return 7 + nsel


def deck(corner, nsel, kit):
    return decks.standalone(spice.load_deck("divider", {"nsel": nsel}), corner, kit)


def measure_all(corner, folder, nsel):
    """(wrong periods, longest delay, periods checked) of the run in folder."""
    values = decks.run_parameters(folder, "divider", ["clock", "start", "periods", "skipped"])
    periods, skipped = int(values["periods"]), int(values["skipped"])
    stop = values["start"] + (periods + skipped + 1) * ratio(nsel) / values["clock"]
    data = spice.waves(os.path.join(folder, "divider.txt"), ["clk", "fb"], stop)
    return divider_runs.check(data["time"], data["clk"], data["fb"], corner.vdd / 2, ratio(nsel),
                              skipped, periods)


def measure(corner, folder, nsel):
    errors, delay, _ = measure_all(corner, folder, nsel)
    return errors, delay


def main():
    try:
        corner = spice.Corner()
        kit = spice.kit_cells(KIT, os.path.join(corner.folder, "kit_cells.sp"))
        jobs = []
        for nsel in range(3):
            folder = os.path.join(corner.folder, f"nsel{nsel}")
            spice.write_includes(folder, corner, kit)
            jobs.append((folder, spice.load_deck("divider", {"nsel": nsel}), "divider"))
        spice.run_many(jobs, corner.jobs)
        results = [measure_all(corner, job[0], nsel) for nsel, job in enumerate(jobs)]
    except (spice.SimulationError, spice.WaveError, counting.CountError) as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1
    spice.figure("errors", sum(errors for errors, _, _ in results))
    spice.figure("periods", sum(periods for _, _, periods in results))
    for nsel, (_, delay, _) in enumerate(results):
        spice.figure(f"delay_n{ratio(nsel)}_ps", delay * 1e12)
    return 0


if __name__ == "__main__":
    sys.exit(main())
