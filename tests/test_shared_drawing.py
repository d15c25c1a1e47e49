import klayout.db as db
import pytest

from ostprim.block import Block, copy_shapes, marker_keys
from ostprim.kits.base import Kit, ParameterError
from ostprim.kits.sg13g2 import Sg13g2
from ostprim.kits.sky130 import Sky130


def boxes(block, key):
    return sorted((box.left, box.bottom, box.right, box.top)
                  for box in (shape.bbox() for shape in block.cell.shapes(block.layer(key)).each()))


# KIT METHODS SHARED BY BOTH KITS

@pytest.mark.parametrize("name", ["contact_stack", "gate_centre", "gate_pad_width", "tap_ring"])
def test_both_kits_draw_with_the_base_method(name):
    assert name in vars(Kit)
    assert name not in vars(Sky130) and name not in vars(Sg13g2)


def test_contact_stack_centres_the_cuts(kit):
    assert kit.contact_stack(0.0, 1.0, 0.17, 0.17, 0.04) == pytest.approx([0.075, 0.415, 0.755])
    assert kit.contact_stack(0.0, 0.2, 0.17, 0.17, 0.04) == pytest.approx([0.015])


# L and pad width in um, below, at and above the pad of each kit
PADS = {"sky130": [(0.15, 0.27), (0.155, 0.275), (0.27, 0.27), (0.5, 0.5)],
        "sg13g2": [(0.13, 0.30), (0.135, 0.305), (0.30, 0.30), (0.5, 0.5)]}


def test_gate_pad_keeps_both_edges_on_the_grid(kit):
    for l, pad in PADS[kit.name]:
        assert kit.gate_pad_width(l) == pytest.approx(pad), l


def test_gate_centre_leans_left_on_an_odd_length(kit):
    assert kit.gate_centre(1.0, 0.2) == pytest.approx(1.1)
    assert kit.gate_centre(1.0, 0.15) == pytest.approx(1.075)
    assert kit.gate_centre(1.0, 0.145) == pytest.approx(1.07)


@pytest.mark.parametrize("w, l", [("least", "under"), ("under", "least"), ("least", "off")])
def test_finger_past_a_limit_fails_on_both_kits(kit, w, l):
    least_w = kit.least_w["n"]
    width = {"least": least_w, "under": kit.snap(least_w - kit.grid)}[w]
    length = {"least": kit.least_l, "under": kit.snap(kit.least_l - kit.grid), "off": kit.least_l + kit.grid / 2}[l]
    kit.check_finger("n", least_w, kit.least_l)
    with pytest.raises(ParameterError):
        kit.check_finger("n", width, length)


# SHAPE COPY

def source_block(kit):
    block = Block(kit, "source")
    block.box("met1", 0.0, 0.0, 1.0, 0.5)
    block.box("boundary", 0.0, 0.0, 2.0, 2.0)
    block.port("A", "met1", (0.0, 0.0, 1.0, 0.5))
    return block


def test_copy_shifts_shapes_and_leaves_out_the_skipped_layers(kit):
    source = source_block(kit)
    target = Block(kit, "target")
    copy_shapes(source, target, db.Trans(1000, 2000), marker_keys(kit) + ("boundary",))
    assert boxes(target, "met1") == [(1000, 2000, 2000, 2500)]
    for key in ("met1_pin", "met1_label", "boundary"):
        assert boxes(target, key) == []
    assert boxes(source, "met1") == [(0, 0, 1000, 500)]


def test_copy_keeps_a_layer_that_is_not_skipped(kit):
    source = source_block(kit)
    target = Block(kit, "target")
    copy_shapes(source, target, db.Trans(0, 0), marker_keys(kit))
    assert boxes(target, "boundary") == [(0, 0, 2000, 2000)]
    assert boxes(target, "met1_pin") == []


def test_marker_keys_are_the_pins_and_labels(kit):
    keys = marker_keys(kit)
    assert "met1_pin" in keys and "met1_label" in keys
    assert all(key.endswith(("_pin", "_label")) for key in keys)
    assert "met1" not in keys and "boundary" not in keys
