import math
from collections import namedtuple
from collections.abc import Mapping
from dataclasses import dataclass

import klayout.db as db

from ..block import DBU, Block, copy_shapes, marker_keys
from ..kits.base import ParameterError
from .params import choice, in_range

KINDS = ("ptap", "nwell")
BOX_WIDTH_LARGEST = 15.0  # an n-well ring on SKY130 around the widest needs 19.42 um
BOX_HEIGHT_LARGEST = 50.0
PITCH_RANGE = (5.0, 20.0)
SUPPLY = {"ptap": "VSS", "nwell": "VDD"}

Ring = namedtuple("Ring", "kind inner outer")  # inner: the guarded box; outer: the ring's outer edge


@dataclass(frozen=True)
class GuardRingParams:
    kind: str = "ptap"
    pitch_um: float = 10.0
    guards: dict = None  # the guarded primitive, a table of its family and parameters


# GUARDED PRIMITIVE

def guarded(params):
    """Family name, module and parameters of the primitive that a ring guards."""
    from . import FAMILIES, params_of  # the family table imports this module, so it is looked up late
    families = [name for name in FAMILIES if name != "guard_ring"]
    guards = params.guards
    if guards is None or (isinstance(guards, Mapping) and not guards):
        raise ParameterError(f"guards names no primitive; a guard ring guards one of {', '.join(families)}, "
                             f"given as a table of its family and parameters")
    if not isinstance(guards, Mapping):
        raise ParameterError(f"guards must be a table of a family and its parameters, got {guards!r}")
    values = dict(guards)
    family = values.pop("family", None)
    if family == "guard_ring":
        raise ParameterError(f"guards: a guard ring guards a primitive of another family ({', '.join(families)}), "
                             f"not a ring")
    module, inner_params = params_of(family, values, "guards", families=families)
    return family, module, inner_params


def global_nets(params):
    """Nets that cross the cell: those of the guarded family, and the ring's supply."""
    choice("kind", params.kind, KINDS)
    _, module, _ = guarded(params)
    return tuple(dict.fromkeys(tuple(module.GLOBAL_NETS) + (SUPPLY[params.kind],)))


def extent(block):
    """Lower-left corner, width and height of a block's boundary, in um."""
    box = block.cell.bbox_per_layer(block.layer("boundary"))
    if box.empty():
        raise ValueError(f"{block.name} has no boundary")
    return box.left * DBU, box.bottom * DBU, round(box.width() * DBU, 6), round(box.height() * DBU, 6)


# CLEARANCES

def clearance(kit, kind):
    """Distance from the tap to the cell edge and to the box, which keeps every layer of
    the ring half its spacing from both, rounded up to the grid."""
    need = max(reach + kit.edge_spacing[key] / 2 for key, reach in kit.ring_reach(kind).items())
    return kit.snap(math.ceil(round(need / kit.grid, 6)) * kit.grid)


def side(kit, kind):
    """Width of one side of the cell outside the box."""
    return kit.snap(2 * clearance(kit, kind) + kit.ring_band)


def check(kit, params):
    choice("kind", params.kind, KINDS)
    in_range("pitch_um", params.pitch_um, *PITCH_RANGE)
    guarded(params)


def box_size(kit, width, height):
    """The box around a block of this size, each side rounded up to an even number of grid
    steps, because the cut rows of a ring side meet at its corners only on such a length."""
    def even(value):
        steps = math.ceil(round(value / kit.grid, 6))
        return kit.snap((steps + steps % 2) * kit.grid)
    return even(width), even(height)


def check_box(kit, params, family, width, height):
    """Refuse a box that the ring's limits or pitch cannot hold."""
    if width > BOX_WIDTH_LARGEST + 1e-9:
        raise ParameterError(f"guards: the {family} takes a box {width:g} um wide (its pitch_um), over the widest "
                             f"of {BOX_WIDTH_LARGEST:g} um")
    if height > BOX_HEIGHT_LARGEST + 1e-9:
        raise ParameterError(f"guards: the {family} takes a box {height:g} um tall, over the tallest "
                             f"of {BOX_HEIGHT_LARGEST:g} um")
    need = kit.snap(width + 2 * side(kit, params.kind))
    if need > params.pitch_um + 1e-9:
        raise ParameterError(f"a {params.kind} ring around the {family} of guards, {width:g} um wide, needs "
                             f"{need:g} um, over the pitch_um of {params.pitch_um:g}")


# GEOMETRY

def frame(kit, params, name):
    """The guarded block drawn on its own, with the box it takes, the ring's outer tap
    edge and the cell height, in um."""
    check(kit, params)
    family, module, inner_params = guarded(params)
    try:
        inner = module.build(kit, inner_params, name)
    except ParameterError as error:
        raise ParameterError(f"guards: {error}") from error
    width, height = box_size(kit, *extent(inner)[2:])
    check_box(kit, params, family, width, height)
    edge = side(kit, params.kind)
    left = kit.snap((params.pitch_um - width) / 2)
    box = (left, edge, kit.snap(left + width), kit.snap(edge + height))
    grow = clearance(kit, params.kind) + kit.ring_band
    tap = tuple(kit.snap(value) for value in (box[0] - grow, box[1] - grow, box[2] + grow, box[3] + grow))
    return inner, box, tap, kit.snap(height + 2 * edge)


def rings(kit, params):
    """The rings that a cell holds, with the box each guards and its outer edge."""
    _, box, tap, _ = frame(kit, params, "guarded")
    reach = max(kit.ring_reach(params.kind).values())
    outer = tuple(kit.snap(value) for value in (tap[0] - reach, tap[1] - reach, tap[2] + reach, tap[3] + reach))
    return [Ring(params.kind, box, outer)]


def place(block, inner, box, tap, params, nets):
    """Copy the guarded block flat into the box, with its devices and ports.

    Its global nets run on across the ring to both side edges, so that abutting columns
    still join them, and a track on the ring's supply takes a via from the ring's side
    wherever it crosses it. A supply off the track metal (the dummy plates of a capacitor
    array) is not joined here, because the level above joins those plates already."""
    kit = block.kit
    x0, y0, width, _ = extent(inner)
    dx, dy = kit.snap(box[0] - x0), kit.snap(box[1] - y0)
    copy_shapes(inner, block, db.Trans(round(dx / DBU), round(dy / DBU)), marker_keys(kit) + ("boundary",))
    block.devices.extend(inner.devices)

    # PORTS
    joins = {"left": [], "right": []}
    for net, metal, (x1, y1, x2, y2) in inner.pins:
        low, high = y1 + dy, y2 + dy
        if net in nets and abs(x1 - x0) < 1e-6:
            block.box(metal, 0, low, box[0], high)
            block.port(net, metal, (0, low, x2 - x1, high))
            place_side = "left"
        elif net in nets and abs(x2 - (x0 + width)) < 1e-6:
            block.box(metal, box[2], low, params.pitch_um, high)
            block.port(net, metal, (params.pitch_um - (x2 - x1), low, params.pitch_um, high))
            place_side = "right"
        else:
            block.port(net, metal, (x1 + dx, low, x2 + dx, high))
            continue
        if net == SUPPLY[params.kind] and metal == kit.track_layer:
            joins[place_side].append(kit.snap((low + high) / 2))

    # JOINS TO THE RING
    band = kit.ring_band
    kit.ring_join(block, tap[0], tap[0] + band, joins["left"])
    kit.ring_join(block, tap[2] - band, tap[2], joins["right"])


def build(kit, params, name="guard_ring"):
    inner, box, tap, height = frame(kit, params, name)
    block = Block(kit, name)
    kit.tap_ring(block, tap, params.kind)

    # SUPPLY TRACK
    # The supply crosses the pitch on the track metal over the bottom side of the ring,
    # so that abutting columns join it.
    net = SUPPLY[params.kind]
    centre = kit.snap(tap[1] + kit.ring_band / 2)
    kit.ring_pin(block, tap[0], tap[2], centre)
    low, high = centre - kit.track_height / 2, centre + kit.track_height / 2
    edge = 2 * kit.track_height
    block.box(kit.track_layer, 0, low, params.pitch_um, high)
    block.port(net, kit.track_layer, (0, low, edge, high))
    block.port(net, kit.track_layer, (params.pitch_um - edge, low, params.pitch_um, high))

    # GUARDED PRIMITIVE
    place(block, inner, box, tap, params, global_nets(params))

    block.box("boundary", 0, 0, params.pitch_um, height)
    block.width_um = params.pitch_um
    block.port_order = list(dict.fromkeys(list(inner.port_order or inner.ports) + [net]))
    return block


def ports(kit, params):
    return build(kit, params).port_order


def generate(kit, params, gds_path, spice_path, name="guard_ring"):
    block = build(kit, params, name)
    block.write(gds_path, spice_path)
    return block
