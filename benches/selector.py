#!/usr/bin/env python3
"""Period synthesis on transistors: ring and bias at a fixed control voltage near 3.2 GHz, the
selector, the output buffer into 20 fF and the period accumulator in d_cosim."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import spice, supply, synthesis, waves  # noqa: E402

spice.report_cpu()

TARGET = 3.2e9
BUFFER = "BUFx2_ASAP7_75t_R"
MAX_STEP = 2e-12

# band search at the middle preset, then one more point in the chosen band for the slope
BANDS = list(range(8))
SEARCH_SETTLE = synthesis.RAIL_SETTLE
SEARCH_MEASURE = 0.8e-9
SLOPE_STEP = 0.08
MIDDLE = 0.5
WINDOW_MARGIN = 0.15

# en rises once the ring has settled. Each run ends 0.75 ns after the last scheduled edge, which
# covers its high time and the bus read at its fall.
EN_TIME = synthesis.RAIL_SETTLE
TAIL = 0.75e-9
FREQUENCY_MARGIN = 0.98
NSEL = 1

# one whole repeat of M from phase 0, and all 16 phases with the wrap back to phase 0
CASES = {
    "fraction": {"word": (170, 2, 3), "periods": 3},
    "stepping": {"word": (65, 0, 1), "periods": 16},
}


def ring_frequency(corner, kit, name, band, vctrl):
    folder = os.path.join(corner.folder, name)
    tstop = SEARCH_SETTLE + SEARCH_MEASURE
    spice.write_includes(folder, corner, kit)
    deck = spice.load_deck("band_search", {"band": band, "vctrl": f"{vctrl:.6g}", "tstop": f"{tstop:.6g}",
                                           "max_step": f"{MAX_STEP:.3g}"})
    return folder, deck, tstop


def measured_frequency(corner, folder, tstop):
    data = spice.waves(os.path.join(folder, "ring.txt"), ["p0"], tstop)
    rises = waves.crossings(data["time"], data["p0"], corner.vdd / 2, "rise", SEARCH_SETTLE, tstop)
    return 1 / waves.mean_period(rises)


def search_band(corner, kit):
    """Band whose frequency at the middle preset lies nearest the target, with its frequency."""
    vctrl = MIDDLE * corner.vdd
    runs = [ring_frequency(corner, kit, f"search{band}", band, vctrl) for band in BANDS]
    spice.run_many([(folder, deck, "ring") for folder, deck, _ in runs], corner.jobs)
    found = {band: measured_frequency(corner, folder, tstop) for band, (folder, _, tstop) in zip(BANDS, runs)}
    band = min(found, key=lambda key: abs(found[key] - TARGET))
    return band, vctrl, found[band]


def trim_vctrl(corner, kit, band, vctrl, frequency):
    """Second point in the chosen band, then the control voltage for the target on that chord."""
    other = vctrl + (SLOPE_STEP if frequency < TARGET else -SLOPE_STEP)
    folder, deck, tstop = ring_frequency(corner, kit, "slope", band, other)
    spice.run(folder, deck, "ring")
    second = measured_frequency(corner, folder, tstop)
    slope = (second - frequency) / (other - vctrl)
    if slope <= 0:
        raise spice.SimulationError(f"band {band}: frequency does not rise with vctrl")
    chosen = vctrl + (TARGET - frequency) / slope
    chosen = min(max(chosen, WINDOW_MARGIN), corner.vdd - WINDOW_MARGIN)
    return chosen, frequency + slope * (chosen - vctrl)


def tstop_for(case, frequency):
    """End of a run: en, at most 4.5 ring cycles to the first edge, the periods and the last fall."""
    word_k, word_b, word_m = CASES[case]["word"]
    periods = CASES[case]["periods"]
    steps = periods * word_k + (periods * word_b) // word_m + 1
    end = EN_TIME + (4.5 * 16 + steps) / (16 * frequency) + TAIL
    return round(end * 1e12) * 1e-12


def main():
    try:
        corner = spice.Corner()
        kit = spice.kit_cells([BUFFER], os.path.join(corner.folder, "kit_cells.sp"))
        band, vctrl, frequency = search_band(corner, kit)
        vctrl, expected = trim_vctrl(corner, kit, band, vctrl, frequency)

        jobs, plans = [], []
        for case, plan in CASES.items():
            folder = os.path.join(corner.folder, case)
            tstop = tstop_for(case, min(expected, TARGET) * FREQUENCY_MARGIN)
            values = {"band": band, "vctrl": f"{vctrl:.6g}", "nsel": NSEL, "en_time": f"{EN_TIME:.6g}",
                      "tstop": f"{tstop:.6g}", "max_step": f"{MAX_STEP:.3g}"}
            deck = synthesis.prepare(folder, corner, kit, [(0.0, *plan["word"])], values)
            jobs.append((folder, deck, "timing"))
            plans.append((folder, case, tstop))
        spice.run_many(jobs, corner.jobs)

        results, power = {}, {}
        for folder, case, tstop in plans:
            data = spice.waves(os.path.join(folder, synthesis.WAVES), synthesis.PROBES, tstop)
            plan = CASES[case]
            results[case] = synthesis.measure(data, corner.vddd, plan["word"], plan["periods"])
            if case == "stepping":
                # over whole output periods, leaving out the first after the enable
                edges = results[case]["rises"][1:]
                for name in ("selector", "outbuf"):
                    power[name] = supply.mean_power(data["time"], data[f"i_{name}"], corner.vddd, edges,
                                                    len(edges) - 1)
    except (spice.SimulationError, waves.WaveError) as error:
        print(f"selector bench failed: {error}", file=sys.stderr)
        return 1

    every = list(results.values())
    periods = [period for result in every for period in result["periods"]]
    delays = [delay for result in every for delay in result["delays"]]
    spice.figure("band", band)
    spice.figure("vctrl_v", vctrl)
    spice.figure("ring_ghz", 1 / results["stepping"]["ring_period"] / 1e9)
    spice.figure("step_ps", results["stepping"]["step"] * 1e12)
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
    spice.figure("power_mw", power["selector"] * 1e3)
    spice.figure("outbuf_power_mw", power["outbuf"] * 1e3)
    spice.figure("out_mhz", results["stepping"]["frequency"] / 1e6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
