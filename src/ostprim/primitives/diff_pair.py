from dataclasses import dataclass

from ..block import Block
from ..geometry import PatternError, Probes, common_centroid, divisors, fold, interdigitate, place_stack, tier_width
from ..kits.base import ParameterError
from .params import L_LARGEST, choice, in_range, whole

KINDS = ("nmos", "pmos")
PATTERNS = ("interdigitated", "common_centroid")
W_LARGEST = 5.0
PITCH_RANGE = (5.0, 20.0)  # one unit with its dummies is 4.66 um wide at the least L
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
    in_range("l", params.l, kit.least_l, L_LARGEST, kit.grid)
    fingers = whole("fingers", params.fingers, *FINGERS)
    if params.pattern == "common_centroid" and fingers % 4:
        raise ParameterError(f"fingers = {fingers} must be a multiple of 4 for common_centroid "
                             f"(two units of two fingers a side), in its range {FINGERS[0]} to {FINGERS[1]}")
    in_range("pitch_um", params.pitch_um, *PITCH_RANGE)
    try:
        kit.check_finger(params.kind[0], params.w, params.l)
    except ParameterError as error:
        raise ParameterError(f"w = {params.w:g} um: {error}") from error


def body(kind):
    return "VSS" if kind == "nmos" else "VDD"


def ports(kind):
    return ["DA", "DB", "GA", "GB", "S", body(kind)]


def tracks(kind):
    """Track order of a tier, bottom to top.

    Both gate tracks lie below both drain tracks, so that every drain riser crosses GA
    and GB once each and no drain riser crosses a gate track that the other side's
    don't. A body track screens the gates from the drains, and the drains keep S
    between them with the body on their other side."""
    return [body(kind), "GA", "GB", body(kind), "DA", "S", "DB", body(kind)]


def units(params):
    """Unit sequence of the pair, one letter per unit of two fingers sharing a drain."""
    counts = {"A": params.fingers // 2, "B": params.fingers // 2}
    return interdigitate(counts) if params.pattern == "interdigitated" else common_centroid(counts)


def sequence(params):
    """Gate sequence of the unfolded pair, one letter per finger."""
    return "".join(unit * 2 for unit in units(params))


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


def row_spec(params, row_units, swapped=False, alone=False):
    """One row of units with a tied-off dummy at each end, on the tail S. A swapped row
    takes the GB strap below the GA strap. A row alone, the whole pair, takes the GA
    strap above it and the GB strap below it."""
    tie = body(params.kind)
    fingers = "".join(unit * 2 for unit in row_units)
    gates = [tie] + ["G" + unit for unit in fingers] + [tie]
    columns = ["S"] + columns_of(fingers) + ["S"]
    spec = dict(kind=params.kind[0], w=params.w, l=params.l, gates=gates, columns=columns, body_net=tie)
    if alone:
        return dict(spec, straps=["GA"], under=["GB"])
    return dict(spec, straps=[net for net in (("GB", "GA") if swapped else ("GA", "GB")) if net in gates])


def rows(kit, params, probes=None):
    """Units folded into the fewest rows that fit the pitch, bottom row first.

    A common-centroid sequence is a palindrome, so its rows fold point-symmetric and A
    and B keep one centroid in both directions. An interdigitated pair folds serpentine."""
    probes = probes or Probes(kit)
    sequence_units = units(params)
    for per_row in divisors(len(sequence_units)):
        folded = fold(sequence_units, per_row, serpentine=params.pattern == "interdigitated")
        widths = [tier_width(kit, [row_spec(params, row_units, alone=len(folded) == 1)], probes, kit.edge_margin)
                  for row_units in folded]
        if max(widths) <= params.pitch_um + 1e-9:
            return folded
    width = tier_width(kit, [row_spec(params, sequence_units[0])], probes, kit.edge_margin)
    raise ParameterError(f"one unit of two fingers with its dummies needs {width:.3f} um, "
                         f"over the pitch_um of {params.pitch_um}")


def column_centre(placed):
    """Middle of the source and drain columns, where the spines are centred. The gate
    risers right of each row put it left of the pitch's middle, and spines centred on
    the pitch lay nearer the DA columns of the upper tiers than the DB columns."""
    columns = placed[0][0].columns
    return sum((column.box[0] + column.box[2]) / 2 for column in (columns[0], columns[-1])) / 2


def build(kit, params, name="diff_pair"):
    check(kit, params)
    tie = body(params.kind)
    probes = Probes(kit)
    folded = rows(kit, params, probes)

    # ONE TIER A ROW, TRACKS OF ITS OWN NETS
    # Rows in the upper half take the A and B straps and tracks in swapped order, so that
    # over the stack both sides rise the same lengths and pass under the same tracks.
    exchange = {"DA": "DB", "DB": "DA", "GA": "GB", "GB": "GA"}
    specs, tiers = [], []
    for index, row_units in enumerate(folded):
        swapped = index >= (len(folded) + 1) // 2
        spec = row_spec(params, row_units, swapped, alone=len(folded) == 1)
        nets = set(spec["gates"]) | set(spec["columns"])
        order = [exchange.get(net, net) for net in tracks(params.kind)] if swapped else tracks(params.kind)
        specs.append(spec)
        tiers.append(([spec], [net for net in order if net in nets]))
    block = Block(kit, name)
    place_stack(block, tiers, params.pitch_um, kit.edge_margin, GLOBAL_NETS,
                spine_order=[tie, "GA", "DA", "S", "DB", "GB", tie], probes=probes, spine_centre=column_centre)
    for spec in specs:
        for k, gate in enumerate(spec["gates"]):
            block.device(spec["kind"], spec["columns"][k + 1], gate, spec["columns"][k], tie, params.w, params.l)
    block.width_um = params.pitch_um
    block.port_order = ports(params.kind)
    return block


def generate(kit, params, gds_path, spice_path, name="diff_pair"):
    block = build(kit, params, name)
    block.write(gds_path, spice_path)
    return block
