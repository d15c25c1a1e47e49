import klayout.db as db
import pytest

from ostprim import kits
from ostprim.primitives import FAMILIES, diff_pair, switch
from ostprim.tile import abut


def half_well_space(kit):
    return kit.edge_spacing["nwell"] / 2


def edge_nets(block):
    """Nets whose track metal reaches a side edge, from the drawn shapes and labels."""
    layout = block.layout
    track = block.kit.track_layer
    metal = db.Region(block.cell.begin_shapes_rec(block.layer(track))).merged()
    labels = db.Texts(block.cell.begin_shapes_rec(block.layer(track + "_label")))
    pitch = round(block.width_um / layout.dbu)
    top = block.cell.bbox().top
    nets = set()
    for x in (0, pitch):
        edge = db.Region(db.Box(x - 1, block.cell.bbox().bottom, x + 1, top))
        for polygon in metal.interacting(edge).each():
            names = {text.string for text in labels.interacting(db.Region(polygon)).each()}
            if len(names) != 1:
                raise AssertionError(f"{track} at the edge carries labels {sorted(names)}")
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
    kit = kits.load(kit_name)
    clearance = well_clearance(module.build(kit, params))
    assert clearance is None or clearance >= half_well_space(kit) - 1e-9


def test_column_track_at_the_edge_is_caught(kit):
    block = switch.build(kit, switch.SwitchParams())
    low, high = None, None
    for net, metal, box in block.pins:
        if net == "A":
            low, high = box[1], box[3]
    block.box(kit.track_layer, 0, low, block.width_um, high)
    assert "A" in edge_nets(block)


def test_well_at_the_edge_is_caught(kit):
    block = switch.build(kit, switch.SwitchParams(kind="pmos"))
    inset = kit.snap(half_well_space(kit) - kit.grid)
    block.box("nwell", inset, 1.0, inset + 1.0, 2.0)
    assert well_clearance(block) < half_well_space(kit)


def test_abutted_columns_keep_column_nets_apart(kit):
    module, _ = FAMILIES["switch"]
    tile = abut(module.build(kit, switch.SwitchParams()), 3, module.GLOBAL_NETS)
    netlist = tile.subcircuit()
    assert netlist.splitlines()[0].split()[2:] == ["A0", "Y0", "GN", "DN", "VSS", "A1", "Y1", "A2", "Y2"]
    assert tile.width_um == pytest.approx(30.0)
    assert edge_nets(tile) == {"GN", "DN", "VSS"}


# WHOLE SWEEP

def edge_faults(layout, cell, kit, width_um, global_nets):
    """Shapes closer to a cell edge than half their layer's spacing.

    The side edges are the pitch; top and bottom are the boundary, where bands abut
    along the column. Only a metal labelled with a global net may reach the side edges."""
    dbu = layout.dbu
    bound = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layers["boundary"]))).bbox()
    if bound.empty():
        return ["no boundary"]
    faults = []
    for key, spacing in kit.edge_spacing.items():
        label_key = key + "_label"
        labels = db.Texts(cell.begin_shapes_rec(layout.layer(*kit.layers[label_key]))) if label_key in kit.layers \
            else db.Texts()
        half = round(spacing / 2 / dbu)
        shapes = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layers[key]))).merged()
        inner = db.Box(half, bound.bottom + half, round(width_um / dbu) - half, bound.top - half)
        for polygon in (shapes - db.Region(inner)).each():
            touching = shapes.interacting(db.Region(polygon))
            names = {text.string for text in labels.interacting(touching).each()}
            side_only = polygon.bbox().bottom >= inner.bottom and polygon.bbox().top <= inner.top
            if label_key in kit.layers and side_only and names and names <= set(global_nets):
                continue
            faults.append(f"{key} at {polygon.bbox().to_dtype(dbu)} within {spacing / 2:g} um of an edge")
    return faults


def sweep_cells():
    from ostprim.sweep import read
    cases = []
    for kit_name in kits.KITS:
        points, arrays = read(f"designs/primitives_{kit_name}.toml")
        cases += [(kit_name, point["name"]) for point in points + arrays]
    return cases


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    from ostprim import sweep
    folders = {}

    def get(kit_name):
        if kit_name not in folders:
            folders[kit_name] = tmp_path_factory.mktemp(kit_name)
            sweep.build(kit_name, f"designs/primitives_{kit_name}.toml", str(folders[kit_name]))
        return folders[kit_name]
    return get


@pytest.mark.parametrize("kit_name,name", sweep_cells())
def test_sweep_cell_keeps_half_spacing_from_its_edges(built, kit_name, name):
    from ostprim.sweep import read
    kit = kits.load(kit_name)
    points, arrays = read(f"designs/primitives_{kit_name}.toml")
    source = next(a["of"] for a in arrays if a["name"] == name) if name in {a["name"] for a in arrays} else name
    point = next(p for p in points if p["name"] == source)
    module, params_class = FAMILIES[point["family"]]
    if hasattr(module, "global_nets"):
        nets = module.global_nets(params_class(**{key: value for key, value in point.items()
                                                  if key not in ("name", "family")}))
    else:
        nets = module.GLOBAL_NETS
    layout = db.Layout()
    layout.read(str(built(kit_name) / f"{name}.gds"))
    cell = layout.top_cell()
    width = cell.bbox().width() * layout.dbu
    assert edge_faults(layout, cell, kit, width, nets) == []


def test_shape_near_an_edge_is_caught(kit):
    block = switch.build(kit, switch.SwitchParams(kind="pmos"))
    block.box("met1", 9.95, 2.0, 9.99, 2.5)
    block.box("poly", 3.0, 0.01, 3.2, 0.5)
    faults = edge_faults(block.layout, block.cell, kit, block.width_um, switch.GLOBAL_NETS)
    assert [fault.split()[0] for fault in faults] == ["poly", "met1"]
