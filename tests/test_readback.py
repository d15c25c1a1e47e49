import shutil
import types

import klayout.db as db
import pytest

from ostprim import kits, sweep
from ostprim.primitives import FAMILIES, diff_pair, mirror, switch

from readback import (_gate_size, compare, layer_stack, read_gds, read_gds_devices, read_spice, scaled,
                      spice_lines, track_order)
from support import read_toml, sweep_names, sweep_path
from test_cap_array import sweep_caps

# MIM arrays, alone or in a ring, are read back by their own suite, whose reader follows the plates.
CAP_CELLS = {(kit_name, name) for kit_name, name in sweep_caps()}
SWEEP_CELLS = [(kit_name, name) for kit_name in kits.KITS for name in sweep_names(kit_name)
               if (kit_name, name) not in CAP_CELLS]

EXTRA_POINTS = {
    "extra_switch_p_long": (switch, switch.SwitchParams(kind="pmos", w=4.0, l=0.8, pitch_um=10.0)),
    "extra_switch_tg_mid": (switch, switch.SwitchParams(kind="tg", w=1.5, l=0.3, pitch_um=15.0)),
    "extra_diff_pair_n_cc4": (diff_pair, diff_pair.DiffPairParams(kind="nmos", w=2.37, l=0.2, fingers=4,
                                                                  pattern="common_centroid", pitch_um=12.0)),
    "extra_diff_pair_p_id6": (diff_pair, diff_pair.DiffPairParams(kind="pmos", w=0.6, l=0.8, fingers=6,
                                                                  pattern="interdigitated", pitch_um=20.0)),
    "extra_mirror_n_in3_out5": (mirror, mirror.MirrorParams(kind="nmos", w=1.37, l=0.65, input_units=3, output_units=5,
                                                            pitch_um=11.0)),
    "extra_mirror_p_in4_out1": (mirror, mirror.MirrorParams(kind="pmos", w=3.0, l=1.2, input_units=4, output_units=1,
                                                            pitch_um=14.0)),
}


def declared(kit_name, name):
    """Column pitch (None for a single cell) and declared port order of a sweep cell."""
    description = read_toml(sweep_path(kit_name))
    arrays = {array["name"]: array for array in description.get("array", [])}
    array = arrays.get(name)
    source_name = array["of"] if array else name
    source = next(cell for cell in description["cell"] if cell["name"] == source_name)
    module, params_class = FAMILIES[source["family"]]
    params = params_class(**{key: value for key, value in source.items() if key not in ("name", "family")})
    if hasattr(module, "global_nets"):
        ports, nets = module.ports(kits.load(kit_name), params), module.global_nets(params)
    else:
        ports, nets = module.ports(params.kind), module.GLOBAL_NETS
    if not array:
        return None, ports, nets
    order = []
    for index in range(array["count"]):
        order += [net if net in nets else f"{net}{index}" for net in ports]
    return params.pitch_um, list(dict.fromkeys(order)), nets


@pytest.fixture(scope="module")
def built_sweeps(tmp_path_factory):
    built = {}

    def build(kit_name):
        if kit_name not in built:
            folder = tmp_path_factory.mktemp(f"sweep_{kit_name}")
            sweep.build(kit_name, str(sweep_path(kit_name)), str(folder))
            built[kit_name] = folder
        return built[kit_name]
    return build


# SWEEP AND EXTRA POINTS

@pytest.mark.parametrize("kit_name, name", SWEEP_CELLS)
def test_sweep_cell_layout_matches_netlist(built_sweeps, kit_name, name):
    folder = built_sweeps(kit_name)
    kit = kits.load(kit_name)
    pitch, order, several = declared(kit_name, name)
    assert compare(folder / f"{name}.gds", folder / f"{name}.spice", kit, pitch, order, several) == []


@pytest.mark.parametrize("name", EXTRA_POINTS)
def test_extra_point_layout_matches_netlist(kit, out_dir, name):
    module, params = EXTRA_POINTS[name]
    module.generate(kit, params, str(out_dir / f"{name}.gds"), str(out_dir / f"{name}.spice"), name)
    assert compare(out_dir / f"{name}.gds", out_dir / f"{name}.spice", kit, None, module.ports(params.kind),
                   module.GLOBAL_NETS) == []


# PERTURBED NETLISTS

def wider_first_device(lines):
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens[0][0].lower() in "xm":
            lines[index] = " ".join(f"w={scaled(t[2:], 2)}" if t.lower().startswith("w=") else t for t in tokens)
            return lines


def longer_last_device(lines):
    for index in reversed(range(len(lines))):
        tokens = lines[index].split()
        if tokens[0][0].lower() in "xm":
            lines[index] = " ".join(f"l={scaled(t[2:], 2)}" if t.lower().startswith("l=") else t for t in tokens)
            return lines


def dropped_device(lines):
    index = next(i for i, line in enumerate(lines) if line[0].lower() in "xm")
    return lines[:index] + lines[index + 1:]


def swapped_ports(lines):
    index = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    tokens = lines[index].split()
    tokens[2], tokens[3] = tokens[3], tokens[2]
    lines[index] = " ".join(tokens)
    return lines


def renamed_port(lines):
    index = next(i for i, line in enumerate(lines) if line.lower().startswith(".subckt"))
    lines[index] = lines[index].replace(" A ", " AX ", 1) if " A " in lines[index] else lines[index] + "X"
    return lines


PERTURBATIONS = {
    "wider": (wider_first_device, "W="),
    "longer": (longer_last_device, "L="),
    "dropped": (dropped_device, "device count"),
    "swapped": (swapped_ports, "port order"),
    "renamed": (renamed_port, "port set"),
}


@pytest.mark.parametrize("perturbation", PERTURBATIONS)
@pytest.mark.parametrize("module, params", [
    (switch, switch.SwitchParams(kind="tg")),
    (diff_pair, diff_pair.DiffPairParams()),
    (mirror, mirror.MirrorParams()),
], ids=["switch", "diff_pair", "current_mirror"])
def test_perturbed_netlist_is_reported(kit, out_dir, tmp_path, module, params, perturbation):
    gds, spice = out_dir / "cell.gds", out_dir / "cell.spice"
    module.generate(kit, params, str(gds), str(spice), "cell")
    order = module.ports(params.kind)
    assert compare(gds, spice, kit, None, order, module.GLOBAL_NETS) == []

    edit, expected = PERTURBATIONS[perturbation]
    copy = tmp_path / "perturbed.spice"
    shutil.copy(spice, copy)
    copy.write_text("\n".join(edit(spice_lines(copy.read_text()))) + "\n")
    problems = compare(gds, copy, kit, None, order, module.GLOBAL_NETS)
    assert any(expected in problem for problem in problems), problems


# HELPERS

def test_track_order_does_not_depend_on_label_order():
    labels = [("VSS", 0.26, 6.4), ("A", 0.61, 3.6), ("VSS", 9.74, 6.4), ("GN", 0.26, 4.4), ("Y", 0.61, 4.0)]
    assert track_order(labels) == (["A", "Y", "GN", "VSS"], [])
    assert track_order(labels[::-1]) == (["A", "Y", "GN", "VSS"], [])


def test_track_order_reads_columns_from_the_left():
    labels = [("A1", 10.61, 3.6), ("VSS", 0.26, 6.4), ("A0", 0.61, 3.6), ("Y1", 10.61, 4.0), ("Y0", 0.61, 4.0),
              ("VSS", 19.74, 6.4)]
    assert track_order(labels, 10.0) == (["A0", "Y0", "VSS", "A1", "Y1"], [])
    assert track_order(labels[::-1], 10.0) == (["A0", "Y0", "VSS", "A1", "Y1"], [])
    assert track_order(labels)[0] == ["A0", "A1", "Y0", "Y1", "VSS"]


def test_track_order_reports_a_net_on_two_tracks():
    order, problems = track_order([("A", 0.3, 2.0), ("B", 0.3, 3.0), ("A", 9.7, 4.0)])
    assert order == ["A", "B"]
    assert problems == ["net A is labelled at 2.0 and 4.0 um"]


def test_netlist_lengths_read_in_um(kit, tmp_path):
    model = kit.models["n"]
    netlist = tmp_path / "lengths.spice"
    netlist.write_text(f".subckt lengths A B\nXM1 A B A B {model} w=0.84 l=0.15\n"
                       f"XM2 A B A B {model} w=0.84u l=150n\nXM3 A B A B {model}\n+ w=8.4e-07 l=1.5e-07\n.ends\n")
    ports, devices = read_spice(netlist, kit)
    assert ports == ["A", "B"]
    assert devices == {("n", 0.84, 0.15): 3}


# GATE SIZE

def gate_of(poly, diff):
    """The gate of poly boxes over diffusion boxes, with the merged diffusion."""
    diffusion = db.Region()
    for box in diff:
        diffusion.insert(db.Box(*box))
    gate = (db.Region(db.Box(*poly)) & diffusion).merged()
    assert gate.count() == 1
    return next(gate.each()), diffusion.merged()


@pytest.mark.parametrize("rotate", [False, True], ids=["across", "along"])
@pytest.mark.parametrize("diff", [
    [(0, 0, 1000, 300)],
    [(0, 0, 300, 300), (0, 75, 1000, 225), (700, 0, 1000, 300)],
], ids=["straight", "dog_bone"])
def test_gate_size_reads_the_channel(diff, rotate):
    poly = (370, -200, 500, 500)
    if rotate:
        poly, diff = (poly[1], poly[0], poly[3], poly[2]), [(y1, x1, y2, x2) for x1, y1, x2, y2 in diff]
    gate, diffusion = gate_of(poly, diff)
    width = gate.bbox().height() if not rotate else gate.bbox().width()
    assert _gate_size(gate, diffusion) == (width, 130)
    assert width == (300 if len(diff) == 1 else 150)


@pytest.mark.parametrize("diff", [
    [(0, 0, 500, 300)],  # diffusion on one side only
    [(0, 0, 1000, 300), (400, 300, 470, 600)],  # diffusion against the gate along the channel
    [(0, 0, 500, 300), (500, 0, 1000, 150)],  # a side that is lined only in part
], ids=["one_side", "touched_along", "part_lined"])
def test_unclear_gate_run_is_refused(diff):
    gate, diffusion = gate_of((370, -200, 500, 500), diff)
    assert _gate_size(gate, diffusion) is None


# IMPLANTS AND LAYER STACKS

def rewritten(source, target, kit, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell(), kit)
    layout.write(str(target))
    return target


def without_p_implant(layout, cell, kit):
    shapes = cell.shapes(layout.layer(*kit.layers[layer_stack(kit)["p_implant"]]))
    assert shapes.size()
    shapes.clear()


def with_p_implant_everywhere(layout, cell, kit):
    cell.shapes(layout.layer(*kit.layers[layer_stack(kit)["p_implant"]])).insert(cell.bbox())


@pytest.mark.parametrize("kind, change, expected", [
    ("pmos", without_p_implant, "is in the n-well but not wholly under the p implant"),
    ("nmos", with_p_implant_everywhere, "is outside the n-well but under the p implant"),
], ids=["p_without_implant", "n_under_implant"])
def test_gate_with_the_wrong_implant_is_reported(kit, out_dir, tmp_path, kind, change, expected):
    gds, spice = out_dir / "cell.gds", out_dir / "cell.spice"
    switch.generate(kit, switch.SwitchParams(kind=kind), str(gds), str(spice), "cell")
    assert compare(gds, spice, kit, None, switch.ports(kind), switch.GLOBAL_NETS) == []
    assert read_gds_devices(gds, kit)

    bad = rewritten(gds, tmp_path / "implant.gds", kit, change)
    problems = compare(bad, spice, kit, None, switch.ports(kind), switch.GLOBAL_NETS)
    assert any(expected in problem for problem in problems), problems
    with pytest.raises(ValueError, match=expected):
        read_gds_devices(bad, kit)


def test_gate_half_in_the_well_is_reported(kit, out_dir, tmp_path):
    gds, spice = out_dir / "cell.gds", out_dir / "cell.spice"
    switch.generate(kit, switch.SwitchParams(kind="nmos"), str(gds), str(spice), "cell")

    def half_well(layout, cell, kit):
        poly = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layers["poly"])))
        diff = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layers["diff"])))
        gate = next((poly & diff).merged().each()).bbox()
        cell.shapes(layout.layer(*kit.layers["nwell"])).insert(
            db.Box(gate.left - 500, gate.bottom - 500, gate.right + 500, gate.center().y))

    bad = rewritten(gds, tmp_path / "half_well.gds", kit, half_well)
    problems = compare(bad, spice, kit, None, switch.ports("nmos"), switch.GLOBAL_NETS)
    assert any("lies partly in the n-well" in problem for problem in problems), problems


def test_kit_without_a_layer_stack_fails(kit):
    stranger = types.SimpleNamespace(name="nokit", layers=kit.layers, track_layer=kit.track_layer,
                                     spine_layer=kit.spine_layer)
    with pytest.raises(ValueError, match="no layer stack for the kit nokit"):
        layer_stack(stranger)


def test_kit_lacking_a_stack_layer_fails(kit):
    layers = {key: value for key, value in kit.layers.items() if key != "via2"}
    partial = types.SimpleNamespace(name=kit.name, layers=layers, track_layer=kit.track_layer,
                                    spine_layer=kit.spine_layer)
    with pytest.raises(ValueError, match="no layer via2"):
        layer_stack(partial)


def test_labels_are_read_on_the_track_metal(kit, out_dir):
    gds, spice = out_dir / "cell.gds", out_dir / "cell.spice"
    switch.generate(kit, switch.SwitchParams(kind="tg"), str(gds), str(spice), "cell")
    _, labels, problems = read_gds(gds, kit)
    assert problems == []
    assert sorted({net for net, _, _ in labels}) == sorted(switch.ports("tg"))
    layout = db.Layout()
    layout.read(str(gds))
    found = set()
    for index in layout.layer_indexes():
        if any(shape.is_text() for shape in layout.top_cell().shapes(index).each()):
            info = layout.get_info(index)
            found.add((info.layer, info.datatype))
    assert found == {kit.layers[kit.track_layer + "_label"]}
