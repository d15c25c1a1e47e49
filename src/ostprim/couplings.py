import os
import re

from .output import not_text, reason

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class CouplingError(ValueError):
    """An extracted netlist that cannot be read into couplings."""


def farads(text, place):
    match = NUMBER.match(text)
    if not match:
        raise CouplingError(f"{place}: {text!r} is not a capacitance")
    unit = match.group(2).lower()
    if len(unit) > 1 and unit.endswith("f"):
        unit = unit[:-1]  # the farad after its prefix
    if unit and unit not in SUFFIXES:
        raise CouplingError(f"{place}: unit {match.group(2)!r} of {text!r} is not known")
    return float(match.group(1)) * SUFFIXES.get(unit, 1.0)


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def net_of(node, ports):
    """The port that an extracted node belongs to: the port itself, or one of its pieces
    (PORT__...) when wires are split by resistance."""
    for port in ports:
        if node == port or node.startswith(port + "__"):
            return port
    return None


def read(path, others=()):
    """Subcircuit name and the capacitance in fF between every two ports of the one
    subcircuit of an extracted netlist, keyed by the sorted pair of ports.

    Every capacitor must join two ports or their pieces, or nodes named in others (such
    as the substrate of a cell without a ground port). A capacitor between pieces of one
    port is not a coupling and is left out."""
    if not os.path.isfile(path):
        raise CouplingError(f"the netlist {path} does not exist")
    try:
        with open(path, "rb") as handle:
            text = handle.read().decode("utf-8")  # whole, so the offset is the file's
    except UnicodeDecodeError as error:
        raise CouplingError(f"cannot read the netlist {path}: {not_text(error)}") from error
    except OSError as error:
        raise CouplingError(f"cannot read the netlist {path}: {reason(error)}") from error
    lines = logical_lines(text)
    name, ports, totals, inside = None, None, {}, False
    for number, line in lines:
        place = f"{path}, line {number}"
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise CouplingError(f"{place}: a second subcircuit")
            if len(tokens) < 3:
                raise CouplingError(f"{place}: a subcircuit without ports")
            name, inside = tokens[1], True
            ports = [token for token in tokens[2:] if "=" not in token] + list(others)
            continue
        if keyword == ".ends":
            inside = False
            continue
        if keyword[0] != "c":
            continue
        if not inside:
            raise CouplingError(f"{place}: a capacitor outside the subcircuit")
        if len(tokens) != 4:
            raise CouplingError(f"{place}: a capacitor is read as NAME NODE NODE VALUE, not {line!r}")
        nets = [net_of(node, ports) for node in tokens[1:3]]
        for node, net in zip(tokens[1:3], nets):
            if net is None:
                raise CouplingError(f"{place}: node {node} belongs to no port of {name}")
        value = farads(tokens[3], place) * 1e15
        if nets[0] == nets[1]:
            continue
        key = tuple(sorted(nets))
        totals[key] = totals.get(key, 0.0) + value
    if name is None:
        raise CouplingError(f"{path} holds no subcircuit")
    return name, {key: round(value, 6) for key, value in totals.items()}


def coupling(totals, first, second):
    return totals.get(tuple(sorted((first, second))), 0.0)


def table(paths, pairs, others=()):
    """One row for each netlist: the cell and its couplings in fF for each pair of ports,
    which every netlist must have."""
    rows = []
    for path in paths:
        name, totals = read(path, others)
        ports = {port for key in totals for port in key}
        for pair in pairs:
            missing = [port for port in pair if port not in ports]
            if missing:
                raise CouplingError(f"{path}: {name} couples no {', '.join(missing)}")
        rows.append((name, [coupling(totals, *pair) for pair in pairs]))
    return rows


def parse_pairs(text):
    pairs = []
    for item in text.split(","):
        parts = item.strip().split("-")
        if len(parts) != 2 or not all(parts) or parts[0] == parts[1]:
            raise CouplingError(f"{item.strip()!r} is not a pair of two ports, such as DA-GB")
        pairs.append(tuple(parts))
    return pairs
