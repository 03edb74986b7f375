"""Threshold mismatch on every transistor of the IP netlist, one offset for each instance."""

import math
import random
import re

SIGMA_ONE_FIN = 20e-3


class MismatchError(Exception):
    pass


def logical_lines(text):
    """Lines of a netlist with continuations joined and inline comments cut."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MismatchError(f"line {number}: continuation with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """Subcircuits as name: (header line, body lines) in netlist order."""
    cells, name = {}, None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise MismatchError(f".subckt {fields[1]} opens inside {name}")
            if len(fields) < 2:
                raise MismatchError("a .subckt line without a name")
            name = fields[1].lower()
            if name in cells:
                raise MismatchError(f"subcircuit {name} is defined twice")
            cells[name] = (line, [])
        elif keyword == ".ends":
            if name is None:
                raise MismatchError(".ends without .subckt")
            name = None
        elif name is not None:
            cells[name][1].append(line)
        elif not keyword.startswith("."):
            raise MismatchError(f"element outside a subcircuit: {line}")
    if name is not None:
        raise MismatchError(f"subcircuit {name} is not closed")
    if not cells:
        raise MismatchError("the netlist holds no subcircuit")
    return cells


def instance_cell(fields):
    """Index of the subcircuit name on an X line (the last field before any parameter)."""
    plain = [index for index, field in enumerate(fields) if "=" not in field]
    if len(plain) < 2:
        raise MismatchError(f"instance without a subcircuit: {' '.join(fields)}")
    return plain[-1]


def fins(fields):
    for field in fields[5:]:
        key, _, value = field.partition("=")
        if key.lower() == "nfin":
            try:
                count = float(value)
            except ValueError:
                raise MismatchError(f"{fields[0]}: nfin={value} is not a number") from None
            if not count >= 1:
                raise MismatchError(f"{fields[0]}: nfin={value}")
            return count
    raise MismatchError(f"{fields[0]} has no nfin")


def is_transistor(fields):
    return fields[0][0] in "Nn"


def top_cells(cells):
    """Subcircuits that no other subcircuit instantiates."""
    used = set()
    for _, body in cells.values():
        for line in body:
            fields = line.split()
            if fields[0][0] in "Xx":
                child = fields[instance_cell(fields)].lower()
                if child not in cells:
                    raise MismatchError(f"{fields[0]} instantiates {child}, which the netlist does not define")
                used.add(child)
    return [name for name in cells if name not in used]


def with_offsets(text, seed, sigma=SIGMA_ONE_FIN):
    """The netlist with every subcircuit instance made its own copy and a delvtrand on each transistor.

    A threshold offset of sigma / sqrt(nfin) times a normal draw is given to
    every transistor of every instance. The cells that nothing instantiates
    keep their names and their instance names stay, so hierarchical node
    names in a deck still resolve; each is meant to be instantiated once.
    The draws of one seed are scaled to an rms of exactly one, so that the
    applied sigma is the stated one and not a sample of it. BSIM-CMG adds
    delvtrand to the gate drive, so a threshold offset is written with its
    sign reversed. Returns the netlist text and the list of offsets by device path.
    """
    cells = parse(text)
    tops = top_cells(cells)
    if not tops:
        raise MismatchError("every subcircuit is instantiated by another")

    copies, devices = [], []

    def expand(cell, name, path, stack):
        if cell in stack:
            raise MismatchError(f"subcircuit {cell} instantiates itself")
        header, body = cells[cell]
        fields = header.split()
        fields[1] = name
        lines = [" ".join(fields)]
        for line in body:
            fields = line.split()
            if fields[0][0] in "Xx":
                index = instance_cell(fields)
                child = fields[index].lower()
                child_path = f"{path}.{fields[0].lower()}"
                child_name = f"{child}__{child_path.replace('.', '_')}"
                fields[index] = child_name
                expand(child, child_name, child_path, stack + [cell])
            elif is_transistor(fields):
                if any(field.lower().startswith("delvtrand=") for field in fields):
                    raise MismatchError(f"{path}.{fields[0]} already has a delvtrand")
                device = f"{path}.{fields[0].lower()}"
                devices.append((device, fins(fields)))
                lines.append((line, device))
                continue
            lines.append(" ".join(fields))
        copies.append((name, lines))

    for top in tops:
        expand(top, top, top, [])
    if not devices:
        raise MismatchError("the netlist holds no transistor")

    generator = random.Random(seed)
    draws = [generator.gauss(0.0, 1.0) for _ in devices]
    scale = math.sqrt(len(draws) / sum(draw * draw for draw in draws))
    offsets = {}
    for (path, count), draw in zip(devices, draws):
        offsets[path] = (sigma * draw * scale / math.sqrt(count), count)

    out = [f"* threshold mismatch, seed {seed}, {sigma * 1e3:g} mV for one fin\n"]
    for name, lines in copies:
        for line in lines:
            if isinstance(line, tuple):
                line = f"{line[0]} delvtrand={-offsets[line[1]][0]:.9e}"
            out.append(line + "\n")
        out.append(f".ends {name}\n\n")
    return "".join(out), offsets


DELVTRAND = re.compile(r"\bdelvtrand=(\S+)", re.IGNORECASE)


def applied_offsets(text):
    """Threshold offsets and fin counts read back from the delvtrand of every transistor line."""
    found = []
    for line in logical_lines(text):
        fields = line.split()
        if fields[0].startswith(".") or not is_transistor(fields):
            continue
        match = DELVTRAND.search(line)
        if not match:
            raise MismatchError(f"{fields[0]} has no delvtrand")
        try:
            value = float(match.group(1))
        except ValueError:
            raise MismatchError(f"{fields[0]}: delvtrand={match.group(1)} is not a number") from None
        found.append((-value, fins(fields)))
    if not found:
        raise MismatchError("no transistor in the netlist")
    return found


def sigma_one_fin(netlists):
    """Pooled rms of offset times sqrt(nfin) over the transistors of every netlist text."""
    total, count = 0.0, 0
    for text in netlists:
        for offset, fin_count in applied_offsets(text):
            total += offset * offset * fin_count
            count += 1
    if count == 0:
        raise MismatchError("no netlists")
    return math.sqrt(total / count)


def transistor_count(text):
    """Transistors of the netlist after every subcircuit is expanded."""
    cells = parse(text)

    def count(cell, stack):
        if cell in stack:
            raise MismatchError(f"subcircuit {cell} instantiates itself")
        total = 0
        for line in cells[cell][1]:
            fields = line.split()
            if fields[0][0] in "Xx":
                total += count(fields[instance_cell(fields)].lower(), stack + [cell])
            elif is_transistor(fields):
                total += 1
        return total

    return sum(count(top, []) for top in top_cells(cells))
