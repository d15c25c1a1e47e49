import klayout.db as db
import pytest

from ostprim import kits
from ostprim.block import DBU, Block
from ostprim.kits.base import KitError
from ostprim.primitives import cap_array

ASSUMED_INSET = 0.11  # the inset that the array once took for every size


@pytest.fixture(scope="module")
def sg13g2():
    return kits.load("sg13g2")


def units(kit):
    first = round(kit.least_unit / cap_array.UNIT_STEP)
    last = round(cap_array.UNIT_LARGEST / cap_array.UNIT_STEP)
    return [round(step * cap_array.UNIT_STEP, 2) for step in range(first, last + 1)]


def to_dbu(box):
    return db.Box(*(round(value / DBU) for value in box))


# LAYOUT CHECKS
# The top metal of a drawn array against TM1.a and TM1.b, half of TM1.b to both side edges
# for the columns that abut, and the mesh against each active unit's own top plate.

def region(block, key):
    index = block.layout.find_layer(*block.kit.layers[key])
    if index is None:
        raise AssertionError(f"{block.name} has no {key} layer")
    found = db.Region(block.cell.begin_shapes_rec(index)).merged()
    if found.is_empty():
        raise AssertionError(f"{block.name} has nothing on {key}")
    return found


def rule_faults(block, pitch):
    kit = block.kit
    top = region(block, kit.mim_layers["top"])
    faults = []
    for name, found in (("TM1.a", top.width_check(round(kit.top_width / DBU))),
                        ("TM1.b", top.space_check(round(kit.top_space / DBU)))):
        faults += [f"{name} at {edge.bbox().to_dtype(DBU)}" for edge in found.each()]
    half = round(kit.top_space / 2 / DBU)
    bounds = top.bbox()
    if bounds.left < half or bounds.right > round(pitch / DBU) - half:
        faults.append(f"top metal {bounds.to_dtype(DBU)} within half of TM1.b of a side edge")
    return faults


def pcell_top(kit, unit):
    """The TopMetal1 box of a lone unit, read from its layout."""
    block = Block(kit, "unit")
    kit.mim_unit(block, 0.0, 0.0, unit)
    return region(block, "topmet1").bbox()


def plate_of(kit, unit):
    """The plate that the mesh must keep inside a unit: the PCell's TopMetal1, except along
    a side where it is under TM1.a, where the plate is TM1.a about the same centre."""
    box = pcell_top(kit, unit)
    least = round(kit.top_width / DBU)
    sides = []
    for low, high in ((box.left, box.right), (box.bottom, box.top)):
        if high - low < least:
            centre = (low + high) // 2
            low, high = centre - least // 2, centre - least // 2 + least
        sides.append((low, high))
    (left, right), (bottom, top) = sides
    return db.Box(left, bottom, right, top), box


def mesh_faults(block, unit):
    """Within the MIM of every active unit, top metal only on the cross of bars as wide as
    its plate, and the PCell's TopMetal1 under it."""
    kit = block.kit
    top = region(block, kit.mim_layers["top"])
    caps = [polygon.bbox() for polygon in region(block, "mim").each()]
    rows = sorted({box.bottom for box in caps})
    if len(rows) < 3:
        raise AssertionError(f"{block.name} holds {len(rows)} rows of units, fewer than an active row and two dummies")
    plate, pcell = plate_of(kit, unit)
    faults = []
    for box in caps:
        if box.bottom in (rows[0], rows[-1]):
            continue
        shift = db.Trans(box.left, box.bottom)
        placed = plate.transformed(shift)
        cross = db.Region(db.Box(placed.left, box.bottom, placed.right, box.top))
        cross += db.Region(db.Box(box.left, placed.bottom, box.right, placed.top))
        outside = (top & db.Region(box)) - cross
        if not outside.is_empty():
            faults.append(f"top metal past the plate of the unit at {box.to_dtype(DBU)}: {outside.bbox().to_dtype(DBU)}")
        if not (db.Region(pcell.transformed(shift)) - top).is_empty():
            faults.append(f"PCell TopMetal1 of the unit at {box.to_dtype(DBU)} uncovered")
    return faults


def small_array(kit, unit):
    """Two capacitors of two units, two units a row, so that every unit has a neighbour
    across and along the column."""
    slot_x, _ = cap_array.slots(kit, unit)
    pitch = min(cap_array.PITCH_RANGE[1], max(cap_array.PITCH_RANGE[0], round(2 * slot_x + 0.5, 2)))
    block = cap_array.build(kit, cap_array.CapArrayParams(unit_um=unit, counts=(2, 2), pitch_um=pitch), "cell")
    caps = list(region(block, "mim").each())
    if len(caps) != 8:
        raise AssertionError(f"the array of {unit} um units holds {len(caps)} units, not two rows of two and "
                             f"their dummies")
    return block, pitch


def array_faults(kit, unit):
    block, pitch = small_array(kit, unit)
    return rule_faults(block, pitch) + mesh_faults(block, unit)


# EVERY UNIT OF THE RANGE

def test_every_unit_keeps_the_top_metal_rules(sg13g2):
    sizes = units(sg13g2)
    assert len(sizes) == 637
    faults = {unit: found for unit in sizes if (found := array_faults(sg13g2, unit))}
    assert faults == {}


def test_plate_is_the_pcell_box_from_one_vmim_pitch_on(sg13g2):
    assert sg13g2.top_box(2.39) == (0.565, 0.565, 1.825, 1.825)
    assert sg13g2.top_plate(2.39) == (0.375, 0.375, 2.015, 2.015)
    assert sg13g2.top_plate(2.4) == sg13g2.top_box(2.4) == (-0.06, -0.06, 2.46, 2.46)
    assert sg13g2.top_plate(1.86) == (0.11, 0.11, 1.75, 1.75)
    assert sg13g2.top_plate(sg13g2.least_unit) == (0.0, 0.0, 1.64, 1.64)


def test_slot_takes_the_top_plate_where_it_reaches_further(sg13g2):
    assert cap_array.slots(sg13g2, 2.39) == (3.83, 3.83)
    assert cap_array.slots(sg13g2, 2.4) == (4.16, 4.16)
    assert cap_array.slots(sg13g2, 2.71) == (4.16, 4.16)
    assert cap_array.slots(sg13g2, 2.72) == (4.16, 4.16)
    assert cap_array.slots(sg13g2, 2.73) == (4.17, 4.17)


def test_plates_set_the_slot_below_one_point_eight_four(sg13g2):
    assert cap_array.slots(sg13g2, 1.64) == (3.28, 3.28)
    assert cap_array.slots(sg13g2, 1.83) == (3.28, 3.28)
    assert cap_array.slots(sg13g2, 1.84) == (3.28, 3.28)
    assert cap_array.slots(sg13g2, 1.85) == (3.29, 3.29)


def test_unit_without_a_vmim_is_refused(sg13g2):
    with pytest.raises(KitError, match="cmim"):
        sg13g2.top_plate(0.5)


def test_kit_of_drawn_units_keeps_its_top_inset():
    sky130 = kits.load("sky130")
    assert sky130.top_plate(3.0) == (0.0, 0.0, 3.0, 3.0)


@pytest.mark.parametrize("left, right, refused", [(0.625, 0.63, True), (0.63, 0.625, True), (0.63, 0.63, False)])
def test_plate_too_narrow_for_the_dummy_short_is_refused(sg13g2, monkeypatch, left, right, refused):
    unit = 3.0
    monkeypatch.setattr(sg13g2, "top_plate", lambda size: (size / 2 - left, 0.1, size / 2 + right, size - 0.1))
    params = cap_array.CapArrayParams(unit_um=unit, counts=(2, 2), pitch_um=20.0)
    if refused:
        with pytest.raises(KitError, match="short via"):
            cap_array.build(sg13g2, params, "cell")
    else:
        cap_array.build(sg13g2, params, "cell")


# THE ASSUMED INSET
# With the box taken 0.11 um inside the MIM at every size, as before, the slot is set by
# the plates alone. At 2.71 um the PCell's TopMetal1 is 0.095 um inside, so two units
# come 1.63 um apart; at 2.72 um it is 0.10 um inside and they keep 1.64 um.

@pytest.mark.parametrize("unit, caught", [(2.71, True), (2.72, False), (3.67, True), (7.44, True)])
def test_assumed_inset_is_caught_in_the_bands(sg13g2, monkeypatch, unit, caught):
    monkeypatch.setattr(sg13g2, "top_plate", lambda size: (ASSUMED_INSET, ASSUMED_INSET, size - ASSUMED_INSET,
                                                           size - ASSUMED_INSET))
    block, pitch = small_array(sg13g2, unit)
    faults = rule_faults(block, pitch)
    assert any(fault.startswith("TM1.b") for fault in faults) == caught


def test_assumed_inset_outside_the_bands_leaves_a_bar_past_the_plate(sg13g2, monkeypatch):
    monkeypatch.setattr(sg13g2, "top_plate", lambda size: (ASSUMED_INSET, ASSUMED_INSET, size - ASSUMED_INSET,
                                                           size - ASSUMED_INSET))
    block, pitch = small_array(sg13g2, 3.5)
    assert rule_faults(block, pitch) == []
    assert mesh_faults(block, 3.5) != []


# THE CHECKS THEMSELVES

def drawn(kit, boxes, pitch=20.0):
    block = Block(kit, "probe")
    for box in boxes:
        block.box("topmet1", *box)
    return block, pitch


@pytest.mark.parametrize("gap, caught", [(1.635, True), (1.64, False)])
def test_space_just_under_tm1_b_is_caught(sg13g2, gap, caught):
    block, pitch = drawn(sg13g2, [(2.0, 2.0, 4.0, 4.0), (4.0 + gap, 2.0, 6.0 + gap, 4.0)])
    assert bool(rule_faults(block, pitch)) == caught


@pytest.mark.parametrize("gap, caught", [(1.635, True), (1.64, False)])
def test_notch_just_under_tm1_b_is_caught(sg13g2, gap, caught):
    block, pitch = drawn(sg13g2, [(2.0, 2.0, 4.0, 6.0), (4.0 + gap, 2.0, 6.0 + gap, 6.0), (2.0, 2.0, 6.0 + gap, 4.0)])
    assert bool(rule_faults(block, pitch)) == caught


@pytest.mark.parametrize("width, caught", [(1.635, True), (1.64, False)])
def test_bar_just_under_tm1_a_is_caught(sg13g2, width, caught):
    block, pitch = drawn(sg13g2, [(2.0, 2.0, 2.0 + width, 8.0)])
    assert bool(rule_faults(block, pitch)) == caught


@pytest.mark.parametrize("left, right, caught", [(0.815, 0.82, True), (0.82, 0.815, True), (0.82, 0.82, False)])
def test_top_metal_near_a_side_edge_is_caught(sg13g2, left, right, caught):
    block, pitch = drawn(sg13g2, [(left, 2.0, 10.0 - right, 4.0)], pitch=10.0)
    assert bool(rule_faults(block, pitch)) == caught


@pytest.mark.parametrize("grow", [(0.005, 0, 0, 0), (0, 0.005, 0, 0), (0, 0, 0.005, 0), (0, 0, 0, 0.005)],
                         ids=["left", "bottom", "right", "top"])
def test_bar_past_the_plate_is_caught(sg13g2, grow):
    unit = 3.5
    block, _ = small_array(sg13g2, unit)
    caps = sorted((polygon.bbox() for polygon in region(block, "mim").each()), key=lambda box: (box.bottom, box.left))
    inner = caps[2].to_dtype(DBU)
    plate = sg13g2.top_plate(unit)
    left, bottom, right, top = grow
    if left or right:
        bar = (inner.left + plate[0] - left, inner.bottom, inner.left + plate[2] + right, inner.top)
    else:
        bar = (inner.left, inner.bottom + plate[1] - bottom, inner.right, inner.bottom + plate[3] + top)
    assert mesh_faults(block, unit) == []
    block.box("topmet1", *bar)
    assert mesh_faults(block, unit) != []


def test_array_without_top_metal_fails(sg13g2):
    block, pitch = drawn(sg13g2, [])
    with pytest.raises(AssertionError, match="topmet1"):
        rule_faults(block, pitch)


def test_array_without_dummy_rows_fails(sg13g2):
    block = Block(sg13g2, "probe")
    sg13g2.mim_unit(block, 2.0, 2.0, 3.5)
    with pytest.raises(AssertionError, match="rows"):
        mesh_faults(block, 3.5)
