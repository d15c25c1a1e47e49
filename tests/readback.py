import re
from collections import Counter

import klayout.db as db

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALES = {"u": 1.0, "n": 1e-3}  # to um


def length_um(text):
    """A SPICE length in um.

    A bare number is taken as um, as under the SKY130 scale option, unless it is below
    1e-3, which only a length in metres can be."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a length")
    value, suffix = float(match.group(1)), match.group(2).lower()
    if suffix:
        if suffix not in SCALES:
            raise ValueError(f"unit {suffix!r} of {text!r} is not known")
        return round(value * SCALES[suffix], 4)
    return round(value * 1e6 if abs(value) < 1e-3 else value, 4)


def scaled(text, factor):
    """The same length token times a factor, in the same unit."""
    match = NUMBER.match(text)
    return f"{float(match.group(1)) * factor:g}{match.group(2)}"


# SPICE

def spice_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_spice(path, kit):
    """Port line and devices (polarity, W, L) of the one subcircuit in a netlist."""
    polarity_of = {model.lower(): polarity for polarity, model in kit.models.items()}
    ports, devices = None, []
    for line in spice_lines(open(path).read()):
        tokens = line.split()
        if tokens[0].lower() == ".subckt":
            if ports is not None:
                raise ValueError(f"{path} holds more than one subcircuit")
            ports = [token for token in tokens[2:] if "=" not in token]
            continue
        if tokens[0][0].lower() not in "xm":
            continue
        models = [token for token in tokens[1:] if token.lower() in polarity_of]
        if len(models) != 1:
            raise ValueError(f"no single kit model in {line!r}")
        values = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        devices.append((polarity_of[models[0].lower()], length_um(values["w"]), length_um(values["l"])))
    if ports is None:
        raise ValueError(f"{path} holds no subcircuit")
    return ports, Counter(devices)


# LAYOUT

def _region(layout, cell, kit, key):
    index = layout.find_layer(*kit.layers[key])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def read_gds(path, kit):
    """Devices (polarity, W, L) found from poly over diffusion, and met2 port labels."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    dbu = layout.dbu
    poly = _region(layout, cell, kit, "poly")
    diff = _region(layout, cell, kit, "diff").merged()
    nwell = _region(layout, cell, kit, "nwell").merged()

    devices, problems = [], []
    for gate in (poly & diff).merged().each():
        box = gate.bbox()
        if not gate.is_box():
            problems.append(f"gate at {box} is not a rectangle")
            continue
        run = diff.interacting(db.Region(gate)).bbox()
        along_x = run.left < box.left or run.right > box.right
        along_y = run.bottom < box.bottom or run.top > box.top
        if along_x == along_y:
            problems.append(f"gate at {box} has no single diffusion run")
            continue
        length, width = (box.width(), box.height()) if along_x else (box.height(), box.width())
        polarity = "p" if (db.Region(gate) - nwell).is_empty() else "n"
        devices.append((polarity, round(width * dbu, 4), round(length * dbu, 4)))

    labels = []
    index = layout.find_layer(*kit.layers["met2_label"])
    if index is not None:
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                position = shapes.trans() * shape.text_pos
                labels.append((shape.text_string, position.x * dbu, position.y * dbu))
            shapes.next()
    return Counter(devices), labels, problems


def track_order(labels, pitch=None, several=()):
    """Nets in order of their track height, lowest first; one track per net but those in
    several, which may have more (supply shields).

    With a pitch, the labels are read column by column from the left, and a net met in
    an earlier column keeps its place."""
    def key(label):
        net, x, y = label
        column = int(x // pitch) if pitch else 0
        return (column, round(y, 4), x, net)

    order, heights, problems = [], {}, []
    for net, x, y in sorted(labels, key=key):
        y = round(y, 4)
        if net in heights and heights[net] != y and net not in several:
            problems.append(f"net {net} is labelled at {heights[net]} and {y} um")
            continue
        if net not in heights:
            heights[net] = y
            order.append(net)
    return order, problems


# COMPARISON

def compare(gds_path, spice_path, kit, pitch=None, ports_expected=None, several=()):
    """Disagreements between a cell's layout and its netlist, empty when they agree.

    pitch: column width of an abutted array. ports_expected: the declared port order,
    which the subcircuit line must keep; the labelled nets must be exactly its ports."""
    gds_devices, labels, problems = read_gds(gds_path, kit)
    ports, spice_devices = read_spice(spice_path, kit)
    order, label_problems = track_order(labels, pitch, several)
    problems += label_problems

    gds_count, spice_count = sum(gds_devices.values()), sum(spice_devices.values())
    if gds_count != spice_count:
        problems.append(f"device count: layout {gds_count}, netlist {spice_count}")
    for device in sorted(set(gds_devices) | set(spice_devices)):
        if gds_devices[device] != spice_devices[device]:
            polarity, w, l = device
            problems.append(f"{polarity} W={w:g} L={l:g}: layout {gds_devices[device]}, netlist {spice_devices[device]}")
    if sorted(order) != sorted(ports) or len(set(ports)) != len(ports):
        problems.append(f"port set: labels {' '.join(sorted(order))}, subckt {' '.join(ports)}")
    if ports_expected is not None and list(ports_expected) != ports:
        problems.append(f"port order: declared {' '.join(ports_expected)}, subckt {' '.join(ports)}")
    return problems
