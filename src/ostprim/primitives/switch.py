from dataclasses import dataclass

from ..block import Block
from ..geometry import Probes, place_stack, tier_width
from .params import L_LARGEST, choice, in_range, number

KINDS = ("nmos", "pmos", "tg")
W_LARGEST = 4.0
PITCH_RANGE = (5.0, 20.0)
GLOBAL_NETS = ("GN", "GP", "DN", "DP", "VDD", "VSS")  # phases and supplies cross the pitch


@dataclass(frozen=True)
class SwitchParams:
    kind: str = "nmos"
    w: float = 0.84
    l: float = 0.15
    pitch_um: float = 10.0


def least_w(kit, kind):
    """Twice the least drawn W, so that the half-size dummy is drawn and modelled."""
    polarities = {"nmos": ("n",), "pmos": ("p",), "tg": ("n", "p")}[kind]
    return max(2 * kit.least_w[p] for p in polarities)


def check(kit, params):
    choice("kind", params.kind, KINDS)
    in_range("w", params.w, least_w(kit, params.kind), W_LARGEST, kit.switch_step(number("w", params.w)))
    in_range("l", params.l, kit.least_l, L_LARGEST, kit.grid)
    in_range("pitch_um", params.pitch_um, *PITCH_RANGE)
    for polarity in {"nmos": "n", "pmos": "p", "tg": "np"}[params.kind]:
        kit.check_finger(polarity, params.w, params.l)
        kit.check_finger(polarity, kit.snap(params.w / 2), params.l)


def ports(kind):
    return {"nmos": ["A", "Y", "GN", "DN", "VSS"],
            "pmos": ["A", "Y", "GP", "DP", "VDD"],
            "tg": ["A", "Y", "GN", "GP", "DN", "DP", "VDD", "VSS"]}[kind]


def tracks(kind):
    """Track order, bottom to top.

    Supply tracks shield the held node's track on both sides, so that neither the
    phases nor the driven side couple to it and the dummy alone cancels the switch."""
    return {"nmos": ["A", "VSS", "Y", "VSS", "GN", "DN"],
            "pmos": ["A", "VDD", "Y", "VDD", "GP", "DP"],
            "tg": ["A", "VSS", "Y", "VDD", "GN", "GP", "DN", "DP"]}[kind]


def units(kit, params):
    """Each polarity's switch with its dummy on the held side, as (row specs, tracks)."""
    w, l = params.w, params.l
    half = kit.snap(w / 2)
    found = []
    if params.kind in ("nmos", "tg"):
        main = dict(kind="n", w=w, l=l, gates=["GN"], columns=["A", "Y"], body_net="VSS", straps=["GN"])
        dummy = dict(kind="n", w=half, l=l, gates=["DN"], columns=["Y", "Y"], body_net="VSS", straps=["DN"])
        found.append(([main, dummy], tracks("nmos")))
    if params.kind in ("pmos", "tg"):
        dummy = dict(kind="p", w=half, l=l, gates=["DP"], columns=["Y", "Y"], body_net="VDD", straps=["DP"])
        main = dict(kind="p", w=w, l=l, gates=["GP"], columns=["A", "Y"], body_net="VDD", straps=["GP"])
        found.append(([dummy, main], tracks("pmos")))
    return found


def build(kit, params, name="switch"):
    check(kit, params)
    found = units(kit, params)
    specs = [spec for unit_specs, _ in found for spec in unit_specs]

    # ONE TIER, OR A TIER A POLARITY
    # A folded gate takes a VSS track in its p tier too, so that a VSS spine runs between
    # the A and Y spines and screens the held node from the driven side.
    probes = Probes(kit)
    tiers = [(specs, tracks(params.kind))]
    if len(found) > 1 and tier_width(kit, specs, probes, kit.edge_margin) > params.pitch_um + 1e-9:
        (n_specs, n_tracks), (p_specs, p_tracks) = found
        tiers = [(n_specs, n_tracks), (p_specs, p_tracks + ["VSS"])]

    block = Block(kit, name)
    place_stack(block, tiers, params.pitch_um, kit.edge_margin, GLOBAL_NETS, spine_order=["A", "VSS", "Y"],
                probes=probes)
    for spec in specs:
        polarity, gate = spec["kind"], spec["gates"][0]
        source, drain = spec["columns"]
        block.device(polarity, drain, gate, source, spec["body_net"], spec["w"], spec["l"])
    block.width_um = params.pitch_um
    block.port_order = ports(params.kind)
    return block


def generate(kit, params, gds_path, spice_path, name="switch"):
    block = build(kit, params, name)
    block.write(gds_path, spice_path)
    return block
