import klayout.db as db
import pytest

from ostprim import kits
from ostprim.block import Block
from ostprim.kits.base import ParameterError
from ostprim.primitives import diff_pair, switch

from support import folder_listing


@pytest.fixture(scope="module")
def sg13g2():
    return kits.load("sg13g2")


def generate(kit, module, params, folder):
    return module.generate(kit, params, str(folder / "cell.gds"), str(folder / "cell.spice"), "cell")


# FINGER RULE
# Under 0.3 um the PCell draws a finger on a dog-bone diffusion, and only W on 10 nm
# gets a contact in every column.

PAIR_W = [(0.15, True), (0.155, False), (0.16, True), (0.285, False), (0.29, True), (0.295, False), (0.30, True),
          (0.305, True)]


@pytest.mark.parametrize("kind", diff_pair.KINDS)
@pytest.mark.parametrize("w, accepted", PAIR_W, ids=[f"w{w:g}" for w, _ in PAIR_W])
def test_pair_finger_w_under_0_3_um_keeps_10_nm(sg13g2, out_dir, kind, w, accepted):
    params = diff_pair.DiffPairParams(kind=kind, w=w, l=0.13, fingers=2, pattern="interdigitated")
    if accepted:
        generate(sg13g2, diff_pair, params, out_dir)
        assert folder_listing(out_dir) == ["cell.gds", "cell.spice"]
        return
    with pytest.raises(ParameterError, match=rf"^w = {w:g} um: .*multiple of 10 nm"):
        generate(sg13g2, diff_pair, params, out_dir)
    assert folder_listing(out_dir) == []


# Steps of 20 nm while W/2 is under 0.3 um, then 10 nm
SWITCH_W = [(0.28, False), (0.30, True), (0.31, False), (0.32, True), (0.58, True), (0.59, False), (0.60, True),
            (0.605, False), (0.61, True), (0.62, True)]


@pytest.mark.parametrize("kind", switch.KINDS)
@pytest.mark.parametrize("w, accepted", SWITCH_W, ids=[f"w{w:g}" for w, _ in SWITCH_W])
def test_switch_w_step_keeps_the_dummy_drawable(sg13g2, out_dir, kind, w, accepted):
    params = switch.SwitchParams(kind=kind, w=w, l=0.13, pitch_um=20.0)
    if accepted:
        generate(sg13g2, switch, params, out_dir)
        assert folder_listing(out_dir) == ["cell.gds", "cell.spice"]
        return
    with pytest.raises(ParameterError, match=rf"^w = {w:g} um"):
        generate(sg13g2, switch, params, out_dir)
    assert folder_listing(out_dir) == []


def test_switch_step_changes_where_the_dummy_reaches_0_3_um(sg13g2):
    assert [sg13g2.switch_step(w) for w in (0.30, 0.58, 0.59, 0.595, 0.60, 0.61, 4.0)] == \
        [0.02, 0.02, 0.02, 0.02, 0.01, 0.01, 0.01]


# CONTACTS IN EVERY DRAWN COLUMN

def column_faults(path, kit):
    """Source/drain columns of the drawn rows without a contact inside their Metal1.

    A row is a diffusion crossed by poly, and its columns are that diffusion off the gates."""
    if not path.is_file():
        raise FileNotFoundError(f"layout {path} does not exist")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()

    def region(key):
        index = layout.find_layer(*kit.layers[key])
        return db.Region(cell.begin_shapes_rec(index)) if index is not None else db.Region()

    poly, cont, met1 = region("poly").merged(), region("cont"), region("met1").merged()
    rows = region("diff").merged().interacting(poly)
    if rows.is_empty():
        raise ValueError(f"{path} holds no gated diffusion")
    landed = cont.inside(met1)
    faults, counted = [], 0
    for row in rows.each():
        gates = (db.Region(row) & poly).merged()
        columns = (db.Region(row) - poly).merged()
        if columns.count() != gates.count() + 1:
            faults.append(f"row at {row.bbox().to_dtype(layout.dbu)} has {gates.count()} gates "
                          f"and {columns.count()} columns")
        for column in columns.each():
            counted += 1
            if landed.inside(db.Region(column)).is_empty():
                faults.append(f"column at {column.bbox().to_dtype(layout.dbu)} has no contact inside Metal1")
    return faults, counted, rows.count()


COLUMN_POINTS = {
    "pair_n_least": (diff_pair, diff_pair.DiffPairParams(kind="nmos", w=0.15, l=0.13, fingers=4)),
    "pair_p_least": (diff_pair, diff_pair.DiffPairParams(kind="pmos", w=0.15, l=0.13, fingers=4)),
    "pair_n_w029": (diff_pair, diff_pair.DiffPairParams(kind="nmos", w=0.29, l=0.13, fingers=4)),
    "pair_p_w029": (diff_pair, diff_pair.DiffPairParams(kind="pmos", w=0.29, l=0.3, fingers=2,
                                                        pattern="interdigitated")),
    "pair_n_w1": (diff_pair, diff_pair.DiffPairParams(kind="nmos", w=1.0, l=0.3, fingers=4)),
    "switch_tg_least": (switch, switch.SwitchParams(kind="tg", w=0.3, l=0.13, pitch_um=20.0)),
    "switch_n_w058": (switch, switch.SwitchParams(kind="nmos", w=0.58, l=0.13)),
    "switch_p_w1": (switch, switch.SwitchParams(kind="pmos", w=1.0, l=0.3)),
}


@pytest.mark.parametrize("name", COLUMN_POINTS)
def test_every_drawn_column_has_a_contact(sg13g2, out_dir, name):
    module, params = COLUMN_POINTS[name]
    block = generate(sg13g2, module, params, out_dir)
    faults, columns, rows = column_faults(out_dir / "cell.gds", sg13g2)
    assert faults == []
    assert columns == len(block.devices) + rows  # one gate a device, one column more than gates a row


def test_column_without_a_contact_is_caught(sg13g2, out_dir, tmp_path):
    module, params = COLUMN_POINTS["pair_n_least"]
    generate(sg13g2, module, params, out_dir)
    layout = db.Layout()
    layout.read(str(out_dir / "cell.gds"))
    cell = layout.top_cell()
    diff = db.Region(cell.shapes(layout.layer(*sg13g2.layers["diff"]))).merged()
    poly = db.Region(cell.shapes(layout.layer(*sg13g2.layers["poly"])))
    column = next((diff.interacting(poly) - poly).merged().each())
    shapes = cell.shapes(layout.layer(*sg13g2.layers["cont"]))
    doomed = [shape for shape in shapes.each() if column.inside(shape.bbox().center())]
    assert doomed
    for shape in doomed:
        shapes.erase(shape)
    perturbed = tmp_path / "uncontacted.gds"
    layout.write(str(perturbed))
    faults, _, _ = column_faults(perturbed, sg13g2)
    assert len(faults) == 1 and "has no contact inside Metal1" in faults[0], faults


def test_contact_off_the_metal_is_caught(sg13g2, out_dir, tmp_path):
    module, params = COLUMN_POINTS["pair_n_w1"]
    generate(sg13g2, module, params, out_dir)
    layout = db.Layout()
    layout.read(str(out_dir / "cell.gds"))
    cell = layout.top_cell()
    diff = db.Region(cell.shapes(layout.layer(*sg13g2.layers["diff"]))).merged()
    poly = db.Region(cell.shapes(layout.layer(*sg13g2.layers["poly"])))
    column = next((diff.interacting(poly) - poly).merged().each())
    metal = cell.shapes(layout.layer(*sg13g2.layers["met1"]))
    doomed = [shape for shape in metal.each() if not db.Region(shape.bbox()).interacting(db.Region(column)).is_empty()]
    assert doomed
    for shape in doomed:
        metal.erase(shape)
    perturbed = tmp_path / "unmetalled.gds"
    layout.write(str(perturbed))
    faults, _, _ = column_faults(perturbed, sg13g2)
    assert len(faults) == 1 and "has no contact inside Metal1" in faults[0], faults


def test_layout_without_rows_fails(sg13g2, tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("empty")
    cell.shapes(layout.layer(*sg13g2.layers["diff"])).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(ValueError, match="no gated diffusion"):
        column_faults(path, sg13g2)


def test_missing_layout_fails(sg13g2, tmp_path):
    with pytest.raises(FileNotFoundError):
        column_faults(tmp_path / "absent.gds", sg13g2)


# WELLS ON VDD

def test_p_row_with_its_well_off_vdd_is_refused(sg13g2):
    with pytest.raises(ValueError, match="well must be on VDD"):
        sg13g2.mos_row(Block(sg13g2, "probe"), 0, 0, kind="p", w=1.0, l=0.13, gates=["GA"], columns=["S", "D"],
                       body_net="S", straps=["GA"])
    row = sg13g2.mos_row(Block(sg13g2, "probe"), 0, 0, kind="p", w=1.0, l=0.13, gates=["GA"], columns=["S", "D"],
                         body_net="VDD", straps=["GA"])
    assert row.well is not None


# LEAST REFUSED L
# The table of the Primitives note, section Folding: at each pitch the least L at which
# some W is refused. Rows under 0.3 um are wider, so both sides of that edge are drawn.

PAIR_WS = (0.15, 0.29, 5.0)
SWITCH_WS = (0.3, 0.58, 4.0)
REFUSED = [
    (5.0, "diff_pair", "nmos", 0.305), (5.0, "diff_pair", "pmos", 0.21), (5.0, "switch", "nmos", 0.43),
    (5.0, "switch", "pmos", 0.24), (5.0, "switch", "tg", 0.24),
    (5.5, "diff_pair", "nmos", 0.43), (5.5, "diff_pair", "pmos", 0.335), (5.5, "switch", "nmos", 0.68),
    (5.5, "switch", "tg", 0.49), (6.0, "diff_pair", "nmos", 0.555), (6.0, "diff_pair", "pmos", 0.46),
    (6.0, "switch", "tg", 0.74), (6.5, "diff_pair", "nmos", 0.68), (6.5, "diff_pair", "pmos", 0.585),
    (7.0, "diff_pair", "pmos", 0.71),
]


def fits(kit, family, kind, w, l, pitch):
    if family == "switch":
        params = switch.SwitchParams(kind=kind, w=w, l=l, pitch_um=pitch)
        module = switch
    else:
        params = diff_pair.DiffPairParams(kind=kind, w=w, l=l, fingers=2, pattern="interdigitated", pitch_um=pitch)
        module = diff_pair
    try:
        module.build(kit, params, "cell")
    except ParameterError as error:
        assert "pitch_um" in str(error), error
        return False
    return True


@pytest.mark.parametrize("pitch, family, kind, least", REFUSED,
                         ids=[f"{family}-{kind}-{pitch:g}" for pitch, family, kind, _ in REFUSED])
def test_least_refused_l(sg13g2, pitch, family, kind, least):
    widths = SWITCH_WS if family == "switch" else PAIR_WS
    assert all(fits(sg13g2, family, kind, w, round(least - 0.005, 3), pitch) for w in widths)
    assert not all(fits(sg13g2, family, kind, w, least, pitch) for w in widths)


@pytest.mark.parametrize("pitch, accepted", [(7.36, False), (7.37, True)])
def test_no_point_is_refused_from_7_37_um(sg13g2, pitch, accepted):
    points = [("diff_pair", kind, w) for kind in diff_pair.KINDS for w in PAIR_WS]
    points += [("switch", kind, w) for kind in switch.KINDS for w in SWITCH_WS]
    assert all(fits(sg13g2, family, kind, w, 0.8, pitch) for family, kind, w in points) == accepted
