#!/usr/bin/env python3
"""Charge pump on its bias: currents over the window and trim, a pfd transient, and the filter preset."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import pump, spice, waves  # noqa: E402

spice.report_cpu()

KIT = ["BUFx2_ASAP7_75t_R"]
CODES = list(range(16))
LOOP_TRIM = 7
MARGIN = 0.15
EDGE = 20e-12
REFERENCE_PERIOD = 2.5e-9

# current runs: the held vctrl visits the middle and both ends, with up alone then down alone at each
FIRST_SETTLE = 5e-9
SETTLE = 3e-9
STATE = 2.5e-9
MEASURE = 1.2e-9
CURRENT_STEP = 10e-12

# pfd run: three reference cycles at each skew, fb late (reference leads), then early
SKEWS = [0.0, 3e-12, -3e-12]
CYCLES = 3
COUNTED = 2
PFD_START = 1.2e-9
ENABLE = 0.5e-9
TIMING_STEP = 1e-12

# filter run: mid preset, then low; the error is read a few nanoseconds after the change
PRESET_CHANGE = 1e-9
PRESET_WAIT = 5e-9
LEAK_STEP = 0.05

# the tighter charge tolerance keeps the kit buffers' inputs from stalling the time step
OPTIONS = spice.OPTIONS + "\n.options chgtol=1e-16"

# At some codes the matrix is singular at the mos capacitors' internal drain nodes, and Newton,
# gmin and source stepping all fail. These runs find their operating point by a 5 ns transient
# from rest instead, which leaves nothing unsettled because vctrl is held by a source.
REST_START = "optran 0 0 0 10p 5n 0"


def window(corner):
    return [corner.vdd / 2, MARGIN, corner.vdd - MARGIN]


def buffered(name, level, supply="vddd"):
    """A control net from a kit buffer whose input is a source (a level, or pwl points)."""
    source = f"pwl({level})" if isinstance(level, str) else f"{{{supply}*{level}}}"
    return (f"Vset_{name} set_{name} 0 {source}\n"
            f"X{name} 0 {supply} set_{name} {name} BUFx2_ASAP7_75t_R")


def pwl(points):
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def steps_of(times, values, start_value):
    """Points of a signal that jumps to values[k] at times[k] with a short edge."""
    points, current = [(0.0, start_value)], start_value
    for time, value in zip(times, values):
        if value != current:
            points += [(time, current), (time + EDGE, value)]
            current = value
    return points


def complement(points, high):
    return [(time, high - value) for time, value in points]


def current_schedule():
    """Per level: (start, up window, down window) with windows as (start, stop)."""
    levels, start = [], 0.0
    for index in range(3):
        up_start = start + (FIRST_SETTLE if index == 0 else SETTLE)
        down_start = up_start + STATE
        levels.append((start, (up_start, down_start), (down_start, down_start + STATE)))
        start = down_start + STATE
    return levels


def current_deck(corner, code, kit):
    schedule = current_schedule()
    tstop = schedule[-1][2][1]
    vdd = corner.vdd
    changes, up, down, hold = [], [], [], []
    for (start, up_window, down_window), level in zip(schedule, window(corner)):
        changes += [up_window[0], down_window[0], down_window[1]]
        up += [1, 0, 0]
        down += [0, 1, 0]
        hold.append((start, level))
    up_points = steps_of(changes, [vdd * u for u in up], 0.0)
    down_points = steps_of(changes, [vdd * d for d in down], 0.0)
    hold_points = [(0.0, hold[0][1])]
    for (time, level), (_, previous) in zip(hold[1:], hold):
        hold_points += [(time, previous), (time + 10 * EDGE, level)]
    controls = "\n".join(buffered(f"trim{bit}", (code >> bit) & 1) for bit in range(4))
    return f"""pump currents, trim {code}
.include {corner.header}
.include {corner.netlist}
.include {kit}

Vvdda vdda 0 {{vdd}}
Vvddd vddd 0 {{vddd}}

* trim and enable through kit buffers
{controls}
{buffered("en", 1)}

* switch drive from kit buffers on the analog rail, as the pfd's outputs are
{buffered("up", pwl(up_points), "vdda")}
{buffered("upb", pwl(complement(up_points, vdd)), "vdda")}
{buffered("dn", pwl(down_points), "vdda")}
{buffered("dnb", pwl(complement(down_points, vdd)), "vdda")}

* vctrl held by a source
Vhold vctrl 0 pwl({pwl(hold_points)})

Xbias vctrl en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda 0 bias
Xcp up upb dn dnb trim0 trim1 trim2 trim3 ibias vctrl vdda 0 cp

{OPTIONS}
.control
{REST_START}
tran {CURRENT_STEP:.4g} {tstop:.6g} 0 {CURRENT_STEP:.4g}
wrdata pump.txt i(Vhold) i(Vvdda)
.endc
.end
"""


def measure_currents(corner, folder):
    """Up and down current at each level, in window order (middle, low end, high end)."""
    schedule = current_schedule()
    data = spice.waves(os.path.join(folder, "pump.txt"), ["ihold", "isupply"], schedule[-1][2][1])
    time, current = data["time"], data["ihold"]
    rows = []
    for start, up_window, down_window in schedule:
        idle = waves.mean_over(time, current, up_window[0] - MEASURE, up_window[0])
        sourced = waves.mean_over(time, current, up_window[1] - MEASURE, up_window[1])
        sunk = waves.mean_over(time, current, down_window[1] - MEASURE, down_window[1])
        # current leaving the pump flows into Vhold, which ngspice reads as positive
        rows.append((sourced - idle, idle - sunk))
    supply = -waves.mean_over(time, data["isupply"], schedule[0][1][0] - MEASURE, schedule[0][1][0])
    return rows, supply * corner.vdd


def edge_points(rises, high, start_value=0.0):
    """A square wave with 50% crossings at the given rising edges, high for half a reference period."""
    points = [(0.0, start_value)]
    for rise in rises:
        fall = rise + REFERENCE_PERIOD / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, high),
                   (fall - EDGE / 2, high), (fall + EDGE / 2, 0.0)]
    return points


def reference_edges():
    return [PFD_START + k * REFERENCE_PERIOD for k in range(CYCLES * len(SKEWS))]


def feedback_edges():
    return [edge + SKEWS[k // CYCLES] for k, edge in enumerate(reference_edges())]


def pfd_stop():
    return reference_edges()[-1] + REFERENCE_PERIOD - 0.5e-9


def pfd_deck(corner, kit):
    vdd = corner.vdd
    trims = "\n".join(buffered(f"trim{bit}", (LOOP_TRIM >> bit) & 1) for bit in range(4))
    presets = "\n".join(buffered(f"preset{bit}", 0) for bit in range(2))
    enable = pwl([(0.0, 0.0), (ENABLE, 0.0), (ENABLE + EDGE, vdd)])
    return f"""pfd into pump and filter
.include {corner.header}
.include {corner.netlist}
.include {kit}

Vpfd vdda_pfd 0 {{vdd}}
Vcp vdda_cp 0 {{vdd}}
Vbias vdda_bias 0 {{vdd}}
Vvdda vdda 0 {{vdd}}
Vvddd vddd 0 {{vddd}}

* reference and feedback from 50 ohm with 20 ps edges
Vref ref_source 0 pwl({pwl(edge_points(reference_edges(), vdd))})
Rref ref_source ref 50
Vfb fb_source 0 pwl({pwl(edge_points(feedback_edges(), vdd))})
Rfb fb_source fb 50

* controls through kit buffers; the pfd starts in reset
{buffered("en", enable)}
{buffered("bias_en", 1)}
{trims}
{presets}

Xpfd ref fb en up upb dn dnb vdda_pfd 0 pfd
Xcp up upb dn dnb trim0 trim1 trim2 trim3 ibias pump vdda_cp 0 cp
Vsense pump vctrl 0
Xlf vctrl vint preset0 preset1 vpreset_low vpreset_mid vpreset_high vdda 0 lf
Xbias vctrl bias_en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda_bias 0 bias

.ic v(vctrl)={vdd / 2:.4g} v(vint)={vdd / 2:.4g}
{OPTIONS}
.control
tran {TIMING_STEP:.4g} {pfd_stop():.6g} 0 {TIMING_STEP:.4g}
wrdata pfd.txt i(Vsense) v(up) v(dn) i(Vpfd) i(Vcp) i(Vbias)
.endc
.end
"""


def measure_pfd(corner, folder):
    names = ["isense", "up", "dn", "ipfd", "icp", "ibias"]
    data = spice.waves(os.path.join(folder, "pfd.txt"), names, pfd_stop())
    time = data["time"]
    charges = []
    for group in range(len(SKEWS)):
        cycles = []
        for k in range(group * CYCLES + CYCLES - COUNTED, (group + 1) * CYCLES):
            start = reference_edges()[k] - 1e-9
            cycles.append(waves.mean_over(time, data["isense"], start, start + REFERENCE_PERIOD) * REFERENCE_PERIOD)
        charges.append(sum(cycles) / len(cycles))

    half = corner.vdd / 2
    widths = []
    for name in ("up", "dn"):
        rises = waves.crossings(time, data[name], half, "rise", PFD_START - 0.5e-9)
        falls = waves.crossings(time, data[name], half, "fall", PFD_START - 0.5e-9)
        found = waves.pulse_widths(rises, falls)
        if len(found) < len(reference_edges()) - 1:
            raise spice.SimulationError(f"pfd run: {len(found)} {name} pulses for {len(reference_edges())} edges")
        widths += found

    start, stop = reference_edges()[1], reference_edges()[-1]
    power = {name: -corner.vdd * waves.mean_over(time, data[name], start, stop) for name in ("ipfd", "icp", "ibias")}
    return charges, min(widths), power


def preset_deck(corner, kit):
    vdd = corner.vdd
    stop = PRESET_CHANGE + PRESET_WAIT
    low_bit0 = pwl([(0.0, 0.0), (PRESET_CHANGE, 0.0), (PRESET_CHANGE + EDGE, vdd)])
    low_bit1 = pwl([(0.0, vdd), (PRESET_CHANGE, vdd), (PRESET_CHANGE + EDGE, 0.0)])
    return f"""filter preset from mid to low
.include {corner.header}
.include {corner.netlist}
.include {kit}

Vvdda vdda 0 {{vdd}}
Vvddd vddd 0 {{vddd}}
{buffered("en", 1)}
{buffered("preset0", low_bit0)}
{buffered("preset1", low_bit1)}

Xbias vctrl en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda 0 bias
* the pump's input diode stands in for the pump
Nibias ibias ibias 0 0 nmos_lvt nfin=8 l=40n
Xlf vctrl vint preset0 preset1 vpreset_low vpreset_mid vpreset_high vdda 0 lf

{OPTIONS}
.control
tran {CURRENT_STEP:.4g} {stop:.6g} 0 {CURRENT_STEP:.4g}
wrdata preset.txt v(vctrl) v(vint) v(vpreset_low)
.endc
.end
"""


def measure_preset(folder):
    stop = PRESET_CHANGE + PRESET_WAIT
    data = spice.waves(os.path.join(folder, "preset.txt"), ["vctrl", "vint", "low"], stop)
    target = data["low"][-1]
    return max(abs(data["vctrl"][-1] - target), abs(data["vint"][-1] - target))


def leak_deck(corner, kit):
    low, high = MARGIN, corner.vdd - MARGIN
    return f"""filter leakage with the preset released
.include {corner.header}
.include {corner.netlist}
.include {kit}

Vvdda vdda 0 {{vdd}}
Vvddd vddd 0 {{vddd}}
{buffered("en", 1)}
{buffered("preset0", 0)}
{buffered("preset1", 0)}

Xbias vctrl en vbn vbp ibias vpreset_low vpreset_mid vpreset_high vdda 0 bias
Nibias ibias ibias 0 0 nmos_lvt nfin=8 l=40n
Xlf vctrl vint preset0 preset1 vpreset_low vpreset_mid vpreset_high vdda 0 lf

* both filter nodes held together, so the source carries the leakage of every switch
Vhold vctrl 0 {corner.vdd / 2:.4g}
Vtie vint vctrl 0

{spice.OPTIONS}
.control
dc Vhold {low:.4g} {high + LEAK_STEP / 10:.4g} {LEAK_STEP:.4g}
wrdata leak.txt i(Vhold)
.endc
.end
"""


def measure_leak(folder):
    data = waves.read_wrdata(os.path.join(folder, "leak.txt"), ["ihold"])
    if len(data["ihold"]) < 5:
        raise spice.SimulationError(f"leak sweep has {len(data['ihold'])} points")
    return max(abs(value) for value in data["ihold"])


def main():
    try:
        corner = spice.Corner()
        kit = spice.kit_cells(KIT, os.path.join(corner.folder, "kit_cells.sp"))

        def folder(name):
            return os.path.join(corner.folder, name)

        jobs = [(folder("pfd"), pfd_deck(corner, kit), "pfd"),
                (folder("preset"), preset_deck(corner, kit), "preset"),
                (folder("leak"), leak_deck(corner, kit), "leak")]
        jobs += [(folder(f"trim{code}"), current_deck(corner, code, kit), "pump") for code in CODES]
        spice.run_many(jobs, corner.jobs)

        currents, supplies = {}, {}
        for code in CODES:
            currents[code], supplies[code] = measure_currents(corner, folder(f"trim{code}"))
        charges, reset, power = measure_pfd(corner, folder("pfd"))
        preset_error = measure_preset(folder("preset"))
        leak = measure_leak(folder("leak"))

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
