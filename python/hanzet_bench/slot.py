"""Run slots shared by every ngspice run on the machine, as locks on files in one folder."""

import ctypes
import errno
import fcntl
import os
import signal
import sys
import time

POLL_SECONDS = 0.05

# the loop's runs go first but never hold more than these
LOOP_SHARE = 6


class SlotError(Exception):
    pass


def folder(environ=None):
    environ = os.environ if environ is None else environ
    return environ.get("HANZET_SLOTS_DIR") or "/tmp/hanzet-slots"


def count(environ=None):
    environ = os.environ if environ is None else environ
    text = environ.get("HANZET_SLOTS") or str(os.cpu_count() or 1)
    try:
        value = int(text)
    except ValueError:
        raise SlotError(f"HANZET_SLOTS must be a whole number, not {text!r}") from None
    if value < 1:
        raise SlotError("HANZET_SLOTS must be at least 1")
    return value


def open_lock(path):
    try:
        return os.open(path, os.O_RDWR | os.O_CREAT, 0o666)
    except OSError as error:
        raise SlotError(f"cannot open the run slot {path}: {error.strerror}") from None


def try_lock(descriptor, mode=fcntl.LOCK_EX):
    try:
        fcntl.flock(descriptor, mode | fcntl.LOCK_NB)
        return True
    except OSError as error:
        if error.errno in (errno.EAGAIN, errno.EACCES):
            return False
        raise


def first_free(pool, prefix, size):
    for index in range(size):
        descriptor = open_lock(os.path.join(pool, f"{prefix}{index}"))
        if try_lock(descriptor):
            return descriptor
        os.close(descriptor)
    return None


def acquire(loop=False, environ=None):
    """Descriptors whose locks hold one slot (and for the loop one share), kept until the process ends.

    A waiting loop run holds a shared lock on the file waiting, and every other
    run takes no slot while that lock stands, so the loop is served first.
    """
    pool, size = folder(environ), count(environ)
    try:
        os.makedirs(pool, mode=0o777, exist_ok=True)
    except OSError as error:
        raise SlotError(f"cannot make the run slot folder {pool}: {error.strerror}") from None
    held = []

    while loop:
        share = first_free(pool, "loop", min(LOOP_SHARE, size))
        if share is not None:
            held.append(share)
            break
        time.sleep(POLL_SECONDS)

    waiting = open_lock(os.path.join(pool, "waiting"))
    if loop:
        fcntl.flock(waiting, fcntl.LOCK_SH)
    while True:
        if not loop and not try_lock(waiting):
            time.sleep(POLL_SECONDS)
            continue
        if not loop:
            fcntl.flock(waiting, fcntl.LOCK_UN)
        slot = first_free(pool, "slot", size)
        if slot is not None:
            held.append(slot)
            break
        time.sleep(POLL_SECONDS)
    os.close(waiting)

    for descriptor in held:
        os.set_inheritable(descriptor, True)
    return held


def wrap(command, loop=False):
    """The command run through this module, so the process that simulates holds the slot itself."""
    return [sys.executable, "-m", "hanzet_bench.slot"] + (["--loop"] if loop else []) + ["--"] + list(command)


PR_SET_PDEATHSIG = 1


def die_with_parent():
    """Have the kernel kill this process, and the simulator it becomes, when the bench that started it ends.

    A bench stopped by its time-out would otherwise leave its runs holding
    slots. The signal survives exec, so it reaches ngspice itself.
    """
    parent = os.getppid()
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        raise SlotError(f"cannot tie the run to its bench: {os.strerror(ctypes.get_errno())}")
    if os.getppid() != parent:
        raise SlotError("the bench ended before its run started")


def main(arguments):
    loop = False
    if arguments[:1] == ["--loop"]:
        loop, arguments = True, arguments[1:]
    if arguments[:1] != ["--"] or len(arguments) < 2:
        print("usage: python3 -m hanzet_bench.slot [--loop] -- COMMAND ...", file=sys.stderr)
        return 2
    try:
        die_with_parent()
        acquire(loop)
    except SlotError as error:
        print(f"slot: {error}", file=sys.stderr)
        return 3
    # exec keeps the locked descriptors, so the kernel frees the slot when the run ends
    try:
        os.execvp(arguments[1], arguments[1:])
    except OSError as error:
        print(f"slot: cannot start {arguments[1]}: {error.strerror}", file=sys.stderr)
        return 127


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
