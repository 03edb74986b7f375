"""ngspice runs that pause after chosen times and go on, through the shared library in a child process."""

import array
import ctypes
import os
import re
import subprocess
import sys

from . import slot, spice

LIBRARY = "libngspice.so"
HEADER = re.compile(r"^(paused|ended|exited) (\d+) (\S+)$")

# ngspice reports each pause that the child asks for in three lines. The middle one gives the text of
# the last error met before the pause, which can be an old one that the run recovered from (seen:
# "Too many iterations without convergence" from the operating point), so only its prefix is checked.
PAUSE = [re.compile(r"^\s*\d+\s*:\s*condition met: stop\s+after \d+\s*$"),
         re.compile(r"^\s*doAnalyses: "),
         re.compile(r"^\s*(run )?simulation interrupted\s*$")]


def without_pauses(log):
    """The log without the lines that report the pauses the child asked for."""
    lines, kept, index = log.splitlines(), [], 0
    while index < len(lines):
        block = lines[index:index + len(PAUSE)]
        if len(block) == len(PAUSE) and all(pattern.match(line) for pattern, line in zip(PAUSE, block)):
            index += len(PAUSE)
            continue
        kept.append(lines[index])
        index += 1
    return "\n".join(kept) + "\n"


def split_control(deck):
    """The deck's circuit lines, and its control commands before and after `run`."""
    circuit, before, after, inside, ran = [], [], [], False, False
    for line in deck.splitlines():
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif not inside:
            circuit.append(line)
        elif word == "run":
            if ran:
                raise ValueError("the deck's .control block runs more than once")
            ran = True
        elif word and not word.startswith("*"):
            (after if ran else before).append(line.strip())
    if not ran:
        raise ValueError("the deck's .control block has no run command")
    return circuit, before, after


class ChunkError(Exception):
    pass


def child_command(deck_path, log_path, vectors, urgent):
    command = slot.wrap([sys.executable, "-m", "hanzet_bench.chunked", deck_path, log_path] + list(vectors), loop=urgent)
    return command if urgent else ["nice", "-n", str(spice.BACKGROUND_NICE)] + command


class Child:
    """The parent's end of one child process, which writes everything ngspice prints to log_path."""

    def __init__(self, folder, deck_path, log_path, vectors, urgent):
        self.vectors = list(vectors)
        self.log_path = log_path
        with open(log_path, "w") as log:
            self.process = subprocess.Popen(child_command(deck_path, log_path, vectors, urgent), cwd=folder,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=log,
                                            env=spice.package_environment())

    def ask(self, line):
        try:
            self.process.stdin.write((line + "\n").encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            raise ChunkError(f"the ngspice child has ended, see {self.log_path}") from None

    def reply(self):
        header = self.process.stdout.readline().decode(errors="replace").strip()
        match = HEADER.match(header)
        if not match:
            raise ChunkError(f"the ngspice child answered {header[:80]!r}, see {self.log_path}")
        state, count, reached = match.group(1), int(match.group(2)), float(match.group(3))
        size = count * 8
        columns = []
        for name in ["time"] + self.vectors:
            payload = self.process.stdout.read(size)
            if len(payload) != size:
                raise ChunkError(f"the ngspice child sent {len(payload)} of {size} bytes of {name}")
            values = array.array("d")
            values.frombytes(payload)
            columns.append(values.tolist())
        return state, reached, dict(zip(["time"] + self.vectors, columns))

    def advance(self, until):
        self.ask(f"advance {until!r}")
        return self.reply()

    def finish(self):
        self.ask("finish")
        line = self.process.stdout.readline().decode(errors="replace").strip()
        if line != "done":
            raise ChunkError(f"the ngspice child answered {line[:80]!r} to finish, see {self.log_path}")
        self.process.stdin.close()
        return self.process.wait()

    def end(self):
        """Stop the child if it still runs, and wait for it so its CPU time is counted."""
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()
        for stream in (self.process.stdin, self.process.stdout):
            try:
                stream.close()
            except OSError:
                pass


def read_log(path):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError:
        raise ChunkError(f"the ngspice child left no log at {path}") from None


def run(folder, deck, name, vectors, ends, decide, urgent=False):
    """Run deck in folder as name up to each time of ends in turn, asking decide after each.

    decide(samples, reached) gets the samples added since its last call (a
    dict of time and each of vectors) and returns None to go on or a reason
    to stop. The run stops at the first reason, or once it passes the last
    of ends, which must not lie beyond the deck's own stop time. Every
    failure that spice.check_log finds fails the run, and so does a
    transient that ends before the last of ends. Returns the log, the reason
    and the time reached, which NAME.stop in folder also gives for the
    readers of the outputs.
    """
    os.makedirs(folder, exist_ok=True)
    spice.spiceinit(folder)
    if not ends or any(later <= earlier for earlier, later in zip(ends, ends[1:])):
        raise spice.SimulationError("the chunk ends must rise")
    try:
        split_control(deck)
    except ValueError as error:
        raise spice.SimulationError(str(error)) from None
    outcome = attempt(folder, deck, name, vectors, ends, decide, urgent, first=True)
    if outcome is None:
        os.replace(os.path.join(folder, name + ".log"), os.path.join(folder, name + ".first.log"))
        outcome = attempt(folder, spice.other_start(deck), name, vectors, ends, decide, urgent, first=False)
    return outcome


def attempt(folder, deck, name, vectors, ends, decide, urgent, first):
    """One child's run; None when its operating point failed and the deck can start the other way."""
    deck_path = os.path.abspath(os.path.join(folder, name + ".sp"))
    log_path = os.path.abspath(os.path.join(folder, name + ".log"))
    with open(deck_path, "w") as handle:
        handle.write(deck)
    child = Child(folder, deck_path, log_path, vectors, urgent)
    try:
        reason, reached = None, 0.0
        for index, end in enumerate(ends):
            try:
                state, reached, samples = child.advance(end)
            except ChunkError as error:
                spice.check_log(without_pauses(read_log(log_path)))
                raise spice.SimulationError(str(error)) from None
            log = read_log(log_path)
            if index == 0 and first and spice.OPERATING_POINT_FAILED.search(log) and spice.other_start(deck):
                return None
            spice.check_log(without_pauses(log))
            if state == "exited":
                raise spice.SimulationError(f"ngspice exited during the run, see {log_path}")
            if state == "ended" and reached < ends[-1] * (1 - 1e-9):
                raise spice.SimulationError(f"the run ends at {reached:.6g} s, before {ends[-1]:.6g} s, see {log_path}")
            reason = decide(samples, reached)
            if reason is not None or state == "ended":
                break
        try:
            code = child.finish()
        except ChunkError as error:
            raise spice.SimulationError(str(error)) from None
        log = read_log(log_path)
        spice.check_log(without_pauses(log))
        if code != 0:
            raise spice.SimulationError(f"the ngspice child exited {code}, see {log_path}")
        with open(os.path.join(folder, name + ".stop"), "w") as handle:
            handle.write(f"reached = {reached!r}\nreason = {reason or 'none'}\n")
        return log, reason, reached
    finally:
        child.end()


# the child

def child_main(deck_path, log_path, vectors):
    log = os.open(log_path, os.O_WRONLY | os.O_CREAT | os.O_APPEND, 0o644)
    answers = os.fdopen(os.dup(1), "wb")
    os.dup2(log, 1)
    os.dup2(log, 2)
    said, exits = [], []

    def write(text):
        os.write(log, (text + "\n").encode(errors="replace"))

    def printed(text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
                break
        said.append(line)
        write(line)
        return 0

    def ignored(text, ident, user):
        return 0

    def exited(status, immediate, quitting, ident, user):
        exits.append(status)
        write(f"ngspice asked to exit with status {status}")
        return 0

    def running(state, ident, user):
        return 0

    class VectorInfo(ctypes.Structure):
        _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                    ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                    ("v_length", ctypes.c_int)]

    text_callback = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    exit_callback = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                     ctypes.c_void_p)
    running_callback = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
    callbacks = (text_callback(printed), text_callback(ignored), exit_callback(exited),
                 running_callback(running))

    try:
        library = ctypes.CDLL(LIBRARY)
    except OSError as error:
        write(f"Error: cannot load {LIBRARY}: {error}")
        return 2
    library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
    library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    library.ngSpice_Command.argtypes = [ctypes.c_char_p]
    library.ngSpice_Init(callbacks[0], callbacks[1], callbacks[2], None, None, callbacks[3], None)

    def command(text):
        library.ngSpice_Command(text.encode())

    def vector(name):
        info = library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            return None
        return info.contents

    def length():
        found = vector("time")
        return found.v_length if found else 0

    with open(deck_path, errors="replace") as handle:
        circuit, before, after = split_control(handle.read())
    lines = (ctypes.c_char_p * (len(circuit) + 1))(*[line.encode() for line in circuit], None)
    if library.ngSpice_Circ(lines) != 0 or exits:
        write("Error: ngspice did not load the circuit")
        return 2
    for line in before:
        command(line)

    sent, started, rate = 0, False, None

    def answer(state):
        nonlocal sent
        count = length()
        reached = vector("time").v_realdata[count - 1] if count else 0.0
        columns = []
        for name in ["time"] + vectors:
            found = vector(name)
            if found is None or found.v_length < count:
                write(f"Error: no such vector {name} in the run")
                state, columns = "exited", []
                break
            columns.append(array.array("d", found.v_realdata[sent:count]).tobytes())
        if state == "exited":
            answers.write(f"exited 0 {reached!r}\n".encode())
        else:
            answers.write(f"{state} {count - sent} {reached!r}\n".encode())
            for column in columns:
                answers.write(column)
            sent = count
        answers.flush()

    for request in sys.stdin:
        words = request.split()
        if words == ["finish"]:
            for line in after:
                command(line)
            answers.write(b"done\n")
            answers.flush()
            return 1 if exits else 0
        if len(words) != 2 or words[0] != "advance":
            write(f"Error: the child was asked {request.strip()!r}")
            return 2
        until = float(words[1])
        state = "paused"
        while True:
            count = length()
            now = vector("time").v_realdata[count - 1] if count else 0.0
            if started and now >= until:
                break
            # Stop after a count of time points, estimated from the last advance, and not at a time:
            # ngspice places a time step on the time of a "stop when time" breakpoint, so the run
            # would no longer follow the same steps as the deck run in one piece.
            target = count + (max(16, int((until - now) * rate * 1.05) + 1) if rate else 1000)
            command(f"stop after {target}")
            mark = len(said)
            command("resume" if started else "run")
            started = True
            if exits:
                state = "exited"
                break
            later = length()
            latest = vector("time").v_realdata[later - 1] if later else 0.0
            if later > count and latest > now:
                rate = (later - count) / (latest - now)
            if not any("condition met" in line for line in said[mark:]):
                state = "ended"
                break
        answer(state)
    return 0


if __name__ == "__main__":
    sys.exit(child_main(sys.argv[1], sys.argv[2], sys.argv[3:]))
