#!/usr/bin/env python3
"""Period synthesis on transistors: ring and bias at a fixed control voltage near 3.2 GHz, the
selector, the output buffer into 20 fF and the period accumulator in d_cosim."""

import os
import resource
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import logic, selection, spice, waves  # noqa: E402

spice.report_cpu()

TARGET = 3.2e9
BUFFER = "BUFx2_ASAP7_75t_R"
MAX_STEP = 2e-12
# gmin stepping fails on this deck, so source stepping goes first
OPTIONS = spice.OPTIONS + "\n.options gminsteps=0"
LOAD = "20f"
EDGE = 20e-12

# vctrl is the filter's node: C2 fed through a source resistance, as in the ring bench
SOURCE_OHMS = 200
C2_FARADS = 0.52e-12

# band search at the middle preset, then one more point in the chosen band for the slope
BANDS = list(range(8))
SEARCH_SETTLE = 0.3e-9
SEARCH_MEASURE = 0.8e-9
SLOPE_STEP = 0.08
MIDDLE = 0.5

# The ring settles from its initial state within a cycle, so en rises at 0.6 ns. Each run ends
# 0.75 ns after the last scheduled edge, which covers its high time and the bus read at its fall.
EN_TIME = 0.6e-9
TAIL = 0.75e-9
FREQUENCY_MARGIN = 0.98
WORD_NSEL = 1

# one whole repeat of M from phase 0, and all 16 phases with the wrap back to phase 0
CASES = {
    "fraction": {"word": (170, 2, 3), "periods": 3},
    "stepping": {"word": (65, 0, 1), "periods": 16},
}

PHASES = [f"p{k}" for k in range(16)]
BUS = ["sel0", "sel1", "sel2", "sel3", "cyc0", "cyc1", "cyc2", "cyc3"]


def ring_start(corner):
    values = " ".join(f"v(xring.n{k})={0 if 1 <= k <= 7 else corner.vdd:.4g}" for k in range(16))
    return f".ic {values}"


def selector_start(corner):
    """The enable chain as after a long time with en low, so idle holds from the first step."""
    high = f"{corner.vddd:.4g}"
    return (f".ic v(xselector.en_meta)={high} v(xselector.enable)=0 v(xselector.en_delay1)={high} "
            f"v(xselector.en_delay2)=0 v(xselector.en_delay3)={high} v(xselector.en_late)=0")


def controls(bits):
    """Control inputs from DC levels through kit buffers."""
    lines = []
    for name, level in bits:
        lines.append(f"Vset_{name} set_{name} 0 {{vddd*{level}}}")
        lines.append(f"Xbuffer_{name} 0 vddd set_{name} {name} {BUFFER}")
    return "\n".join(lines)


def band_bits(band):
    return [(f"band{bit}", (band >> bit) & 1) for bit in range(3)]


def steps(points):
    return " ".join(f"{moment:.6g} {value:.6g}" for moment, value in points)


def ring_deck(corner, kit, title, vctrl, band_points, tstop):
    """Ring and bias alone, p outputs loaded like selector inputs, with the band code stepping."""
    band_sources = []
    for bit in range(3):
        points = []
        for moment, band in band_points:
            level = ((band >> bit) & 1) * corner.vddd
            if points:
                points.append((moment, points[-1][1]))
            points.append((moment + EDGE if points else 0.0, level))
        band_sources.append(f"Vset_band{bit} set_band{bit} 0 pwl({steps(points)})")
        band_sources.append(f"Xbuffer_band{bit} 0 vddd set_band{bit} band{bit} {BUFFER}")
    loads = "\n".join(f"Cload_{name} {name} 0 {{1f+cwire}}" for name in PHASES + ["pdiv", "pc0", "pc8"])
    return f"""{title}
.include {corner.header}
.include {corner.netlist}
.include {kit}

Vvdda vdda 0 {{vdd}}
Vvddd vddd 0 {{vddd}}
{controls([("bias_en", 1)])}
{chr(10).join(band_sources)}

Vsource source 0 {{{vctrl}}}
Rsource source vctrl {SOURCE_OHMS}
C2 vctrl 0 {{{C2_FARADS}*cfilter_scale}}
Xbias vctrl bias_en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda 0 bias
Nibias ibias ibias 0 0 nmos_rvt nfin=4 l=40n
Xring vbn vbp band0 band1 band2 {" ".join(PHASES)} pdiv pc0 pc8 vdda 0 ring
{loads}

{ring_start(corner)}
{OPTIONS}
.control
tran {MAX_STEP:.3g} {tstop:.6g} 0 {MAX_STEP:.3g}
wrdata ring.txt v(p0)
.endc
.end
"""


def ring_frequencies(corner, folder, windows, tstop):
    data = spice.waves(os.path.join(folder, "ring.txt"), ["p0"], tstop)
    result = []
    for start, stop in windows:
        rises = waves.crossings(data["time"], data["p0"], corner.vdd / 2, "rise", start, stop)
        result.append(1 / waves.mean_period(rises))
    return result


def search_band(corner, kit):
    """Band whose frequency at the middle preset lies nearest the target, with its frequency."""
    vctrl = MIDDLE * corner.vdd
    window = SEARCH_SETTLE + SEARCH_MEASURE
    halves = [BANDS[:len(BANDS) // 2], BANDS[len(BANDS) // 2:]]
    jobs, plans = [], []
    for number, bands in enumerate(halves):
        points = [(index * window, band) for index, band in enumerate(bands)]
        tstop = len(bands) * window
        windows = [(index * window + SEARCH_SETTLE, (index + 1) * window) for index in range(len(bands))]
        folder = os.path.join(corner.folder, f"search{number}")
        jobs.append((folder, ring_deck(corner, kit, f"selector bench band search {number}", vctrl,
                                       points, tstop), "ring"))
        plans.append((folder, bands, windows, tstop))
    spice.run_many(jobs, corner.jobs)
    found = {}
    for folder, bands, windows, tstop in plans:
        found.update(zip(bands, ring_frequencies(corner, folder, windows, tstop)))
    band = min(found, key=lambda key: abs(found[key] - TARGET))
    return band, vctrl, found[band]


def trim_vctrl(corner, kit, band, vctrl, frequency):
    """Second point in the chosen band, then the control voltage for the target on that chord."""
    other = vctrl + (SLOPE_STEP if frequency < TARGET else -SLOPE_STEP)
    window = SEARCH_SETTLE + SEARCH_MEASURE
    folder = os.path.join(corner.folder, "slope")
    deck = ring_deck(corner, kit, "selector bench slope", other, [(0.0, band)], window)
    spice.run(folder, deck, "ring")
    second = ring_frequencies(corner, folder, [(SEARCH_SETTLE, window)], window)[0]
    slope = (second - frequency) / (other - vctrl)
    if slope <= 0:
        raise spice.SimulationError(f"band {band}: frequency does not rise with vctrl")
    chosen = vctrl + (TARGET - frequency) / slope
    low, high = 0.15, corner.vdd - 0.15
    chosen = min(max(chosen, low), high)
    return chosen, frequency + slope * (chosen - vctrl)


def main_deck(corner, kit, folder, case, band, vctrl, tstop):
    word = CASES[case]["word"]
    accumulator = logic.acc_subcircuit([(0.0, *word)], folder, corner.root)
    probes = ["v(clkout)", "v(out)", "v(en)", "v(pc0)", "v(xselector.enable)"]
    probes += [f"v({name})" for name in PHASES + BUS]
    probes += ["i(Vselector)", "i(Voutbuf)"]
    return f"""selector bench, {case}
.include {corner.header}
.include {corner.netlist}
.include {kit}
{accumulator}
Vvdda vdda 0 {{vdd}}
Vvddd vddd 0 {{vddd}}
Vselector vddd_selector 0 {{vddd}}
Voutbuf vddd_outbuf 0 {{vddd}}

* ring and bias at a fixed control voltage
{controls([("bias_en", 1)] + band_bits(band))}
Vsource source 0 {{{vctrl:.6g}}}
Rsource source vctrl {SOURCE_OHMS}
C2 vctrl 0 {{{C2_FARADS}*cfilter_scale}}
Xbias vctrl bias_en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda 0 bias
Nibias ibias ibias 0 0 nmos_rvt nfin=4 l=40n
Xring vbn vbp band0 band1 band2 {" ".join(PHASES)} pdiv pc0 pc8 vdda 0 ring
Cload_pdiv pdiv 0 {{1f+cwire}}

* enable from the logic, and the accumulator clocked by the output
Vset_en set_en 0 pwl(0 0 {EN_TIME:.6g} 0 {EN_TIME + EDGE:.6g} {{vddd}})
Xbuffer_en 0 vddd set_en en {BUFFER}
Vnsel0 nsel0 0 {{vddd*{WORD_NSEL & 1}}}
Vnsel1 nsel1 0 {{vddd*{WORD_NSEL >> 1}}}
Xacc out en nsel0 nsel1 {" ".join(BUS)} vddd 0 acc

Xselector {" ".join(PHASES)} pc0 pc8 {" ".join(BUS)} en clkout vddd_selector 0 selector
Xoutbuf clkout out vddd_outbuf 0 outbuf
Cload out 0 {LOAD}

{ring_start(corner)}
{selector_start(corner)}
{OPTIONS}
.control
tran 1p {tstop:.6g} 0 {MAX_STEP:.3g}
wrdata {case}.txt {" ".join(probes)}
.endc
.end
"""


def measure(corner, folder, case, tstop):
    names = ["clkout", "out", "en", "pc0", "enable"] + PHASES + BUS + ["i_selector", "i_outbuf"]
    data = spice.waves(os.path.join(folder, f"{case}.txt"), names, tstop)
    time, half = data["time"], corner.vddd / 2
    word_k, word_b, word_m = CASES[case]["word"]
    periods_wanted = CASES[case]["periods"]

    en = waves.crossings(time, data["en"], half, "rise")
    enable = waves.crossings(time, data["enable"], half, "rise", start=en[0] if en else None)
    if not en or not enable:
        raise spice.SimulationError(f"{case}: en or the retimed enable never rises")
    rises = waves.crossings(time, data["out"], half, "rise", start=enable[0])
    falls = waves.crossings(time, data["out"], half, "fall", start=enable[0])
    selector_rises = waves.crossings(time, data["clkout"], half, "rise", start=enable[0])
    selector_falls = waves.crossings(time, data["clkout"], half, "fall", start=enable[0])
    if min(len(rises), len(selector_rises)) < periods_wanted + 1:
        raise spice.SimulationError(f"{case}: {len(rises)} output edges, {periods_wanted + 1} wanted")
    rises = rises[:periods_wanted + 1]
    selector_rises = selector_rises[:periods_wanted + 1]

    # the ring's own step over the measured span
    p0_rises = waves.crossings(time, data["p0"], half, "rise", start=enable[0], stop=rises[-1])
    ring_period = waves.mean_period(p0_rises)
    step = ring_period / 16

    # schedule as the accumulator presented it at each falling edge
    bits = [data[name] for name in BUS]
    positions = [32]
    for rise in selector_rises[:-1]:
        fall = next((moment for moment in selector_falls if moment > rise), None)
        if fall is None:
            raise spice.SimulationError(f"{case}: no falling edge after {rise:.4g} s")
        code = selection.bus_value(time, bits, fall, corner.vddd)
        positions.append(selection.position(code & 15, code >> 4))
    idle = selection.bus_value(time, bits, enable[0], corner.vddd)
    if selection.position(idle & 15, idle >> 4) != 32:
        raise spice.SimulationError(f"{case}: the accumulator presents position "
                                    f"{selection.position(idle & 15, idle >> 4)} while idle")
    lengths = selection.scheduled_lengths(positions)
    if any(length not in (word_k, word_k + 1) for length in lengths):
        raise spice.SimulationError(f"{case}: scheduled lengths {lengths} do not follow the word")

    periods = [later - earlier for earlier, later in zip(rises, rises[1:])]
    errors = selection.period_errors(rises, lengths, step)
    mean_error = selection.repeat_mean_error(periods, word_k + word_b / word_m, word_m, step)

    # the first edge falls on p0 as the counter reaches 2
    pc0_rises = waves.crossings(time, data["pc0"], half, "rise", start=enable[0], stop=selector_rises[0])
    phase_rises = {k: waves.crossings(time, data[f"p{k}"], half, "rise") for k in range(16)}
    delays = selection.phase_delays(selector_rises, [position % 16 for position in positions],
                                    phase_rises, ring_period)

    highs = waves.pulse_widths(rises, falls)
    lows = waves.pulse_widths(falls, rises[1:])
    low, high = 0.1 * corner.vddd, 0.9 * corner.vddd
    start, stop = rises[0] - step, rises[-1]
    out_time = [t for t in time if start <= t <= stop]
    out_value = [v for t, v in zip(time, data["out"]) if start <= t <= stop]
    edges = (selection.transition_times(out_time, out_value, low, high, "rise")
             + selection.transition_times(out_time, out_value, low, high, "fall"))
    if len(edges) < 2 * periods_wanted:
        raise spice.SimulationError(f"{case}: {len(edges)} timed output edges")

    # power over whole output periods
    power = -corner.vddd * waves.mean_over(time, data["i_selector"], rises[1], rises[-1])
    outbuf_power = -corner.vddd * waves.mean_over(time, data["i_outbuf"], rises[1], rises[-1])

    return {
        "ring_period": ring_period, "step": step, "periods": periods, "errors": errors,
        "mean_error": mean_error, "delays": delays, "first_cycle": len(pc0_rises),
        "highs": highs, "lows": lows, "edges": edges, "power": power, "outbuf_power": outbuf_power,
        "frequency": 1 / waves.mean_period(rises),
    }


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
        for case in CASES:
            folder = os.path.join(corner.folder, case)
            os.makedirs(folder, exist_ok=True)
            tstop = tstop_for(case, min(expected, TARGET) * FREQUENCY_MARGIN)
            jobs.append((folder, main_deck(corner, kit, folder, case, band, vctrl, tstop), case))
            plans.append((folder, case, tstop))
        spice.run_many(jobs, corner.jobs)
        results = {case: measure(corner, folder, case, tstop) for folder, case, tstop in plans}
    except (spice.SimulationError, waves.WaveError) as error:
        print(f"selector bench failed: {error}", file=sys.stderr)
        return 1

    every = list(results.values())
    periods = [period for result in every for period in result["periods"]]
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
    delays = [d for r in every for d in r["delays"]]
    spice.figure("delay_max_ps", max(delays) * 1e12)
    spice.figure("delay_spread_ps", (max(delays) - min(delays)) * 1e12)
    spice.figure("first_edge_cycle_error", max(abs(r["first_cycle"] - 2) for r in every))
    spice.figure("out_edge_max_ps", max(e for r in every for e in r["edges"]) * 1e12)
    spice.figure("power_mw", results["stepping"]["power"] * 1e3)
    spice.figure("outbuf_power_mw", results["stepping"]["outbuf_power"] * 1e3)
    spice.figure("out_mhz", results["stepping"]["frequency"] / 1e6)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"selector bench: {usage.ru_utime + usage.ru_stime:.0f} s of simulation CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
