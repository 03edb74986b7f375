"""Phase spacing sensitivity to a threshold shift on one device at a time, and its share of the spacing."""

import math
import re


class SensitivityError(Exception):
    pass


# mismatch of one fin, and the shift put on the perturbed device
SIGMA_ONE_FIN = 0.020
SHIFT = 0.020

# In the kit's BSIM-CMG a positive delvtrand lowers the threshold's magnitude on both polarities,
# so the shift goes in negative: it raises the threshold 20 mV and lowers the device's current.
DELVTRAND = -SHIFT

PHASES = 16


def joined_lines(text):
    """Netlist lines with continuation lines folded into the line above."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] = lines[-1].rstrip() + " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit_body(lines, name):
    """Indices of the .subckt line and the .ends line of subcircuit name."""
    starts = [index for index, line in enumerate(lines)
              if line.split()[:1] and line.split()[0].lower() == ".subckt"
              and len(line.split()) > 1 and line.split()[1].lower() == name.lower()]
    if len(starts) != 1:
        raise SensitivityError(f"subcircuit {name} is defined {len(starts)} times in the netlist")
    for index in range(starts[0] + 1, len(lines)):
        fields = lines[index].split()
        if fields and fields[0].lower() == ".ends":
            return starts[0], index
    raise SensitivityError(f"subcircuit {name} has no .ends")


def element_line(lines, span, name):
    found = [index for index in range(span[0] + 1, span[1])
             if lines[index].split()[:1] and lines[index].split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise SensitivityError(f"{len(found)} elements named {name} in {lines[span[0]].split()[1]}")
    return found[0]


def instance_fields(line):
    fields = line.split("$")[0].split()
    names = [index for index, field in enumerate(fields[1:], 1) if "=" not in field]
    if not names:
        raise SensitivityError(f"no subcircuit on the instance line {line!r}")
    return fields, names[-1]


def instance_subcircuit(line):
    fields, index = instance_fields(line)
    return fields[index]


def renamed_instance(line, name):
    fields, index = instance_fields(line)
    fields[index] = name
    return " ".join(fields)


def device_fins(line):
    match = re.search(r"\bnfin\s*=\s*([0-9.eE+-]+)", line)
    if not match:
        raise SensitivityError(f"no nfin on the device line {line!r}")
    fins = float(match.group(1))
    if not fins > 0:
        raise SensitivityError(f"nfin {fins} on {line!r}")
    return fins


def perturb(text, top, path, delvtrand=DELVTRAND, suffix="_shifted"):
    """The netlist with delvtrand on one device, and that device's fin count.

    path names the instances from subcircuit top down to the device, for
    example ["X0", "Ninvna"] in ring. Every subcircuit below top on the path
    is copied under a new name, so only that one instance of the device moves.
    """
    if not path or not path[-1].upper().startswith("N"):
        raise SensitivityError(f"path {path} does not end on a device")
    lines = joined_lines(text)
    added = []
    span = subcircuit_body(lines, top)
    body = lines
    for instance in path[:-1]:
        index = element_line(body, span, instance)
        child = instance_subcircuit(body[index])
        copy_name = child + suffix
        child_span = subcircuit_body(lines, child)
        copy = lines[child_span[0]:child_span[1] + 1]
        header = copy[0].split()
        copy[0] = " ".join(header[:1] + [copy_name] + header[2:])
        copy[-1] = f".ends {copy_name}"
        body[index] = renamed_instance(body[index], copy_name)
        added.append(copy)
        body, span = copy, (0, len(copy) - 1)

    index = element_line(body, span, path[-1])
    if "delvtrand" in body[index].lower():
        raise SensitivityError(f"{path[-1]} already carries a delvtrand")
    fins = device_fins(body[index])
    body[index] = body[index].split("$")[0].rstrip() + f" delvtrand={delvtrand:g}"
    out = list(lines)
    for copy in added:
        out += copy
    return "\n".join(out) + "\n", fins


def fins_of(text, top, path):
    """Fin count of the device at path below subcircuit top."""
    lines = joined_lines(text)
    span = subcircuit_body(lines, top)
    for instance in path[:-1]:
        span = subcircuit_body(lines, instance_subcircuit(lines[element_line(lines, span, instance)]))
    return device_fins(lines[element_line(lines, span, path[-1])])


def ring_spacings(rises, start, cycles):
    """Mean of each adjacent spacing over cycles ring cycles from the first p0 rise after start.

    rises[k] are the rising edges of p[k]. Spacing j runs from p[j] to
    p[j+1], and spacing 15 from p15 to the next p0.
    """
    if len(rises) != PHASES:
        raise SensitivityError(f"{len(rises)} phases, {PHASES} are needed")
    origin = [moment for moment in rises[0] if moment >= start]
    if len(origin) < cycles + 1:
        raise SensitivityError(f"{len(origin)} p0 rises after {start:.4g} s, {cycles + 1} are needed")
    sums = [0.0] * PHASES
    for cycle in range(cycles):
        begin, end = origin[cycle], origin[cycle + 1]
        times = [begin]
        for phase in range(1, PHASES):
            inside = [moment for moment in rises[phase] if begin < moment < end]
            if len(inside) != 1:
                raise SensitivityError(f"p{phase} rises {len(inside)} times in ring cycle {cycle}")
            times.append(inside[0])
        times.append(end)
        spacings = [later - earlier for earlier, later in zip(times, times[1:])]
        if min(spacings) <= 0:
            raise SensitivityError(f"phases out of order in ring cycle {cycle}")
        sums = [total + spacing for total, spacing in zip(sums, spacings)]
    return [total / cycles for total in sums]


def spacing_changes(nominal, shifted):
    """Change of each adjacent spacing, with the common change of period taken out."""
    if len(nominal) != PHASES or len(shifted) != PHASES:
        raise SensitivityError("both runs need all 16 spacings")
    changes = [after - before for before, after in zip(nominal, shifted)]
    common = sum(changes) / PHASES
    return [change - common for change in changes]


def scale(fins):
    """Mismatch sigma of a device of this many fins, in units of the applied shift."""
    if not fins > 0:
        raise SensitivityError(f"fin count {fins}")
    return (SIGMA_ONE_FIN / math.sqrt(fins)) / SHIFT


def ring_sigma(changes, fins, instances):
    """Sigma per adjacent spacing of a ring type from one instance's spacing changes.

    The ring is symmetric under a shift of one node, so the instances of a
    type see the same changes rotated. With one instance a node (16) the
    variance of any spacing is the sum of the squared changes; with one a
    stage (8), whose changes repeat every 8 nodes, half of it.
    """
    if instances not in (PHASES, PHASES // 2):
        raise SensitivityError(f"{instances} instances: a ring type has one a node or one a stage")
    return math.sqrt(instances / PHASES * sum(change ** 2 for change in changes)) * scale(fins)


def edge_shift(nominal, shifted):
    """Mean shift of the edges of a run against the nominal run, edge by edge."""
    if not nominal or len(nominal) != len(shifted):
        raise SensitivityError(f"{len(shifted)} edges against {len(nominal)} nominal edges")
    return sum(after - before for before, after in zip(nominal, shifted)) / len(nominal)


def path_sigma(shift, fins, instances=1):
    """Sigma per adjacent spacing of a device on one phase's own path.

    It moves its phase's edge alone, so both spacings next to that edge
    change by the shift, and each spacing sees one such device on either
    side.
    """
    if instances < 1:
        raise SensitivityError(f"{instances} instances on the path")
    return math.sqrt(2) * abs(shift) * scale(fins) * math.sqrt(instances)


def totals(rows):
    """Ring, path and overall sigma per spacing, and each row's share of the overall variance.

    rows are dicts with group ("ring" or "path") and sigma; each gets a share.
    """
    variance = {"ring": 0.0, "path": 0.0}
    for row in rows:
        if row["group"] not in variance:
            raise SensitivityError(f"unknown group {row['group']}")
        variance[row["group"]] += row["sigma"] ** 2
    both = variance["ring"] + variance["path"]
    if not both > 0:
        raise SensitivityError("no type moves any spacing")
    for row in rows:
        row["share"] = row["sigma"] ** 2 / both
    return {"ring": math.sqrt(variance["ring"]), "path": math.sqrt(variance["path"]), "both": math.sqrt(both)}


def table(rows, overall, heading):
    """Plain-text table of the rows and totals, times in ps."""
    lines = [heading, "",
             f"{'type':<24} {'device':<34} {'fins':>5} {'group':<5} {'shift ps':>9} {'sigma ps':>9} {'share %':>8}"]
    for row in rows:
        lines.append(f"{row['name']:<24} {row['device']:<34} {row['fins']:>5g} {row['group']:<5} "
                     f"{row['shift'] * 1e12:>9.3f} {row['sigma'] * 1e12:>9.3f} {row['share'] * 100:>8.1f}")
    lines.append("")
    for group in ("ring", "path", "both"):
        lines.append(f"{group} sigma per adjacent spacing: {overall[group] * 1e12:.3f} ps")
    return "\n".join(lines) + "\n"
