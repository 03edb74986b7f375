#!/usr/bin/env python3
"""Power of the analog blocks, selector and output buffer in lock at 3.2 GHz with K = 64 (800 MHz)
into 20 fF, each block on its own supply source."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import logic, operating, spice, supply, synthesis, tuning, waves  # noqa: E402

spice.report_cpu()

BUFFER = "BUFx2_ASAP7_75t_R"
# 3 ps reads analog_mw within 0.001 mW of a 2 ps run at tt. The feedback run keeps this step, so
# the divider's edges fall where they do in the power run.
MAX_STEP = 3e-12
REFERENCE_PERIOD = 2.5e-9
N = 8
TARGET = N / REFERENCE_PERIOD
WORD = (64, 0, 1)

# the trim range is laid out so that the loop's current sits near its middle code
TRIM = 7

# the reference's first edge is put on a divider edge found by a run of ring, bias and divider
# alone, so the pump starts in lock and vctrl stays near its start
ALIGN_AFTER = synthesis.RAIL_SETTLE
PFD_LEAD = 0.5e-9
EN_TIME = 0.6e-9
FREQUENCY_MARGIN = 0.98
TAIL = 50e-12

# the divider's first edge after ALIGN_AFTER comes within one reference period in lock
FEEDBACK_STOP = ALIGN_AFTER + REFERENCE_PERIOD / FREQUENCY_MARGIN + TAIL

# The window is 4 reference periods from the reference's first edge, which in lock are 8 output
# periods and 32 ring cycles, so it spans whole periods of every clock. The run then ends at a
# known time, where a window opened by an output edge would wait up to an output period for it.
REFERENCE_PERIODS = 4
OUTPUT_EDGES = 8

VDDA_BLOCKS = ["ring", "bias", "pump", "pfd", "divider", "filter"]
VDDD_BLOCKS = ["selector", "outbuf"]
NAMES = ["ref", "fb", "out", "p0", "en", "enable", "vctrl"] + [f"i_{block}" for block in VDDA_BLOCKS + VDDD_BLOCKS]


def first_feedback(corner, kit, band, vctrl):
    """First divider edge after ALIGN_AFTER in a run of ring, bias and divider."""
    folder = os.path.join(corner.folder, "feedback")
    spice.write_includes(folder, corner, kit)
    deck = spice.load_deck("feedback", {"band": band, "vctrl": f"{vctrl:.6g}", "nsel": N - 7,
                                        "tstop": f"{FEEDBACK_STOP:.6g}", "max_step": f"{MAX_STEP:.3g}"})
    spice.run(folder, deck, "feedback")
    data = spice.waves(os.path.join(folder, "feedback.txt"), ["fb", "p0"], FEEDBACK_STOP)
    rises = waves.crossings(data["time"], data["fb"], corner.vdd / 2, "rise", ALIGN_AFTER)
    if not rises:
        raise waves.WaveError(f"no divider edge between {ALIGN_AFTER:.3g} and {FEEDBACK_STOP:.3g} s")
    return rises[0]


def main():
    try:
        corner = spice.Corner()
        kit = spice.kit_cells([BUFFER], os.path.join(corner.folder, "kit_cells.sp"))
        band, vctrl, fitted = operating.ring_lock_point(corner, kit, TARGET)
        aligned = first_feedback(corner, kit, band, vctrl)

        tstop = round((aligned + REFERENCE_PERIODS * REFERENCE_PERIOD + TAIL) * 1e12) * 1e-12
        folder = os.path.join(corner.folder, "power")
        spice.write_includes(folder, corner, kit)
        with open(os.path.join(folder, "acc.sp"), "w") as handle:
            handle.write(logic.acc_subcircuit([(0.0, *WORD)], folder, corner.root))
        values = {"band": band, "vctrl": f"{vctrl:.6g}", "trim": TRIM, "nsel": N - 7,
                  "ref_delay": f"{aligned:.6g}", "ref_period": f"{REFERENCE_PERIOD:.6g}",
                  "pfd_enable": f"{aligned - PFD_LEAD:.6g}", "en_time": f"{EN_TIME:.6g}",
                  "tstop": f"{tstop:.6g}", "max_step": f"{MAX_STEP:.3g}"}
        spice.run(folder, spice.load_deck("power", values), "power")
        data = spice.waves(os.path.join(folder, "power.txt"), NAMES, tstop)

        half = corner.vdd / 2
        references = waves.crossings(data["time"], data["ref"], half, "rise", aligned - REFERENCE_PERIOD / 2)
        if len(references) < REFERENCE_PERIODS + 1:
            raise waves.WaveError(f"{len(references)} reference edges, {REFERENCE_PERIODS + 1} wanted")
        window = references[:REFERENCE_PERIODS + 1]
        outputs = waves.crossings(data["time"], data["out"], corner.vddd / 2, "rise", window[0], window[-1])
        if len(outputs) < OUTPUT_EDGES:
            raise waves.WaveError(f"{len(outputs)} output edges in {REFERENCE_PERIODS} reference periods, "
                                  f"{OUTPUT_EDGES} wanted")
        powers = {}
        for block in VDDA_BLOCKS:
            powers[block] = supply.mean_power(data["time"], data[f"i_{block}"], corner.vdd, window,
                                              REFERENCE_PERIODS)
        for block in VDDD_BLOCKS:
            powers[block] = supply.mean_power(data["time"], data[f"i_{block}"], corner.vddd, window,
                                              REFERENCE_PERIODS)

        ring = waves.crossings(data["time"], data["p0"], half, "rise", window[0], window[-1])
        feedbacks = waves.crossings(data["time"], data["fb"], half, "rise", window[0] - REFERENCE_PERIOD / 2)
        errors = [min(feedbacks, key=lambda edge: abs(edge - moment)) - moment for moment in window[:-1]]
        shares = supply.shares(powers)
    except (spice.SimulationError, waves.WaveError, tuning.TuningError, operating.OperatingError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        return 1

    spice.figure("band", band)
    spice.figure("fit_vctrl_v", fitted)
    spice.figure("vctrl_v", vctrl)
    spice.figure("trim", TRIM)
    spice.figure("ring_ghz", 1 / waves.mean_period(ring) / 1e9)
    spice.figure("out_mhz", 1 / waves.mean_period(outputs) / 1e6)
    spice.figure("phase_error_ps", max(errors, key=abs) * 1e12)
    for block, value in powers.items():
        spice.figure(f"{block}_mw", value * 1e3)
    spice.figure("analog_mw", sum(powers.values()) * 1e3)
    print("power bench: shares " + ", ".join(f"{block} {100 * share:.1f}%" for block, share in shares.items()),
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
