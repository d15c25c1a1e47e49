import dataclasses
import itertools
from collections import Counter

import klayout.db as db
import pytest

from ostprim.block import Block
from ostprim.geometry import (PatternError, Probes, centroid_2d, common_centroid, divisors, draw_spines, fold,
                              interdigitate, place_tier, tier_width)
from ostprim.kits.base import ParameterError
from ostprim.primitives import diff_pair, switch

from readback import (layer_stack, net_area_um2, read_gds_devices, read_spice_devices, side_centroids, side_summary,
                      track_nets)

UNEQUAL = [{"A": 2, "B": 4}, {"A": 1, "B": 4, "C": 2}, {"A": 6, "B": 2}]


def label(counts):
    return ",".join(f"{name}{count}" for name, count in counts.items())


def orders(counts):
    return [dict(items) for items in itertools.permutations(counts.items())]


def point_symmetric(rows):
    return all(rows[r][c] == rows[-1 - r][-1 - c] for r in range(len(rows)) for c in range(len(rows[0])))


# FOLD OF A UNIT SEQUENCE

@pytest.mark.parametrize("counts", UNEQUAL, ids=label)
def test_common_centroid_folds_onto_one_centre_in_both_orders(counts):
    for ordered in orders(counts):
        sequence = common_centroid(ordered)
        for per_row in divisors(len(sequence)):
            rows = fold(sequence, per_row)
            assert Counter("".join(rows)) == Counter(counts)
            assert point_symmetric(rows), rows
            centre = ((per_row - 1) / 2, (len(rows) - 1) / 2)
            assert {name: centroid_2d(rows, name) for name in counts} == {name: centre for name in counts}


@pytest.mark.parametrize("counts", UNEQUAL, ids=label)
def test_interdigitated_fold_holds_counts_in_both_orders(counts):
    results = {tuple(fold(interdigitate(ordered), 2 if sum(counts.values()) % 2 == 0 else 1))
               for ordered in orders(counts)}
    assert len(results) == 1
    assert Counter("".join(results.pop())) == Counter(counts)


def test_serpentine_fold_centres_an_interdigitated_sequence():
    sequence = interdigitate({"A": 4, "B": 4})
    assert fold(sequence, 2, serpentine=True) == ["AB", "BA", "AB", "BA"]
    rows = fold(sequence, 2, serpentine=True)
    assert centroid_2d(rows, "A") == centroid_2d(rows, "B")
    plain = fold(sequence, 2)
    assert centroid_2d(plain, "A")[0] < centroid_2d(plain, "B")[0]


def test_second_of_two_rows_is_the_first_mirrored():
    rows = fold(common_centroid({"A": 4, "B": 4}), 4)
    assert rows == ["ABAB", "BABA"]
    assert fold(common_centroid({"A": 2, "B": 2}), 2) == ["AB", "BA"]


def test_centroid_sees_rows_that_are_not_mirrored():
    assert centroid_2d(["AB", "AB"], "A") == (0.0, 0.5)
    assert centroid_2d(["AB", "AB"], "B") == (1.0, 0.5)
    assert centroid_2d(["BA", "BA"], "A") == (1.0, 0.5)
    assert centroid_2d(["AA", "BB"], "A") == (0.5, 0.0)
    assert centroid_2d(["BB", "AA"], "A") == (0.5, 1.0)


@pytest.mark.parametrize("per_row", [3, 0, -2, 2.0, True, None])
def test_row_length_that_does_not_fill_is_refused(per_row):
    with pytest.raises(PatternError):
        fold("ABBA", per_row)


def test_empty_sequence_is_refused():
    with pytest.raises(PatternError):
        fold("", 1)
    with pytest.raises(PatternError):
        centroid_2d(["AB"], "C")


def test_divisors_longest_first():
    assert divisors(8) == [8, 4, 2, 1]
    assert divisors(6) == [6, 3, 2, 1]
    assert divisors(1) == [1]


# ROW COUNT AT THE PITCH

def row_widths(kit, params):
    probes = Probes(kit)
    units = diff_pair.units(params)
    return {k: tier_width(kit, [diff_pair.row_spec(params, fold(units, k)[0])], probes, kit.edge_margin)
            for k in divisors(len(units))}


THRESHOLD_CASES = [
    diff_pair.DiffPairParams(kind="nmos", w=1.0, l=0.35, fingers=8, pattern="common_centroid"),
    diff_pair.DiffPairParams(kind="pmos", w=2.0, l=0.5, fingers=6, pattern="interdigitated"),
]


@pytest.mark.parametrize("params", THRESHOLD_CASES, ids=["nmos-cc8", "pmos-id6"])
def test_each_row_length_holds_from_its_own_width(kit, params):
    widths = row_widths(kit, params)
    lengths = sorted(widths, reverse=True)
    for longer, shorter in zip(lengths, lengths[1:]):
        assert widths[longer] > widths[shorter]
    for index, per_row in enumerate(lengths):
        pitch = round(widths[per_row], 3)
        if not diff_pair.PITCH_RANGE[0] <= pitch <= diff_pair.PITCH_RANGE[1]:
            continue
        at = dataclasses.replace(params, pitch_um=pitch)
        assert len(diff_pair.rows(kit, at)[0]) == per_row
        under = dataclasses.replace(params, pitch_um=round(pitch - kit.grid, 3))
        if per_row == lengths[-1]:
            with pytest.raises(ParameterError, match="pitch_um"):
                diff_pair.rows(kit, under)
        elif under.pitch_um >= diff_pair.PITCH_RANGE[0]:
            assert len(diff_pair.rows(kit, under)[0]) == lengths[index + 1]


def test_one_unit_that_does_not_fit_is_refused(kit, tmp_path):
    params = diff_pair.DiffPairParams(kind="nmos", w=1.0, l=0.8, fingers=4, pattern="common_centroid", pitch_um=5.0)
    assert row_widths(kit, params)[1] > params.pitch_um
    with pytest.raises(ParameterError, match="one unit .* over the pitch_um of 5.0"):
        diff_pair.generate(kit, params, str(tmp_path / "cell.gds"), str(tmp_path / "cell.spice"), "cell")
    assert list(tmp_path.iterdir()) == []


def diffusion_lines(block):
    """Bottom edges of the block's gated diffusions, one per tier; taps have no gate."""
    poly = db.Region(block.cell.shapes(block.layer("poly")))
    diff = db.Region(block.cell.shapes(block.layer("diff"))).merged()
    return sorted({polygon.bbox().bottom for polygon in diff.interacting(poly).each()})


def test_switch_folds_only_a_transmission_gate(kit):
    narrow = switch.SwitchParams(kind="tg", w=1.0, l=0.3, pitch_um=6.0)
    assert len(diffusion_lines(switch.build(kit, narrow))) == 2
    assert len(diffusion_lines(switch.build(kit, dataclasses.replace(narrow, pitch_um=12.0)))) == 1
    with pytest.raises(ParameterError, match="pitch_um of 5.0"):
        switch.build(kit, switch.SwitchParams(kind="nmos", w=1.0, l=0.8, pitch_um=5.0))


# FOLDED PAIRS READ BACK

FOLDED_PAIRS = {
    "cc8_two_rows": diff_pair.DiffPairParams(kind="nmos", w=2.3, l=0.35, fingers=8, pattern="common_centroid"),
    "cc8_four_rows": diff_pair.DiffPairParams(kind="pmos", w=1.0, l=0.2, fingers=8, pattern="common_centroid",
                                              pitch_um=6.5),
    "cc4_column": diff_pair.DiffPairParams(kind="nmos", w=1.0, l=0.15, fingers=4, pattern="common_centroid",
                                           pitch_um=5.0),
    "cc8_column": diff_pair.DiffPairParams(kind="nmos", w=0.5, l=0.55, fingers=8, pattern="common_centroid",
                                           pitch_um=6.5),
}
EXPECTED_ROWS = {"cc8_two_rows": 2, "cc8_four_rows": 4, "cc4_column": 4, "cc8_column": 8}


def folded(kit, tmp_path, name, params):
    gds, spice = tmp_path / f"{name}.gds", tmp_path / f"{name}.spice"
    diff_pair.generate(kit, params, str(gds), str(spice), name)
    return read_gds_devices(gds, kit), read_spice_devices(spice, kit)


@pytest.mark.parametrize("name", FOLDED_PAIRS)
def test_folded_pair_keeps_one_centroid(kit, tmp_path, name):
    params = FOLDED_PAIRS[name]
    assert len(diff_pair.rows(kit, params)) == EXPECTED_ROWS[name]
    layout, netlist = folded(kit, tmp_path, name, params)
    centroids = side_centroids(layout)
    (ax, ay), (bx, by) = centroids["GA"], centroids["GB"]
    assert abs(ax - bx) <= kit.grid + 1e-9 and abs(ay - by) <= kit.grid + 1e-9, centroids

    # SIDES AGREE WITH THE NETLIST
    summary = side_summary(layout)
    assert summary == side_summary(netlist)
    assert summary["GA"] == summary["GB"] == (params.fingers, ((params.w, params.l),))
    body = diff_pair.body(params.kind)
    assert summary[body][0] == 2 * EXPECTED_ROWS[name]


def test_planted_rows_that_are_not_mirrored_are_caught(kit, tmp_path, monkeypatch):
    # The same units in every row, so that A sits left of B in both rows.
    def unmirrored(sequence, per_row, serpentine=False):
        return [sequence[:per_row]] * (len(sequence) // per_row)

    monkeypatch.setattr(diff_pair, "fold", unmirrored)
    params = FOLDED_PAIRS["cc8_two_rows"]
    assert diff_pair.rows(kit, params) == ["ABAB", "ABAB"]
    layout, netlist = folded(kit, tmp_path, "unmirrored", params)
    assert side_summary(layout) == side_summary(netlist)
    (ax, _), (bx, _) = side_centroids(layout)["GA"], side_centroids(layout)["GB"]
    assert abs(ax - bx) > kit.grid


@pytest.mark.parametrize("name", ["cc8_two_rows", "cc8_four_rows"])
def test_folded_pair_routes_both_sides_alike(kit, tmp_path, name):
    gds, spice = tmp_path / f"{name}.gds", tmp_path / f"{name}.spice"
    diff_pair.generate(kit, FOLDED_PAIRS[name], str(gds), str(spice), name)
    for key in layer_stack(kit)["conductors"][1:]:
        areas = net_area_um2(gds, kit, key)
        for a, b in (("DA", "DB"), ("GA", "GB")):
            assert areas[a] == pytest.approx(areas[b], rel=0.01), (key, a, areas[a], b, areas[b])


@pytest.mark.parametrize("name", ["cc8_two_rows", "cc8_four_rows"])
def test_upper_tiers_read_back_in_the_exchanged_track_order(kit, tmp_path, name):
    params = FOLDED_PAIRS[name]
    gds, spice = tmp_path / f"{name}.gds", tmp_path / f"{name}.spice"
    diff_pair.generate(kit, params, str(gds), str(spice), name)
    exchange = {"DA": "DB", "DB": "DA", "GA": "GB", "GB": "GA"}
    lower = diff_pair.tracks(params.kind)
    upper = [exchange.get(net, net) for net in lower]
    half = (EXPECTED_ROWS[name] + 1) // 2
    assert track_nets(gds, kit) == lower * half + upper * (EXPECTED_ROWS[name] - half)


def test_routing_check_sees_sides_apart(kit, tmp_path):
    # In one row the GB strap runs one riser pitch further right than the GA strap, to the
    # second riser.
    gds, spice = tmp_path / "single.gds", tmp_path / "single.spice"
    diff_pair.generate(kit, diff_pair.DiffPairParams(), str(gds), str(spice), "single")
    areas = net_area_um2(gds, kit, layer_stack(kit)["landing"])
    assert areas["GB"] > 1.02 * areas["GA"]


def test_rows_on_two_bodies_do_not_share_a_tap(kit):
    spec = dict(kind="n", w=1.0, l=0.15, gates=["G"], columns=["A", "B"], body_net="VSS", straps=["G"])
    other = dict(spec, body_net="VSUB")
    with pytest.raises(ValueError, match="share a tap"):
        place_tier(Block(kit, "probe"), [spec, other], Probes(kit), kit.edge_margin, kit.edge_margin, 20.0)


# SPINES

def spine_groups(count):
    """Two track groups that share count nets."""
    nets = [f"N{index}" for index in range(count)]
    return [{net: [1.0 + 0.42 * index] for index, net in enumerate(nets)},
            {net: [6.0 + 0.42 * index] for index, net in enumerate(nets)}], nets


def test_spines_fit_exactly_and_not_a_grid_step_less(kit):
    groups, nets = spine_groups(7)
    need = 6 * kit.spine_pitch + kit.spine_width
    pitch = round(need + 2 * kit.column_track_inset, 3)
    draw_spines(Block(kit, "fits"), groups, pitch, nets)
    with pytest.raises(ParameterError, match=f"7 spines need {need:.3f} um"):
        draw_spines(Block(kit, "short"), groups, round(pitch - kit.grid, 3), nets)


def test_net_across_tiers_without_a_spine_place_is_refused(kit):
    groups, nets = spine_groups(3)
    with pytest.raises(ValueError, match="N2"):
        draw_spines(Block(kit, "cell"), groups, 10.0, nets[:2])


def test_spines_span_the_whole_stack(kit):
    groups, nets = spine_groups(3)
    block = Block(kit, "cell")
    draw_spines(block, groups, 10.0, nets)
    spans = {(shape.bbox().bottom, shape.bbox().top)
             for shape in block.cell.shapes(block.layer(kit.spine_layer)).each()}
    assert len(spans) == 1


def spine_xs(block, kit):
    return sorted(round((shape.bbox().left + shape.bbox().right) / 2 * block.layout.dbu, 4)
                  for shape in block.cell.shapes(block.layer(kit.spine_layer)).each())


@pytest.mark.parametrize("side", [-1, 1], ids=["left", "right"])
def test_spine_centre_moves_to_the_edge_room_and_not_a_grid_step_past(kit, side):
    groups, nets = spine_groups(3)
    pitch = 10.0
    slack = round((pitch - 2 * kit.column_track_inset - (2 * kit.spine_pitch + kit.spine_width)) / 2, 6)
    centred = Block(kit, "centred")
    draw_spines(centred, groups, pitch, nets)
    edge, past = Block(kit, "edge"), Block(kit, "past")
    draw_spines(edge, groups, pitch, nets, pitch / 2 + side * slack)
    draw_spines(past, groups, pitch, nets, pitch / 2 + side * (slack + kit.grid))
    shift = kit.snap(side * slack)
    assert spine_xs(edge, kit) == [round(x + shift, 4) for x in spine_xs(centred, kit)]
    assert spine_xs(past, kit) == spine_xs(edge, kit)
    half = kit.spine_width / 2
    xs = spine_xs(past, kit)
    assert xs[0] - half >= kit.column_track_inset - 1e-9 and xs[-1] + half <= pitch - kit.column_track_inset + 1e-9


@pytest.mark.parametrize("name", ["cc8_two_rows", "cc8_four_rows"])
def test_pair_spines_are_centred_on_the_middle_column(kit, name):
    params = FOLDED_PAIRS[name]
    block = diff_pair.build(kit, params, name)
    xs = spine_xs(block, kit)
    assert len(xs) == 7
    assert [round(a + b - 2 * xs[3], 4) for a, b in zip(xs, xs[::-1])] == [0.0] * 7
    assert xs[3] == pytest.approx(row_centre(block), abs=kit.grid / 2)
    assert xs[3] != pytest.approx(params.pitch_um / 2, abs=kit.grid / 2)


def row_centre(block):
    """Mean gate centre of the lowest row, which is its middle source column."""
    poly = db.Region(block.cell.shapes(block.layer("poly")))
    diff = db.Region(block.cell.shapes(block.layer("diff"))).merged()
    boxes = [polygon.bbox() for polygon in (poly & diff).merged().each()]
    bottom = min(box.bottom for box in boxes)
    gates = [box.center().x for box in boxes if box.bottom == bottom]
    return round(sum(gates) / len(gates) * block.layout.dbu, 4)
