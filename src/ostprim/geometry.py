import math
from collections import Counter

from .block import Block
from .kits.base import ParameterError


class PatternError(ValueError):
    pass


# PATTERN STRINGS

def _counts(counts):
    if not counts:
        raise PatternError("no devices given")
    for name, count in counts.items():
        if not isinstance(name, str) or len(name) != 1:
            raise PatternError(f"device name {name!r} must be one character")
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise PatternError(f"unit count of {name} must be a whole number of at least 1, got {count!r}")
    return dict(counts)


def interdigitate(counts):
    """Spread each device's units evenly along a row.

    Unit i of a device with n units sits at (i + 0.5) / n of the row. Ties go to the
    device with more units, then to the name, so the result does not depend on the
    order in which the counts are given."""
    counts = _counts(counts)
    slots = []
    for name, count in counts.items():
        slots += [((i + 0.5) / count, -count, name) for i in range(count)]
    return "".join(name for _, _, name in sorted(slots))


def common_centroid(counts):
    """Mirror-symmetric sequence, so every device has its centroid at the row centre.

    Only mirror-symmetric rows are drawn, so at most one device may have an odd count.
    Some counts with two or more odd devices have a centroid that is not mirrored, and
    those are refused too."""
    counts = _counts(counts)
    odd = sorted(name for name, count in counts.items() if count % 2)
    if len(odd) > 1:
        raise PatternError(f"a mirror-symmetric row needs at most one odd unit count, got {', '.join(odd)} odd")
    half = {name: count // 2 for name, count in counts.items() if count // 2}
    left = interdigitate(half) if half else ""
    middle = odd[0] if odd else ""
    return left + middle + left[::-1]


def centroid(sequence, name):
    places = [i for i, unit in enumerate(sequence) if unit == name]
    if not places:
        raise PatternError(f"{name} is not in {sequence}")
    return sum(places) / len(places)


def fold(sequence, per_row, serpentine=False):
    """Cut a unit sequence into rows of per_row units, bottom row first.

    A mirror-symmetric sequence folds point-symmetric: the unit at row r, place c is the
    unit at row R-1-r, place per_row-1-c, so every device keeps its centroid at the
    centre of the array in both directions. A serpentine fold reverses every second
    row, which puts an interdigitated sequence of whole A-B periods on one centroid
    across the row when the row count is even."""
    if isinstance(per_row, bool) or not isinstance(per_row, int) or per_row < 1:
        raise PatternError(f"units per row must be a whole number of at least 1, got {per_row!r}")
    if not sequence or len(sequence) % per_row:
        raise PatternError(f"{len(sequence)} units do not fill rows of {per_row}")
    rows = [sequence[start:start + per_row] for start in range(0, len(sequence), per_row)]
    if serpentine:
        rows = [row[::-1] if index % 2 else row for index, row in enumerate(rows)]
    return rows


def centroid_2d(rows, name):
    """Mean (place, row) of a device's units in folded rows."""
    places = [(c, r) for r, row in enumerate(rows) for c, unit in enumerate(row) if unit == name]
    if not places:
        raise PatternError(f"{name} is not in {rows}")
    return (sum(c for c, _ in places) / len(places), sum(r for _, r in places) / len(places))


def divisors(count):
    """Row lengths that fill rows exactly, longest first."""
    return [k for k in range(count, 0, -1) if count % k == 0]


def check_sequence(sequence, counts):
    if Counter(sequence) != Counter(counts):
        raise PatternError(f"sequence {sequence} does not hold the counts {counts}")


# ROW PLACEMENT

class Probes:
    """Extent of each row geometry, learnt by drawing it once into a scratch block."""

    def __init__(self, kit):
        self.kit = kit
        self.rows = {}

    def __call__(self, spec):
        key = (spec["kind"], spec["w"], spec["l"], len(spec["gates"]), len(spec["straps"]),
               len(spec.get("under", ())), tuple(gate == spec["body_net"] for gate in spec["gates"]))
        if key not in self.rows:
            self.rows[key] = self.kit.mos_row(Block(self.kit, "probe"), 0, 0, **spec)
        return self.rows[key]


def tier_width(kit, specs, probes, margin):
    """Width that rows placed side by side take, with the margin at both ends."""
    x, previous = margin, None
    for spec in specs:
        probe = probes(spec)
        if previous is not None:
            if previous[0] == spec["kind"]:
                x -= previous[1].skirt[1] + probe.skirt[0]
            else:
                x += kit.row_gap
        x += probe.bbox[2] - probe.bbox[0]
        previous = (spec["kind"], probe)
    return x + margin


def place_tier(block, specs, probes, bottom, margin, pitch_um):
    """Place finger rows left to right, centred in the pitch, diffusions on one line and
    the lowest shape at bottom.

    Rows of one polarity share their tap edge, so that taps, rails, implants and wells
    merge. An n row keeps a gap to a p row that clears the well spacing to n diffusion."""
    kit = block.kit
    y0 = bottom - min(probes(spec).bbox[1] for spec in specs)
    rows = []
    x = margin + kit.snap((pitch_um - tier_width(kit, specs, probes, margin)) / 2)
    for spec in specs:
        probe = probes(spec)
        if rows and rows[-1].kind == spec["kind"]:
            if rows[-1].body.net != spec["body_net"]:
                raise ValueError(f"rows on {rows[-1].body.net} and {spec['body_net']} would share a tap")
            x -= rows[-1].skirt[1] + probe.skirt[0]
        elif rows:
            x += kit.row_gap
        row = kit.mos_row(block, x - probe.bbox[0], y0, **spec)
        rows.append(row)
        x = row.bbox[2]
    return rows


# TRACKS

def route_group(block, rows, nets, base, height, pitch):
    """Tracks of one tier, bottom to top from base, and a riser from every row terminal
    to its net's track, on the kit's riser and track metals.

    One track per entry of nets. A net may have several tracks (a supply shielding a
    held node); its risers then rise to the highest and take a via on each."""
    kit = block.kit
    terminals = [t for row in rows for t in row.columns + row.straps + [row.body]]
    for terminal in terminals:
        if terminal.net not in nets:
            raise ValueError(f"net {terminal.net} has no track")
    via = kit.track_via_size
    pad_y = via / 2 + kit.riser_via_end
    tracks = {}
    for index, net in enumerate(nets):
        centre = kit.snap(base + height / 2 + index * pitch)
        tracks.setdefault(net, []).append(centre)
    for terminal in terminals:
        x1, y1, x2, _ = terminal.box
        centre_x = (x1 + x2) / 2
        block.box(kit.riser_layer, x1, y1, x2, max(tracks[terminal.net]) + pad_y)
        for centre_y in tracks[terminal.net]:
            block.box(kit.track_via, centre_x - via / 2, centre_y - via / 2, centre_x + via / 2, centre_y + via / 2)
    return tracks, base + len(nets) * pitch


def draw_tracks(block, groups, pitch_um, height, global_nets, internal=()):
    """Track shapes and pins of every group.

    A global net's track crosses the whole pitch with a pin on both side edges, so that
    cells abut into a tile at every tier. A column net's track stops short of both
    edges, so that neighbouring columns stay apart, and takes one pin, on its highest
    track. An internal net takes no pin."""
    kit = block.kit
    edge = 2 * kit.track_height
    inset = kit.column_track_inset
    highest = {}
    for tracks in groups:
        for net, centres in tracks.items():
            highest[net] = max(highest.get(net, centres[0]), *centres)
    for tracks in groups:
        for net, centres in tracks.items():
            for centre in centres:
                low, high = centre - height / 2, centre + height / 2
                if net in global_nets:
                    block.box(kit.track_layer, 0, low, pitch_um, high)
                    block.port(net, kit.track_layer, (0, low, edge, high))
                    block.port(net, kit.track_layer, (pitch_um - edge, low, pitch_um, high))
                else:
                    block.box(kit.track_layer, inset, low, pitch_um - inset, high)
                    if centre == highest[net] and net not in internal:
                        block.port(net, kit.track_layer, (inset, low, inset + edge, high))


def draw_spines(block, groups, pitch_um, order, centre=None):
    """Spine for every net on tracks of two or more groups, with a via on each of its
    tracks, in the given order (a net may appear twice), centred across the cell or on
    centre as nearly as the room between the column track insets allows.

    Every spine runs from the lowest track of the stack to the highest, so that nets
    placed alike in mirrored tiers get spines of the same length."""
    kit = block.kit
    present = {}
    for tracks in groups:
        for net, centres in tracks.items():
            present.setdefault(net, []).extend(centres)
    spanning = {net for net in present if sum(net in tracks for tracks in groups) > 1}
    missing = spanning - set(order)
    if missing:
        raise ValueError(f"nets {sorted(missing)} span several tiers but have no spine place")
    spines = [net for net in order if net in spanning]
    if not spines:
        return
    room = pitch_um - 2 * kit.column_track_inset
    need = (len(spines) - 1) * kit.spine_pitch + kit.spine_width
    if need > room + 1e-9:
        raise ParameterError(f"{len(spines)} spines need {need:.3f} um, over the {room:.3f} um "
                             f"that the pitch_um of {pitch_um} leaves")
    offset = 0.0
    if centre is not None:
        slack = math.floor(round((room - need) / 2 / kit.grid, 6)) * kit.grid
        offset = max(-slack, min(slack, kit.snap(centre - pitch_um / 2)))
    via, half = kit.spine_via_size / 2, kit.spine_width / 2
    low = min(min(centres) for centres in present.values())
    high = max(max(centres) for centres in present.values())
    for index, net in enumerate(spines):
        x = kit.snap(pitch_um / 2 + offset + (index - (len(spines) - 1) / 2) * kit.spine_pitch)
        block.box(kit.spine_layer, x - half, low - kit.spine_end, x + half, high + kit.spine_end)
        for y in present[net]:
            block.box(kit.spine_via, x - via, y - via, x + via, y + via)


def place_stack(block, tiers, pitch_um, margin, global_nets, spine_order=(), probes=None, internal=(),
                spine_centre=None):
    """Stack tiers of rows along the column, each with its own track group above it.

    tiers: (row specs, track nets) per tier, bottom first. A single tier keeps the
    plain track pitch; a stack uses tracks that hold a spine via and joins each net's
    tracks across groups with a spine. spine_centre: a function of the placed rows
    that gives the x to centre the spines on. Returns the rows of each tier."""
    kit = block.kit
    probes = probes or Probes(kit)
    for specs, _ in tiers:
        width = tier_width(kit, specs, probes, margin)
        if width > pitch_um + 1e-9:
            raise ParameterError(f"the rows need {width:.3f} um, over the pitch_um of {pitch_um}")
    for _, nets in tiers:
        for net in set(nets):
            if nets.count(net) > 1 and net not in global_nets:
                raise ValueError(f"column net {net} has more than one track in a tier")
    stacked = len(tiers) > 1
    height = kit.stacked_track_height if stacked else kit.track_height
    pitch = kit.stacked_track_pitch if stacked else kit.track_pitch

    placed, groups = [], []
    bottom, well_top = margin, None
    for specs, nets in tiers:
        if well_top is not None:
            wells = [probes(spec).well[1] - probes(spec).bbox[1] for spec in specs if spec["kind"] == "p"]
            if wells:
                bottom = max(bottom, well_top + kit.edge_spacing["nwell"] - min(wells))
        rows = place_tier(block, specs, probes, bottom, margin, pitch_um)
        base = max(row.bbox[3] for row in rows) + kit.track_clearance
        tracks, top = route_group(block, rows, nets, base, height, pitch)
        placed.append(rows)
        groups.append(tracks)
        wells = [row.well[3] for row in rows if row.well]
        well_top = max(wells) if wells else None
        bottom = top + kit.tier_gap
    draw_tracks(block, groups, pitch_um, height, global_nets, internal)
    draw_spines(block, groups, pitch_um, spine_order, spine_centre(placed) if spine_centre else None)
    block.box("boundary", 0, 0, pitch_um, top + margin)
    return placed
