import math
import re
import tomllib

import pytest

from ostprim import kits
from ostprim.column import description, netlist
from ostprim.kits.base import ParameterError

from readback import spice_lines
from support import ROOT, folder_listing

DESCRIPTION = ROOT / "designs" / "column_slice.toml"
SIZES = ROOT / "designs" / "sizes" / "sky130.toml"


@pytest.fixture(scope="module")
def sky130():
    return kits.load("sky130")


@pytest.fixture(scope="module")
def written(sky130, tmp_path_factory):
    folder = tmp_path_factory.mktemp("column")
    netlist.write(sky130, str(DESCRIPTION), str(SIZES), str(folder))
    return folder


def subcircuits(path):
    found, current = {}, None
    for line in spice_lines(path.read_text()):
        tokens = line.split()
        if tokens[0].lower() == ".subckt":
            current = tokens[1]
            found[current] = {"ports": tokens[2:], "lines": []}
        elif tokens[0].lower() == ".ends":
            current = None
        elif current:
            found[current]["lines"].append(tokens)
    return found


# NETLIST

def test_slice_ports_follow_the_description(written):
    declared = tomllib.loads(DESCRIPTION.read_text())
    expected = []
    for port in declared["port"]:
        expected += [f"{port['name']}{i}" for i in range(port["width"])] if port.get("width") else [port["name"]]
    assert subcircuits(written / "column_slice.spice")["column_slice"]["ports"] == expected


def test_no_ideal_element_in_slice_or_bias(written, sky130):
    models = set(sky130.models.values()) | {sky130.mim_model}
    for name in ("column_slice", "column_bias"):
        cells = subcircuits(written / f"{name}.spice")
        for cell, body in cells.items():
            for tokens in body["lines"]:
                assert tokens[0][0].lower() == "x", f"{cell} holds {' '.join(tokens)}"
                target = next(token for token in reversed(tokens) if "=" not in token)
                assert target in models or target in cells, f"{cell} instantiates {target}"


def test_every_instance_is_a_primitive_subcircuit(written):
    cells = subcircuits(written / "column_slice.spice")
    top = cells.pop("column_slice")
    targets = {tokens[-1] for tokens in top["lines"]}
    assert targets == set(cells)
    assert len([tokens for tokens in top["lines"] if tokens[-1] == "column_slice_count_latch"]) == 10


def test_sizes_live_only_in_the_sizes_file():
    text = DESCRIPTION.read_text()
    assert not re.search(r"^\s*(w|l|wn|wp|fingers|unit_um|counts)\s*=", text, re.M)


def test_roles_name_one_instance_each():
    read = description.read(str(DESCRIPTION), str(SIZES))
    roles = [instance.role for instance in read["instances"] if instance.role]
    assert sorted(roles) == sorted(description.ROLES)


def test_bias_master_is_one_diode(written):
    cells = subcircuits(written / "column_bias.spice")
    assert cells["column_bias"]["ports"] == ["VBN", "VDD", "VSS"]
    assert cells["column_bias"]["lines"][0][1:3] == ["VBN", "VBN"]


# REFUSALS

def edited(tmp_path, text, old, new):
    assert old in text
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, words", [
    ('sizes = "input_pair"', 'sizes = "nothing"', "no table"),
    ('role = "comparator input device"', 'role = "spare"', "role"),
    ('role = "bias mirror output"\n', '\n', "exactly one bias mirror output"),
    ('band = "caps"', 'band = "attic"', "band"),
    ('GA = "G", ', '', "have no net"),
    ('[[instance]]\nname = "caps"', '[[instances]]\nname = "caps"', "unknown tables or keys instances"),
    ('band = "caps"', 'band = "caps"\nplace = "left"', "instance caps has unknown tables or keys place"),
    ('[bias_master]\n', '[bias_master]\nsize = "column_bias"\n', r"\[bias_master\] of the slice description"),
    ('name = "VIN"\n', 'name = "VIN"\nwidht = 2\n', "port 'VIN'"),
    ("pitch_um = 10.0", 'pitch_um = "10"', "pitch_um of the slice description"),
], ids=["sizes-missing", "role-unknown", "role-missing", "band-unknown", "port-without-net", "table-unknown",
        "instance-key-unknown", "master-key-unknown", "port-key-unknown", "pitch-garbled"])
def test_broken_description_is_refused(sky130, tmp_path, old, new, words):
    broken = edited(tmp_path, DESCRIPTION.read_text(), old, new)
    out = tmp_path / "out"
    with pytest.raises(ParameterError, match=words):
        netlist.write(sky130, str(broken), str(SIZES), str(out))
    assert folder_listing(out) == []


@pytest.mark.parametrize("old, new, words", [
    ("w = 2.0", "w = 0.1", "w"),
    ("iref_ua = 1.25", "iref_ua = 0", "iref_ua"),
    ('family = "cap_array"', 'family = "nokit"', "family"),
    ("[bias]\n", '[spare]\nfamily = "switch"\n\n[bias]\n', "unknown tables or keys spare"),
    ("iref_ua = 1.25", "iref_ua = 1.25\niref_na = 1250", "unknown tables or keys iref_na"),
], ids=["w-past-least", "iref-zero", "family-unknown", "table-unused", "bias-key-unknown"])
def test_broken_sizes_are_refused(sky130, tmp_path, old, new, words):
    broken = edited(tmp_path, SIZES.read_text(), old, new)
    out = tmp_path / "out"
    with pytest.raises(ParameterError, match=words):
        netlist.write(sky130, str(DESCRIPTION), str(broken), str(out))
    assert folder_listing(out) == []


def test_garbled_description_is_refused(sky130, tmp_path):
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[instance]\nname = ")
    with pytest.raises(ParameterError, match="cannot read"):
        netlist.write(sky130, str(garbled), str(SIZES), str(tmp_path / "out"))


# BENCHES AGAINST THE PORT LIST

SLICE_DECKS = sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "tests" / "cases").glob("*stand_in.sp"))


def slice_connections(text):
    """Nodes of each column_slice instance and the ports of each column_slice subcircuit."""
    found = []
    for line in spice_lines(text):
        tokens = line.lower().split()
        if tokens[0].startswith("x") and tokens[-1] == "column_slice":
            found.append(tokens[1:-1])
        elif tokens[:2] == [".subckt", "column_slice"]:
            found.append(tokens[2:])
    return found


def test_every_deck_of_the_slice_is_found():
    names = {path.name for path in SLICE_DECKS if slice_connections(path.read_text())}
    assert {"decision.sp", "decision_full.sp", "static.sp", "vbn_kick.sp", "slice_stand_in.sp",
            "static_stand_in.sp"} <= names


@pytest.mark.parametrize("deck", SLICE_DECKS, ids=lambda path: path.name)
def test_decks_take_the_slice_ports_in_order(deck):
    expected = [port.lower() for port in description.ports(tomllib.loads(DESCRIPTION.read_text()))]
    for nodes in slice_connections(deck.read_text()):
        assert len(nodes) == len(expected), nodes
        assert nodes[expected.index("sample")] == "sample"
        assert nodes[expected.index("hold")] == "hold"


def test_sample_follows_hold_in_the_port_list():
    expected = description.ports(tomllib.loads(DESCRIPTION.read_text()))
    assert expected.index("SAMPLE") == expected.index("HOLD") + 1


@pytest.mark.parametrize("text", [
    "Xslice vdd vss vin vramp vbn az hold ramp column_slice\n",
    "Xslice vdd vss vin vramp vbn az sample hold ramp " + "d " * 20 + "comp column_slice\n",
], ids=["sample-missing", "sample-before-hold"])
def test_a_deck_without_the_sample_port_in_place_is_found(text):
    expected = [port.lower() for port in description.ports(tomllib.loads(DESCRIPTION.read_text()))]
    nodes = slice_connections(text)[0]
    assert len(nodes) != len(expected) or nodes[expected.index("sample")] != "sample"


# DECISION TIMING

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def deck_values(text):
    """Every .param of a deck, evaluated in order, with SI suffixes."""
    values = {}
    for line in spice_lines(text):
        match = re.match(r"\.param\s+(\w+)\s*=\s*(\{[^}]*\}|\S+)", line, re.I)
        if not match:
            continue
        expression = match.group(2).strip("{}")
        expression = re.sub(r"(?<![\w.])(\d+(?:\.\d*)?)([fpnumk])\b", lambda m: f"({m.group(1)} * {SI[m.group(2)]})",
                            expression)
        try:
            values[match.group(1)] = eval(expression, {"__builtins__": {}, "floor": math.floor}, dict(values))
        except NameError:
            values[match.group(1)] = None
    return values


SAMPLE_TRACK = 1e-6  # least time from VIN settled to SAMPLE's fall, in the port table


def timing_faults(values):
    """Ways in which a decision deck's phases break the port table's order and the longest time."""
    names = ("taz", "tsignal", "tsettle", "tsample", "trelease", "thold", "tramp", "ramp_time", "longest_hold")
    missing = [name for name in names if values.get(name) is None]
    if missing:
        raise ValueError(f"the deck sets no {', '.join(missing)}")
    faults = []
    if not values["tsignal"] + values["tsettle"] + SAMPLE_TRACK <= values["tsample"] * (1 + 1e-9):
        faults.append("SAMPLE falls less than 1 us after VIN has settled")
    if not values["tsample"] < values["trelease"]:
        faults.append("VIN leaves before SAMPLE falls")
    if not values["trelease"] + values["tsettle"] < values["thold"] < values["tramp"]:
        faults.append("HOLD falls before VIN is back or after the ramp starts")
    if not math.isclose(values["tramp"] + values["ramp_time"] - values["taz"], 12e-6, rel_tol=1e-9):
        faults.append("the ramp does not end the longest time after AZ falls")
    return faults


@pytest.mark.parametrize("deck", ["decision", "decision_full"])
def test_decision_decks_run_at_the_longest_time(deck):
    values = deck_values((ROOT / "benches" / f"{deck}.sp").read_text())
    assert timing_faults(values) == []
    assert values["tramp"] == pytest.approx(1.96e-6)
    assert values["thold"] == pytest.approx(1.76e-6)


@pytest.mark.parametrize("old, new, fault", [
    (".param tsample = 1.4u", ".param tsample = 1.39u", "after VIN has settled"),
    (".param trelease = 1.5u", ".param trelease = 1.39u", "leaves before SAMPLE"),
    (".param longest_hold = 12u", ".param longest_hold = 11.99u", "longest time"),
    (".param thold = {tramp - 200n}", ".param thold = {tramp + 1n}", "HOLD falls"),
], ids=["sample-early", "release-early", "short-hold", "hold-late"])
def test_broken_decision_timing_is_found(old, new, fault):
    text = (ROOT / "benches" / "decision.sp").read_text()
    assert old in text
    faults = timing_faults(deck_values(text.replace(old, new)))
    assert len(faults) == 1 and fault in faults[0]


def test_decision_timing_without_a_phase_fails():
    text = (ROOT / "benches" / "decision.sp").read_text().replace(".param tsample = 1.4u", "")
    with pytest.raises(ValueError, match="tsample"):
        timing_faults(deck_values(text))
