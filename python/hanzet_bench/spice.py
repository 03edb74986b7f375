"""Running ngspice decks for the benches, one thread a run."""

import atexit
import concurrent.futures
import importlib.util
import os
import re
import resource
import subprocess

from . import slot
from .waves import WaveError, read_wrdata


class SimulationError(Exception):
    pass


KIT_LIBRARY = "asap7/netlist/asap7sc7p5t_28_R.sp"

# ngspice writes these when a run fails but still exits 0
FAILURE_PATTERNS = [
    r"timestep too small",
    r"simulation interrupted",
    r"simulation\(s\) aborted",
    r"error on line",
    r"^[ \t]*error",
    r"no such vector",
    r"unknown subckt",
    r"could not find",
    r"measure .* failed",
]


class Corner:
    """The corner that signoff set in the environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = environ["SIGNOFF_DIR"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vddd = float(environ["SIGNOFF_VDDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.cwire = float(environ["SIGNOFF_CWIRE"])
            self.rfilter_scale = float(environ["SIGNOFF_RFILTER_SCALE"])
            self.cfilter_scale = float(environ["SIGNOFF_CFILTER_SCALE"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: run the bench through signoff") from None
        except ValueError as error:
            raise SimulationError(f"bad corner value: {error}") from None
        self.process = environ.get("SIGNOFF_PROCESS", "")
        # signoff starts every bench and corner at once, so each bench keeps
        # to a few runs of its own
        try:
            self.jobs = max(1, int(environ.get("HANZET_JOBS", "2")))
        except ValueError:
            raise SimulationError("HANZET_JOBS must be a whole number") from None
        self.root = os.getcwd()


def spiceinit(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    osdi = os.path.join(pdk, "asap7/models/osdi/bsimcmg.osdi")
    if not os.path.exists(osdi):
        raise SimulationError(f"missing {osdi}")
    # at fast the kit's models diverge in Newton, gmin and source stepping alike on decks with kit
    # buffers, so the operating point falls back to a short transient at a 1 ps step
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(f"osdi {osdi}\nset num_threads=1\nset ngbehavior=hsa\noptran 1 1 1 1p 2n 0\n")


SHORT_OHMS = 100.0

# ngspice options of every deck, written to options.sp in each run folder. The kit cells' milliohm
# parasitic resistors stall Newton at the default current tolerance, so abstol is 0.1 nA. KLU is
# left out: on the timing deck at slow it took 12 Newton iterations a time point against 3.7 with
# the default solver (303 against 108 CPU seconds for 5 ns), it saved nothing on the ring deck, and
# it breaks .noise.
OPTIONS = ".options method=trap abstol=1e-10"


def parse_subcircuits(lines):
    """Subcircuits of a netlist as name: (ports, element field lists)."""
    found, name = {}, None
    for line in lines:
        if line.startswith("+") and name is not None:
            more = line[1:].split("$")[0].split()
            if found[name][1]:
                found[name][1][-1] += more
            else:
                found[name][0].extend(more)
            continue
        fields = line.split("$")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            name = fields[1]
            found[name] = (fields[2:], [])
        elif fields[0].lower() == ".ends":
            name = None
        elif name is not None:
            found[name][1].append(fields)
    return found


def node_slice(fields):
    kind = fields[0][0].upper()
    if kind in "RC":
        return slice(1, 3)
    if kind in "MN":
        return slice(1, 5)
    if kind == "X":
        last = max(index for index, field in enumerate(fields) if "=" not in field)
        return slice(1, last)
    raise SimulationError(f"unknown element {fields[0]} in a kit cell")


def flatten_cell(cell, subcircuits):
    """The cell with its parasitic subcircuits expanded and its short resistors merged.

    The kit's extraction leaves resistors of 10 uOhm to 20 Ohm inside each
    net. With femtofarads on their nodes they make time constants of 1e-19
    to 1e-16 s, far below any edge here, on which the time step collapses,
    so nodes joined by a resistor under SHORT_OHMS are merged.
    """
    ports, body = subcircuits[cell]
    flat = []
    for fields in body:
        if fields[0][0] in "Xx":
            nodes = node_slice(fields)
            inner_ports, inner_body = subcircuits[fields[nodes.stop]]
            mapping = dict(zip(inner_ports, fields[nodes]))
            for inner in inner_body:
                copy = list(inner)
                copy[0] = f"{copy[0]}_{fields[0]}"
                span = node_slice(copy)
                copy[span] = [mapping.get(node, f"{fields[0]}_{node}") for node in copy[span]]
                flat.append(copy)
        else:
            flat.append(list(fields))

    parent = {}

    def find(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    kept = []
    for fields in flat:
        if fields[0][0] in "Rr" and float(fields[3]) < SHORT_OHMS:
            first, second = find(fields[1]), find(fields[2])
            if first != second:
                if first in ports and second in ports:
                    raise SimulationError(f"{cell}: a short resistor joins ports {first} and {second}")
                if first in ports:
                    parent[second] = first
                else:
                    parent[first] = second
            continue
        kept.append(fields)

    out = [f".subckt {cell} {' '.join(ports)}\n"]
    for fields in kept:
        if fields[0][0] in "Mm":
            fields[0] = "N" + fields[0]
            fields = [field for field in fields if not field.lower().startswith("w=")]
        span = node_slice(fields)
        fields[span] = [find(node) for node in fields[span]]
        if fields[0][0] in "Cc" and fields[1] == fields[2]:
            continue
        out.append(" ".join(fields) + "\n")
    out.append(f".ends {cell}\n")
    return out


def kit_cells(names, path):
    """Write the kit's extracted netlists of the named cells to path, flattened.

    The kit writes its devices as M instances with a W that the compiled
    model does not take. ngspice wants N instances, so each device is renamed
    and its W dropped (nfin sets the width).
    """
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    library = os.path.join(pdk, KIT_LIBRARY)
    wanted = set(names)
    keep, lines = False, []
    with open(library) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                cell = line.split()[1]
                base = cell[3:].split("%")[0] if cell.startswith("PM_") else cell
                keep = base in wanted
            if keep:
                lines.append(line)
    subcircuits = parse_subcircuits(lines)
    missing = sorted(wanted - set(subcircuits))
    if missing:
        raise SimulationError(f"kit cells not found: {missing}")
    out = []
    for name in names:
        out += flatten_cell(name, subcircuits)
    with open(path, "w") as handle:
        handle.writelines(out)
    return path


def check_log(text):
    for pattern in FAILURE_PATTERNS:
        match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if match:
            line = text[:match.start()].count("\n") + 1
            raise SimulationError(f"ngspice log line {line}: {text.splitlines()[line - 1].strip()}")


# The two ways the decks find an operating point without shunts: ngspice's own steps with the
# .spiceinit fallback to a 1 ps transient, or a 5 ns transient from rest. Neither serves every deck
# at every corner (the timing deck at slow needs the first, some ring decks the second), so a run
# whose operating point fails is run once more with the other. The rest start takes 5 ps steps,
# because at 10 ps the ring at five times its first size failed at fast in band 5.
REST_START = "optran 0 0 0 5p 5n 0"
OPERATING_POINT_FAILED = re.compile(r"operating point could not be simulated|transient op failed", re.IGNORECASE)


def other_start(deck):
    """The deck with its rest start removed, or added at the top of .control; None without .control."""
    lines = deck.split("\n")
    if any(line.strip() == REST_START for line in lines):
        return "\n".join(line for line in lines if line.strip() != REST_START)
    for index, line in enumerate(lines):
        if line.strip().lower() == ".control":
            return "\n".join(lines[:index + 1] + [REST_START] + lines[index + 1:])
    return None


# Every bench and corner starts at once under signoff, so the machine runs more ngspice processes
# than it has cores. The loop bench's fits, settling run and ten-cycle runs are the longest chain of
# the whole run, so they keep the normal priority (urgent) and every other run yields to them.
BACKGROUND_NICE = 5


def ngspice_command(deck_path, urgent=False):
    command = slot.wrap(["ngspice", "-b", deck_path], loop=urgent)
    return command if urgent else ["nice", "-n", str(BACKGROUND_NICE)] + command


PACKAGE_ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def package_environment():
    """The environment with this package importable, for the slot wrapper in a run folder."""
    path = os.pathsep.join(filter(None, [PACKAGE_ROOT, os.environ.get("PYTHONPATH")]))
    return dict(os.environ, PYTHONPATH=path)


def run_once(folder, deck, name, urgent=False):
    deck_path = os.path.join(folder, name + ".sp")
    log_path = os.path.join(folder, name + ".log")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(ngspice_command(deck_path, urgent), cwd=folder, env=package_environment(),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL, text=True, errors="replace")
    with open(log_path, "w") as handle:
        handle.write(result.stdout)
    return result.returncode, result.stdout, log_path


def run(folder, deck, name="deck", urgent=False):
    """Run one deck in folder and return its log, failing on any ngspice error.

    An urgent run keeps the normal priority; every other run is niced (BACKGROUND_NICE).
    """
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    return fresh_run(folder, deck, name, urgent)


def fresh_run(folder, deck, name, urgent=False):
    code, log, log_path = run_once(folder, deck, name, urgent)
    retry = other_start(deck) if OPERATING_POINT_FAILED.search(log) else None
    if retry is not None:
        os.replace(log_path, os.path.join(folder, name + ".first.log"))
        code, log, log_path = run_once(folder, retry, name, urgent)
    if code != 0:
        raise SimulationError(f"ngspice exit {code} in {log_path}")
    check_log(log)
    return log


def run_many(jobs, workers, urgent=False):
    """Run (folder, deck, name) jobs side by side; the first failure is raised."""
    workers = max(1, min(workers, len(jobs)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, *job, urgent=urgent) for job in jobs]
        return [future.result() for future in futures]


def waves(path, names, tstop):
    """Read a wrdata file and require that the run reached tstop."""
    data = read_wrdata(path, names)
    if data["time"][-1] < tstop * (1 - 1e-6):
        raise SimulationError(f"{path} ends at {data['time'][-1]:.4g} s, before {tstop:.4g} s")
    return data


def measures(log, names):
    """Values of .meas results in an ngspice log; a missing or failed one is an error."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise SimulationError(f"measure {name} is missing from the log")
        found[name] = float(match.group(1))
    return found


DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches", "decks")
PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def load_deck(name, values=None):
    """Text of the plain deck benches/decks/NAME.cir with some of its .param defaults replaced.

    A deck names its parameters one to a line (.param name = default), so it
    runs by hand as it stands. values replaces those defaults; a value that
    names no .param line of the deck is an error, so a renamed parameter
    cannot be dropped silently. A deck opens with .include header.sp,
    netlist.sp, kit.sp and options.sp, which write_includes puts in its run
    folder.
    """
    path = os.path.join(DECKS, name + ".cir")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read deck {name}: {error}") from None
    values = dict(values or {})
    used = set()
    for index, line in enumerate(lines):
        match = PARAM_LINE.match(line)
        if match and match.group(1) in values:
            lines[index] = f".param {match.group(1)} = {values[match.group(1)]}"
            used.add(match.group(1))
    unknown = sorted(set(values) - used)
    if unknown:
        raise SimulationError(f"deck {name} has no .param line for {unknown}")
    return "\n".join(lines) + "\n"


def write_includes(folder, corner, kit):
    """The include files that a plain deck opens with, in its run folder."""
    os.makedirs(folder, exist_ok=True)
    for file_name, target in (("header.sp", corner.header), ("netlist.sp", corner.netlist), ("kit.sp", kit)):
        with open(os.path.join(folder, file_name), "w") as handle:
            handle.write(f".include {os.path.abspath(target)}\n")
    with open(os.path.join(folder, "options.sp"), "w") as handle:
        handle.write(OPTIONS + "\n")


def cpu_minutes():
    """CPU minutes of this process and every simulation it has waited for."""
    used = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        used += usage.ru_utime + usage.ru_stime
    return used / 60


_cpu_reported = []


def report_cpu():
    """Print the bench's CPU minutes as a figure when the script ends, failed or not.

    A bench that loads another bench's script registers once only.
    """
    if not _cpu_reported:
        _cpu_reported.append(True)
        atexit.register(lambda: print(f"cpu_minutes = {cpu_minutes():.3g}", flush=True))


BENCHES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches")


def bench_module(name):
    """Another bench script, loaded as a module for its decks and measurements."""
    path = os.path.join(BENCHES, name + ".py")
    if not os.path.exists(path):
        raise SimulationError(f"no bench script {name}")
    spec = importlib.util.spec_from_file_location(f"{name}_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figure(name, value, digits=4):
    """Print one figure for signoff."""
    if value != value:
        raise SimulationError(f"figure {name} is not a number")
    print(f"{name} = {value:.{digits}g}", flush=True)


__all__ = ["Corner", "SimulationError", "WaveError", "check_log", "cpu_minutes", "figure", "kit_cells",
           "bench_module", "load_deck", "measures", "report_cpu", "run", "run_many", "spiceinit", "waves", "write_includes"]
