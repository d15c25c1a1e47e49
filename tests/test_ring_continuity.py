import io
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from ostprim import kits, sweep
from ostprim.checks import ring_continuity as continuity
from ostprim.checks.ring_continuity import CheckError
from ostprim.primitives import guard_ring

from support import CASES, ROOT

RING_CASES = CASES / "rings"
PLACE = re.compile(r"at \((-?\d+\.\d+), (-?\d+\.\d+)\) um")
GUARDS = {"ptap": dict(family="switch", kind="nmos", w=1.2, l=0.3, pitch_um=6.0),
          "nwell": dict(family="switch", kind="pmos", w=1.2, l=0.3, pitch_um=6.0)}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    made = {}

    def get(kit_name, kind):
        if (kit_name, kind) not in made:
            kit = kits.load(kit_name)
            folder = tmp_path_factory.mktemp(f"ring_{kit_name}_{kind}")
            params = guard_ring.GuardRingParams(kind=kind, pitch_um=12.0, guards=GUARDS[kind])
            guard_ring.generate(kit, params, str(folder / "ring.gds"), str(folder / "ring.spice"), "ring")
            made[kit_name, kind] = (folder / "ring.gds", guard_ring.rings(kit, params)[0])
        return made[kit_name, kind]
    return get


def faults_of(path, kit, ring, name="ring"):
    layout, cell = continuity.load_cell(str(path), name)
    return continuity.check_ring(layout, cell, kit, ring)


def places(faults):
    return [(float(x), float(y)) for fault in faults for x, y in PLACE.findall(fault)]


# PLANTED BREAKS
# Each edits a copy of a generated layout.

def edited(source, target, edit):
    layout = db.Layout()
    layout.read(str(source))
    result = edit(layout, layout.cell("ring"))
    layout.write(str(target))
    return result


def shapes(layout, cell, kit, key):
    return cell.shapes(layout.layer(*kit.layers[key]))


def remove_nearest(layout, cell, kit, key, point):
    """Delete the shape of a layer whose centre is nearest a point in um; return that centre."""
    dbu = layout.dbu
    found = shapes(layout, cell, kit, key)

    def distance(shape):
        centre = shape.bbox().center()
        return (centre.x * dbu - point[0]) ** 2 + (centre.y * dbu - point[1]) ** 2
    target = min(found.each(), key=distance)
    centre = target.bbox().center()
    found.erase(target)
    return centre.x * dbu, centre.y * dbu


def cut_away(layout, cell, kit, keys, box):
    """Remove every shape of these layers inside a box in um."""
    window = db.Region(db.Box(*(round(value / layout.dbu) for value in box)))
    for key in keys:
        found = shapes(layout, cell, kit, key)
        kept = db.Region(found) - window
        found.clear()
        found.insert(kept)


def band_middles(ring):
    """Middle of the ring's bottom side and of its left side, in um."""
    (x1, y1, x2, y2), (ox1, oy1, _, _) = ring.inner, ring.outer
    return ((x1 + x2) / 2, (oy1 + y1) / 2), ((ox1 + x1) / 2, (y1 + y2) / 2)


def cut_layers(kit):
    return [(key, name, spacing) for key, name, spacing in kit.ring_loops if spacing]


def loop_layers(kit):
    return [(key, name) for key, name, _ in kit.ring_loops]


# CLOSED RINGS

@pytest.mark.parametrize("kind", guard_ring.KINDS)
def test_closed_ring_passes(kit, built, kind):
    gds, ring = built(kit.name, kind)
    assert faults_of(gds, kit, ring) == []


# CUTS

@pytest.mark.parametrize("kind", guard_ring.KINDS)
@pytest.mark.parametrize("side", ["bottom", "left"])
def test_one_cut_removed_opens_its_layer(kit, built, tmp_path, kind, side):
    gds, ring = built(kit.name, kind)
    bottom, left = band_middles(ring)
    for key, name, spacing in cut_layers(kit):
        target = tmp_path / f"{key}.gds"
        removed = edited(gds, target, lambda layout, cell: remove_nearest(layout, cell, kit, key,
                                                                            bottom if side == "bottom" else left))
        faults = faults_of(target, kit, ring)
        assert [fault.split(" at ")[0] for fault in faults] == [f"ring open on {name}"], faults
        (x, y), = places(faults)
        along, across = (x, removed[0]) if side == "bottom" else (y, removed[1])
        size = dict((cut, size) for cut, size, _, _ in kit.ring_cut_rules)[key]
        assert abs(along - across) <= size / 2 + 0.001, (faults, removed)


@pytest.mark.parametrize("kind", guard_ring.KINDS)
def test_corner_cut_removed_opens_its_layer(kit, built, tmp_path, kind):
    gds, ring = built(kit.name, kind)
    ox1, oy1 = ring.outer[:2]
    for key, name, _ in cut_layers(kit):
        target = tmp_path / f"{key}.gds"
        edited(gds, target, lambda layout, cell: remove_nearest(layout, cell, kit, key, (ox1, oy1)))
        faults = faults_of(target, kit, ring)
        assert [fault.split(" at ")[0] for fault in faults] == [f"ring open on {name}"], faults
        (x, y), = places(faults)
        assert x < ring.inner[0] and y < ring.inner[1]


@pytest.mark.parametrize("steps, closed", [(2, True), (3, False)], ids=["gap-at-the-limit", "gap-just-past"])
def test_cut_gap_just_past_the_grown_reach_opens(kit, built, tmp_path, steps, closed):
    # Cuts grow by half their spacing and one grid step, so a gap of two steps over the
    # spacing still joins and one of three steps does not.
    gds, ring = built(kit.name, "ptap")
    bottom, _ = band_middles(ring)
    key, name, _ = cut_layers(kit)[0]

    def move(layout, cell):
        found = shapes(layout, cell, kit, key)
        dbu = layout.dbu
        target = min(found.each(), key=lambda shape: abs(shape.bbox().center().x * dbu - bottom[0])
                     + abs(shape.bbox().center().y * dbu - bottom[1]))
        box = target.bbox().moved(round(steps * kit.grid / dbu), 0)
        found.erase(target)
        found.insert(box)
    target = tmp_path / "moved.gds"
    edited(gds, target, move)
    faults = faults_of(target, kit, ring)
    assert faults == [] if closed else [fault.split(" at ")[0] for fault in faults] == [f"ring open on {name}"]


# SIDES AND LAYERS

@pytest.mark.parametrize("kind", guard_ring.KINDS)
def test_missing_side_opens_every_layer(kit, built, tmp_path, kind):
    gds, ring = built(kit.name, kind)
    (x1, y1, _, y2), (ox1, _, _, _) = ring.inner, ring.outer
    keys = [key for key, _ in loop_layers(kit)]
    target = tmp_path / "side.gds"
    edited(gds, target, lambda layout, cell: cut_away(layout, cell, kit, keys, (ox1 - 1, y1, x1, y2)))
    faults = faults_of(target, kit, ring)
    for _, name in loop_layers(kit):
        mine = [fault for fault in faults if fault.startswith(f"ring open on {name} at")]
        assert any(x < x1 and y1 < y < y2 for x, y in places(mine)), (name, faults)


@pytest.mark.parametrize("kind", guard_ring.KINDS)
def test_ring_closed_on_metal_but_not_on_tap_fails(kit, built, tmp_path, kind):
    gds, ring = built(kit.name, kind)
    (x, y), _ = band_middles(ring)
    target = tmp_path / "tap.gds"
    edited(gds, target, lambda layout, cell: cut_away(layout, cell, kit, [kit.ring_tap],
                                                      (x - 0.1, ring.outer[1] - 1, x + 0.1, ring.inner[1])))
    faults = faults_of(target, kit, ring)
    tap_name = loop_layers(kit)[0][1]
    assert [fault.split(" at ")[0] for fault in faults] == [f"ring open on {tap_name}"], faults
    assert places(faults) == [(pytest.approx(x, abs=0.001), pytest.approx(y, abs=0.001))]


def test_metal_gap_of_one_database_unit_fails(kit, built, tmp_path):
    gds, ring = built(kit.name, "ptap")
    (x, _), _ = band_middles(ring)
    target = tmp_path / "metal.gds"
    edited(gds, target, lambda layout, cell: cut_away(layout, cell, kit, ["met1"],
                                                      (x, ring.outer[1] - 1, x + 0.001, ring.inner[1])))
    metal = dict((key, name) for key, name in loop_layers(kit))["met1"]
    assert [fault.split(" at ")[0] for fault in faults_of(target, kit, ring)] == [f"ring open on {metal}"]


def test_layer_left_out_fails(kit, built, tmp_path):
    gds, ring = built(kit.name, "ptap")
    key, name, _ = cut_layers(kit)[0]
    target = tmp_path / "none.gds"
    edited(gds, target, lambda layout, cell: shapes(layout, cell, kit, key).clear())
    assert faults_of(target, kit, ring) == [f"ring open on {name}: nothing drawn in its band"]


def test_stray_piece_in_the_band_fails(kit, built, tmp_path):
    gds, ring = built(kit.name, "ptap")
    x1, y1 = ring.inner[:2]

    def stray(layout, cell):
        box = (x1 - 0.05, y1 + 1.0, x1 - 0.01, y1 + 1.5)  # between the box and the ring
        shapes(layout, cell, kit, "met1").insert(db.Box(*(round(value / layout.dbu) for value in box)))
    target = tmp_path / "stray.gds"
    edited(gds, target, stray)
    faults = faults_of(target, kit, ring)
    assert len(faults) == 2 and all("2 pieces that do not join" in fault for fault in faults), faults


def test_hole_in_the_band_fails(kit, built, tmp_path):
    gds, ring = built(kit.name, "ptap")
    _, (x, y) = band_middles(ring)
    target = tmp_path / "hole.gds"
    edited(gds, target, lambda layout, cell: cut_away(layout, cell, kit, ["met1"], (x - 0.05, y, x + 0.05, y + 0.1)))
    faults = faults_of(target, kit, ring)
    assert len(faults) == 2 and all("has 2 holes in its band" in fault for fault in faults), faults


# KIND

@pytest.mark.parametrize("drawn, expected, words", [
    ("nwell", "ptap", ["outside the p implant", "in the well"]),
    ("ptap", "nwell", ["outside the well", "under the p implant"]),
], ids=["n-well-ring-expected-p-tap", "p-tap-ring-expected-n-well"])
def test_ring_of_the_wrong_kind_fails(kit, built, drawn, expected, words):
    gds, ring = built(kit.name, drawn)
    faults = faults_of(gds, kit, ring._replace(kind=expected))
    assert [word for word in words if any(word in fault for fault in faults)] == words, faults
    assert all(fault.startswith(f"tap of the {expected} ring") for fault in faults)


@pytest.mark.parametrize("kind, key, words", [("ptap", "ring_well", "in the well"),
                                              ("nwell", "ring_p_implant", "under the p implant")])
def test_part_of_the_tap_of_the_wrong_kind_fails(kit, built, tmp_path, kind, key, words):
    gds, ring = built(kit.name, kind)
    (x, y), _ = band_middles(ring)

    def cover(layout, cell):
        box = (x - 0.5, ring.outer[1], x + 0.5, ring.inner[1])
        shapes(layout, cell, kit, getattr(kit, key)).insert(db.Box(*(round(value / layout.dbu) for value in box)))
    target = tmp_path / "kind.gds"
    edited(gds, target, cover)
    faults = faults_of(target, kit, ring)
    assert len(faults) == 1 and words in faults[0], faults
    (px, _), = places(faults)
    assert px == pytest.approx(x, abs=0.01)


def test_ring_of_no_known_kind_cannot_be_checked(kit, built):
    gds, ring = built(kit.name, "ptap")
    with pytest.raises(CheckError, match="neither ptap nor nwell"):
        faults_of(gds, kit, ring._replace(kind="ntap"))


def test_ring_whose_outer_edge_misses_its_box_cannot_be_checked(kit, built):
    gds, ring = built(kit.name, "ptap")
    x1, y1, x2, y2 = ring.inner
    with pytest.raises(CheckError, match="does not hold its box"):
        faults_of(gds, kit, ring._replace(outer=(x1 + 0.1, y1 - 1, x2 + 1, y2 + 1)))


# INPUTS

def test_missing_layout_fails(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        continuity.load_cell(str(tmp_path / "ring.gds"), "ring")


@pytest.mark.parametrize("content", ["junk", "truncated"])
def test_garbled_layout_fails(kit, built, tmp_path, content):
    gds, _ = built(kit.name, "ptap")
    data = gds.read_bytes()
    path = tmp_path / "ring.gds"
    path.write_bytes(b"this is no stream file\n" * 20 if content == "junk" else data[:len(data) // 2])
    with pytest.raises(CheckError, match="cannot be read"):
        continuity.load_cell(str(path), "ring")


def test_layout_without_the_cell_fails(kit, built):
    gds, _ = built(kit.name, "ptap")
    with pytest.raises(CheckError, match="holds no cell guard_ring_ref"):
        continuity.load_cell(str(gds), "guard_ring_ref")


@pytest.mark.parametrize("spans", [[(5, 8), (0, 3)], [(0, 3), (5, 8)]], ids=["later-first", "earlier-first"])
def test_gaps_do_not_depend_on_the_order_of_the_pieces(spans):
    assert continuity.gaps(spans, 0, 10) == [(3, 5), (8, 10)]
    assert continuity.gaps(spans + [(2, 9)], 0, 10) == [(9, 10)]
    assert continuity.gaps([(-1, 11)] + spans, 0, 10) == []


# COMMAND LINE

def command(*arguments):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run([sys.executable, "-m", "ostprim", "check", "rings", *arguments], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


@pytest.fixture
def sweep_build(tmp_path):
    def get(kit_name):
        folder = tmp_path / kit_name
        sweep.build(kit_name, str(RING_CASES / "sweep.toml"), str(folder))
        return folder
    return get


def test_command_passes_a_clean_build(kit, sweep_build):
    folder = sweep_build(kit.name)
    status, out, err = command("--kit", kit.name, "--sweep", str(RING_CASES / "sweep.toml"), "--build", str(folder))
    assert status == 0, out + err
    lines = out.splitlines()
    assert [line.split(":")[0] for line in lines[:-1]] == ["ring_p ring 1 of 1 (ptap)", "ring_n ring 1 of 1 (nwell)",
                                                           "ring_p_x2 ring 1 of 2 (ptap)", "ring_p_x2 ring 2 of 2 (ptap)"]
    assert all(": closed on " in line for line in lines[:-1])
    assert lines[-1] == "4 rings in 3 cells checked, 0 failed"


def test_command_fails_a_broken_build_naming_cell_ring_and_place(kit, sweep_build):
    folder = sweep_build(kit.name)
    points, _ = sweep.read(str(RING_CASES / "sweep.toml"))
    _, _, params = sweep.params_of(next(point for point in points if point["name"] == "ring_p"))
    ring = guard_ring.rings(kit, params)[0]
    (x, y), _ = band_middles(ring)
    key, name, _ = cut_layers(kit)[0]
    layout = db.Layout()
    layout.read(str(folder / "ring_p_x2.gds"))
    removed = remove_nearest(layout, layout.cell("ring_p_x2"), kit, key, (x + params.pitch_um, y))
    layout.write(str(folder / "ring_p_x2.gds"))
    status, out, err = command("--kit", kit.name, "--sweep", str(RING_CASES / "sweep.toml"), "--build", str(folder))
    assert status == 1, out + err
    assert "ring_p_x2 ring 2 of 2 (ptap): FAILED, 1 fault" in out
    broken = [line.strip() for line in out.splitlines() if line.startswith("    ")]
    assert len(broken) == 1 and broken[0].startswith(f"ring_p_x2 ring 2: ring open on {name} at ("), broken
    (px, py), = places(broken)
    assert abs(px - removed[0]) < 0.2 and abs(py - removed[1]) < 0.3
    assert out.splitlines()[-1] == "4 rings in 3 cells checked, 1 failed"


@pytest.mark.parametrize("case, words", [
    ("missing", "ring_n: the layout"), ("garbled", "cannot be read"), ("renamed", "holds no cell ring_n"),
])
def test_command_fails_on_a_bad_layout(kit, sweep_build, case, words):
    folder = sweep_build(kit.name)
    path = folder / "ring_n.gds"
    if case == "missing":
        path.unlink()
    elif case == "garbled":
        path.write_bytes(path.read_bytes()[:100])
    else:
        layout = db.Layout()
        layout.read(str(path))
        layout.cell("ring_n").name = "other"
        layout.write(str(path))
    status, out, err = command("--kit", kit.name, "--sweep", str(RING_CASES / "sweep.toml"), "--build", str(folder))
    assert status == 2 and words in err and out == "", out + err


@pytest.mark.parametrize("case, words", [
    (CASES / "garbled_syntax.toml", "cannot read"), (RING_CASES / "no_ring.toml", "no cell of the sweep"),
    (RING_CASES / "refused_point.toml", "cell ring_too_wide: a nwell ring around the diff_pair of guards"),
    (RING_CASES / "guards_nothing.toml", "cell ring_alone: parameters guards of guard_ring are not given"),
    (RING_CASES / "absent.toml", "cannot read"), (CASES / "not_utf8.toml", "it is not UTF-8 text (byte 0xb5"),
], ids=["garbled", "no-ring", "refused-point", "guards-nothing", "absent", "not-utf8"])
def test_command_fails_on_a_sweep_it_cannot_use(kit, tmp_path, case, words):
    status, out, err = command("--kit", kit.name, "--sweep", str(case), "--build", str(tmp_path))
    assert status == 2 and words in err and out == "", out + err


def test_command_fails_on_an_unknown_kit(tmp_path):
    status, out, err = command("--kit", "nokit", "--sweep", str(RING_CASES / "sweep.toml"), "--build", str(tmp_path))
    assert status == 2 and "nokit" in err


def test_run_writes_to_the_streams_it_is_given(kit, sweep_build):
    folder = sweep_build(kit.name)
    out, errors = io.StringIO(), io.StringIO()
    assert continuity.run(kit.name, str(RING_CASES / "sweep.toml"), str(folder), out, errors) == 0
    assert errors.getvalue() == "" and out.getvalue().count("\n") == 5


def test_array_of_no_cell_of_the_sweep_cannot_be_checked(kit):
    with pytest.raises(CheckError, match="array mirror_ref_x3 no cell of the sweep"):
        continuity.expected(kit, str(CASES / "array_unknown_cell.toml"))
