import math

import klayout.db as db
import pytest

from ostprim import kits, sweep
from ostprim.block import Block
from ostprim.checks import ring_continuity
from ostprim.primitives import FAMILIES, diff_pair

from readback import read_spice
from support import numeric_ranges, read_toml, signoff_path, sweep_names, sweep_path
from test_cap_array import netlist_units

SHAPES_PER_DEVICE = 150  # about twice the densest cell, the largest switch
SHAPES_PER_MIM_UM2 = 12  # about twice the contact array of a SKY130 unit, one cut per 0.16 um2
SHAPES_PER_RING_UM = 13  # about twice the 6.7 shapes per um of the SKY130 reference ring

FAMILY_RANGES = {"switch": ("kind", "w", "l", "pitch_um"),
                 "diff_pair": ("kind", "w", "l", "fingers", "pattern", "pitch_um"),
                 "current_mirror": ("kind", "w", "l", "input_units", "output_units", "pitch_um")}
CHOICES = ("kind", "pattern")
def family_points(kit_name, family):
    points = []
    for entry in read_toml(sweep_path(kit_name)).get("cell", []):
        if entry.get("family") == family:
            values = {key: value for key, value in entry.items() if key not in ("name", "family")}
            points.append(FAMILIES[family][1](**values))
    return points


# NAMES

@pytest.mark.parametrize("kit_name", kits.KITS)
def test_sweep_names_are_the_library_cells(kit_name):
    names = sweep_names(kit_name)
    library = read_toml(signoff_path(kit_name))["library"]["cells"]
    assert len(set(names)) == len(names)
    assert len(set(library)) == len(library)
    missing_from_library = sorted(set(names) - set(library))
    missing_from_sweep = sorted(set(library) - set(names))
    assert (missing_from_library, missing_from_sweep) == ([], [])


# RANGE ENDS

@pytest.mark.parametrize("kit_name", kits.KITS)
@pytest.mark.parametrize("family", FAMILY_RANGES)
def test_family_has_four_points(kit_name, family):
    assert len(family_points(kit_name, family)) >= 4


def end_cases():
    cases = []
    for kit_name in kits.KITS:
        for family, parameters in FAMILY_RANGES.items():
            for parameter in parameters:
                for end in (("every",) if parameter in CHOICES else ("least", "largest")):
                    cases.append(pytest.param(kit_name, family, parameter, end,
                                              id=f"{kit_name}-{family}-{parameter}-{end}"))
    return cases


@pytest.mark.parametrize("kit_name, family, parameter, end", end_cases())
def test_family_holds_each_range_end(kit_name, family, parameter, end):
    kit = kits.load(kit_name)
    module = FAMILIES[family][0]
    points = family_points(kit_name, family)

    if parameter in CHOICES:
        options = module.KINDS if parameter == "kind" else diff_pair.PATTERNS
        assert sorted({getattr(point, parameter) for point in points}) == sorted(options)
        return

    # The least W depends on the kind, so each kind must hold its own.
    kinds = module.KINDS if (parameter, end) == ("w", "least") else (None,)
    for kind in kinds:
        low, high, _ = numeric_ranges(kit, module, kind or module.KINDS[0])[parameter]
        wanted = low if end == "least" else high
        held = [point for point in points if (kind is None or point.kind == kind)
                and math.isclose(getattr(point, parameter), wanted, abs_tol=1e-9)]
        assert held, f"no {family} point {'of kind ' + kind + ' ' if kind else ''}has {parameter} = {wanted:g}"


# GENERATION WORK

@pytest.mark.parametrize("kit_name", kits.KITS)
def test_sweep_work_is_bounded_by_count(kit_name, tmp_path, monkeypatch):
    kit_class = type(kits.load(kit_name))
    drawn_rows = {}
    writes = {}
    current = []

    original_row = kit_class.mos_row

    def counted_row(self, block, *args, **kwargs):
        drawn_rows[current[-1]] = drawn_rows.get(current[-1], 0) + 1
        return original_row(self, block, *args, **kwargs)

    original_write = Block.write

    def counted_write(self, *args, **kwargs):
        writes[self.name] = writes.get(self.name, 0) + 1
        return original_write(self, *args, **kwargs)

    def counted_build(original):
        def build(kit, params, name):
            current.append(name)
            return original(kit, params, name)
        return build

    drawn_units = {}
    original_unit = kit_class.mim_unit

    def counted_unit(self, block, *args, **kwargs):
        drawn_units[current[-1]] = drawn_units.get(current[-1], 0) + 1
        return original_unit(self, block, *args, **kwargs)

    drawn_rings = {}
    original_ring = kit_class.tap_ring

    def counted_ring(self, block, *args, **kwargs):
        drawn_rings[current[-1]] = drawn_rings.get(current[-1], 0) + 1
        return original_ring(self, block, *args, **kwargs)

    monkeypatch.setattr(kit_class, "mos_row", counted_row)
    monkeypatch.setattr(kit_class, "mim_unit", counted_unit)
    monkeypatch.setattr(kit_class, "tap_ring", counted_ring)
    monkeypatch.setattr(Block, "write", counted_write)
    for module, _ in FAMILIES.values():
        monkeypatch.setattr(module, "build", counted_build(module.build))
    times = sweep.build(kit_name, str(sweep_path(kit_name)), str(tmp_path))

    names = sweep_names(kit_name)
    assert [name for name, _ in times] == names
    assert all(math.isfinite(seconds) and seconds >= 0 for _, seconds in times)
    assert writes == {name: 1 for name in names}

    cells = [entry["name"] for entry in read_toml(sweep_path(kit_name))["cell"]]
    assert sorted(set(drawn_rows) | set(drawn_units) | set(drawn_rings)) == sorted(cells)
    assert not set(drawn_rows) & set(drawn_units)
    assert set(drawn_rings) <= set(drawn_rows) | set(drawn_units), "a ring guards no drawn block"
    assert all(count == 1 for count in drawn_rings.values()), drawn_rings

    kit = kits.load(kit_name)
    rings = dict(ring_continuity.expected(kit, str(sweep_path(kit_name))))
    for name in names:
        layout = db.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        cell = layout.top_cell()
        diff = layout.find_layer(*kit.layers["diff"])
        rows = db.Region(cell.begin_shapes_rec(diff)).merged().count()
        shapes = sum(cell.shapes(index).size() for index in layout.layer_indexes())
        netlist = tmp_path / f"{name}.spice"
        if kit.mim_model in netlist.read_text():
            devices = len(netlist_units(netlist, kit))
        else:
            devices = sum(read_spice(netlist, kit)[1].values())
        if name in drawn_rows:
            assert drawn_rows[name] <= 2 * rows, f"{name} drew {drawn_rows[name]} rows for {rows}"
        if name in drawn_units:
            cap = layout.find_layer(*kit.layers["capm" if "capm" in kit.layers else "mim"])
            caps = db.Region(cell.begin_shapes_rec(cap)).merged().count()
            assert drawn_units[name] == caps, f"{name} drew {drawn_units[name]} units for {caps} MIMs"

        # A ring holds rows of cuts, so its share of the bound grows with its length, the
        # mean of the outer and inner edges of its tap.
        tap = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layers[kit.ring_tap])))
        length = 0.0
        for ring in rings.get(name, []):
            band = db.Region(db.Box(*(round(value / layout.dbu) for value in ring.outer)))
            band -= db.Region(db.Box(*(round(value / layout.dbu) for value in ring.inner)))
            length += (tap & band).merged().perimeter() * layout.dbu / 2
        bound = SHAPES_PER_DEVICE * devices + SHAPES_PER_RING_UM * length
        if kit.mim_model in netlist.read_text():
            # A MIM unit holds a contact array, so its bound grows with its area.
            cap = layout.find_layer(*kit.layers["capm" if "capm" in kit.layers else "mim"])
            area = db.Region(cell.begin_shapes_rec(cap)).area() * layout.dbu ** 2
            assert shapes <= SHAPES_PER_MIM_UM2 * area + bound, \
                f"{name} holds {shapes} shapes for {area:.0f} um2 of MIM"
        else:
            assert shapes <= bound, f"{name} holds {shapes} shapes for {devices} devices and {length:.0f} um of ring"
