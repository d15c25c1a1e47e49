import random

import klayout.db as db
import pytest

from ostprim import kits
from ostprim.primitives import diff_pair, switch

from readback import (Riser, drain_crossing_faults, layer_stack, least_spaces, read_gds_devices, read_spice_devices,
                      riser_crossings, side_centroids, side_summary)

PAIR_SIZE = ((2.3, 0.35),)
PAIRS = {
    "pair_cc": diff_pair.DiffPairParams(),
    "pair_id": diff_pair.DiffPairParams(pattern="interdigitated"),
    "pair_p_cc": diff_pair.DiffPairParams(kind="pmos", w=1.0, l=0.5, fingers=4, pitch_um=12.0),
    "pair_p_id": diff_pair.DiffPairParams(kind="pmos", w=0.6, l=0.8, fingers=6, pattern="interdigitated", pitch_um=20.0),
    "folded_n_cc8": diff_pair.DiffPairParams(fingers=8),
    "folded_n_id8": diff_pair.DiffPairParams(fingers=8, pattern="interdigitated"),
    "folded_p_cc8": diff_pair.DiffPairParams(kind="pmos", w=1.0, l=0.2, fingers=8, pitch_um=6.5),
    "folded_p_id8": diff_pair.DiffPairParams(kind="pmos", w=5.0, l=0.15, fingers=8, pattern="interdigitated",
                                             pitch_um=6.5),
}


@pytest.fixture(scope="module", params=kits.KITS)
def kit_cells(request, tmp_path_factory):
    """Each kit with its pairs and transmission gate, built once a module."""
    kit = kits.load(request.param)
    folder = tmp_path_factory.mktemp(f"side_readback_{kit.name}")
    points = {name: (diff_pair, params) for name, params in PAIRS.items()}
    points["switch_tg"] = (switch, switch.SwitchParams(kind="tg"))
    built = {}
    for name, (module, params) in points.items():
        gds, spice = folder / f"{name}.gds", folder / f"{name}.spice"
        module.generate(kit, params, str(gds), str(spice), name)
        built[name] = (gds, spice)
    return kit, built


@pytest.fixture
def kit(kit_cells):
    return kit_cells[0]


@pytest.fixture
def cells(kit_cells):
    return kit_cells[1]


def layer_of(layout, kit, key):
    return layout.layer(*kit.layers[key])


def strap_boxes(layout, cell, kit):
    """Gate straps above and below the row on the layer that the contacts land on, lowest
    first."""
    stack = layer_stack(kit)
    poly = db.Region(cell.shapes(layer_of(layout, kit, "poly")))
    diff = db.Region(cell.shapes(layer_of(layout, kit, "diff")))
    gate_contacts = db.Region(cell.shapes(layer_of(layout, kit, stack["contact"]))).overlapping(poly)
    channels = (poly & diff).bbox()
    straps = []
    for shape in cell.shapes(layer_of(layout, kit, stack["landing"])).each():
        box = shape.bbox()
        outside = box.bottom > channels.top or box.top < channels.bottom
        if outside and box.width() > box.height() and not gate_contacts.interacting(db.Region(box)).is_empty():
            straps.append(shape)
    return sorted(straps, key=lambda shape: shape.bbox().bottom)


def perturbed(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


def without_labels(kit, net):
    """A change for perturbed that erases every track label of one net."""
    def erase(layout, cell):
        shapes = cell.shapes(layer_of(layout, kit, kit.track_layer + "_label"))
        labels = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == net]
        assert labels
        for shape in labels:
            shapes.erase(shape)
    return erase


def garbled(folder, seed):
    path = folder / "garbled.gds"
    path.write_bytes(random.Random(seed).randbytes(4096))
    return path


# PER-SIDE READBACK

def test_common_centroid_pair_reads_back_per_side(kit, cells):
    gds, spice = cells["pair_cc"]
    expected = {"GA": (4, PAIR_SIZE), "GB": (4, PAIR_SIZE), "VSS": (2, PAIR_SIZE)}
    devices = read_gds_devices(gds, kit)
    assert side_summary(devices) == expected
    assert side_summary(read_spice_devices(spice, kit)) == expected
    assert {device.polarity for device in devices} == {"n"}
    centroids = side_centroids(devices)
    assert centroids["GA"][0] == centroids["GB"][0]


def test_gate_order_of_common_centroid_pair(kit, cells):
    gds, _ = cells["pair_cc"]
    devices = sorted(read_gds_devices(gds, kit), key=lambda device: device.x)
    sequence = "".join(device.gate[-1] if device.gate != "VSS" else "-" for device in devices)
    assert sequence == "-AABBBBAA-"


def test_interdigitated_pair_has_separate_centroids(kit, cells):
    gds, spice = cells["pair_id"]
    devices = read_gds_devices(gds, kit)
    assert side_summary(devices) == side_summary(read_spice_devices(spice, kit))
    centroids = side_centroids(devices)
    assert centroids["GA"][0] != centroids["GB"][0]


def test_transmission_gate_gate_nets(kit, cells):
    gds, spice = cells["switch_tg"]
    devices = read_gds_devices(gds, kit)
    assert set(side_summary(devices)) == {"GN", "DN", "GP", "DP"}
    assert side_summary(devices) == side_summary(read_spice_devices(spice, kit))
    polarity = {device.gate: device.polarity for device in devices}
    assert polarity == {"GN": "n", "DN": "n", "GP": "p", "DP": "p"}


# DRAIN RISERS

OLD_ORDER = ["body", "GA", "DA", "S", "DB", "GB", "body"]  # the order before the gates went below the drains
SPLIT_ORDER = ["body", "GA", "body", "DA", "S", "DB", "body", "GB", "body"]
EXPECTED_ROWS = {"pair_cc": 1, "pair_id": 1, "pair_p_cc": 1, "pair_p_id": 1, "folded_n_cc8": 2, "folded_n_id8": 2,
                 "folded_p_cc8": 4, "folded_p_id8": 4}
ONE_ROW = [name for name, count in EXPECTED_ROWS.items() if count == 1]


def drain_tiers(risers):
    return sorted({riser.bottom for riser in risers if riser.net in ("DA", "DB")})


@pytest.mark.parametrize("name", PAIRS)
def test_drain_risers_cross_the_same_gate_tracks(kit, cells, name):
    assert len(diff_pair.rows(kit, PAIRS[name])) == EXPECTED_ROWS[name]
    risers = riser_crossings(cells[name][0], kit)
    assert len(drain_tiers(risers)) == EXPECTED_ROWS[name]
    assert drain_crossing_faults(risers) == []

    # EVERY ROW HOLDS BOTH SIDES, SO EVERY DRAIN RISER CROSSES BOTH GATES
    for riser in risers:
        if riser.net in ("DA", "DB"):
            assert sorted(net for net in riser.crossed if net in ("GA", "GB")) == ["GA", "GB"], riser


@pytest.mark.parametrize("order", [OLD_ORDER, SPLIT_ORDER], ids=["old", "split"])
@pytest.mark.parametrize("name", ["pair_cc", "folded_p_cc8"])
def test_planted_track_order_is_caught(kit, tmp_path, monkeypatch, order, name):
    monkeypatch.setattr(diff_pair, "tracks", lambda kind: [diff_pair.body(kind) if net == "body" else net
                                                            for net in order])
    gds, spice = tmp_path / "planted.gds", tmp_path / "planted.spice"
    diff_pair.generate(kit, PAIRS[name], str(gds), str(spice), "planted")
    problems = drain_crossing_faults(riser_crossings(gds, kit))
    assert any("0 own and 1 other" in problem for problem in problems), problems


@pytest.mark.parametrize("name", ONE_ROW)
def test_drain_risers_cross_the_same_gate_straps(kit, cells, name):
    risers = riser_crossings(cells[name][0], kit, layer_stack(kit)["landing"])
    assert drain_crossing_faults(risers) == []


@pytest.mark.parametrize("name", ["folded_n_cc8", "folded_p_id8"])
def test_mirrored_tiers_put_each_strap_as_near_the_drains(kit, cells, name):
    spaces = least_spaces(cells[name][0], kit, layer_stack(kit)["landing"], [("DA", "GB"), ("DB", "GA")])
    assert spaces[("DA", "GB")] == spaces[("DB", "GA")]


@pytest.mark.parametrize("name", ONE_ROW)
def test_one_row_puts_each_strap_as_near_the_drains(kit, cells, name):
    spaces = least_spaces(cells[name][0], kit, layer_stack(kit)["landing"], [("DA", "GB"), ("DB", "GA")])
    assert spaces[("DA", "GB")] == spaces[("DB", "GA")]


def straps_above(monkeypatch):
    """Both straps of a one-row pair above the row, as before the GB strap went under it."""
    plain = diff_pair.row_spec
    monkeypatch.setattr(diff_pair, "row_spec", lambda params, row_units, swapped=False, alone=False:
                        plain(params, row_units, swapped))


def test_planted_straps_above_one_row_are_caught(kit, tmp_path, monkeypatch):
    straps_above(monkeypatch)
    gds, spice = tmp_path / "planted.gds", tmp_path / "planted.spice"
    diff_pair.generate(kit, PAIRS["pair_cc"], str(gds), str(spice), "planted")
    landing = layer_stack(kit)["landing"]
    problems = drain_crossing_faults(riser_crossings(gds, kit, landing))
    assert any("1 own and 0 other" in problem for problem in problems), problems
    spaces = least_spaces(gds, kit, landing, [("DA", "GB"), ("DB", "GA")])
    assert spaces[("DA", "GB")] > spaces[("DB", "GA")]


@pytest.mark.parametrize("name", ONE_ROW)
def test_strap_under_the_row_takes_no_height(kit, monkeypatch, name):
    height = diff_pair.build(kit, PAIRS[name]).bbox_um()[3]
    straps_above(monkeypatch)
    assert height <= diff_pair.build(kit, PAIRS[name]).bbox_um()[3]


def riser(net, *crossed):
    return Riser(net, 1.0, 2.0, crossed)


def test_drain_crossings_equal_on_both_sides_pass():
    risers = [riser("DA", "VSS", "GA", "GB"), riser("DB", "VSS", "GA", "GB", "DA", "S"), riser("S", "GA")]
    assert drain_crossing_faults(risers) == []


@pytest.mark.parametrize("reverse", [False, True], ids=["a_first", "b_first"])
def test_drain_crossing_of_the_other_gate_alone_is_caught(reverse):
    risers = [riser("DA", "VSS", "GA"), riser("DB", "VSS", "GA", "DA")]
    problems = drain_crossing_faults(risers[::-1] if reverse else risers)
    assert problems == ["0 own and 1 other gate crossings: DB at x 1 y 2", "1 own and 0 other gate crossings: DA at x 1 y 2"]


@pytest.mark.parametrize("reverse", [False, True], ids=["a_first", "b_first"])
def test_one_more_gate_crossing_is_caught(reverse):
    risers = [riser("DA", "GA", "GB"), riser("DB", "GA", "GB", "GA")]
    problems = drain_crossing_faults(risers[::-1] if reverse else risers)
    assert problems == ["1 own and 1 other gate crossings: DA at x 1 y 2", "1 own and 2 other gate crossings: DB at x 1 y 2"]


def test_pair_without_drain_risers_of_a_side_fails():
    assert drain_crossing_faults([riser("DA", "GA", "GB"), riser("GB", "GA")]) == ["no drain riser of B"]
    assert drain_crossing_faults([]) == ["no drain riser of A", "no drain riser of B"]


# FAILING INPUTS

def test_missing_gds_raises(kit, tmp_path):
    with pytest.raises(FileNotFoundError):
        read_gds_devices(tmp_path / "absent.gds", kit)


def test_garbled_gds_raises(kit, tmp_path):
    with pytest.raises(ValueError):
        read_gds_devices(garbled(tmp_path, 130), kit)


def test_removed_strap_label_raises(kit, cells, tmp_path):
    path = perturbed(cells["pair_cc"][0], tmp_path / "unlabelled.gds", without_labels(kit, "GA"))
    with pytest.raises(ValueError, match="no label"):
        read_gds_devices(path, kit)


def test_cut_strap_raises(kit, cells, tmp_path):
    def cut_strap(layout, cell):
        straps = strap_boxes(layout, cell, kit)
        assert straps
        cell.shapes(layer_of(layout, kit, layer_stack(kit)["landing"])).erase(straps[0])

    path = perturbed(cells["pair_cc"][0], tmp_path / "cut.gds", cut_strap)
    with pytest.raises(ValueError, match="no label"):
        read_gds_devices(path, kit)


def test_joined_straps_raise(kit, cells, tmp_path):
    def join_straps(layout, cell):
        lower, upper = [shape.bbox() for shape in strap_boxes(layout, cell, kit)[:2]]
        left = max(lower.left, upper.left)
        bridge = db.Box(left, lower.bottom, left + lower.height(), upper.top)
        cell.shapes(layer_of(layout, kit, layer_stack(kit)["landing"])).insert(bridge)

    path = perturbed(cells["pair_cc"][0], tmp_path / "joined.gds", join_straps)
    with pytest.raises(ValueError, match="labelled GA, GB"):
        read_gds_devices(path, kit)


def test_netlist_without_kit_model_raises(kit, cells, tmp_path):
    text = cells["pair_cc"][1].read_text()
    model = kit.models["n"]
    assert model in text
    path = tmp_path / "foreign.spice"
    path.write_text(text.replace(model, "nokit_nfet", 1))
    with pytest.raises(ValueError, match="no single kit model"):
        read_spice_devices(path, kit)


def test_missing_netlist_raises(kit, tmp_path):
    with pytest.raises(FileNotFoundError):
        read_spice_devices(tmp_path / "absent.spice", kit)


def test_riser_crossings_of_a_missing_layout_fail(kit, tmp_path):
    with pytest.raises(FileNotFoundError):
        riser_crossings(tmp_path / "absent.gds", kit)


def test_riser_crossings_of_a_garbled_layout_fail(kit, tmp_path):
    with pytest.raises(ValueError):
        riser_crossings(garbled(tmp_path, 131), kit)


def test_unlabelled_track_fails_the_crossings(kit, cells, tmp_path):
    path = perturbed(cells["pair_cc"][0], tmp_path / "unlabelled.gds", without_labels(kit, "S"))
    with pytest.raises(ValueError, match="no label"):
        riser_crossings(path, kit)


def test_least_space_of_a_net_without_shapes_fails(kit, cells):
    with pytest.raises(ValueError, match="net GN has no"):
        least_spaces(cells["pair_cc"][0], kit, layer_stack(kit)["landing"], [("DA", "GN")])
