import random

import klayout.db as db
import pytest

from ostprim import kits
from ostprim.primitives import diff_pair, switch

from readback import layer_stack, read_gds_devices, read_spice_devices, side_centroids, side_summary

PAIR_SIZE = ((2.3, 0.35),)


@pytest.fixture(scope="module", params=kits.KITS)
def kit_cells(request, tmp_path_factory):
    """Each kit with its pairs and transmission gate, built once a module."""
    kit = kits.load(request.param)
    folder = tmp_path_factory.mktemp(f"side_readback_{kit.name}")
    points = {
        "pair_cc": (diff_pair, diff_pair.DiffPairParams()),
        "pair_id": (diff_pair, diff_pair.DiffPairParams(pattern="interdigitated")),
        "switch_tg": (switch, switch.SwitchParams(kind="tg")),
    }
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
    """Gate straps above the row on the layer that the contacts land on, lowest first."""
    stack = layer_stack(kit)
    poly = db.Region(cell.shapes(layer_of(layout, kit, "poly")))
    diff = db.Region(cell.shapes(layer_of(layout, kit, "diff")))
    gate_contacts = db.Region(cell.shapes(layer_of(layout, kit, stack["contact"]))).overlapping(poly)
    top = diff.bbox().top
    straps = []
    for shape in cell.shapes(layer_of(layout, kit, stack["landing"])).each():
        box = shape.bbox()
        if box.bottom > top and box.width() > box.height() and not gate_contacts.interacting(db.Region(box)).is_empty():
            straps.append(shape)
    return sorted(straps, key=lambda shape: shape.bbox().bottom)


def perturbed(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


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


# FAILING INPUTS

def test_missing_gds_raises(kit, tmp_path):
    with pytest.raises(FileNotFoundError):
        read_gds_devices(tmp_path / "absent.gds", kit)


def test_garbled_gds_raises(kit, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    with pytest.raises(ValueError):
        read_gds_devices(path, kit)


def test_removed_strap_label_raises(kit, cells, tmp_path):
    def remove_label(layout, cell):
        shapes = cell.shapes(layer_of(layout, kit, kit.track_layer + "_label"))
        labels = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == "GA"]
        assert labels
        for shape in labels:
            shapes.erase(shape)

    path = perturbed(cells["pair_cc"][0], tmp_path / "unlabelled.gds", remove_label)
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
