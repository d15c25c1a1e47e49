from collections import Counter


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


def check_sequence(sequence, counts):
    if Counter(sequence) != Counter(counts):
        raise PatternError(f"sequence {sequence} does not hold the counts {counts}")


# TRACKS

def route_to_tracks(block, rows, nets, pitch_um, margin, global_nets):
    """Run every row terminal up a met1 riser to its net's met2 track.

    One track per entry of nets, bottom to top, above the rows. A global net's track
    crosses the whole pitch with a pin on both side edges, so that cells abut into a
    tile. A column net's track stops short of both edges, so that neighbouring columns
    stay apart. A net may have several tracks (a supply shielding a held node); its
    risers then rise to the highest and take a via on each."""
    kit = block.kit
    r = kit.rules
    terminals = [t for row in rows for t in row.columns + row.straps + [row.body]]
    for terminal in terminals:
        if terminal.net not in nets:
            raise ValueError(f"net {terminal.net} has no track")
    for net in set(nets):
        if nets.count(net) > 1 and net not in global_nets:
            raise ValueError(f"column net {net} has more than one track")
    base = max(row.bbox[3] for row in rows) + r["m2_space"] + 0.1
    via = r["via_size"]
    pad_y = via / 2 + r["m1_via_enclosure_one"]
    edge = 2 * kit.track_height
    tracks = {}
    for index, net in enumerate(nets):
        centre = kit.snap(base + kit.track_height / 2 + index * kit.track_pitch)
        tracks.setdefault(net, []).append(centre)
        low, high = centre - kit.track_height / 2, centre + kit.track_height / 2
        if net in global_nets:
            block.box("met2", 0, low, pitch_um, high)
            block.port(net, "met2", (0, low, edge, high))
            block.port(net, "met2", (pitch_um - edge, low, pitch_um, high))
        else:
            inset = kit.column_track_inset
            block.box("met2", inset, low, pitch_um - inset, high)
            block.port(net, "met2", (inset, low, inset + edge, high))
    for terminal in terminals:
        x1, y1, x2, _ = terminal.box
        centre_x = (x1 + x2) / 2
        block.box("met1", x1, y1, x2, max(tracks[terminal.net]) + pad_y)
        for centre_y in tracks[terminal.net]:
            block.box("via1", centre_x - via / 2, centre_y - via / 2, centre_x + via / 2, centre_y + via / 2)
    top = base + len(nets) * kit.track_pitch
    block.box("boundary", 0, min(row.bbox[1] for row in rows) - margin, pitch_um, top + margin)
    return tracks


def place_rows(block, specs, pitch_um, margin):
    """Place finger rows left to right from the margin, diffusions on one line.

    Rows of one polarity share their tap edge, so that taps, implants and wells
    merge. An n row keeps a gap to a p row that clears the well spacing to n diffusion."""
    from .block import Block
    from .kits.base import ParameterError
    kit = block.kit
    rows = []
    x = margin
    probes = [kit.mos_row(Block(kit, "probe"), 0, 0, **spec) for spec in specs]
    y0 = margin - min(probe.bbox[1] for probe in probes)
    for spec, probe in zip(specs, probes):
        if rows and rows[-1].kind == spec["kind"]:
            x -= rows[-1].skirt[1] + probe.skirt[0]
        elif rows:
            x += kit.row_gap
        row = kit.mos_row(block, x - probe.bbox[0], y0, **spec)
        rows.append(row)
        x = row.bbox[2]
    if x + margin > pitch_um + 1e-9:
        raise ParameterError(f"the rows need {x + margin:.3f} um, over the pitch_um of {pitch_um}")
    return rows
