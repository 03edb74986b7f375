#!/usr/bin/env python3
"""Feedback divider at 4.2 GHz for each ratio, loaded by the pfd."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from hanzet_bench import counting, spice, waves  # noqa: E402

spice.report_cpu()

CLOCK_HZ = 4.2e9
EDGE = 20e-12
SOURCE_OHMS = 100
PERIODS = 24
SKIPPED = 3
START = 0.5e-9
KIT = ["BUFx2_ASAP7_75t_R"]


def ratio(nsel):
    return 7 + nsel


def stop_time(nsel):
    return START + (PERIODS + SKIPPED + 1) * ratio(nsel) / CLOCK_HZ


def deck(corner, nsel, kit):
    period = 1 / CLOCK_HZ
    max_step = period / 50
    bits = "\n".join(
        f"Vnsel{bit} set_nsel{bit} 0 {{vddd*{(nsel >> bit) & 1}}}\n"
        f"Xnsel{bit} 0 vddd set_nsel{bit} nsel{bit} BUFx2_ASAP7_75t_R"
        for bit in range(2))
    return f"""feedback divider, nsel {nsel}
.include {corner.header}
.include {corner.netlist}
.include {kit}

Vvdda vdda 0 {{vdd}}
Vvddd vddd 0 {{vddd}}

* ratio select through kit buffers
{bits}

* clock from a source through two inverters on the analog rail, like the ring's pdiv buffer
Vclock clock_source 0 pulse(0 {{vdd}} {START:.4g} {EDGE:.4g} {EDGE:.4g} {period / 2 - EDGE:.6g} {period:.6g})
Rclock clock_source clock_in {SOURCE_OHMS}
Nclock1 clock_mid clock_in vdda vdda pmos_lvt nfin=2 l=20n
Nclock2 clock_mid clock_in 0 0 nmos_lvt nfin=2 l=20n
Nclock3 clk clock_mid vdda vdda pmos_lvt nfin=4 l=20n
Nclock4 clk clock_mid 0 0 nmos_lvt nfin=4 l=20n

Xdiv clk nsel0 nsel1 fb vdda 0 div

* the pfd's fb input is the load, held in reset so that the operating point is defined
Ven en 0 0
Xpfd 0 fb en up upb dn dnb vdda 0 pfd

* the tighter charge tolerance keeps the kit buffers' inputs from stalling the time step
{spice.OPTIONS}
.options chgtol=1e-16
.control
tran {max_step:.4g} {stop_time(nsel):.6g} 0 {max_step:.4g}
wrdata divider.txt v(clk) v(fb)
.endc
.end
"""


def measure(corner, folder, nsel):
    data = spice.waves(os.path.join(folder, "divider.txt"), ["clk", "fb"], stop_time(nsel))
    half = corner.vdd / 2
    clock = waves.crossings(data["time"], data["clk"], half, "rise")
    output = waves.crossings(data["time"], data["fb"], half, "rise")
    output = [edge for edge in output[SKIPPED:] if edge < clock[-1]]
    if len(output) < PERIODS + 1:
        raise spice.SimulationError(f"nsel {nsel}: {len(output)} fb edges after the start, "
                                    f"{PERIODS + 1} needed")
    return counting.errors(clock, output, ratio(nsel)), max(counting.delays(clock, output))


def main():
    try:
        corner = spice.Corner()
        kit = spice.kit_cells(KIT, os.path.join(corner.folder, "kit_cells.sp"))
        jobs = [(os.path.join(corner.folder, f"nsel{nsel}"), deck(corner, nsel, kit), "divider")
                for nsel in range(3)]
        spice.run_many(jobs, corner.jobs)
        results = [measure(corner, job[0], nsel) for nsel, job in enumerate(jobs)]
    except (spice.SimulationError, spice.WaveError, counting.CountError) as error:
        print(f"divider: {error}", file=sys.stderr)
        return 1
    spice.figure("errors", sum(errors for errors, _ in results))
    spice.figure("periods", PERIODS)
    for nsel, (_, delay) in enumerate(results):
        spice.figure(f"delay_n{ratio(nsel)}_ps", delay * 1e12)
    return 0


if __name__ == "__main__":
    sys.exit(main())
