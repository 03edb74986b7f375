"""The period accumulator inside ngspice, run by Icarus Verilog through d_cosim."""

import math
import os
import shutil

from .spice import SimulationError, kit_cells

BUFFER = "BUFx2_ASAP7_75t_R"
OBJECT = os.path.join("build", "hanzet_acc_cosim.vvp")
CELLS_FILE = "acc_cells.sp"
LOGIC_FILE = "acc_logic.vvp"
PROGRAM_FILE = "acc_program.txt"

PORTS = "clk en nsel0 nsel1 sel0 sel1 sel2 sel3 cyc0 cyc1 cyc2 cyc3 vddd vss"

# bridge order is the wrapper's, most significant bit first
INPUTS = ["clk", "en", "nsel1", "nsel0"]
OUTPUTS = ["sel3", "sel2", "sel1", "sel0", "cyc3", "cyc2", "cyc1", "cyc0"]

WIDTHS = (("K", 8), ("B", 8), ("M", 9))

# no legal word is shorter than 8N steps, which is 1.25 ns at every N
SHORTEST_PERIOD = 1.25e-9

TIMING_FIGURES = ("period_ps", "worst_slack_ps", "used_ps", "path_gates", "register_used_ps", "register_path_gates")


def program_lines(program):
    """Lines of the word program file, one "time_ps k b m" a write, idle word first."""
    if not program:
        raise SimulationError("the word program is empty: it needs the idle word first")
    lines = []
    last = None
    for number, entry in enumerate(program):
        try:
            moment, *word = entry
            moment = float(moment)
        except (TypeError, ValueError):
            raise SimulationError(f"word program entry {number} is not (time, K, B, M): {entry!r}") from None
        if len(word) != 3 or not math.isfinite(moment):
            raise SimulationError(f"word program entry {number} is not (time, K, B, M): {entry!r}")
        for (name, width), value in zip(WIDTHS, word):
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < 1 << width:
                raise SimulationError(f"word program entry {number}: {name} = {value!r} does not fit {width} bits")

        picoseconds = round(moment * 1e12)
        if number == 0 and picoseconds != 0:
            raise SimulationError(f"the idle word is present from time 0, not {moment}")
        if last is not None and picoseconds <= last:
            raise SimulationError(f"word program entry {number} at {moment} s is not after the one before")
        if number >= 2 and picoseconds - last < round(SHORTEST_PERIOD * 1e12):
            raise SimulationError(f"word program entry {number} at {moment} s comes less than "
                                  f"{SHORTEST_PERIOD * 1e9:g} ns after the write before it, inside one output period")
        last = picoseconds
        lines.append(f"{picoseconds} {word[0]} {word[1]} {word[2]}")
    return lines


def acc_subcircuit(program, folder, root=None, delay=400e-12, edge=20e-12):
    """SPICE text of subcircuit acc for a word program, with its files written into folder.

    program is a list of (time in s, K, B, M). The first entry is the idle
    word, which the accumulator uses while en is low. Each later entry is a
    write on the word port, sampled at the first clk rising edge after its
    time, so writes must be at least one output period apart. Writes closer
    than SHORTEST_PERIOD are refused here, and the logic stops the run with
    an error line in the log if a write comes before the one ahead of it has
    been sampled, because the two would cancel. delay is the
    time from a clk edge at the logic to its new sel and cyc, and edge is the
    rise and fall time of the bridges that drive the output buffers. The
    deck must run with folder as its working directory, as spice.run does.
    """
    root = os.getcwd() if root is None else root
    built = os.path.join(root, OBJECT)
    if not os.path.exists(built):
        raise SimulationError(f"missing {os.path.abspath(built)}: run make cosim in the project root")

    # ngspice lowers the case of d_cosim's strings, so the logic and its
    # program are named relative to the run folder, where ngspice starts
    os.makedirs(folder, exist_ok=True)
    shutil.copyfile(built, os.path.join(folder, LOGIC_FILE))
    cells = kit_cells([BUFFER], os.path.join(folder, CELLS_FILE))
    with open(os.path.join(folder, PROGRAM_FILE), "w") as handle:
        handle.write("\n".join(program_lines(program)) + "\n")

    lines = [f'.include "{os.path.abspath(cells)}"', f".subckt acc {PORTS}", "", "* input buffers"]
    for name in INPUTS:
        lines.append(f"xbuffer_{name} vss vddd {name} {name}_buffered {BUFFER}")
        lines.append(f"c{name}_buffered {name}_buffered vss {{cwire}}")

    buffered = " ".join(f"{name}_buffered" for name in INPUTS)
    inputs = " ".join(f"{name}_logic" for name in INPUTS)
    outputs = " ".join(f"{name}_logic" for name in OUTPUTS)
    driven = " ".join(f"{name}_drive" for name in OUTPUTS)
    lines += [
        "",
        "* into the logic",
        f"asense [{buffered}] [{inputs}] acc_sense",
        ".model acc_sense adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1e-12 fall_delay=1e-12",
        "",
        "* accumulator",
        f"alogic [{inputs}] [{outputs}] acc_logic",
        f'.model acc_logic d_cosim simulation="ivlng" sim_args=["{LOGIC_FILE}" "+program{PROGRAM_FILE}"] '
        f"delay={delay:.6g}",
        "",
        "* out of the logic",
        f"adrive [{outputs}] [{driven}] acc_drive",
        f".model acc_drive dac_bridge out_low=0 out_high={{vddd}} t_rise={edge:.6g} t_fall={edge:.6g}",
        "",
        "* output buffers",
    ]
    for name in reversed(OUTPUTS):
        lines.append(f"xbuffer_{name} vss vddd {name}_drive {name} {BUFFER}")
        lines.append(f"c{name}_drive {name}_drive vss {{cwire}}")
        lines.append(f"c{name} {name} vss {{cwire}}")
    lines.append(".ends acc")
    return "\n".join(lines) + "\n"


def timing_report(path):
    """Figures that make acc-timing prints at the end of its report, in ps.

    used_ps is the period less the worst slack of every timed path, and
    register_used_ps the same for paths from register to register.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SimulationError(f"no timing report: {error}") from None

    figures = {}
    for line in text.splitlines():
        name, _, value = line.partition(" ")
        if name not in TIMING_FIGURES:
            continue
        if name in figures:
            raise SimulationError(f"{path}: {name} is given twice")
        try:
            figures[name] = int(value) if name.endswith("_gates") else float(value)
        except ValueError:
            raise SimulationError(f"{path}: {name} is not a number: {line!r}") from None
        if not math.isfinite(figures[name]):
            raise SimulationError(f"{path}: {name} is not finite: {line!r}")
    missing = [name for name in TIMING_FIGURES if name not in figures]
    if missing:
        raise SimulationError(f"{path}: no {', '.join(missing)}")

    if figures["period_ps"] <= 0 or figures["path_gates"] <= 0 or figures["register_path_gates"] <= 0:
        raise SimulationError(f"{path}: the period and the gate counts must be positive")
    if abs(figures["period_ps"] - figures["worst_slack_ps"] - figures["used_ps"]) > 0.15:
        raise SimulationError(f"{path}: used_ps is not the period less the worst slack")
    if figures["register_used_ps"] > figures["used_ps"] + 0.15:
        raise SimulationError(f"{path}: a register path uses more than the worst path")
    return figures
