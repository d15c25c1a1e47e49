import klayout.db as db
import pytest

from ostprim import kits
from ostprim.primitives import FAMILIES, diff_pair, switch
from ostprim.tile import abut

HALF_WELL_SPACE = 0.635


def edge_nets(block):
    """Nets whose met2 reaches a side edge, from the drawn shapes and labels."""
    layout = block.layout
    met2 = db.Region(block.cell.begin_shapes_rec(block.layer("met2"))).merged()
    labels = db.Texts(block.cell.begin_shapes_rec(block.layer("met2_label")))
    pitch = round(block.width_um / layout.dbu)
    top = block.cell.bbox().top
    nets = set()
    for x in (0, pitch):
        edge = db.Region(db.Box(x - 1, block.cell.bbox().bottom, x + 1, top))
        for polygon in met2.interacting(edge).each():
            names = {text.string for text in labels.interacting(db.Region(polygon)).each()}
            if len(names) != 1:
                raise AssertionError(f"met2 at the edge carries labels {sorted(names)}")
            nets |= names
    return nets


def well_clearance(block):
    well = db.Region(block.cell.begin_shapes_rec(block.layer("nwell"))).merged()
    if well.is_empty():
        return None
    box = well.bbox()
    return min(box.left, round(block.width_um / block.layout.dbu) - box.right) * block.layout.dbu


CASES = [
    (switch, switch.SwitchParams(kind="nmos")),
    (switch, switch.SwitchParams(kind="tg", w=1.2)),
    (switch, switch.SwitchParams(kind="pmos", w=2.0, l=0.5)),
    (diff_pair, diff_pair.DiffPairParams(kind="nmos")),
    (diff_pair, diff_pair.DiffPairParams(kind="pmos", fingers=4, l=0.15)),
]


@pytest.mark.parametrize("kit_name", kits.KITS)
@pytest.mark.parametrize("module,params", CASES)
def test_only_global_nets_reach_the_side_edges(kit_name, module, params):
    block = module.build(kits.load(kit_name), params)
    nets = edge_nets(block)
    assert nets <= set(module.GLOBAL_NETS)
    assert nets, "no global track reaches the edges"


@pytest.mark.parametrize("kit_name", kits.KITS)
@pytest.mark.parametrize("module,params", CASES)
def test_well_keeps_half_the_spacing_from_the_edges(kit_name, module, params):
    clearance = well_clearance(module.build(kits.load(kit_name), params))
    assert clearance is None or clearance >= HALF_WELL_SPACE - 1e-9


def test_column_track_at_the_edge_is_caught():
    kit = kits.load("sky130")
    block = switch.build(kit, switch.SwitchParams())
    low, high = None, None
    for net, metal, box in block.pins:
        if net == "A":
            low, high = box[1], box[3]
    block.box("met2", 0, low, block.width_um, high)
    assert "A" in edge_nets(block)


def test_well_at_the_edge_is_caught():
    kit = kits.load("sky130")
    block = switch.build(kit, switch.SwitchParams(kind="pmos"))
    block.box("nwell", 0.2, 1.0, 1.5, 2.0)
    assert well_clearance(block) < HALF_WELL_SPACE


def test_abutted_columns_keep_column_nets_apart():
    kit = kits.load("sky130")
    module, _ = FAMILIES["switch"]
    tile = abut(module.build(kit, switch.SwitchParams()), 3, module.GLOBAL_NETS)
    netlist = tile.subcircuit()
    assert netlist.splitlines()[0].split()[2:] == ["A0", "Y0", "GN", "DN", "VSS", "A1", "Y1", "A2", "Y2"]
    assert tile.width_um == pytest.approx(30.0)
    assert edge_nets(tile) == {"GN", "DN", "VSS"}
