import numbers
from dataclasses import dataclass

from ..block import Block
from ..geometry import PatternError, common_centroid, divisors, fold
from ..kits.base import KitError, ParameterError
from .params import in_range

NAMES = "ABCD"
UNIT_LARGEST = 8.0
UNIT_STEP = 0.01
COUNTS = (1, 16)  # units of one capacitor
CAPACITORS = (2, 4)
PITCH_RANGE = (5.0, 20.0)
GLOBAL_NETS = ("VSS",)
SHARED = "T"
EDGE_INSET = 0.35  # column nets stop short of the side edges


@dataclass(frozen=True)
class CapArrayParams:
    unit_um: float = 3.5  # side of the square MIM of one unit
    counts: tuple = (4, 4)  # units of each capacitor, A first
    pitch_um: float = 10.0


def counts_of(params):
    counts = params.counts
    if not isinstance(counts, (list, tuple)) or not CAPACITORS[0] <= len(counts) <= CAPACITORS[1]:
        raise ParameterError(f"counts must list {CAPACITORS[0]} to {CAPACITORS[1]} unit counts, got {counts!r}")
    for count in counts:
        if isinstance(count, bool) or not isinstance(count, numbers.Integral) or not COUNTS[0] <= count <= COUNTS[1]:
            raise ParameterError(f"counts holds {count!r}, but each unit count must be a whole number "
                                 f"in its range {COUNTS[0]} to {COUNTS[1]}")
    return {NAMES[index]: int(count) for index, count in enumerate(counts)}


def sequence(params):
    """Mirror-symmetric unit sequence, one letter a unit."""
    try:
        return common_centroid(counts_of(params))
    except PatternError as error:
        raise ParameterError(f"counts = {list(params.counts)}: {error}") from error


def ports(params):
    return [SHARED] + list(NAMES[:len(params.counts)]) + ["VSS"]


def check(kit, params):
    in_range("unit_um", params.unit_um, kit.least_unit, UNIT_LARGEST, UNIT_STEP)
    sequence(params)
    in_range("pitch_um", params.pitch_um, *PITCH_RANGE)


# GEOMETRY

def reach(kit, unit):
    """How far the slot of one unit reaches past its cap on the left, bottom, right and
    top: half the plate gap past the plate, and half the top-metal space past the top
    plate, whichever is further."""
    plate = kit.plate_margin
    top = kit.top_plate(unit)
    past_top = (-top[0], -top[1], top[2] - unit, top[3] - unit)
    return tuple(max(margin + kit.plate_gap / 2, beyond + kit.top_space / 2) for margin, beyond in zip(plate, past_top))


def slots(kit, unit):
    """Width and height of the slot of one unit, so that both the plates and the top plates
    of neighbouring units keep their spacing."""
    left, bottom, right, top = reach(kit, unit)
    return (kit.snap(unit + left + right), kit.snap(unit + bottom + top))


def rows(kit, params):
    """Units folded into rows of the most units that fit the pitch, bottom row first."""
    units = sequence(params)
    slot_x, _ = slots(kit, params.unit_um)
    for per_row in divisors(len(units)):
        if per_row * slot_x <= params.pitch_um + 1e-9:
            return fold(units, per_row)
    raise ParameterError(f"one unit of unit_um = {params.unit_um:g} um takes {slot_x:.3f} um, "
                         f"over the pitch_um of {params.pitch_um:g}")


def lane_offsets(kit, count):
    """Lane centres about the centre of a column, symmetric."""
    return [kit.snap((index - (count - 1) / 2) * kit.lane_pitch) for index in range(count)]


def build(kit, params, name="cap_array"):
    check(kit, params)
    folded = rows(kit, params)
    layers = kit.mim_layers
    unit = params.unit_um
    slot_x, slot_y = slots(kit, unit)
    left, bottom, right, top = kit.plate_margin
    top_left, top_bottom, top_right, top_top = kit.top_plate(unit)
    if min(unit / 2 - top_left, top_right - unit / 2) < kit.short_via_size / 2 + kit.short_top_enclosure - 1e-9:
        raise KitError(f"{kit.name}: the top plate of a {unit:g} um unit does not enclose the dummy's short via")
    per_row = len(folded[0])
    block = Block(kit, name)
    nets = NAMES[:len(params.counts)]

    # LANES A COLUMN
    columns = [[net for net in nets if any(row[c] == net for row in folded)] for c in range(per_row)]
    widest = max(len(lanes) for lanes in columns)
    offsets = lane_offsets(kit, widest)
    room = unit + left + right - 2 * kit.plate_via_enclosure - kit.down_via_size
    if offsets[-1] - offsets[0] > room + 1e-9:
        raise ParameterError(f"unit_um = {unit:g} um holds no {widest} lanes side by side; "
                             f"the pair of ends needs {offsets[-1] - offsets[0] + kit.down_via_size:.3f} um")

    # PLACES
    x_start = kit.snap((params.pitch_um - per_row * slot_x) / 2) + reach(kit, unit)[0]
    cap_x = [kit.snap(x_start + c * slot_x) for c in range(per_row)]
    bus_base = 0.3
    bus_y = [kit.snap(bus_base + kit.bus_height / 2 + i * kit.bus_pitch) for i in range(len(nets))]
    short_extra = kit.short_via_space + kit.short_via_size + kit.short_top_enclosure
    first_cap_y = kit.snap(bus_base + len(nets) * kit.bus_pitch + 0.2 + max(bottom, short_extra))
    count_rows = len(folded) + 2
    cap_y = [kit.snap(first_cap_y + j * slot_y) for j in range(count_rows)]
    lane_of = {}
    for c, lanes in enumerate(columns):
        centre = cap_x[c] + unit / 2
        shift = lane_offsets(kit, len(lanes))
        for net, offset in zip(lanes, shift):
            lane_of[(net, c)] = kit.snap(centre + offset)

    # ACTIVE UNITS
    half_via = kit.down_via_size / 2
    for r, row in enumerate(folded):
        y = cap_y[r + 1]
        for c, net in enumerate(row):
            kit.mim_unit(block, cap_x[c], y, unit)
            x = lane_of[(net, c)]
            low = y + kit.down_via_low
            block.box(layers["down_via"], x - half_via, low, x + half_via, low + kit.down_via_size)
            block.capacitor(SHARED, net, unit, unit)

    # LANES AND BUSES
    lane_low = bus_y[0] - kit.bus_via_size / 2 - kit.lane_via_end
    lane_high = cap_y[len(folded)] + kit.down_via_low + kit.down_via_size + kit.lane_via_end
    half_lane = kit.lane_width / 2
    for (net, c), x in lane_of.items():
        block.box(layers["lane"], x - half_lane, lane_low, x + half_lane, lane_high)
        y = bus_y[nets.index(net)]
        via = kit.bus_via_size / 2
        block.box(layers["bus_via"], x - via, y - via, x + via, y + via)
    edge = 2 * kit.bus_height
    for net, y in zip(nets, bus_y):
        low, high = y - kit.bus_height / 2, y + kit.bus_height / 2
        block.box(layers["bus"], EDGE_INSET, low, params.pitch_um - EDGE_INSET, high)
        block.port(net, layers["bus"], (EDGE_INSET, low, EDGE_INSET + edge, high))

    # SHARED TOP PLATE
    # A bar over every column and one over every row, each as wide as the unit's top
    # plate, so each unit sees the same mesh.
    first, last = cap_y[1], cap_y[len(folded)]
    for x in cap_x:
        block.box(layers["top"], x + top_left, first + top_bottom, x + top_right, last + top_top)
    for r in range(len(folded)):
        y = cap_y[r + 1]
        block.box(layers["top"], cap_x[0] + top_left, y + top_bottom, cap_x[-1] + top_right, y + top_top)
    pin = min(top_right - top_left, 1.0)
    block.port(SHARED, layers["top"], (cap_x[0] + top_left, last + top_top - pin, cap_x[0] + top_left + pin,
                                       last + top_top))

    # DUMMY ROWS
    # Each end row is on VSS, its top plate shorted to its plate on the outer side.
    for j, outward in ((0, -1), (count_rows - 1, 1)):
        y = cap_y[j]
        plate_low, plate_high = y - bottom, y + unit + top
        top_low, top_high = y + top_bottom, y + top_top
        via_low = via_high = None
        if outward < 0:
            via_high = y - kit.short_via_space
            via_low = via_high - kit.short_via_size
            plate_low = min(plate_low, via_low - kit.plate_via_enclosure - 0.05)
            top_low = via_low - kit.short_top_enclosure
        else:
            via_low = y + unit + kit.short_via_space
            via_high = via_low + kit.short_via_size
            plate_high = max(plate_high, via_high + kit.plate_via_enclosure + 0.05)
            top_high = via_high + kit.short_top_enclosure
        for x in cap_x:
            kit.mim_unit(block, x, y, unit)
            centre = x + unit / 2
            block.box(layers["short_via"], centre - kit.short_via_size / 2, via_low, centre + kit.short_via_size / 2,
                      via_high)
        block.box(layers["plate"], 0, plate_low, params.pitch_um, plate_high)
        block.box(layers["top"], cap_x[0] + top_left, top_low, cap_x[-1] + top_right, top_high)
        pin_high = min(plate_high, plate_low + 1.0)
        block.port("VSS", layers["plate"], (0, plate_low, 2 * kit.bus_height, pin_high))
        block.port("VSS", layers["plate"], (params.pitch_um - 2 * kit.bus_height, plate_low, params.pitch_um,
                                            pin_high))

        highest = max(plate_high + kit.plate_edge, top_high + kit.top_space / 2)

    block.box("boundary", 0, 0, params.pitch_um, kit.snap(highest))
    block.width_um = params.pitch_um
    block.port_order = ports(params)
    return block


def generate(kit, params, gds_path, spice_path, name="cap_array"):
    block = build(kit, params, name)
    block.write(gds_path, spice_path)
    return block
