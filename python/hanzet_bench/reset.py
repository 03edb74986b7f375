"""The reset test: the whole logic in Icarus from power-up, every output read after reset."""

import os
import re
import subprocess

from .spice import SimulationError

SOURCES = ["benches/reset_tb.sv", "rtl/hanzet_logic.sv", "rtl/hanzet_sync.sv", "rtl/hanzet_watch.sv",
           "rtl/hanzet_regs.sv", "rtl/hanzet_seq.sv", "rtl/hanzet_port.sv", "rtl/hanzet_acc.sv"]
PINS = ["pfd_en", "bias_en", "band", "trim", "preset", "nsel", "sel", "cyc", "out_en", "locked", "ref_lost"]
OUTPUTS = [f"rdata{address}" for address in range(8)] + PINS
PHASES = ["held", "released"]
WIDTHS = dict({f"rdata{address}": 16 for address in range(8)}, band=3, trim=4, preset=2, nsel=2, sel=4, cyc=4)


def unknown_outputs(text):
    """Outputs whose bits hold x or z in either check, from the testbench's lines.

    Every output must be reported once in each check, with its full width,
    and the run must have ended on its own.
    """
    values = {}
    done = False
    for line in text.splitlines():
        if not line.strip() or "$finish" in line:
            continue
        if line == "done":
            done = True
            continue
        match = re.fullmatch(r"output (\w+)\.(\w+) ([01xzXZ]+)", line)
        if not match:
            raise SimulationError(f"reset test: unknown line {line!r}")
        phase, name, bits = match.groups()
        if phase not in PHASES or name not in OUTPUTS:
            raise SimulationError(f"reset test: unknown output {phase}.{name}")
        if (phase, name) in values:
            raise SimulationError(f"reset test: {phase}.{name} is given twice")
        if len(bits) != WIDTHS.get(name, 1):
            raise SimulationError(f"reset test: {phase}.{name} has {len(bits)} bits")
        values[phase, name] = bits
    if not done:
        raise SimulationError("reset test: the simulation did not finish")
    missing = [f"{phase}.{name}" for phase in PHASES for name in OUTPUTS if (phase, name) not in values]
    if missing:
        raise SimulationError(f"reset test: no {', '.join(missing)}")
    return sorted({name for (phase, name), bits in values.items() if re.search("[xzXZ]", bits)})


def run(root, folder):
    """Compile and run the reset testbench of the tree at root; returns its output."""
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, "reset_tb.vvp")
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", binary]
                                  + [os.path.join(root, source) for source in SOURCES],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise SimulationError(f"reset test: iverilog failed: {compiled.stderr.strip()}")
        result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"reset test: {error}") from None
    with open(os.path.join(folder, "reset.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"reset test: vvp exited with {result.returncode}")
    return result.stdout
