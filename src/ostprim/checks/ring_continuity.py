import os

import klayout.db as db

from .. import kits, sweep
from ..kits.base import KitError, ParameterError

CUT_SIZING = 0  # chamfered corners, so that cuts on a diagonal stay apart


class CheckError(Exception):
    """The check cannot run on its inputs."""


# INPUTS

def expected(kit, sweep_path):
    """(cell name, rings) of every cell of a sweep whose family draws rings, with the
    rings of an array repeated at each column."""
    try:
        points, arrays = sweep.read(sweep_path)
    except ParameterError as error:
        raise CheckError(str(error)) from error
    try:
        found, by_name = [], {}
        for point in points:
            name, module, params = sweep.params_of(point)
            if not hasattr(module, "rings"):
                continue
            try:
                rings = module.rings(kit, params)
            except ParameterError as error:
                raise ParameterError(f"cell {name}: {error}") from error
            by_name[name] = (rings, params.pitch_um)
            found.append((name, rings))
    except ParameterError as error:
        raise CheckError(f"cannot use the sweep {sweep_path}, {error}") from error
    names = {point.get("name") for point in points}
    for array in arrays:
        if array.get("of") not in names:
            raise CheckError(f"the sweep {sweep_path} gives array {array['name']} no cell of the sweep to repeat")
        if array["of"] not in by_name:
            continue
        rings, pitch = by_name[array["of"]]
        count = array.get("count")
        if isinstance(count, bool) or not isinstance(count, int) or count < 2:
            raise CheckError(f"the sweep {sweep_path} gives array {array['name']} no count of at least 2")
        shifted = []
        for column in range(count):
            for ring in rings:
                move = column * pitch
                shifted.append(ring._replace(inner=shift(ring.inner, move), outer=shift(ring.outer, move)))
        found.append((array["name"], shifted))
    if not found:
        raise CheckError(f"no cell of the sweep {sweep_path} holds a ring")
    return found


def shift(box, dx):
    x1, y1, x2, y2 = box
    return (round(x1 + dx, 6), y1, round(x2 + dx, 6), y2)


def load_cell(path, name):
    if not os.path.isfile(path):
        raise CheckError(f"{name}: the layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{name}: the layout {path} cannot be read: {error}") from error
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{name}: the layout {path} holds no cell {name}")
    return layout, cell


def layer(layout, cell, kit, key):
    index = layout.find_layer(*kit.layers[key])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# GEOMETRY

class Frame:
    """A ring's guarded box and outer edge in database units, and places in um."""

    def __init__(self, layout, ring):
        self.dbu = layout.dbu
        self.inner = self.box(ring.inner)
        self.outer = self.box(ring.outer)
        if not self.outer.contains(self.inner.p1) or not self.outer.contains(self.inner.p2) \
                or self.inner.width() <= 0 or self.inner.height() <= 0:
            raise CheckError(f"the ring's outer edge {ring.outer} does not hold its box {ring.inner}")
        self.band = db.Region(self.outer) - db.Region(self.inner)

    def box(self, box):
        return db.Box(*(round(value / self.dbu) for value in box))

    def place(self, x, y):
        return f"({x * self.dbu:.3f}, {y * self.dbu:.3f}) um"

    def place_in(self, polygon):
        """A place inside a polygon, which for a ring is not the middle of its bounding box."""
        centre = polygon.decompose_convex()[0].bbox().center()
        return self.place(centre.x, centre.y)


def gaps(spans, low, high):
    """Parts of [low, high] that no span covers."""
    found, reach = [], low
    for start, end in sorted(spans):
        if start > reach:
            found.append((reach, min(start, high)))
        reach = max(reach, end)
        if reach >= high:
            break
    if reach < high:
        found.append((reach, high))
    return [(start, end) for start, end in found if end > start]


def breaks(piece, frame):
    """Places where a piece of a ring's layer leaves a gap, along each side between the
    box's corners and at each corner."""
    inner, outer = frame.inner, frame.outer
    places = []

    # SIDES
    sides = (
        ("x", db.Box(inner.left, outer.bottom, inner.right, inner.bottom), (outer.bottom + inner.bottom) / 2),
        ("x", db.Box(inner.left, inner.top, inner.right, outer.top), (inner.top + outer.top) / 2),
        ("y", db.Box(outer.left, inner.bottom, inner.left, inner.top), (outer.left + inner.left) / 2),
        ("y", db.Box(inner.right, inner.bottom, outer.right, inner.top), (inner.right + outer.right) / 2),
    )
    for axis, strip, middle in sides:
        parts = list((piece & db.Region(strip)).each())
        if axis == "x":
            spans = [(part.bbox().left, part.bbox().right) for part in parts]
            for start, end in gaps(spans, strip.left, strip.right):
                places.append(((start + end) / 2, middle))
        else:
            spans = [(part.bbox().bottom, part.bbox().top) for part in parts]
            for start, end in gaps(spans, strip.bottom, strip.top):
                places.append((middle, (start + end) / 2))

    # CORNERS
    # A corner joins when one piece reaches from the side along the box's bottom or top
    # to the side along its left or right.
    corners = (
        (db.Box(outer.left, outer.bottom, inner.left, inner.bottom), 1, 1),
        (db.Box(inner.right, outer.bottom, outer.right, inner.bottom), -1, 1),
        (db.Box(outer.left, inner.top, inner.left, outer.top), 1, -1),
        (db.Box(inner.right, inner.top, outer.right, outer.top), -1, -1),
    )
    for corner, toward_x, toward_y in corners:
        x_edge = corner.right if toward_x > 0 else corner.left
        y_edge = corner.top if toward_y > 0 else corner.bottom
        along = db.Region(db.Box(x_edge, corner.bottom, x_edge + toward_x, corner.top))
        across = db.Region(db.Box(corner.left, y_edge, corner.right, y_edge + toward_y))
        near = piece & db.Region(corner.enlarged(1, 1))
        joined = any(not (db.Region(part) & along).is_empty() and not (db.Region(part) & across).is_empty()
                     for part in near.each())
        if not joined:
            places.append((corner.center().x, corner.center().y))
    return places


def loop_faults(region, frame, name, grow=0):
    """What keeps one layer of a ring from being one closed loop around its box."""
    shapes = region.sized(grow, grow, CUT_SIZING) if grow else region
    piece = (shapes & frame.band).merged()
    parts = list(piece.each())
    if not parts:
        return [f"ring open on {name}: nothing drawn in its band"]
    if len(parts) == 1 and parts[0].holes() == 1:
        hole = db.Region(db.Polygon(list(parts[0].each_point_hole(0))))
        if (db.Region(frame.inner) - hole).is_empty():
            return []
    places = breaks(piece, frame)
    if places:
        return [f"ring open on {name} at {frame.place(x, y)}" for x, y in places]
    if len(parts) > 1:
        return [f"ring open on {name}: {len(parts)} pieces that do not join, one at {frame.place_in(part)}"
                for part in parts]
    holes = [db.Polygon(list(parts[0].each_point_hole(index))).bbox().center() for index in range(parts[0].holes())]
    count = f"{len(holes)} hole{'s' if len(holes) != 1 else ''}"
    return [f"ring on {name} has {count} in its band, not one around its box; a hole at "
            f"{frame.place(point.x, point.y)}" for point in holes]


def kind_faults(tap, p_implant, well, frame, kind):
    tap = (tap & frame.band).merged()
    if tap.is_empty():
        return ["no tap in the band, so its kind cannot be told from the layout"]
    if kind == "ptap":
        wrong = [("outside the p implant", tap - p_implant), ("in the well", tap & well)]
    elif kind == "nwell":
        wrong = [("outside the well", tap - well), ("under the p implant", tap & p_implant)]
    else:
        raise CheckError(f"a ring of kind {kind!r} is neither ptap nor nwell")
    faults = []
    for words, region in wrong:
        for part in region.merged().each():
            faults.append(f"tap of the {kind} ring {words} at {frame.place_in(part)}")
    return faults


def check_ring(layout, cell, kit, ring):
    frame = Frame(layout, ring)
    faults = []
    for key, name, spacing in kit.ring_loops:
        grow = round((spacing / 2 + kit.grid) / layout.dbu) if spacing else 0
        faults += loop_faults(layer(layout, cell, kit, key), frame, name, grow)
    regions = [layer(layout, cell, kit, key) for key in (kit.ring_tap, kit.ring_p_implant, kit.ring_well)]
    faults += kind_faults(*regions, frame, ring.kind)
    return faults


# COMMAND

KIND_WORDS = {"ptap": "tap under the p implant and out of the well",
              "nwell": "tap in the well and out of the p implant"}


def run(kit_name, sweep_path, build_dir, out, errors):
    """Check every ring of a built sweep; 0 when all are closed and of their kind, 1 on
    a fault, 2 when the check cannot run."""
    try:
        kit = kits.load(kit_name)
        cells = expected(kit, sweep_path)
        results = []
        for name, rings in cells:
            layout, cell = load_cell(os.path.join(build_dir, name + ".gds"), name)
            for index, ring in enumerate(rings, 1):
                results.append((name, index, len(rings), ring, check_ring(layout, cell, kit, ring)))
    except (CheckError, KitError) as error:
        print(f"ostprim check rings: {error}", file=errors)
        return 2
    names = ", ".join(name for _, name, _ in kit.ring_loops)
    failed = 0
    for name, index, count, ring, faults in results:
        label = f"{name} ring {index} of {count} ({ring.kind})"
        if not faults:
            x1, y1, x2, y2 = ring.inner
            print(f"{label}: closed on {names} around ({x1:g}, {y1:g}) to ({x2:g}, {y2:g}) um; "
                  f"{KIND_WORDS[ring.kind]}", file=out)
            continue
        failed += 1
        print(f"{label}: FAILED, {len(faults)} fault{'s' if len(faults) > 1 else ''}", file=out)
        for fault in faults:
            print(f"    {name} ring {index}: {fault}", file=out)
    print(f"{len(results)} rings in {len(cells)} cells checked, {failed} failed", file=out)
    return 1 if failed else 0
