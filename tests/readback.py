import os
import re
from collections import Counter, namedtuple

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
    """Devices (polarity, W, L) found from poly over diffusion, and the port labels on the
    kit's track metal."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    dbu = layout.dbu
    poly = _region(layout, cell, kit, "poly")
    diff = _region(layout, cell, kit, "diff").merged()
    nwell = _region(layout, cell, kit, "nwell").merged()
    implant = _region(layout, cell, kit, layer_stack(kit)["p_implant"]).merged()

    devices, problems = [], []
    for gate in (poly & diff).merged().each():
        box = gate.bbox()
        if not gate.is_box():
            problems.append(f"gate at {box} is not a rectangle")
            continue
        size = _gate_size(gate, diff)
        if size is None:
            problems.append(f"gate at {box} has no single diffusion run")
            continue
        polarity, fault = _polarity(gate, nwell, implant)
        if fault:
            problems.append(f"gate at {box} {fault}")
            continue
        width, length = size
        devices.append((polarity, round(width * dbu, 4), round(length * dbu, 4)))

    labels = []
    index = _layer_index(layout, kit, kit.track_layer + "_label")
    if index is not None:
        labels = [(text, position.x * dbu, position.y * dbu) for text, position in _texts(layout, cell, index)]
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


# PER-DEVICE READBACK

GdsDevice = namedtuple("GdsDevice", "polarity w l gate x y ends")  # ends: nets of both channel ends, sorted
SpiceDevice = namedtuple("SpiceDevice", "polarity w l gate ends")

# LAYER STACKS
# Per kit: the diffusion layers, the contact cut from diffusion and poly and the layer
# it lands on, the cuts above that, and the p implant that marks a p device.
STACKS = {
    "sky130": dict(diffusion=("diff", "tap"), contact="licon", landing="li", p_implant="psdm",
                   cuts=(("li", "mcon", "met1"), ("met1", "via1", "met2"), ("met2", "via2", "met3"))),
    "sg13g2": dict(diffusion=("diff",), contact="cont", landing="met1", p_implant="psd",
                   cuts=(("met1", "via1", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4"))),
}


def layer_stack(kit):
    """The read-back layer stack of a kit, with its conductors and labelled metals."""
    if kit.name not in STACKS:
        raise ValueError(f"the read-back has no layer stack for the kit {kit.name}")
    stack = dict(STACKS[kit.name])
    stack["conductors"] = ("poly", stack["landing"]) + tuple(high for _, _, high in stack["cuts"])
    stack["labels"] = tuple((metal + "_label", metal) for metal in (kit.track_layer, kit.spine_layer))
    keys = stack["conductors"] + stack["diffusion"] + (stack["contact"], stack["p_implant"], "nwell")
    keys += tuple(cut for _, cut, _ in stack["cuts"]) + tuple(label for label, _ in stack["labels"])
    missing = [key for key in keys if key not in kit.layers]
    if missing:
        raise ValueError(f"the kit {kit.name} has no layer {', '.join(missing)}")
    return stack


def _polarity(gate, nwell, implant):
    """Polarity of a gate from its well, and what is wrong with its implant, if anything."""
    region = db.Region(gate)
    if (region - nwell).is_empty():
        if not (region - implant).is_empty():
            return "p", "is in the n-well but not wholly under the p implant"
        return "p", None
    if not (region & nwell).is_empty():
        return "n", "lies partly in the n-well"
    if not (region & implant).is_empty():
        return "n", "is outside the n-well but under the p implant"
    return "n", None


def _load_layout(path):
    if not os.path.isfile(path):
        raise FileNotFoundError(f"layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"layout {path} cannot be read: {error}") from error
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise ValueError(f"layout {path} has {len(tops)} top cells, not one")
    return layout, layout.cell(tops[0])


def _layer_index(layout, kit, key):
    """Layer index of a kit layer in a layout, None where the layout lacks it."""
    return layout.find_layer(*kit.layers[key])


def _texts(layout, cell, index):
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            yield shape.text_string, shapes.trans() * shape.text_pos
        shapes.next()


def _gate_size(gate, diff):
    """W and L in database units of a rectangular gate, or None if its run is unclear.

    The run is read from the diffusion just outside each gate edge, which must line both
    edges across the channel and neither edge along it. A dog-bone diffusion, wider at
    its contacts than under the gate, reads the same as a straight one."""
    run = _gate_run(gate, diff)
    return run[:2] if run else None


def _gate_run(gate, diff):
    """W, L and the two strips of diffusion just outside the channel ends, or None."""
    box = gate.bbox()
    outside = {
        "left": db.Box(box.left - 1, box.bottom, box.left, box.top),
        "right": db.Box(box.right, box.bottom, box.right + 1, box.top),
        "bottom": db.Box(box.left, box.bottom - 1, box.right, box.bottom),
        "top": db.Box(box.left, box.top, box.right, box.top + 1),
    }
    lined = {side: (db.Region(strip) - diff).is_empty() for side, strip in outside.items()}
    touched = {side: not (db.Region(strip) & diff).is_empty() for side, strip in outside.items()}
    if lined["left"] and lined["right"] and not (touched["bottom"] or touched["top"]):
        return box.height(), box.width(), (outside["left"], outside["right"])
    if lined["bottom"] and lined["top"] and not (touched["left"] or touched["right"]):
        return box.width(), box.height(), (outside["bottom"], outside["top"])
    return None


def _extract(path, kit):
    """Connectivity of a cell from poly and diffusion to the kit's spine metal, with the
    nets named by label."""
    stack = layer_stack(kit)
    layout, cell = _load_layout(path)
    dbu = layout.dbu
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(key):
        index = _layer_index(layout, kit, key)
        return netlist.make_layer(index, key) if index is not None else netlist.make_layer(key)

    keys = stack["conductors"] + stack["diffusion"] + (stack["contact"],) + tuple(cut for _, cut, _ in stack["cuts"])
    regions = {key: layer(key) for key in dict.fromkeys(keys)}
    poly, contact, landing = regions["poly"], regions[stack["contact"]], regions[stack["landing"]]

    # CONTACT CLASSES
    # A contact sharing area with poly contacts the poly alone and one on diffusion
    # contacts that alone, so a gate contact that touches diffusion cannot short to it.
    poly_contact = contact.overlapping(poly)
    diffusion = regions["diff"] - poly
    for key in stack["diffusion"][1:]:
        diffusion += regions[key]
    diffusion_contact = contact.not_overlapping(poly).overlapping(diffusion)
    for name, region in (("poly_contact", poly_contact), ("diffusion", diffusion),
                         ("diffusion_contact", diffusion_contact)):
        netlist.register(region, name)

    # CONNECTIVITY
    for key in stack["conductors"]:
        netlist.connect(regions[key])
    netlist.connect(diffusion)
    netlist.connect(poly, poly_contact)
    netlist.connect(poly_contact, landing)
    netlist.connect(diffusion, diffusion_contact)
    netlist.connect(diffusion_contact, landing)
    for low, cut, high in stack["cuts"]:
        netlist.connect(regions[cut])
        netlist.connect(regions[low], regions[cut])
        netlist.connect(regions[cut], regions[high])
    netlist.extract_netlist()

    # NET NAMES FROM LABELS
    names = {}
    for label_key, metal in stack["labels"]:
        index = _layer_index(layout, kit, label_key)
        if index is None:
            continue
        for text, position in _texts(layout, cell, index):
            net = netlist.probe_net(regions[metal], position)
            if net is None:
                raise ValueError(f"label {text} at ({position.x * dbu:g}, {position.y * dbu:g}) um "
                                 f"lies on no {metal} in {path}")
            names.setdefault(net.cluster_id, set()).add(text)
    return layout, cell, netlist, regions, names


def net_area_um2(path, kit, key):
    """Area of one conducting layer on each labelled net, in um2."""
    layout, cell, netlist, regions, names = _extract(path, kit)
    areas = {}
    for net in netlist.netlist().top_circuit().each_net():
        labels = names.get(net.cluster_id, ())
        if len(labels) > 1:
            raise ValueError(f"a net of {path} is labelled {', '.join(sorted(labels))}")
        if labels:
            shapes = netlist.shapes_of_net(net, regions[key], True)
            areas[next(iter(labels))] = shapes.merged().area() * layout.dbu ** 2
    return areas


def read_gds_devices(path, kit):
    """Every gate of a cell as a GdsDevice, with W, L and centre in um, its labelled net
    and the labelled nets of the diffusion at both ends of its channel."""
    layout, cell, netlist, regions, names = _extract(path, kit)
    dbu = layout.dbu
    poly = regions["poly"]
    diffusion = netlist.layer_by_name("diffusion")

    def label_at(region, point, place):
        net = netlist.probe_net(region, point)
        labels = sorted(names.get(net.cluster_id, ())) if net is not None else []
        if not labels:
            raise ValueError(f"{place} is on a net with no label")
        if len(labels) > 1:
            raise ValueError(f"{place} is on a net labelled {', '.join(labels)}")
        return labels[0]

    # GATES
    # Flat copies of the layers give the geometry, because regions derived from the
    # netlist's own layers after extraction gave empty bounding boxes.
    drawn = {key: _region(layout, cell, kit, key) for key in ("poly", "diff", "nwell")}
    nwell = drawn["nwell"].merged()
    implant = _region(layout, cell, kit, layer_stack(kit)["p_implant"]).merged()
    merged_diff = drawn["diff"].merged()
    devices = []
    for gate in (drawn["poly"] & merged_diff).merged().each():
        box = gate.bbox()
        x, y = round((box.left + box.right) / 2 * dbu, 4), round((box.bottom + box.top) / 2 * dbu, 4)
        place = f"gate at ({x:g}, {y:g}) um in {path}"
        if not gate.is_box():
            raise ValueError(f"{place} is not a rectangle")
        run = _gate_run(gate, merged_diff)
        if run is None:
            raise ValueError(f"{place} has no single diffusion run")
        width, length, strips = run
        gate_net = label_at(poly, box.center(), place)
        ends = tuple(sorted(label_at(diffusion, strip.center(), f"diffusion beside the {place}") for strip in strips))
        polarity, fault = _polarity(gate, nwell, implant)
        if fault:
            raise ValueError(f"{place} {fault}")
        devices.append(GdsDevice(polarity, round(width * dbu, 4), round(length * dbu, 4), gate_net, x, y, ends))
    if not devices:
        raise ValueError(f"layout {path} holds no gate")
    return sorted(devices, key=lambda device: (device.y, device.x))


def read_spice_devices(path, kit):
    """Devices of the one subcircuit in a netlist as SpiceDevice records, in netlist order."""
    polarity_of = {model.lower(): polarity for polarity, model in kit.models.items()}
    with open(path) as handle:
        lines = spice_lines(handle.read())
    subcircuits, devices, inside = 0, [], False
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            subcircuits += 1
            inside = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if keyword[0] not in "xm":
            continue
        if not inside:
            raise ValueError(f"device outside a subcircuit in {path}: {line!r}")
        models = [index for index, token in enumerate(tokens) if token.lower() in polarity_of]
        if len(models) != 1:
            raise ValueError(f"no single kit model in {path}: {line!r}")
        model = models[0]
        if model != 5:
            raise ValueError(f"device in {path} has {model - 1} terminals, not d g s b: {line!r}")
        values = dict(token.lower().split("=", 1) for token in tokens[model + 1:] if "=" in token)
        if "w" not in values or "l" not in values:
            raise ValueError(f"device in {path} lacks w or l: {line!r}")
        polarity = polarity_of[tokens[model].lower()]
        devices.append(SpiceDevice(polarity, length_um(values["w"]), length_um(values["l"]), tokens[2],
                                   tuple(sorted((tokens[1], tokens[3])))))
    if subcircuits != 1:
        raise ValueError(f"{path} holds {subcircuits} subcircuits, not one")
    if not devices:
        raise ValueError(f"{path} holds no device")
    return devices


def side_summary(devices):
    """Per gate net, the device count and the sorted (W, L) sizes it has."""
    sizes = {}
    for device in devices:
        sizes.setdefault(device.gate, []).append((device.w, device.l))
    return {gate: (len(found), tuple(sorted(set(found)))) for gate, found in sorted(sizes.items())}


def side_centroids(devices):
    """Per gate net, the mean gate centre (x, y) in um."""
    places = {}
    for device in devices:
        places.setdefault(device.gate, []).append((device.x, device.y))
    return {gate: (round(sum(x for x, _ in found) / len(found), 4), round(sum(y for _, y in found) / len(found), 4))
            for gate, found in sorted(places.items())}


# RISER CROSSINGS

Riser = namedtuple("Riser", "net x bottom crossed")  # crossed: nets of the shapes passed, lowest first


def riser_crossings(path, kit, key=None):
    """Every piece of a labelled net on the kit's riser metal, with the nets of the shapes
    on another layer (the track metal unless key names one) that it passes over or under."""
    key = key or kit.track_layer
    layout, cell, netlist, regions, names = _extract(path, kit)
    dbu = layout.dbu
    for name in (kit.riser_layer, key):
        if name not in regions:
            raise ValueError(f"the read-back of {kit.name} does not connect {name}")
    crossed_shapes, risers = [], []
    for net in netlist.netlist().top_circuit().each_net():
        labels = sorted(names.get(net.cluster_id, ()))
        shapes = netlist.shapes_of_net(net, regions[key], True).merged()
        pieces = netlist.shapes_of_net(net, regions[kit.riser_layer], True).merged()
        if len(labels) > 1:
            raise ValueError(f"a net of {path} is labelled {', '.join(labels)}")
        if not labels:
            if not shapes.is_empty():
                raise ValueError(f"{key} at {shapes.bbox()} in {path} is on a net with no label")
            continue
        crossed_shapes += [(labels[0], polygon) for polygon in shapes.each()]
        risers += [(labels[0], polygon) for polygon in pieces.each()]
    found = []
    for net, polygon in risers:
        region = db.Region(polygon)
        passed = sorted((shape.bbox().center().y, other) for other, shape in crossed_shapes
                        if other != net and not (region & db.Region(shape)).is_empty())
        box = polygon.bbox()
        found.append(Riser(net, round(box.center().x * dbu, 4), round(box.bottom * dbu, 4),
                           tuple(other for _, other in passed)))
    return sorted(found, key=lambda riser: (riser.bottom, riser.x, riser.net))


def drain_crossing_faults(risers, sides=("A", "B")):
    """Drain risers that cross gate nets otherwise than the others, empty when every drain
    riser of every side crosses its own gate and the other side's gates equally often."""
    gates = {"G" + side for side in sides}
    kinds, problems = {}, []
    for riser in risers:
        if riser.net not in {"D" + side for side in sides}:
            continue
        own = "G" + riser.net[1:]
        kind = (sum(net == own for net in riser.crossed), sum(net in gates - {own} for net in riser.crossed))
        kinds.setdefault(kind, []).append(riser)
    for side in sides:
        if not any(riser.net == "D" + side for found in kinds.values() for riser in found):
            problems.append(f"no drain riser of {side}")
    if len(kinds) > 1:
        for (own, other), found in sorted(kinds.items()):
            places = ", ".join(f"{riser.net} at x {riser.x:g} y {riser.bottom:g}" for riser in found)
            problems.append(f"{own} own and {other} other gate crossings: {places}")
    return problems


def least_spaces(path, kit, key, pairs):
    """Least distance in um between the shapes of two labelled nets on one layer, for each
    pair of nets; a net without such shapes fails."""
    layout, cell, netlist, regions, names = _extract(path, kit)
    if key not in regions:
        raise ValueError(f"the read-back of {kit.name} does not connect {key}")
    boxes = {}
    for net in netlist.netlist().top_circuit().each_net():
        for label in names.get(net.cluster_id, ()):
            shapes = netlist.shapes_of_net(net, regions[key], True).merged()
            boxes[label] = [polygon.bbox() for polygon in shapes.each()]
    spaces = {}
    for first, second in pairs:
        for net in (first, second):
            if not boxes.get(net):
                raise ValueError(f"net {net} has no {key} in {path}")
        spaces[(first, second)] = round(min(_box_distance(a, b) for a in boxes[first] for b in boxes[second])
                                        * layout.dbu, 4)
    return spaces


def _box_distance(a, b):
    dx = max(a.left - b.right, b.left - a.right, 0)
    dy = max(a.bottom - b.top, b.bottom - a.top, 0)
    return (dx * dx + dy * dy) ** 0.5


def track_nets(path, kit):
    """Net of every track of a cell, lowest first, from the shapes on the track metal."""
    layout, cell, netlist, regions, names = _extract(path, kit)
    found = []
    for net in netlist.netlist().top_circuit().each_net():
        labels = sorted(names.get(net.cluster_id, ()))
        shapes = netlist.shapes_of_net(net, regions[kit.track_layer], True).merged()
        if shapes.is_empty():
            continue
        if len(labels) != 1:
            raise ValueError(f"{kit.track_layer} at {shapes.bbox()} in {path} is on a net labelled "
                             f"{', '.join(labels) or 'nothing'}")
        found += [(polygon.bbox().center().y, polygon.bbox().center().x, labels[0]) for polygon in shapes.each()]
    return [net for _, _, net in sorted(found)]
