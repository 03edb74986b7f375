"""Reading plain decks: their parameter defaults, and a copy that runs outside its own folder."""

import os
import re

from . import spice

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
PARAM_LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
INCLUDES = ("header.sp", "netlist.sp", "kit.sp", "options.sp")


def number(text):
    """A SPICE number with an optional scale suffix (2.5n, 4.2g, 1meg, 100)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise spice.SimulationError(f"{text!r} is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def parameters(text):
    """The numeric .param values of a deck's text, by name; expressions in braces are left out."""
    found = {}
    for line in text.splitlines():
        match = PARAM_LINE.match(line)
        if match and not match.group(2).startswith("{"):
            found[match.group(1)] = number(match.group(2))
    return found


def run_parameters(folder, name, wanted):
    """The named numeric parameters of the deck that ran in folder as name.sp."""
    path = os.path.join(folder, name + ".sp")
    try:
        with open(path) as handle:
            found = parameters(handle.read())
    except OSError as error:
        raise spice.SimulationError(f"cannot read the deck that ran: {error}") from None
    missing = [key for key in wanted if key not in found]
    if missing:
        raise spice.SimulationError(f"{path} sets no numeric {', '.join(missing)}")
    return {key: found[key] for key in wanted}


def standalone(text, corner, kit):
    """A plain deck's text with its opening includes resolved, for a folder without them.

    The corner's header, netlist and the kit cells become absolute includes,
    and the options include becomes the options line itself.
    """
    targets = {"header.sp": corner.header, "netlist.sp": corner.netlist, "kit.sp": kit}
    lines, seen = [], set()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1] in INCLUDES:
            seen.add(fields[1])
            if fields[1] == "options.sp":
                line = spice.OPTIONS
            else:
                line = f".include {os.path.abspath(targets[fields[1]])}"
        lines.append(line)
    missing = [name for name in INCLUDES if name not in seen]
    if missing:
        raise spice.SimulationError(f"the deck does not include {', '.join(missing)}")
    return "\n".join(lines) + "\n"
