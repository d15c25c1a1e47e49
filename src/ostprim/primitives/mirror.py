from dataclasses import dataclass

from ..block import Block
from ..geometry import Probes, divisors, fold, interdigitate, place_stack, tier_width
from ..kits.base import ParameterError
from .params import choice, in_range, whole

KINDS = ("nmos", "pmos")
W_LARGEST = 5.0
L_LARGEST = 2.0  # a bias mirror is drawn long, and a unit at 2 um needs a pitch of 12 um
UNITS = (1, 8, 1)  # least, largest and step of either device
PITCH_RANGE = (5.0, 20.0)
GLOBAL_NETS = ("VDD", "VSS")
DEVICES = {"I": "IN", "O": "OUT"}  # unit letter and the drain net of its device


@dataclass(frozen=True)
class MirrorParams:
    kind: str = "nmos"
    w: float = 2.0
    l: float = 0.5
    input_units: int = 1  # units of two fingers sharing a drain
    output_units: int = 2
    pitch_um: float = 10.0


def check(kit, params):
    choice("kind", params.kind, KINDS)
    in_range("w", params.w, kit.least_w[params.kind[0]], W_LARGEST, kit.grid)
    in_range("l", params.l, kit.least_l, L_LARGEST, kit.grid)
    whole("input_units", params.input_units, *UNITS)
    whole("output_units", params.output_units, *UNITS)
    in_range("pitch_um", params.pitch_um, *PITCH_RANGE)
    try:
        kit.check_finger(params.kind[0], params.w, params.l)
    except ParameterError as error:
        raise ParameterError(f"w = {params.w:g} um: {error}") from error


def body(kind):
    return "VSS" if kind == "nmos" else "VDD"


def ports(kind):
    return ["IN", "OUT", body(kind)]


def tracks(kind):
    """Track order of every tier, bottom to top.

    A body track lies between IN and OUT, so that the output's swing does not couple
    into the gate line that every column of a bias shares."""
    return [body(kind), "IN", body(kind), "OUT"]


def spines(kind):
    """Spine order across the cell, mirrored about IN with the body on both sides of it."""
    return ["OUT", body(kind), "IN", body(kind), "OUT"]


def ratio(params):
    return params.output_units / params.input_units


def units(params):
    """Unit sequence, I for a unit of the input device and O for one of the output."""
    return interdigitate({"I": params.input_units, "O": params.output_units})


def row_spec(params, row_units):
    """One row of units with a tied-off dummy at each end. Every gate but the dummies'
    is on IN, sources and dummies are on the body, and each drain column lies between
    the two fingers of one unit."""
    tie = body(params.kind)
    columns = [tie, tie]
    for unit in row_units:
        columns += [DEVICES[unit], tie]
    columns.append(tie)
    gates = [tie] + ["IN"] * (2 * len(row_units)) + [tie]
    return dict(kind=params.kind[0], w=params.w, l=params.l, gates=gates, columns=columns,
                body_net=tie, straps=["IN"])


def rows(kit, params, probes=None):
    """Units folded into the fewest rows that fit the pitch, bottom row first.

    A mirror-symmetric sequence folds point-symmetric, so both devices keep their
    centroid at the centre of the array. Any other sequence folds serpentine, which
    puts whole I-O periods on one centroid across an even number of rows. A unit
    count with no divisor but itself and one folds one unit a row."""
    probes = probes or Probes(kit)
    sequence_units = units(params)
    serpentine = sequence_units != sequence_units[::-1]
    for per_row in divisors(len(sequence_units)):
        folded = fold(sequence_units, per_row, serpentine=serpentine)
        widths = [tier_width(kit, [row_spec(params, row_units)], probes, kit.edge_margin) for row_units in folded]
        if max(widths) <= params.pitch_um + 1e-9:
            return folded
    width = tier_width(kit, [row_spec(params, sequence_units[0])], probes, kit.edge_margin)
    raise ParameterError(f"one unit of two fingers with its dummies needs {width:.3f} um, "
                         f"over the pitch_um of {params.pitch_um}")


def build(kit, params, name="current_mirror"):
    check(kit, params)
    tie = body(params.kind)
    probes = Probes(kit)
    folded = rows(kit, params, probes)

    # ONE TIER A ROW, EVERY TIER WITH THE SAME TRACKS
    # A tier keeps the tracks of nets that it has no terminal on, so that every tier
    # has one height and the rows lie at an even pitch along the column.
    specs = [row_spec(params, row_units) for row_units in folded]
    tiers = [([spec], tracks(params.kind)) for spec in specs]
    block = Block(kit, name)
    place_stack(block, tiers, params.pitch_um, kit.edge_margin, GLOBAL_NETS,
                spine_order=spines(params.kind), probes=probes)

    # DEVICES, DRAIN FIRST
    for spec in specs:
        columns = spec["columns"]
        for k, gate in enumerate(spec["gates"]):
            left, right = columns[k], columns[k + 1]
            drain, source = (left, right) if right == tie else (right, left)
            block.device(spec["kind"], drain, gate, source, tie, params.w, params.l)
    block.width_um = params.pitch_um
    block.port_order = ports(params.kind)
    return block


def generate(kit, params, gds_path, spice_path, name="current_mirror"):
    block = build(kit, params, name)
    block.write(gds_path, spice_path)
    return block
