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
