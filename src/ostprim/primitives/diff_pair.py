from dataclasses import dataclass

from ..block import Block
from ..geometry import PatternError, common_centroid, interdigitate, place_rows, route_to_tracks
from .params import L_RANGE, choice, in_range, whole

KINDS = ("nmos", "pmos")
PATTERNS = ("interdigitated", "common_centroid")
W_LARGEST = 5.0
PITCH_RANGE = (6.5, 20.0)  # the least pair row is about 6.1 um wide
FINGERS = (2, 6, 2)
GLOBAL_NETS = ("VDD", "VSS")


@dataclass(frozen=True)
class DiffPairParams:
    kind: str = "nmos"
    w: float = 1.0
    l: float = 0.5
    fingers: int = 2  # per side, two gates sharing each drain
    pattern: str = "common_centroid"
    pitch_um: float = 10.0


def check(kit, params):
    choice("kind", params.kind, KINDS)
    choice("pattern", params.pattern, PATTERNS)
    in_range("w", params.w, kit.least_w[params.kind[0]], W_LARGEST, kit.grid)
    in_range("l", params.l, *L_RANGE, kit.grid)
    whole("fingers", params.fingers, *FINGERS)
    in_range("pitch_um", params.pitch_um, *PITCH_RANGE)


def body(kind):
    return "VSS" if kind == "nmos" else "VDD"


def ports(kind):
    return ["DA", "DB", "GA", "GB", "S", body(kind)]


def sequence(params):
    """Gate sequence of the pair, one letter per finger."""
    half = params.fingers // 2
    if params.pattern == "interdigitated":
        return "".join(unit * 2 for unit in interdigitate({"A": half, "B": half}))
    return common_centroid({"A": 2, "B": 2}) * half


def columns_of(gates):
    """Source/drain column nets under a gate sequence.

    Columns alternate source and drain. A drain column between two gates needs both
    of one device, so the sequence either starts with a source column (gates paired
    from the first) or with a drain column (gates paired from the second)."""
    for first in ("S", "D"):
        columns = []
        for k in range(len(gates) + 1):
            if (k % 2 == 0) == (first == "S"):
                columns.append("S")
                continue
            owners = {gates[j] for j in (k - 1, k) if 0 <= j < len(gates)}
            if len(owners) != 1:
                break
            columns.append("D" + owners.pop())
        else:
            return columns
    raise PatternError(f"gate sequence {gates} shares a drain between devices")


def build(kit, params, name="diff_pair"):
    check(kit, params)
    tie = body(params.kind)
    fingers = sequence(params)
    inner = columns_of(fingers)

    # END DUMMIES, SHORTED TO THEIR NEIGHBOUR COLUMN, GATES AT THE BODY
    gates = [tie] + ["G" + unit for unit in fingers] + [tie]
    columns = [inner[0]] + inner + [inner[-1]]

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
