from dataclasses import dataclass

from ..block import Block
from ..geometry import PatternError, common_centroid, interdigitate, place_rows, route_to_tracks
from ..kits.base import ParameterError
from .params import L_RANGE, choice, in_range, whole

KINDS = ("nmos", "pmos")
PATTERNS = ("interdigitated", "common_centroid")
W_LARGEST = 5.0
PITCH_RANGE = (6.5, 20.0)  # the least pair row is about 6.1 um wide
FINGERS = (2, 8, 2)
GLOBAL_NETS = ("VDD", "VSS")


@dataclass(frozen=True)
class DiffPairParams:
    kind: str = "nmos"
    w: float = 2.3
    l: float = 0.35
    fingers: int = 4  # per side, two gates sharing each drain
    pattern: str = "common_centroid"
    pitch_um: float = 10.0


def check(kit, params):
    choice("kind", params.kind, KINDS)
    choice("pattern", params.pattern, PATTERNS)
    in_range("w", params.w, kit.least_w[params.kind[0]], W_LARGEST, kit.grid)
    in_range("l", params.l, *L_RANGE, kit.grid)
    fingers = whole("fingers", params.fingers, *FINGERS)
    if params.pattern == "common_centroid" and fingers % 4:
        raise ParameterError(f"fingers = {fingers} must be a multiple of 4 for common_centroid "
                             f"(two units of two fingers a side), in its range {FINGERS[0]} to {FINGERS[1]}")
    in_range("pitch_um", params.pitch_um, *PITCH_RANGE)


def body(kind):
    return "VSS" if kind == "nmos" else "VDD"


def ports(kind):
    return ["DA", "DB", "GA", "GB", "S", body(kind)]


def sequence(params):
    """Gate sequence of the pair, one letter per finger, in units of two fingers."""
    units = {"A": params.fingers // 2, "B": params.fingers // 2}
    order = interdigitate(units) if params.pattern == "interdigitated" else common_centroid(units)
    return "".join(unit * 2 for unit in order)


def columns_of(gates):
    """Source/drain column nets under a gate sequence: sources at both ends, and each
    drain column between the two fingers of one unit."""
    if len(gates) % 2:
        raise PatternError(f"gate sequence {gates} has an odd number of fingers")
    columns = ["S"]
    for k in range(0, len(gates), 2):
        if gates[k] != gates[k + 1]:
            raise PatternError(f"gate sequence {gates} shares a drain between devices")
        columns += ["D" + gates[k], "S"]
    return columns


def build(kit, params, name="diff_pair"):
    check(kit, params)
    tie = body(params.kind)
    fingers = sequence(params)
    inner = columns_of(fingers)

    # END DUMMIES ON THE TAIL, GATES AT THE BODY
    gates = [tie] + ["G" + unit for unit in fingers] + [tie]
    columns = ["S"] + inner + ["S"]

    spec = dict(kind=params.kind[0], w=params.w, l=params.l, gates=gates, columns=columns,
                body_net=tie, straps=["GA", "GB"])
    block = Block(kit, name)
    rows = place_rows(block, [spec], params.pitch_um, kit.edge_margin)
    route_to_tracks(block, rows, ports(params.kind), params.pitch_um, kit.edge_margin, GLOBAL_NETS)
    for k, gate in enumerate(gates):
        block.device(spec["kind"], columns[k + 1], gate, columns[k], tie, params.w, params.l)
    block.width_um = params.pitch_um
    block.port_order = ports(params.kind)
    return block


def generate(kit, params, gds_path, spice_path, name="diff_pair"):
    block = build(kit, params, name)
    block.write(gds_path, spice_path)
    return block
