import itertools

import klayout.db as db
import pytest

from ostprim import kits
from ostprim.primitives import diff_pair, switch

# Cut layers of each kit, with the rule that gives their square size
CUTS = {
    "sky130": {"licon": "licon_size", "mcon": "mcon_size", "via1": "via_size", "via2": "via2_size"},
    "sg13g2": {"cont": "cont_size", "via1": "via_size", "via2": "via_size", "via3": "via_size"},
}

# L and W/2 of an even and an odd number of 5 nm steps, for every kind
SWITCH_POINTS = [switch.SwitchParams(kind=kind, w=w, l=l, pitch_um=pitch)
                 for kind, (w, l), pitch in itertools.product(switch.KINDS, [(2.2, 0.3), (2.19, 0.3), (2.2, 0.685), (2.19, 0.685)],
                                                              (7.0, 13.37))]
PAIR_POINTS = [diff_pair.DiffPairParams(kind=kind, w=w, l=l, fingers=fingers, pattern=pattern, pitch_um=pitch)
               for kind, (w, l), (fingers, pattern), pitch in itertools.product(
                   diff_pair.KINDS, [(1.0, 0.35), (1.005, 0.355)], [(4, "common_centroid"), (6, "interdigitated")],
                   (7.0, 17.03))]


def grid_faults(block):
    """Vertices off the kit grid, and cuts that are not squares of their drawn size."""
    kit = block.kit
    cuts = CUTS[kit.name]
    dbu = block.layout.dbu
    step = round(kit.grid / dbu)
    faults = []
    for index in block.layout.layer_indexes():
        info = block.layout.get_info(index)
        key = next((key for key, number in kit.layers.items() if number == (info.layer, info.datatype)), None)
        for shape in block.cell.shapes(index).each():
            if shape.is_text():
                continue
            for point in shape.polygon.each_point_hull():
                if point.x % step or point.y % step:
                    faults.append(f"{key} vertex at ({point.x * dbu:g}, {point.y * dbu:g}) is off the grid")
            if key in cuts:
                size = round(kit.rules[cuts[key]] / dbu)
                box = shape.bbox()
                if not shape.polygon.is_box() or (box.width(), box.height()) != (size, size):
                    faults.append(f"{key} at {box.to_dtype(dbu)} is not {size * dbu:g} um square")
    return faults


@pytest.mark.parametrize("params", SWITCH_POINTS + PAIR_POINTS, ids=str)
def test_every_shape_on_the_grid_and_every_cut_of_its_size(kit, params):
    module = switch if isinstance(params, switch.SwitchParams) else diff_pair
    assert grid_faults(module.build(kit, params)) == []


def test_every_kit_lists_its_cuts():
    assert sorted(CUTS) == sorted(kits.KITS)


@pytest.mark.parametrize("kit_name, cut, size", [("sky130", "licon", 0.17), ("sg13g2", "cont", 0.16)])
@pytest.mark.parametrize("change", ["narrow", "wide"])
def test_cut_off_its_size_is_caught(kit_name, cut, size, change):
    block = switch.build(kits.load(kit_name), switch.SwitchParams())
    step = {"narrow": -5, "wide": 5}[change]
    edge = 1000 + round(size * 1000)
    block.cell.shapes(block.layer(cut)).insert(db.Box(1000, 1000, edge + step, edge))
    assert grid_faults(block) == [f"{cut} at (1,1;{(edge + step) / 1000:g},{edge / 1000:g}) is not {size:g} um square"]


def test_vertex_off_the_grid_is_caught(kit):
    block = switch.build(kit, switch.SwitchParams())
    block.cell.shapes(block.layer("met1")).insert(db.Box(1000, 1000, 1502, 1500))
    assert sorted(grid_faults(block)) == ["met1 vertex at (1.502, 1) is off the grid",
                                          "met1 vertex at (1.502, 1.5) is off the grid"]
