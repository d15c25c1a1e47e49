import dataclasses

import klayout.db as db
import pytest

from ostprim import kits
from ostprim.block import Block
from ostprim.checks import ring_continuity as continuity
from ostprim.kits.base import KitError, ParameterError
from ostprim.primitives import FAMILIES, cap_array, diff_pair, guard_ring

from readback import _extract, compare, read_spice
from support import folder_listing, read_toml, sweep_path
from test_abutment import edge_faults, edge_nets
from test_parameter_ranges import least_point

POLARITY = {"ptap": "nmos", "nwell": "pmos"}  # the polarity that each kind of ring guards
REFERENCE_PAIR = dict(family="diff_pair", **dataclasses.asdict(diff_pair.DiffPairParams(pitch_um=7.5)))


def table(family, params):
    return dict(family=family, **dataclasses.asdict(params))


def ring(ring_kind, pitch, family, /, **values):
    """A ring of a kind at a pitch, around a point of a family given by its parameters."""
    params = FAMILIES[family][1](**values)
    return guard_ring.GuardRingParams(kind=ring_kind, pitch_um=pitch, guards=table(family, params))


def generate(kit, params, folder, name="cell"):
    return guard_ring.generate(kit, params, str(folder / f"{name}.gds"), str(folder / f"{name}.spice"), name)


def region(layout, cell, kit, key):
    index = layout.find_layer(*kit.layers[key])
    return db.Region(cell.begin_shapes_rec(index)).merged() if index is not None else db.Region()


def least_ring_pitch(kit, kind, width):
    return kit.snap(width + 2 * guard_ring.side(kit, kind))


# Guarded points of both polarities, with boxes of even and odd grid steps along the column
GUARDED = {
    "pair": ("diff_pair", dict(w=2.3, l=0.35, fingers=4, pattern="common_centroid", pitch_um=7.5)),
    "pair_narrow": ("diff_pair", dict(w=1.0, l=0.3, fingers=2, pattern="interdigitated", pitch_um=5.45)),
    "mirror_tall": ("current_mirror", dict(w=3.0, l=2.0, input_units=2, output_units=5, pitch_um=15.0)),
    "mirror_odd": ("current_mirror", dict(w=2.0, l=0.5, input_units=1, output_units=2, pitch_um=7.13)),
    "switch": ("switch", dict(w=1.2, l=0.3, pitch_um=6.0)),
}


def guarded_ring(kit, kind, point, pitch=20.0):
    family, values = GUARDED[point]
    return ring(kind, pitch, family, kind=POLARITY[kind], **values)


# REFUSALS

@pytest.mark.parametrize("guards", [None, {}], ids=["absent", "empty-table"])
def test_ring_that_guards_nothing_is_refused(kit, out_dir, guards):
    for kind in guard_ring.KINDS:
        with pytest.raises(ParameterError, match="guards names no primitive"):
            generate(kit, guard_ring.GuardRingParams(kind=kind, guards=guards), out_dir)
    with pytest.raises(ParameterError, match="guards names no primitive"):
        guard_ring.rings(kit, guard_ring.GuardRingParams(guards=guards))
    assert folder_listing(out_dir) == []


@pytest.mark.parametrize("guards, words", [
    ("diff_pair", "guards must be a table"),
    (["diff_pair"], "guards must be a table"),
    (dict(kind="nmos", w=2.3), "guards: family None is not one of"),
    (dict(family="resistor"), "guards: family 'resistor' is not one of"),
    (dict(family="guard_ring", kind="ptap", guards=REFERENCE_PAIR),
     "guards: a guard ring guards a primitive of another"),
    (dict(REFERENCE_PAIR, width=3.0), "guards: unknown parameters width of diff_pair"),
    (dict(REFERENCE_PAIR, w=5.01), "guards: w = 5.01 um is out of its range"),
    (dict(REFERENCE_PAIR, fingers=6), "guards: fingers = 6 must be a multiple of 4"),
    (dict(REFERENCE_PAIR, pitch_um=4.99), "guards: pitch_um = 4.99 um is out of its range"),
], ids=["string", "list", "no-family", "unknown-family", "ring-in-a-ring", "unknown-parameter", "w-past-largest",
        "fingers-not-for-the-pattern", "pitch-past-least"])
def test_guards_that_name_no_drawable_primitive_are_refused(kit, out_dir, guards, words):
    with pytest.raises(ParameterError) as caught:
        generate(kit, guard_ring.GuardRingParams(guards=guards), out_dir)
    assert words in str(caught.value), str(caught.value)
    assert folder_listing(out_dir) == []


def test_kind_beside_the_options_is_refused(kit, out_dir):
    for kind in ("PTAP", "nwell ", "ntap", ""):
        with pytest.raises(ParameterError, match="kind"):
            generate(kit, guard_ring.GuardRingParams(kind=kind, guards=REFERENCE_PAIR), out_dir)
    assert folder_listing(out_dir) == []


@pytest.mark.parametrize("kind", guard_ring.KINDS)
@pytest.mark.parametrize("end", ["least", "largest"])
def test_pitch_past_an_end_is_refused(kit, out_dir, kind, end):
    low, high = guard_ring.PITCH_RANGE
    for offset in (0.01, 1e-6):
        pitch = round(low - offset, 6) if end == "least" else round(high + offset, 6)
        with pytest.raises(ParameterError) as caught:
            generate(kit, guarded_ring(kit, kind, "switch", pitch), out_dir)
        message = str(caught.value)
        assert "pitch_um" in message and f"{low:g}" in message and f"{high:g}" in message, message
    assert folder_listing(out_dir) == []


@pytest.mark.parametrize("kind", guard_ring.KINDS)
def test_widest_box_is_drawn_and_one_just_wider_refused(kit, out_dir, kind):
    widest = guard_ring.BOX_WIDTH_LARGEST
    # A pitch one grid step wider still takes a box of an even number of steps past it.
    for pitch, drawn in ((widest, True), (widest - kit.grid, True), (widest + kit.grid, False), (widest + 0.01, False)):
        params = ring(kind, 20.0, "switch", kind=POLARITY[kind], w=1.2, l=0.3, pitch_um=round(pitch, 6))
        if drawn:
            (placed,) = guard_ring.rings(kit, params)
            assert placed.inner[2] - placed.inner[0] == pytest.approx(widest)
            assert guard_ring.build(kit, params).width_um == 20.0
            continue
        with pytest.raises(ParameterError) as caught:
            generate(kit, params, out_dir)
        message = str(caught.value)
        assert message.startswith("guards:") and "widest" in message and f"{widest:g} um" in message, message
    assert folder_listing(out_dir) == []


@pytest.mark.parametrize("kind", guard_ring.KINDS)
def test_tallest_box_is_drawn_and_one_unit_more_refused(kit, out_dir, kind):
    family, values = GUARDED["mirror_tall"]
    params = guarded_ring(kit, kind, "mirror_tall")
    (drawn,) = guard_ring.rings(kit, params)
    assert drawn.inner[3] - drawn.inner[1] <= guard_ring.BOX_HEIGHT_LARGEST
    taller = ring(kind, 20.0, family, kind=POLARITY[kind], **dict(values, output_units=values["output_units"] + 1))
    with pytest.raises(ParameterError) as caught:
        generate(kit, taller, out_dir)
    message = str(caught.value)
    assert message.startswith("guards:") and "tallest" in message and "50 um" in message, message
    assert folder_listing(out_dir) == []


@pytest.mark.parametrize("height, refused", [(50.0, False), (50.01, True), (49.99, False)])
def test_box_height_is_refused_just_past_its_limit(kit, height, refused):
    params = guard_ring.GuardRingParams(kind="ptap", pitch_um=20.0, guards=REFERENCE_PAIR)
    if refused:
        with pytest.raises(ParameterError, match="tallest of 50 um"):
            guard_ring.check_box(kit, params, "diff_pair", 7.5, height)
    else:
        guard_ring.check_box(kit, params, "diff_pair", 7.5, height)


@pytest.mark.parametrize("kind", guard_ring.KINDS)
@pytest.mark.parametrize("point", ["pair", "pair_narrow", "mirror_odd"])
def test_least_pitch_holds_the_box_and_one_step_less_is_refused(kit, out_dir, kind, point):
    params = guarded_ring(kit, kind, point)
    (placed,) = guard_ring.rings(kit, params)
    least = least_ring_pitch(kit, kind, placed.inner[2] - placed.inner[0])
    block = generate(kit, dataclasses.replace(params, pitch_um=least), out_dir)
    assert block.width_um == least
    for path in out_dir.iterdir():
        path.unlink()
    with pytest.raises(ParameterError, match="pitch_um"):
        generate(kit, dataclasses.replace(params, pitch_um=round(least - kit.grid, 6)), out_dir)
    assert folder_listing(out_dir) == []


def test_box_rounds_each_side_up_to_an_even_number_of_grid_steps(kit):
    assert guard_ring.box_size(kit, 5.0, 49.415) == (5.0, 49.42)
    assert guard_ring.box_size(kit, 5.005, 6.49) == (5.01, 6.49)
    assert guard_ring.box_size(kit, 7.13, 16.74) == (7.13, 16.74)


# SWEEP

def ring_points(kit_name):
    points = []
    for entry in read_toml(sweep_path(kit_name)).get("cell", []):
        if entry.get("family") == "guard_ring":
            values = {key: value for key, value in entry.items() if key not in ("name", "family")}
            points.append((entry["name"], guard_ring.GuardRingParams(**values)))
    return points


def boxes(kit, points):
    found = {}
    for name, params in points:
        x1, y1, x2, y2 = guard_ring.rings(kit, params)[0].inner
        found[name] = (round(x2 - x1, 6), round(y2 - y1, 6))
    return found


@pytest.mark.parametrize("kit_name", kits.KITS)
@pytest.mark.parametrize("kind", guard_ring.KINDS)
def test_every_ring_of_the_sweep_guards_a_block_of_its_polarity(kit_name, kind):
    points = [(name, params) for name, params in ring_points(kit_name) if params.kind == kind]
    assert len(points) >= 4
    for name, params in points:
        family, _, inner = guard_ring.guarded(params)
        if family == "cap_array":
            continue  # MIM units have no polarity, so either ring may guard them
        assert family != "guard_ring" and inner.kind == POLARITY[kind], name
    assert guard_ring.PITCH_RANGE[1] in {params.pitch_um for _, params in points}


@pytest.mark.parametrize("kit_name", kits.KITS)
@pytest.mark.parametrize("kind", guard_ring.KINDS)
def test_sweep_holds_the_least_box_that_a_block_of_the_polarity_gives(kit_name, kind):
    kit = kits.load(kit_name)
    held = boxes(kit, [(name, params) for name, params in ring_points(kit_name) if params.kind == kind])
    given = []
    for family in ("switch", "diff_pair", "current_mirror"):
        module = FAMILIES[family][0]
        point = dataclasses.replace(least_point(kit, module, POLARITY[kind]), pitch_um=module.PITCH_RANGE[0])
        try:
            inner = module.build(kit, point)
        except ParameterError:
            continue
        given.append(guard_ring.box_size(kit, *guard_ring.extent(inner)[2:]))
    least = min(given, key=lambda size: (size[0], size[1]))
    assert least in held.values(), (least, held)
    name = next(name for name, size in held.items() if size == least)
    params = dict(ring_points(kit_name))[name]
    assert params.pitch_um == least_ring_pitch(kit, kind, least[0]), name


@pytest.mark.parametrize("kit_name", kits.KITS)
@pytest.mark.parametrize("kind", guard_ring.KINDS)
def test_sweep_holds_the_largest_box_at_the_largest_pitch(kit_name, kind):
    kit = kits.load(kit_name)
    points = dict((name, params) for name, params in ring_points(kit_name) if params.kind == kind)
    held = boxes(kit, points.items())
    name = max(held, key=lambda key: (held[key][0], held[key][1]))
    assert held[name][0] == guard_ring.BOX_WIDTH_LARGEST and points[name].pitch_um == guard_ring.PITCH_RANGE[1]
    guards = dict(points[name].guards)
    assert guards["family"] == "current_mirror"
    guards["output_units"] += 1
    with pytest.raises(ParameterError, match="tallest"):
        guard_ring.build(kit, dataclasses.replace(points[name], guards=guards))


@pytest.mark.parametrize("kit_name", kits.KITS)
def test_reference_is_a_p_tap_ring_at_10_um_around_the_reference_pair(kit_name):
    reference = dict(ring_points(kit_name))["guard_ring_ref"]
    assert reference == guard_ring.GuardRingParams(kind="ptap", pitch_um=10.0, guards=REFERENCE_PAIR)
    assert guard_ring.build(kits.load(kit_name), reference).width_um == 10.0


# GEOMETRY

@pytest.mark.parametrize("kind", guard_ring.KINDS)
@pytest.mark.parametrize("point", ["pair", "mirror_odd"])
def test_ring_is_centred_and_the_cell_is_exactly_the_pitch(kit, kind, point):
    params = guarded_ring(kit, kind, point, pitch=12.13)
    block = guard_ring.build(kit, params)
    (placed,) = guard_ring.rings(kit, params)
    boundary = region(block.layout, block.cell, kit, "boundary").bbox().to_dtype(block.layout.dbu)
    assert (boundary.left, boundary.right) == (0.0, pytest.approx(params.pitch_um))
    x1, y1, x2, y2 = placed.inner
    assert x2 - x1 == pytest.approx(GUARDED[point][1]["pitch_um"])
    assert abs((x1 + x2) / 2 - params.pitch_um / 2) <= kit.grid
    ox1, oy1, ox2, oy2 = placed.outer
    assert abs(ox1 - (params.pitch_um - ox2)) <= kit.grid
    assert oy1 == pytest.approx(boundary.top - oy2)
    band = db.Region(db.Box(*(round(value / block.layout.dbu) for value in placed.outer)))
    band -= db.Region(db.Box(*(round(value / block.layout.dbu) for value in placed.inner)))
    drawn = db.Region()
    for key in kit.ring_reach(kind):
        drawn += region(block.layout, block.cell, kit, key) & band
    bound = drawn.bbox().to_dtype(block.layout.dbu)
    assert (bound.left, bound.bottom, bound.right, bound.top) == pytest.approx(placed.outer)


@pytest.mark.parametrize("kind", guard_ring.KINDS)
@pytest.mark.parametrize("point", list(GUARDED))
def test_every_layer_keeps_half_its_spacing_from_the_edges(kit, kind, point):
    params = guarded_ring(kit, kind, point)
    block = guard_ring.build(kit, params)
    nets = guard_ring.global_nets(params)
    assert edge_faults(block.layout, block.cell, kit, block.width_um, nets) == []
    assert guard_ring.SUPPLY[kind] in edge_nets(block) <= set(nets)


@pytest.mark.parametrize("kind", guard_ring.KINDS)
@pytest.mark.parametrize("point", list(GUARDED))
def test_guarded_block_lies_in_the_box(kit, kind, point):
    family, values = GUARDED[point]
    params = guarded_ring(kit, kind, point)
    module = FAMILIES[family][0]
    alone = module.build(kit, FAMILIES[family][1](kind=POLARITY[kind], **values))
    block = guard_ring.build(kit, params)
    (placed,) = guard_ring.rings(kit, params)
    dbu = block.layout.dbu
    box = db.Region(db.Box(*(round(value / dbu) for value in placed.inner)))
    x1, y1 = placed.inner[:2]
    shift = db.Trans(round(x1 / dbu), round(y1 / dbu))
    for key in kit.layers:
        if key.endswith(("_label", "_pin")) or key == "boundary":
            continue
        own = region(alone.layout, alone.cell, kit, key).transformed(shift)
        assert (own - box).is_empty(), f"{key} of the {family} outside its box"
        assert (own - region(block.layout, block.cell, kit, key)).is_empty(), f"{key} of the {family} not copied"


@pytest.mark.parametrize("kind", guard_ring.KINDS)
@pytest.mark.parametrize("point", list(GUARDED))
def test_cuts_keep_the_least_spacing_all_round(kit, kind, point):
    params = guarded_ring(kit, kind, point)
    block = guard_ring.build(kit, params)
    (placed,) = guard_ring.rings(kit, params)
    dbu = block.layout.dbu
    band = db.Region(db.Box(*(round(value / dbu) for value in placed.outer)))
    band -= db.Region(db.Box(*(round(value / dbu) for value in placed.inner)))
    for key, size, space, _ in kit.ring_cut_rules:
        cuts = region(block.layout, block.cell, kit, key) & band
        assert all(polygon.is_box() and polygon.bbox().width() == round(size / dbu) for polygon in cuts.each())
        assert cuts.space_check(round(space / dbu)).is_empty(), f"{key} under its spacing"
        # Every cut has a neighbour at exactly the least spacing on two sides.
        grown = cuts.sized(round(space / 2 / dbu), round(space / 2 / dbu), 0)
        pieces = list(grown.merged().each())
        assert len(pieces) == 1 and pieces[0].holes() == 1, f"{key} does not meet all round at {space} um"
    assert continuity.check_ring(block.layout, block.cell, kit, placed) == []


@pytest.mark.parametrize("length, offset, other", [(1.89, 0.18, 0.35), (2.0, 0.235, 0.065)],
                         ids=["nearest-below-the-middle", "nearest-above-the-middle"])
def test_cut_row_takes_the_offset_nearest_the_middle(kit, length, offset, other):
    # Both offsets fit the side in whole pitches, and lie in 0.06 to 0.35 um about 0.205 um.
    size, space, low, high = 0.17, 0.17, 0.06, 0.35
    for value in (offset, other):
        count = (length - 2 * value - size) / (size + space)
        assert abs(count - round(count)) < 1e-6 and low <= value <= high
    assert kit.ring_cut_offset(length, size, space, low, high) == pytest.approx(offset)


def test_cut_row_that_cannot_fit_is_refused(kit):
    with pytest.raises(KitError, match="no cut row fits"):
        kit.ring_cut_offset(2.005, 0.17, 0.17, 0.12, 0.29)
    with pytest.raises(KitError, match="no cut row fits"):
        kit.ring_cut_offset(0.1, 0.17, 0.17, 0.12, 0.29)


# NETLIST AND READ-BACK

READ_BACK = [("diff_pair", "nmos", dict(fingers=4, pattern="common_centroid", pitch_um=7.5)),
             ("diff_pair", "pmos", dict(fingers=2, pattern="interdigitated", w=1.0, l=0.3, pitch_um=7.0)),
             ("current_mirror", "nmos", dict(input_units=1, output_units=2, pitch_um=7.5)),
             ("current_mirror", "pmos", dict(input_units=2, output_units=1, pitch_um=9.5)),
             ("switch", "nmos", dict(w=1.2, l=0.3, pitch_um=6.0)),
             ("switch", "pmos", dict(w=1.2, l=0.3, pitch_um=6.0)),
             ("switch", "tg", dict(w=1.2, l=0.3, pitch_um=8.0)),
             ("logic", "inverter", dict(wn=0.42, wp=0.84, l=0.15, pitch_um=7.0))]
READ_BACK_IDS = [f"{family}-{kind}" for family, kind, _ in READ_BACK]


@pytest.mark.parametrize("ring_kind", guard_ring.KINDS)
@pytest.mark.parametrize("family, kind, values", READ_BACK, ids=READ_BACK_IDS)
def test_guarded_devices_are_in_the_netlist_and_read_back(kit, out_dir, ring_kind, family, kind, values):
    params = ring(ring_kind, 14.0, family, kind=kind, **values)
    module, params_class = FAMILIES[family]
    alone = module.generate(kit, params_class(kind=kind, **values), str(out_dir / "alone.gds"),
                            str(out_dir / "alone.spice"), "alone")
    block = generate(kit, params, out_dir)
    supply = guard_ring.SUPPLY[ring_kind]
    assert block.port_order == list(dict.fromkeys(alone.port_order + [supply]))
    assert guard_ring.ports(kit, params) == block.port_order

    ports, devices = read_spice(out_dir / "cell.spice", kit)
    assert ports == block.port_order and devices == read_spice(out_dir / "alone.spice", kit)[1]
    lines = (out_dir / "cell.spice").read_text().splitlines()
    assert lines[1:-1] == (out_dir / "alone.spice").read_text().splitlines()[1:-1]
    assert compare(out_dir / "cell.gds", out_dir / "cell.spice", kit, None, block.port_order,
                   guard_ring.global_nets(params)) == []


def test_ring_around_a_capacitor_array_holds_its_units(kit, out_dir):
    values = dict(unit_um=2.0, counts=[1, 2], pitch_um=8.0)
    params = ring("ptap", 12.0, "cap_array", **values)
    block = generate(kit, params, out_dir)
    alone = cap_array.build(kit, cap_array.CapArrayParams(**values))
    assert block.devices == alone.devices
    assert block.port_order == alone.port_order
    assert edge_faults(block.layout, block.cell, kit, block.width_um, guard_ring.global_nets(params)) == []


def supply_nets(gds, kit, supply):
    """Labels of the net of the ring's tap, and how many nets carry the supply's label."""
    layout, cell, netlist, regions, names = _extract(gds, kit)
    for labels in names.values():
        assert len(labels) == 1, f"a net of {gds} is labelled {sorted(labels)}"
    tap = region(layout, cell, kit, kit.ring_tap)
    corner = min(tap.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)).bbox()
    net = netlist.probe_net(netlist.layer_by_name("diffusion"), db.Point(corner.left + 1, corner.bottom + 1))
    assert net is not None
    return names.get(net.cluster_id, set()), sum(supply in labels for labels in names.values())


@pytest.mark.parametrize("kind", guard_ring.KINDS)
def test_ring_supply_and_the_blocks_body_are_one_net(kit, out_dir, kind):
    # On SG13G2 this also joins the pair's well to the ring's, which NW.b1 needs.
    generate(kit, guarded_ring(kit, kind, "pair", pitch=12.0), out_dir)
    assert supply_nets(out_dir / "cell.gds", kit, guard_ring.SUPPLY[kind]) == ({guard_ring.SUPPLY[kind]}, 1)


@pytest.mark.parametrize("kind", guard_ring.KINDS)
def test_ring_cut_off_from_the_blocks_supply_reads_back_as_two_nets(kit, out_dir, kind):
    params = guarded_ring(kit, kind, "pair", pitch=12.0)
    generate(kit, params, out_dir)
    (placed,) = guard_ring.rings(kit, params)
    layout = db.Layout()
    layout.read(str(out_dir / "cell.gds"))
    dbu = layout.dbu
    x1, y1, x2, y2 = placed.inner
    ox1, _, ox2, _ = placed.outer
    sides = db.Region(db.Box(round(ox1 / dbu), round(y1 / dbu), round(x1 / dbu), round(y2 / dbu)))
    sides += db.Region(db.Box(round(x2 / dbu), round(y1 / dbu), round(ox2 / dbu), round(y2 / dbu)))
    vias = layout.top_cell().shapes(layout.find_layer(*kit.layers["via1"]))
    drawn = db.Region(vias)
    kept = drawn.not_interacting(sides)
    assert kept.count() < drawn.count()
    vias.clear()
    vias.insert(kept)
    layout.write(str(out_dir / "cut.gds"))
    assert supply_nets(out_dir / "cut.gds", kit, guard_ring.SUPPLY[kind]) == ({guard_ring.SUPPLY[kind]}, 2)


@pytest.mark.parametrize("centres", [[1.0, 1.41, 3.0], [3.0, 1.41, 1.0]], ids=["rising", "falling"])
def test_join_pads_closer_than_their_spacing_merge(centres):
    kit = kits.load("sg13g2")
    block = Block(kit, "pads")
    kit.ring_join(block, 0.0, kit.ring_band, centres)
    pads = sorted(tuple(round(value * block.layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top))
                  for box in (polygon.bbox() for polygon in region(block.layout, block.cell, kit, "met2").each()))
    assert pads == [(0.0, 0.845, 0.47, 1.565), (0.0, 2.845, 0.47, 3.155)]
    assert all((x2 - x1) * (y2 - y1) >= kit.rules["mn_area"] for x1, y1, x2, y2 in pads)
    assert region(block.layout, block.cell, kit, "via2").count() == 3
