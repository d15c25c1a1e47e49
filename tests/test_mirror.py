import dataclasses
import math
import os
import re
import subprocess
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from ostprim import kits
from ostprim.kits.base import ParameterError
from ostprim.primitives import FAMILIES, mirror

from readback import compare, read_gds, read_gds_devices, read_spice_devices, spice_lines
from support import MODEL_DECKS, ROOT, folder_listing, numeric_ranges, params_for, read_toml, signoff_path, sweep_path

DECK = ROOT / "benches" / "mirror.sp"
LETTERS = {"IN": "I", "OUT": "O"}


def built(kit, params, folder, name="cell"):
    gds, spice = folder / f"{name}.gds", folder / f"{name}.spice"
    mirror.generate(kit, params, str(gds), str(spice), name)
    return gds, spice


def drain_of(device, tie):
    """I or O for the drain of a mirror finger, - for a dummy with both ends on the body."""
    others = [net for net in device.ends if net != tie]
    if not others:
        return "-"
    assert len(others) == 1 and device.ends.count(tie) == 1, device
    return LETTERS[others[0].rstrip("0123456789")]


def layout_rows(gds, kit, tie):
    """Drain letters of each row of gates, bottom row first, with every gate's centre."""
    rows = {}
    for device in read_gds_devices(gds, kit):
        rows.setdefault(device.y, []).append(device)
    return [(y, [(drain_of(device, tie), device.x) for device in sorted(found, key=lambda device: device.x)])
            for y, found in sorted(rows.items())]


def exchanged(text):
    return text.translate(str.maketrans("IO", "OI"))


# UNIT PLACEMENT

@pytest.mark.parametrize("counts, expected", [((1, 3), "OOIO"), ((3, 1), "IIOI")], ids=["in1_out3", "in3_out1"])
def test_unequal_counts_in_both_orders_are_placed(kit, out_dir, counts, expected):
    params = mirror.MirrorParams(w=1.0, l=0.3, input_units=counts[0], output_units=counts[1], pitch_um=20.0)
    assert mirror.units(params) == expected
    swapped = dataclasses.replace(params, input_units=counts[1], output_units=counts[0])
    assert mirror.units(swapped) == exchanged(expected)

    gds, spice = built(kit, params, out_dir)
    rows = layout_rows(gds, kit, "VSS")
    assert len(rows) == 1
    assert "".join(letter for letter, _ in rows[0][1]) == "-" + "".join(unit * 2 for unit in expected) + "-"
    assert Counter(device.ends for device in read_spice_devices(spice, kit)) == Counter(
        device.ends for device in read_gds_devices(gds, kit))


# Counts whose interdigitated sequence is mirror-symmetric, so both centroids can sit on the row centre
CENTRED = [(1, 2), (2, 1), (1, 4), (2, 4), (4, 2), (3, 4), (1, 8), (8, 1)]


def centroids(rows):
    """Centroid (x, y) of the I and O fingers and the centre of the gates of the rows."""
    places = {"I": [], "O": [], "all": []}
    for y, gates in rows:
        for letter, x in gates:
            places["all"].append((x, y))
            if letter != "-":
                places[letter].append((x, y))
    return {key: (sum(x for x, _ in found) / len(found), sum(y for _, y in found) / len(found))
            for key, found in places.items()}


def assert_centred(rows):
    found = centroids(rows)
    for letter in "IO":
        assert found[letter] == pytest.approx(found["all"], abs=1e-6), (letter, found)


@pytest.mark.parametrize("counts", CENTRED, ids=[f"in{i}_out{o}" for i, o in CENTRED])
def test_centroids_on_the_row_centre(kit, out_dir, counts):
    params = mirror.MirrorParams(w=0.6, l=0.15 if kit.name == "sky130" else 0.13, input_units=counts[0],
                                 output_units=counts[1], pitch_um=20.0)
    assert mirror.units(params) == mirror.units(params)[::-1]
    gds, _ = built(kit, params, out_dir)
    rows = layout_rows(gds, kit, "VSS")
    assert len(rows) == 1
    assert_centred(rows)


def two_power(count):
    return (count & -count).bit_length()


def test_sequence_is_symmetric_where_the_powers_of_two_differ():
    low, high, _ = mirror.UNITS
    for inputs in range(low, high + 1):
        for outputs in range(low, high + 1):
            sequence = mirror.units(mirror.MirrorParams(input_units=inputs, output_units=outputs))
            assert Counter(sequence) == {"I": inputs, "O": outputs}
            assert (sequence == sequence[::-1]) == (two_power(inputs) != two_power(outputs)), (inputs, outputs)


def test_tied_counts_stay_within_half_a_unit(kit, out_dir):
    params = mirror.MirrorParams(w=0.6, l=0.3, input_units=2, output_units=2, pitch_um=20.0)
    assert mirror.units(params) == "IOIO"
    gds, _ = built(kit, params, out_dir)
    (_, gates), = layout_rows(gds, kit, "VSS")
    unit = gates[3][1] - gates[1][1]
    found = centroids([(0.0, gates)])
    assert found["I"][0] == pytest.approx(found["all"][0] - unit / 2, abs=1e-6)
    assert found["O"][0] == pytest.approx(found["all"][0] + unit / 2, abs=1e-6)


# FOLDING

def diffusion_bottoms(gds, kit):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    poly = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layers["poly"])))
    diff = db.Region(cell.begin_shapes_rec(layout.find_layer(*kit.layers["diff"]))).merged()
    return sorted({polygon.bbox().bottom for polygon in diff.interacting(poly).each()})


@pytest.mark.parametrize("kind", mirror.KINDS)
def test_tiers_of_different_nets_have_one_height(kit, out_dir, kind):
    params = mirror.MirrorParams(kind=kind, w=1.0, l=1.0, input_units=1, output_units=2, pitch_um=9.0)
    assert mirror.rows(kit, params) == ["O", "I", "O"]
    gds, spice = built(kit, params, out_dir)
    bottoms = diffusion_bottoms(gds, kit)
    assert len(bottoms) == 3 and bottoms[2] - bottoms[1] == bottoms[1] - bottoms[0]
    rows = layout_rows(gds, kit, mirror.body(kind))
    assert ["".join(letter for letter, _ in gates) for _, gates in rows] == ["-OO-", "-II-", "-OO-"]
    assert_centred(rows)
    assert compare(gds, spice, kit, None, mirror.ports(kind), mirror.GLOBAL_NETS) == []


def test_prime_unit_count_folds_one_unit_a_row(kit, out_dir):
    params = mirror.MirrorParams(w=1.0, l=1.0, input_units=3, output_units=4, pitch_um=9.0)
    assert mirror.units(params) == "OIOIOIO"
    assert mirror.rows(kit, params) == list("OIOIOIO")
    gds, _ = built(kit, params, out_dir)
    bottoms = diffusion_bottoms(gds, kit)
    assert len(bottoms) == 7 and len({b - a for a, b in zip(bottoms, bottoms[1:])}) == 1
    assert_centred(layout_rows(gds, kit, "VSS"))


def test_tied_counts_fold_serpentine_onto_one_centre(kit, out_dir):
    params = mirror.MirrorParams(w=1.0, l=1.0, input_units=2, output_units=2, pitch_um=12.0)
    assert mirror.rows(kit, params) == ["IO", "OI"]
    gds, _ = built(kit, params, out_dir)
    assert_centred(layout_rows(gds, kit, "VSS"))


@pytest.mark.parametrize("kind", mirror.KINDS)
def test_unit_wider_than_the_pitch_is_refused(kit, out_dir, kind):
    params = mirror.MirrorParams(kind=kind, w=1.0, l=2.0, input_units=1, output_units=1, pitch_um=10.0)
    with pytest.raises(ParameterError, match=r"one unit .* over the pitch_um of 10\.0"):
        built(kit, params, out_dir)
    assert folder_listing(out_dir) == []
    built(kit, dataclasses.replace(params, pitch_um=mirror.PITCH_RANGE[1]), out_dir)


# Least L refused at a pitch, over W from the least to 5 um (and 0.29 um on SG13G2, whose dogbone is
# wider); None where no L up to the largest is refused
REFUSED_L = {
    ("sky130", "nmos"): {5.0: 0.275, 6.0: 0.525, 8.0: 1.025, 10.0: 1.525, 12.0: None},
    ("sky130", "pmos"): {5.0: 0.25, 6.0: 0.5, 8.0: 1.0, 10.0: 1.5, 12.0: 2.0},
    ("sg13g2", "nmos"): {5.0: 0.305, 6.0: 0.555, 8.0: 1.055, 10.0: 1.555, 12.0: None},
    ("sg13g2", "pmos"): {5.0: 0.21, 6.0: 0.46, 8.0: 0.96, 10.0: 1.46, 12.0: 1.96},
}
EVERY_L_FITS = {"sky130": 12.02, "sg13g2": 12.165}
REFUSAL_W = {"sky130": (0.42, 5.0), "sg13g2": (0.15, 0.29, 5.0)}


def refused(kit, params):
    try:
        mirror.rows(kit, params)
    except ParameterError as error:
        assert "pitch_um" in str(error)
        return True
    return False


@pytest.mark.parametrize("kind", mirror.KINDS)
def test_least_refused_l_at_each_pitch(kit, kind):
    for pitch, least in REFUSED_L[(kit.name, kind)].items():
        below = mirror.L_LARGEST if least is None else kit.snap(least - kit.grid)
        for w in REFUSAL_W[kit.name]:
            assert not refused(kit, mirror.MirrorParams(kind=kind, w=w, l=below, pitch_um=pitch)), (pitch, w)
        if least is not None:
            assert any(refused(kit, mirror.MirrorParams(kind=kind, w=w, l=least, pitch_um=pitch))
                       for w in REFUSAL_W[kit.name]), pitch


def test_every_l_fits_from_its_pitch(kit):
    widest = EVERY_L_FITS[kit.name]
    for kind in mirror.KINDS:
        for w in REFUSAL_W[kit.name]:
            assert not refused(kit, mirror.MirrorParams(kind=kind, w=w, l=mirror.L_LARGEST, pitch_um=widest))
    assert any(refused(kit, mirror.MirrorParams(kind=kind, w=w, l=mirror.L_LARGEST, pitch_um=kit.snap(widest - kit.grid)))
               for kind in mirror.KINDS for w in REFUSAL_W[kit.name])


def spine_centres(gds, kit):
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*kit.layers[kit.spine_layer])
    region = db.Region(layout.top_cell().begin_shapes_rec(index)).merged()
    return sorted((box.left + box.right) / 2 * layout.dbu for box in (polygon.bbox() for polygon in region.each()))


def test_spines_are_mirrored_about_the_centre(kit, out_dir):
    for kind in mirror.KINDS:
        assert mirror.spines(kind) == mirror.spines(kind)[::-1]
    params = mirror.MirrorParams(w=1.0, l=1.0, input_units=1, output_units=2, pitch_um=9.0)
    gds, _ = built(kit, params, out_dir)
    centres = spine_centres(gds, kit)
    assert len(centres) == len(mirror.spines("nmos"))
    assert [round(a + b, 4) for a, b in zip(centres, centres[::-1])] == [params.pitch_um] * len(centres)


@pytest.mark.parametrize("kind", mirror.KINDS)
def test_body_track_lies_between_in_and_out(kit, out_dir, kind):
    params = mirror.MirrorParams(kind=kind, w=1.0, l=0.3, input_units=1, output_units=2, pitch_um=10.0)
    gds, _ = built(kit, params, out_dir)
    _, labels, problems = read_gds(gds, kit)
    assert problems == []
    heights = sorted({(round(y, 4), net) for net, _, y in labels})
    assert [net for _, net in heights] == mirror.tracks(kind)
    order = mirror.tracks(kind)
    assert abs(order.index("IN") - order.index("OUT")) > 1


# RANGES

RANGE_CASES = [(kind, parameter, end) for kind in mirror.KINDS
               for parameter in ("w", "l", "input_units", "output_units", "pitch_um") for end in ("least", "largest")]


@pytest.mark.parametrize("kind, parameter, end", RANGE_CASES, ids=["-".join(case) for case in RANGE_CASES])
def test_value_just_past_an_end_is_refused(kit, out_dir, kind, parameter, end):
    low, high, step = numeric_ranges(kit, mirror, kind)[parameter]
    offsets = (step,) if parameter.endswith("units") else (step or kit.grid, 1e-6)
    for offset in offsets:
        value = low - offset if end == "least" else high + offset
        params = dataclasses.replace(params_for(mirror, kind=kind, pitch_um=mirror.PITCH_RANGE[1]), **{parameter: value})
        with pytest.raises(ParameterError) as caught:
            built(kit, params, out_dir)
        message = str(caught.value)
        assert re.search(rf"\b{parameter}\b", message) and f"{low:g}" in message and f"{high:g}" in message, message
        assert folder_listing(out_dir) == []


@pytest.mark.parametrize("kind, parameter, end", RANGE_CASES, ids=["-".join(case) for case in RANGE_CASES])
def test_end_value_is_drawn(kit, out_dir, kind, parameter, end):
    low, high, _ = numeric_ranges(kit, mirror, kind)[parameter]
    value = low if end == "least" else high
    if parameter == "pitch_um" and end == "least":
        base = params_for(mirror, kind=kind, w=kit.least_w[kind[0]], l=kit.least_l)
    else:
        base = params_for(mirror, kind=kind, pitch_um=mirror.PITCH_RANGE[1])
    built(kit, dataclasses.replace(base, **{parameter: value}), out_dir)
    assert folder_listing(out_dir) == ["cell.gds", "cell.spice"]


@pytest.mark.parametrize("parameter", ["input_units", "output_units"])
@pytest.mark.parametrize("value", [2.0, True, "2", None], ids=["float", "bool", "text", "none"])
def test_unit_count_that_is_no_whole_number_is_refused(kit, out_dir, parameter, value):
    with pytest.raises(ParameterError, match=rf"{parameter} must be a whole number in its range 1 to 8"):
        built(kit, dataclasses.replace(mirror.MirrorParams(), **{parameter: value}), out_dir)
    assert folder_listing(out_dir) == []


@pytest.mark.parametrize("parameter, value", [
    ("w", "1.0"), ("w", math.nan), ("w", True), ("l", math.inf), ("l", None), ("pitch_um", "10"), ("pitch_um", False),
], ids=["w-text", "w-nan", "w-bool", "l-inf", "l-none", "pitch_um-text", "pitch_um-bool"])
def test_garbled_size_is_refused(kit, out_dir, parameter, value):
    low, high, _ = numeric_ranges(kit, mirror, "nmos")[parameter]
    with pytest.raises(ParameterError, match=rf"{parameter} must be a finite number in its range {low:g} to {high:g}"):
        built(kit, dataclasses.replace(mirror.MirrorParams(), **{parameter: value}), out_dir)
    assert folder_listing(out_dir) == []


def test_kind_beside_the_options_is_refused(kit, out_dir):
    for value in ("NMOS", "pmos ", "tg", None):
        with pytest.raises(ParameterError, match="kind .* is not one of nmos, pmos"):
            built(kit, dataclasses.replace(mirror.MirrorParams(), kind=value), out_dir)
    assert folder_listing(out_dir) == []


def test_sg13g2_finger_off_its_step_is_refused(tmp_path):
    kit = kits.load("sg13g2")
    with pytest.raises(ParameterError, match=r"w = 0\.155 um: .*multiple of 10 nm"):
        built(kit, mirror.MirrorParams(w=0.155), tmp_path)
    assert folder_listing(tmp_path) == []
    built(kit, mirror.MirrorParams(w=0.16), tmp_path)


# SWEEP CELLS

def sweep_mirrors(kit_name):
    """(name, params, column count) of every mirror cell and mirror array of a kit's sweep."""
    description = read_toml(sweep_path(kit_name))
    points = {}
    for entry in description["cell"]:
        if entry["family"] == "current_mirror":
            values = {key: value for key, value in entry.items() if key not in ("name", "family")}
            points[entry["name"]] = mirror.MirrorParams(**values)
    found = [(name, params, 1) for name, params in points.items()]
    found += [(array["name"], points[array["of"]], array["count"]) for array in description.get("array", [])
              if array["of"] in points]
    return found


SWEEP_MIRRORS = [pytest.param(kit_name, name, params, count, id=f"{kit_name}-{name}")
                 for kit_name in kits.KITS for name, params, count in sweep_mirrors(kit_name)]


@pytest.fixture(scope="module")
def sweep_folders(tmp_path_factory):
    from ostprim import sweep
    folders = {}

    def build(kit_name):
        if kit_name not in folders:
            folders[kit_name] = tmp_path_factory.mktemp(f"mirror_sweep_{kit_name}")
            sweep.build(kit_name, str(sweep_path(kit_name)), str(folders[kit_name]))
        return folders[kit_name]
    return build


@pytest.mark.parametrize("kit_name", kits.KITS)
def test_sweep_holds_mirrors_and_a_folded_array(kit_name):
    found = sweep_mirrors(kit_name)
    names = [name for name, _, _ in found]
    assert "current_mirror_ref" in names and "current_mirror_ref_x3" in names
    kit = kits.load(kit_name)
    folded = [name for name, params, count in found if count > 1 and len(mirror.rows(kit, params)) > 1]
    assert folded, f"no abutted array of a folded mirror in the {kit_name} sweep"


@pytest.mark.parametrize("kit_name, name, params, count", SWEEP_MIRRORS)
def test_sweep_mirror_reads_back(sweep_folders, kit_name, name, params, count):
    kit = kits.load(kit_name)
    folder = sweep_folders(kit_name)
    gds, spice = folder / f"{name}.gds", folder / f"{name}.spice"
    order = []
    for column in range(count):
        order += [net if net in mirror.GLOBAL_NETS or count == 1 else f"{net}{column}" for net in mirror.ports(params.kind)]
    order = list(dict.fromkeys(order))
    assert compare(gds, spice, kit, params.pitch_um if count > 1 else None, order, mirror.GLOBAL_NETS) == []

    layout = read_gds_devices(gds, kit)
    netlist = read_spice_devices(spice, kit)
    assert Counter((d.polarity, d.w, d.l, d.gate, d.ends) for d in layout) == Counter(
        (d.polarity, d.w, d.l, d.gate, d.ends) for d in netlist)
    tie = mirror.body(params.kind)
    letters = Counter(drain_of(device, tie) for device in layout)
    rows = len(mirror.rows(kit, params))
    assert letters == {"I": 2 * params.input_units * count, "O": 2 * params.output_units * count, "-": 2 * rows * count}
    assert {device.polarity for device in layout} == {params.kind[0]}
    assert all(device.gate in (tie, "IN") or device.gate.startswith("IN") for device in layout)


def test_mirror_family_is_registered():
    assert FAMILIES["current_mirror"] == (mirror, mirror.MirrorParams)


# BENCH

def reference_point(kit_name):
    return next(params for name, params, _ in sweep_mirrors(kit_name) if name == "current_mirror_ref")


def deck_ratio():
    found = re.findall(r"^\.param\s+drawn_ratio\s*=\s*(\S+)\s*$", DECK.read_text(), re.MULTILINE | re.IGNORECASE)
    assert len(found) == 1, f"{DECK} defines drawn_ratio {len(found)} times"
    return float(found[0])


@pytest.mark.parametrize("kit_name", kits.KITS)
def test_deck_ratio_is_the_reference_cell_ratio(kit_name):
    assert deck_ratio() == mirror.ratio(reference_point(kit_name))


def test_deck_holds_no_size_and_no_kit():
    text = DECK.read_text().lower()
    assert "current_mirror_ref" in text
    for word in ("sky130", "sg13", "ihp", "nfet", "pfet", "nmos", "pmos"):
        assert word not in text, word
    assert not re.search(r"\b[wl]\s*=", text)


@pytest.mark.parametrize("kit_name", kits.KITS)
def test_signoff_measures_the_extracted_reference(kit_name):
    configuration = read_toml(signoff_path(kit_name))
    benches = [bench for bench in configuration.get("bench", []) if bench["name"] == "current_mirror"]
    assert benches == [{"name": "current_mirror", "deck": "benches/mirror.sp"}]
    cells = [cell for cell in configuration.get("cell", []) if cell["name"] == "current_mirror_ref"]
    assert cells and cells[0].get("parasitics") == "rc"


# BENCH ON NGSPICE
# The deck runs on the schematic of the reference with a current source from OUT to VSS
# added inside the cell, so that the error it must read is known exactly.


def tt_supply(kit_name):
    corners = read_toml(ROOT / "signoff" / f"primitives_{kit_name}.limits.toml")["corner"]
    return next(corner["vdd"] for corner in corners if corner["name"] == "tt")


def run_deck(kit_name, netlist, folder):
    """Figures that the deck prints on a netlist under the kit's typical models, and the log."""
    models = MODEL_DECKS[kit_name]
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    body = DECK.read_text().splitlines()[1:]
    lines = ["current mirror deck under test", f".lib {Path(root) / models['library']} {models['section']}",
             f".param vdd = {tt_supply(kit_name)}", f".include {netlist}"] + body
    (folder / "deck.cir").write_text("\n".join(lines) + "\n")
    spiceinit = (Path(root) / models["spiceinit"]).read_text() + "\n" if models["spiceinit"] else ""
    (folder / ".spiceinit").write_text(spiceinit + "set num_threads=1\nset rndseed=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1", **models["environment"])
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment, capture_output=True,
                            text=True)
    output = result.stdout + result.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", output, re.MULTILINE)}
    return figures, output


def reference_netlist(kit_name, folder, injected_pct=None):
    params = reference_point(kit_name)
    assert params.kind == "nmos"
    spice = built(kits.load(kit_name), params, folder, "current_mirror_ref")[1]
    if injected_pct is not None:
        lines = spice_lines(spice.read_text())
        current = injected_pct / 100 * mirror.ratio(params) * 1e-6
        lines.insert(-1, f"Iinjected OUT VSS {current:.6e}")
        spice.write_text("\n".join(lines) + "\n")
    return spice


@pytest.mark.ngspice
@pytest.mark.parametrize("kit_name, injected", [
    ("sky130", -1.01), ("sg13g2", 1.01), ("sg13g2", -1.01), ("sg13g2", 0.99), ("sg13g2", -0.99),
], ids=["sky130-under_past", "sg13g2-over_past", "sg13g2-under_past", "sg13g2-over_inside", "sg13g2-under_inside"])
def test_deck_reads_a_known_error(tmp_path, kit_name, injected):
    figures, output = run_deck(kit_name, reference_netlist(kit_name, tmp_path, injected), tmp_path)
    assert "ratio_error_pct" in figures, output[-2000:]
    # The schematic reference itself reads under 0.001 %.
    assert figures["error_signed_pct"] == pytest.approx(injected, abs=1e-3)
    assert figures["ratio_error_pct"] == pytest.approx(abs(injected), abs=1e-3)
    assert (figures["ratio_error_pct"] > 1) == (abs(injected) > 1)


@pytest.mark.ngspice
def test_deck_without_the_reference_cell_fails(tmp_path):
    netlist = reference_netlist("sg13g2", tmp_path)
    netlist.write_text(netlist.read_text().replace("current_mirror_ref", "other_mirror"))
    figures, output = run_deck("sg13g2", netlist, tmp_path)
    assert "ratio_error_pct" not in figures
    assert re.search(r"error|unknown subckt", output, re.IGNORECASE), output[-2000:]
