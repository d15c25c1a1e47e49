import argparse
import dataclasses

import pytest

from ostprim import kits
from ostprim.__main__ import command_line, main
from ostprim.block import Block
from ostprim.column import description, netlist
from ostprim.kits.base import ParameterError
from ostprim.primitives import COLUMN_PITCH_UM, FAMILIES, params_of

from support import CASES, ROOT, snapshot

DESCRIPTION = ROOT / "designs" / "column_slice.toml"
SIZES = ROOT / "designs" / "sizes" / "sky130.toml"
OUTPUT = CASES / "output"


def refused(capsys, arguments, *words):
    """Run the command line; it must exit 2 with one line on stderr holding every word."""
    status = main(arguments)
    out, err = capsys.readouterr()
    assert status == 2, out + err
    assert err.startswith("ostprim: ") and err.count("\n") == 1 and err.endswith("\n"), err
    assert all(word in err for word in words), err
    return err


def primitives(kit_name, sweep, out):
    return ["primitives", "--kit", kit_name, "--sweep", str(sweep), "--out", str(out)]


def column(kit_name, sizes, out):
    return ["slice", "--kit", kit_name, "--description", str(DESCRIPTION), "--sizes", str(sizes), "--out", str(out)]


# OUT NAMES A FILE

def test_sweep_into_a_file_is_refused(kit, tmp_path, capsys):
    target = tmp_path / "build"
    target.write_text("not a folder\n")
    before = snapshot(tmp_path)
    refused(capsys, primitives(kit.name, OUTPUT / "earlier.toml", target), str(target), "is a file")
    assert snapshot(tmp_path) == before


def test_sweep_below_a_file_is_refused(kit, tmp_path, capsys):
    (tmp_path / "build").write_text("not a folder\n")
    before = snapshot(tmp_path)
    target = tmp_path / "build" / kit.name
    refused(capsys, primitives(kit.name, OUTPUT / "earlier.toml", target), str(target),
            f"{tmp_path / 'build'} is a file")
    assert snapshot(tmp_path) == before


def test_slice_into_a_file_is_refused(tmp_path, capsys):
    target = tmp_path / "column_sky130"
    target.write_text("not a folder\n")
    before = snapshot(tmp_path)
    refused(capsys, column("sky130", SIZES, target), str(target), "is a file")
    assert snapshot(tmp_path) == before


# UNKNOWN TABLE

def test_unknown_table_of_a_sweep_is_refused(kit, tmp_path, capsys):
    out = tmp_path / "build"
    refused(capsys, primitives(kit.name, CASES / "cells_table.toml", out),
            "cells_table.toml", "cells", "[[cell]] and [[array]]")
    assert snapshot(tmp_path) == {}


# FILE NOT UTF-8

NOT_TEXT = "it is not UTF-8 text (byte 0xb5 at offset"


def test_sweep_not_utf8_is_refused(kit, tmp_path, capsys):
    refused(capsys, primitives(kit.name, CASES / "not_utf8.toml", tmp_path / "build"),
            "cannot read the sweep", "not_utf8.toml", NOT_TEXT)
    assert snapshot(tmp_path) == {}


def test_description_not_utf8_is_refused(tmp_path, capsys):
    arguments = column("sky130", SIZES, tmp_path / "out")
    arguments[arguments.index("--description") + 1] = str(CASES / "description" / "not_utf8.toml")
    refused(capsys, arguments, "cannot read the slice description", "not_utf8.toml", NOT_TEXT)
    assert snapshot(tmp_path) == {}


def test_sizes_not_utf8_are_refused(tmp_path, capsys):
    refused(capsys, column("sky130", CASES / "sizes" / "not_utf8.toml", tmp_path / "out"),
            "cannot read the slice sizes", "not_utf8.toml", NOT_TEXT)
    assert snapshot(tmp_path) == {}


def test_netlist_not_utf8_is_refused(capsys):
    refused(capsys, ["couplings", str(CASES / "couplings" / "not_utf8.spice"), "--pairs", "DA-GB"],
            "cannot read the netlist", "not_utf8.spice", "it is not UTF-8 text (byte 0x97 at offset 7)")


# PARAMETER LEFT OUT

def test_parameter_left_out_of_a_cell_is_refused(kit, tmp_path, capsys):
    refused(capsys, primitives(kit.name, CASES / "missing_parameter.toml", tmp_path / "build"),
            "cell pair_without_sizes", "parameters w, l of diff_pair are not given")
    assert snapshot(tmp_path) == {}


def test_parameter_left_out_of_guards_is_refused(kit, tmp_path, capsys):
    refused(capsys, primitives(kit.name, CASES / "guards_missing_parameter.toml", tmp_path / "build"),
            "cell ring_without_l", "guards", "parameters l of switch are not given")
    assert snapshot(tmp_path) == {}


def test_parameter_left_out_of_the_sizes_is_refused(tmp_path, capsys):
    refused(capsys, column("sky130", CASES / "sizes" / "missing_parameter.toml", tmp_path / "out"),
            "instance caps", "[caps]", "parameters counts of cap_array are not given")
    assert snapshot(tmp_path) == {}


@pytest.mark.parametrize("family", FAMILIES)
def test_every_parameter_but_the_pitch_must_be_given(family):
    params_class = FAMILIES[family][1]
    values = {field.name: getattr(params_class(), field.name) for field in dataclasses.fields(params_class)}
    for name in values:
        left = {key: value for key, value in values.items() if key != name}
        if name == "pitch_um":
            assert params_of(family, left, "cell c")[1].pitch_um == COLUMN_PITCH_UM
            assert params_of(family, left, "cell c", pitch_um=12.5)[1].pitch_um == 12.5
            continue
        with pytest.raises(ParameterError, match=rf"^cell c: parameters {name} of {family} are not given"):
            params_of(family, left, "cell c")


def test_every_parameter_left_out_is_named_in_the_family_order():
    with pytest.raises(ParameterError, match=r"^cell c: parameters kind, l of switch are not given"):
        params_of("switch", dict(w=0.84), "cell c")
    with pytest.raises(ParameterError, match=r"^cell c: parameters w, fingers of diff_pair are not given"):
        params_of("diff_pair", dict(kind="nmos", l=0.3, pattern="interdigitated"), "cell c")


def test_unknown_parameter_is_named_before_one_left_out():
    with pytest.raises(ParameterError, match=r"^cell c: unknown parameters width of switch"):
        params_of("switch", dict(kind="nmos", width=0.84), "cell c")


def test_sizes_without_a_pitch_take_the_pitch_of_the_slice(tmp_path):
    read = description.read(str(DESCRIPTION), str(SIZES), "sky130")
    assert {instance.params.pitch_um for instance in read["instances"]} == {read["pitch_um"]} == {10.0}
    wider = tmp_path / "wider.toml"
    wider.write_text(DESCRIPTION.read_text().replace("pitch_um = 10.0", "pitch_um = 12.5", 1))
    read = description.read(str(wider), str(SIZES), "sky130")
    assert {instance.params.pitch_um for instance in read["instances"]} == {12.5}


# SIZES OF ANOTHER KIT

def test_sizes_of_another_kit_are_refused(tmp_path, capsys):
    refused(capsys, column("sg13g2", SIZES, tmp_path / "out"), str(SIZES), "for the kit sky130, not for sg13g2")
    assert snapshot(tmp_path) == {}


def test_sizes_of_an_unknown_kit_are_refused(tmp_path, capsys):
    sizes = CASES / "sizes" / "nokit.toml"
    refused(capsys, column("sky130", sizes, tmp_path / "out"), str(sizes), "for the kit nokit, not for sky130")
    assert snapshot(tmp_path) == {}


def test_sizes_without_a_kit_are_refused(tmp_path, capsys):
    sizes = CASES / "sizes" / "no_kit.toml"
    refused(capsys, column("sky130", sizes, tmp_path / "out"), str(sizes), "name no kit", 'kit = "sky130"')
    assert snapshot(tmp_path) == {}


# FAILED WRITE

def failing_gds_writer(monkeypatch, fail_at):
    """Make the GDS writer raise OSError at its fail_at-th call, as a full disk would."""
    calls = []
    write_gds = Block._write_gds

    def writer(self, path):
        calls.append(path)
        if len(calls) == fail_at:
            raise OSError(28, "No space left on device")
        write_gds(self, path)
    monkeypatch.setattr(Block, "_write_gds", writer)
    return calls


@pytest.mark.parametrize("fail_at", [1, 3, 4], ids=["first", "middle", "last"])
def test_failed_write_leaves_the_earlier_build(kit, tmp_path, capsys, monkeypatch, fail_at):
    out = tmp_path / "build"
    assert main(primitives(kit.name, OUTPUT / "earlier.toml", out)) == 0
    capsys.readouterr()
    before = snapshot(tmp_path)
    calls = failing_gds_writer(monkeypatch, fail_at)
    refused(capsys, primitives(kit.name, OUTPUT / "later.toml", out), str(out), "No space left on device")
    assert len(calls) == fail_at
    assert snapshot(tmp_path) == before


def test_failed_write_of_a_first_build_leaves_nothing(kit, tmp_path, capsys, monkeypatch):
    failing_gds_writer(monkeypatch, 2)
    refused(capsys, primitives(kit.name, OUTPUT / "later.toml", tmp_path / "build" / kit.name), "No space left")
    assert snapshot(tmp_path) == {}


def test_failed_write_of_the_slice_leaves_the_earlier_netlists(tmp_path, capsys, monkeypatch):
    out = tmp_path / "column_sky130"
    assert main(column("sky130", SIZES, out)) == 0
    capsys.readouterr()
    before = snapshot(tmp_path)
    opened = []

    def failing_open(path, *arguments, **options):
        opened.append(path)
        if len(opened) == 2:
            raise OSError(28, "No space left on device")
        return open(path, *arguments, **options)
    monkeypatch.setattr(netlist, "open", failing_open, raising=False)
    refused(capsys, column("sky130", SIZES, out), str(out), "No space left on device")
    assert len(opened) == 2
    assert snapshot(tmp_path) == before


# HELP

@pytest.mark.parametrize("command", ["primitives", "check", "slice"])
def test_every_option_has_help(command):
    parser = command_line()
    subcommands = next(action for action in parser._actions if isinstance(action, argparse._SubParsersAction))
    options = [action for action in subcommands.choices[command]._actions if action.dest != "help"]
    assert options
    for option in options:
        assert option.help and len(option.help) <= 100, option.dest


def test_help_names_every_option(capsys):
    expected = {"primitives": ["--kit", "--sweep", "--out"], "check": ["--kit", "--sweep", "--build", "rings"],
                "slice": ["--kit", "--description", "--sizes", "--out"]}
    for command, options in expected.items():
        with pytest.raises(SystemExit) as stopped:
            main([command, "--help"])
        assert stopped.value.code == 0
        text = capsys.readouterr().out
        assert all(option in text for option in options), text
        assert all(name in text for name in kits.KITS), text

