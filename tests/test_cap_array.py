import dataclasses
import os
from collections import Counter

import klayout.db as db
import pytest

from ostprim import kits
from ostprim.geometry import centroid_2d
from ostprim.kits.base import ParameterError
from ostprim.primitives import cap_array
from ostprim.sweep import read

from readback import spice_lines
from support import folder_listing, sweep_path


def sweep_caps():
    """Every sweep cell that holds MIM units: the arrays, the rings around them, and their
    abutted columns."""
    cases = []
    for kit_name in kits.KITS:
        points, arrays = read(str(sweep_path(kit_name)))
        names = [point["name"] for point in points if point.get("family") == "cap_array"
                 or (point.get("family") == "guard_ring" and (point.get("guards") or {}).get("family") == "cap_array")]
        names += [array["name"] for array in arrays if array["of"] in names]
        cases += [(kit_name, name) for name in names]
    return cases


# LAYOUT READBACK
# Every MIM of the layout, with the nets of its top and bottom plate from the drawn
# connectivity and the port labels.

def mim_units(gds_path, kit):
    layout = db.Layout()
    layout.read(str(gds_path))
    cell = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = kit.mim_layers
    cap_layer = "capm" if "capm" in kit.layers else "mim"
    cap_via = "via3" if cap_layer == "capm" else "vmim"

    made = {}

    def region(key):
        if key not in made:
            index = layout.find_layer(*kit.layers[key])
            if index is None:
                raise AssertionError(f"{gds_path} has no {key} layer")
            made[key] = l2n.make_layer(index, key)
        return made[key]

    def texts(key):
        index = layout.find_layer(*kit.layers[key + "_label"])
        return l2n.make_text_layer(index, key + "_label") if index is not None else None

    plate, top, lane, bus = region(layers["plate"]), region(layers["top"]), region(layers["lane"]), region(layers["bus"])
    down_via, bus_via = region(layers["down_via"]), region(layers["bus_via"])
    caps = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layers[cap_layer]))).merged()
    # On SKY130 one via layer is both the MIM contact (inside capm) and the dummy short
    # (outside it), so the two are split by the cap layer.
    cap_region = region(cap_layer)
    short_via = region(layers["short_via"]) - cap_region
    l2n.register(short_via, "short_outside")
    via = region(cap_via) & cap_region
    l2n.register(via, "contact_inside")
    for metal in (plate, top, lane, bus):
        l2n.connect(metal)
    for lower, cut, upper in ((plate, down_via, lane), (lane, bus_via, bus), (top, short_via, plate)):
        l2n.connect(lower, cut)
        l2n.connect(cut, upper)
    # The MIM contact joins the cap's top plate only, so the top is read on the top metal.
    l2n.connect(via, top)
    for metal, key in ((bus, layers["bus"]), (top, layers["top"]), (plate, layers["plate"])):
        labels = texts(key)
        if labels is not None:
            l2n.connect(metal, labels)
    l2n.extract_netlist()
    dbu = layout.dbu
    units = []
    for polygon in caps.each():
        box = polygon.bbox()
        if db.Polygon(box) != polygon:
            raise AssertionError(f"a {cap_layer} shape at {box.to_dtype(dbu)} is not a rectangle")
        centre = db.DPoint(box.center().x * dbu, box.center().y * dbu)
        nets = []
        for metal in (top, plate):
            net = l2n.probe_net(metal, centre)
            nets.append(net.expanded_name() if net is not None else None)
        units.append((nets[0], nets[1], round(box.width() * dbu, 4), round(box.height() * dbu, 4),
                      centre.x, centre.y))
    return units


def netlist_units(spice_path, kit):
    found = []
    for line in spice_lines(open(spice_path).read()):
        tokens = line.split()
        if tokens[0][0].lower() != "x" or kit.mim_model not in tokens:
            continue
        values = dict(token.split("=") for token in tokens if "=" in token)
        size = {key: float(value.rstrip("u")) for key, value in values.items()}
        found.append((tokens[1], tokens[2], round(size["w"], 4), round(size["l"], 4)))
    return found


def compare(gds_path, spice_path, kit):
    drawn = mim_units(gds_path, kit)
    active = Counter(unit[:4] for unit in drawn if not (unit[0] == unit[1] == "VSS"))
    listed = Counter(netlist_units(spice_path, kit))
    faults = []
    if active != listed:
        faults.append(f"units drawn {sorted(active.items())} against listed {sorted(listed.items())}")
    unnamed = [unit for unit in drawn if None in unit[:2] or not all(unit[:2])]
    if unnamed:
        faults.append(f"{len(unnamed)} units with a plate on no labelled net")
    return faults


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    from ostprim import sweep
    folders = {}

    def get(kit_name):
        if kit_name not in folders:
            folders[kit_name] = tmp_path_factory.mktemp(f"caps_{kit_name}")
            sweep.build(kit_name, str(sweep_path(kit_name)), str(folders[kit_name]))
        return folders[kit_name]
    return get


@pytest.mark.parametrize("kit_name, name", sweep_caps())
def test_sweep_array_layout_matches_netlist(built, kit_name, name):
    folder = built(kit_name)
    assert compare(folder / f"{name}.gds", folder / f"{name}.spice", kits.load(kit_name)) == []


@pytest.mark.parametrize("kit_name, name", [case for case in sweep_caps() if not case[1].endswith("_x3")])
def test_sweep_array_has_a_dummy_row_at_each_end(built, kit_name, name):
    kit = kits.load(kit_name)
    units = mim_units(built(kit_name) / f"{name}.gds", kit)
    dummies = [unit for unit in units if unit[0] == unit[1] == "VSS"]
    rows = sorted({round(unit[5], 3) for unit in units})
    assert {round(unit[5], 3) for unit in dummies} == {rows[0], rows[-1]}
    assert all(unit[0] == "T" for unit in units if unit not in dummies)


# PERTURBED NETLIST AND LAYOUT

def perturbed(tmp_path, kit, edit):
    block = cap_array.build(kit, cap_array.CapArrayParams(), "cell")
    gds, spice = tmp_path / "cell.gds", tmp_path / "cell.spice"
    block.write(str(gds), str(spice))
    lines = open(spice).read().splitlines()
    open(spice, "w").write("\n".join(edit(lines)) + "\n")
    return compare(gds, spice, kit)


def test_unperturbed_reference_matches(kit, tmp_path):
    assert perturbed(tmp_path, kit, lambda lines: lines) == []


@pytest.mark.parametrize("edit", [
    lambda lines: [line.replace(" T A ", " T B ", 1) if " T A " in line else line for line in lines],
    lambda lines: [line for index, line in enumerate(lines) if index != 1],
    lambda lines: [line.replace("w=3.5", "w=3.6", 1) for line in lines],
], ids=["plate-renamed", "unit-dropped", "wider"])
def test_perturbed_netlist_is_reported(kit, tmp_path, edit):
    assert perturbed(tmp_path, kit, edit) != []


def test_missing_layout_fails(kit, tmp_path):
    with pytest.raises(Exception):
        mim_units(tmp_path / "missing.gds", kit)


# COMMON CENTROID

@pytest.mark.parametrize("counts", [(2, 6), (6, 2), (1, 4), (4, 1), (2, 4, 6), (6, 4, 2), (1, 2, 4, 2)])
def test_every_capacitor_centroid_is_the_array_centre(kit, counts):
    params = cap_array.CapArrayParams(unit_um=kit.least_unit, counts=counts, pitch_um=10.0)
    folded = cap_array.rows(kit, params)
    centre = ((len(folded[0]) - 1) / 2, (len(folded) - 1) / 2)
    for index, count in enumerate(counts):
        name = cap_array.NAMES[index]
        assert sum(row.count(name) for row in folded) == count
        assert centroid_2d(folded, name) == pytest.approx(centre)


@pytest.mark.parametrize("counts", [(2, 6), (6, 2), (1, 4), (4, 1)])
def test_drawn_centroids_lie_on_the_array_centre(kit, counts):
    params = cap_array.CapArrayParams(unit_um=kit.least_unit, counts=counts, pitch_um=10.0)
    block = cap_array.build(kit, params, "cell")
    layout = block.layout
    path = os.path.join(os.environ.get("TMPDIR", "/tmp"), f"ostprim_centroid_{os.getpid()}.gds")
    layout.write(path)
    try:
        units = mim_units(path, kit)
    finally:
        os.unlink(path)
    active = [unit for unit in units if unit[0] == "T"]
    xs, ys = [unit[4] for unit in active], [unit[5] for unit in active]
    centre = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    for name in cap_array.NAMES[:len(counts)]:
        mine = [unit for unit in active if unit[1] == name]
        mean = (sum(u[4] for u in mine) / len(mine), sum(u[5] for u in mine) / len(mine))
        assert abs(mean[0] - centre[0]) <= kit.grid + 1e-9 and abs(mean[1] - centre[1]) <= kit.grid + 1e-9


def test_two_odd_counts_are_refused(kit):
    with pytest.raises(ParameterError, match="counts"):
        cap_array.check(kit, cap_array.CapArrayParams(counts=(3, 5)))


# RANGES

def generate(kit, params, folder):
    return cap_array.generate(kit, params, str(folder / "cell.gds"), str(folder / "cell.spice"), "cell")


@pytest.mark.parametrize("change, words", [
    (dict(unit_um="least-"), "unit_um"), (dict(unit_um=cap_array.UNIT_LARGEST + cap_array.UNIT_STEP), "unit_um"),
    (dict(unit_um=3.505), "unit_um"), (dict(pitch_um=cap_array.PITCH_RANGE[0] - 0.01), "pitch_um"),
    (dict(pitch_um=cap_array.PITCH_RANGE[1] + 0.01), "pitch_um"), (dict(counts=(4,)), "counts"),
    (dict(counts=(1, 1, 1, 1, 1)), "counts"), (dict(counts=(0, 2)), "counts"), (dict(counts=(2, 17)), "counts"),
    (dict(counts=(2.0, 2)), "counts"), (dict(counts="AB"), "counts"),
], ids=["unit-least", "unit-largest", "unit-step", "pitch-least", "pitch-largest", "one-capacitor",
        "five-capacitors", "count-zero", "count-17", "count-float", "counts-text"])
def test_value_past_a_range_end_is_refused(kit, out_dir, change, words):
    if change.get("unit_um") == "least-":
        change = dict(unit_um=round(kit.least_unit - cap_array.UNIT_STEP, 3))
    params = dataclasses.replace(cap_array.CapArrayParams(pitch_um=20.0), **change)
    with pytest.raises(ParameterError, match=words):
        generate(kit, params, out_dir)
    assert folder_listing(out_dir) == []


@pytest.mark.parametrize("change", [
    dict(unit_um="least"), dict(unit_um=cap_array.UNIT_LARGEST, counts=(2, 2), pitch_um=20.0),
    dict(counts=(1, 2)), dict(counts=(16, 16), unit_um="least"), dict(pitch_um=5.0, unit_um="least"),
    dict(counts=(2, 2, 2, 2)),
], ids=["unit-least", "unit-largest", "count-least", "count-largest", "pitch-least", "four-capacitors"])
def test_range_end_is_drawn(kit, out_dir, change):
    change = {key: (kit.least_unit if value == "least" else value) for key, value in change.items()}
    params = dataclasses.replace(cap_array.CapArrayParams(), **change)
    generate(kit, params, out_dir)
    assert folder_listing(out_dir) == ["cell.gds", "cell.spice"]
    assert compare(out_dir / "cell.gds", out_dir / "cell.spice", kit) == []


def test_unit_wider_than_the_pitch_is_refused(kit, out_dir):
    params = cap_array.CapArrayParams(unit_um=cap_array.UNIT_LARGEST, counts=(2, 2), pitch_um=5.0)
    with pytest.raises(ParameterError, match="pitch_um"):
        generate(kit, params, out_dir)
    assert folder_listing(out_dir) == []


# SWEEP ENDS

@pytest.mark.parametrize("kit_name", kits.KITS)
def test_sweep_holds_each_range_end(kit_name):
    kit = kits.load(kit_name)
    points, _ = read(str(sweep_path(kit_name)))
    arrays = [point for point in points if point.get("family") == "cap_array"]
    units = {point["unit_um"] for point in arrays}
    counts = [count for point in arrays for count in point["counts"]]
    sizes = {len(point["counts"]) for point in arrays}
    pitches = {point.get("pitch_um", cap_array.CapArrayParams.pitch_um) for point in arrays}
    assert len(arrays) >= 4
    assert kit.least_unit in units and cap_array.UNIT_LARGEST in units
    assert min(counts) == cap_array.COUNTS[0] and max(counts) == cap_array.COUNTS[1]
    assert sizes >= set(cap_array.CAPACITORS)
    assert cap_array.PITCH_RANGE[0] in pitches and cap_array.PITCH_RANGE[1] in pitches
    assert any(point["name"] == "cap_array_ref" and point.get("pitch_um", 10.0) == 10.0 for point in arrays)
