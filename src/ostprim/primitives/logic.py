from dataclasses import dataclass

from ..block import Block
from ..geometry import Probes, place_stack, tier_width
from .params import choice, in_range

KINDS = ("inverter", "nor2", "latch")
WN_LARGEST = 2.0
WP_LARGEST = 4.0
L_LARGEST = 0.5
PITCH_RANGE = (5.0, 20.0)
GLOBAL_NETS = ("D", "VDD", "VSS")  # the count bus is shared by every column
INTERNAL = ("ENB", "X", "QB", "PM")  # nodes with a track but no pin


@dataclass(frozen=True)
class LogicParams:
    kind: str = "latch"
    wn: float = 0.42
    wp: float = 0.84
    l: float = 0.15
    pitch_um: float = 10.0


def check(kit, params):
    choice("kind", params.kind, KINDS)
    in_range("wn", params.wn, kit.least_w["n"], WN_LARGEST, kit.grid)
    in_range("wp", params.wp, kit.least_w["p"], WP_LARGEST, kit.grid)
    in_range("l", params.l, kit.least_l, L_LARGEST, kit.grid)
    in_range("pitch_um", params.pitch_um, *PITCH_RANGE)
    kit.check_finger("n", params.wn, params.l)
    kit.check_finger("p", params.wp, params.l)


def ports(kind):
    return {"inverter": ["A", "Y", "VDD", "VSS"], "nor2": ["A", "B", "Y", "VDD", "VSS"],
            "latch": ["D", "EN", "Q", "VDD", "VSS"]}[kind]


def row(kind, w, l, columns, gates):
    body = "VSS" if kind == "n" else "VDD"
    straps = list(dict.fromkeys(gate for gate in gates if gate != body))
    return dict(kind=kind, w=w, l=l, gates=gates, columns=columns, body_net=body, straps=straps)


def rows(params):
    """Finger rows of each polarity as (n rows, p rows).

    The latch is a transmission-gate latch: the input gate passes D to X while EN is
    high, X drives QB and QB drives Q, and the feedback gate closes Q back onto X while
    EN is low. Each polarity is one diffusion on an Euler path and one inverter for ENB."""
    wn, wp, l = params.wn, params.wp, params.l
    if params.kind == "inverter":
        return [row("n", wn, l, ["VSS", "Y"], ["A"])], [row("p", wp, l, ["VDD", "Y"], ["A"])]
    if params.kind == "nor2":
        # Parallel n fingers share Y, the series p fingers meet at PM.
        return [row("n", wn, l, ["Y", "VSS", "Y"], ["A", "B"])], [row("p", wp, l, ["VDD", "PM", "Y"], ["A", "B"])]
    n_rows = [row("n", wn, l, ["QB", "VSS", "Q", "X", "D"], ["X", "QB", "ENB", "EN"]),
              row("n", wn, l, ["VSS", "ENB"], ["EN"])]
    p_rows = [row("p", wp, l, ["VDD", "ENB"], ["EN"]),
              row("p", wp, l, ["QB", "VDD", "Q", "X", "D"], ["X", "QB", "EN", "ENB"])]
    return n_rows, p_rows


def tracks(kind, supply):
    """Track order of a tier, bottom to top. The storage node X sits between the
    enables and the outputs, away from the count bus D."""
    if kind == "inverter":
        return [supply, "A", "Y"]
    if kind == "nor2":
        return [supply, "A", "B", "Y"] + (["PM"] if supply == "VDD" else [])
    return [supply, "D", "EN", "ENB", "X", "QB", "Q"]


def build(kit, params, name="logic"):
    check(kit, params)
    n_rows, p_rows = rows(params)
    probes = Probes(kit)
    specs = n_rows + p_rows

    # ONE TIER, OR A TIER A POLARITY
    if tier_width(kit, specs, probes, kit.edge_margin) <= params.pitch_um + 1e-9:
        low = tracks(params.kind, "VSS")
        high = [net for net in tracks(params.kind, "VDD")[1:] if net not in low]
        tiers = [(specs, low + high + ["VDD"])]
    else:
        tiers = [(n_rows, tracks(params.kind, "VSS")), (p_rows, tracks(params.kind, "VDD"))]

    block = Block(kit, name)
    place_stack(block, tiers, params.pitch_um, kit.edge_margin, GLOBAL_NETS,
                spine_order=["A", "B", "Y", "D", "EN", "ENB", "X", "QB", "Q"], probes=probes, internal=INTERNAL)
    for spec in specs:
        for k, gate in enumerate(spec["gates"]):
            block.device(spec["kind"], spec["columns"][k + 1], gate, spec["columns"][k], spec["body_net"],
                         spec["w"], spec["l"])
    block.width_um = params.pitch_um
    block.port_order = ports(params.kind)
    return block


def generate(kit, params, gds_path, spice_path, name="logic"):
    block = build(kit, params, name)
    block.write(gds_path, spice_path)
    return block
