import os
import struct
import subprocess
import sys

import pytest

from ostprim import kits, output, sweep
from ostprim.column import netlist
from ostprim.output import OutputError
from ostprim.primitives import switch

from support import CASES, ROOT, snapshot, sweep_path

SIZES = ROOT / "designs" / "sizes" / "sky130.toml"
DESCRIPTION = ROOT / "designs" / "column_slice.toml"
DATED = {0x0102: "BGNLIB", 0x0502: "BGNSTR"}  # GDS records that carry two dates


@pytest.fixture
def umask():
    """Set a umask for one test and put the earlier one back."""
    earlier = os.umask(0o022)
    yield os.umask
    os.umask(earlier)


def contents(folder):
    return {path.name: path.read_bytes() for path in sorted(folder.iterdir())}


# REPRODUCIBLE BUILDS

@pytest.mark.parametrize("kit_name", kits.KITS)
def test_sweep_built_twice_gives_the_same_bytes(kit_name, tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    sweep.build(kit_name, str(sweep_path(kit_name)), str(first))
    sweep.build(kit_name, str(sweep_path(kit_name)), str(second))
    built = contents(first)
    points, arrays = sweep.read(str(sweep_path(kit_name)))
    assert len(built) == 2 * (len(points) + len(arrays))
    differing = sorted(name for name, data in contents(second).items() if built.get(name) != data)
    assert sorted(contents(second)) == sorted(built) and differing == []


def dates(path):
    """Dates of the library and of every structure of a GDS file, up to ENDLIB."""
    data = path.read_bytes()
    found, index = [], 0
    while True:
        length, kind = struct.unpack(">HH", data[index:index + 4])
        if length < 4:
            raise ValueError(f"{path.name}: record of length {length} at byte {index}")
        if kind in DATED:
            found.append((DATED[kind], struct.unpack(">12h", data[index + 4:index + 28])))
        if kind == 0x0400:
            return found
        index += length


def test_gds_carries_no_time_stamps(kit, tmp_path):
    sweep.build(kit.name, str(CASES / "output" / "later.toml"), str(tmp_path))
    for path in sorted(tmp_path.glob("*.gds")):
        found = dates(path)
        assert [record for record, _ in found][:2] == ["BGNLIB", "BGNSTR"], path.name
        assert {values for _, values in found} == {(0,) * 12}, path.name


def test_dates_of_a_cut_gds_are_not_read(tmp_path):
    path = tmp_path / "cut.gds"
    path.write_bytes(bytes.fromhex("000600020258") + bytes.fromhex("001c0102") + bytes(12))
    with pytest.raises(struct.error):
        dates(path)


def test_slice_written_twice_gives_the_same_bytes(tmp_path):
    sky130 = kits.load("sky130")
    netlist.write(sky130, str(DESCRIPTION), str(SIZES), str(tmp_path / "first"))
    netlist.write(sky130, str(DESCRIPTION), str(SIZES), str(tmp_path / "second"))
    assert contents(tmp_path / "first") == contents(tmp_path / "second")


# FILE MODES

@pytest.mark.parametrize("mask, mode", [(0o022, 0o644), (0o027, 0o640), (0o002, 0o664)])
def test_files_take_the_mode_that_open_gives(kit, tmp_path, umask, mask, mode):
    umask(mask)
    with open(tmp_path / "plain", "w"):
        pass
    assert (tmp_path / "plain").stat().st_mode & 0o777 == mode
    switch.generate(kit, switch.SwitchParams(), str(tmp_path / "cell.gds"), str(tmp_path / "cell.spice"))
    sweep.build(kit.name, str(CASES / "output" / "earlier.toml"), str(tmp_path / "sweep"))
    written = [tmp_path / "cell.gds", tmp_path / "cell.spice"] + sorted((tmp_path / "sweep").iterdir())
    if kit.name == "sky130":
        netlist.write(kit, str(DESCRIPTION), str(SIZES), str(tmp_path / "column"))
        written += sorted((tmp_path / "column").iterdir())
    assert {path.name: path.stat().st_mode & 0o777 for path in written} == {path.name: mode for path in written}
    assert (tmp_path / "sweep").stat().st_mode & 0o777 == 0o777 & ~mask


def test_files_written_again_take_the_mode_that_open_gives(kit, tmp_path, umask):
    umask(0o077)
    sweep.build(kit.name, str(CASES / "output" / "earlier.toml"), str(tmp_path / "sweep"))
    umask(0o022)
    sweep.build(kit.name, str(CASES / "output" / "earlier.toml"), str(tmp_path / "sweep"))
    assert {path.stat().st_mode & 0o777 for path in (tmp_path / "sweep").iterdir()} == {0o644}


# MOVING IN

def staged_files(out_dir, names):
    with output.staged(str(out_dir)) as staging:
        for name in names:
            with open(os.path.join(staging, name), "w") as stream:
                stream.write(f"new {name}\n")


def earlier_build(tmp_path):
    out = tmp_path / "build"
    out.mkdir()
    for name in ("a.spice", "b.spice", "kept.spice"):
        (out / name).write_text(f"old {name}\n")
    return out


@pytest.mark.parametrize("fail_at", [1, 2, 4, 5], ids=["first-aside", "first-move", "last-aside", "last-move"])
def test_failed_move_puts_every_earlier_file_back(tmp_path, monkeypatch, fail_at):
    out = earlier_build(tmp_path)
    before = snapshot(tmp_path)
    rename = os.rename
    calls = []

    def failing_rename(source, target):
        calls.append(target)
        if len(calls) == fail_at:
            raise OSError(5, "Input/output error")
        rename(source, target)
    monkeypatch.setattr(output.os, "rename", failing_rename)
    with pytest.raises(OutputError, match=f"{out}: Input/output error; it is left as it was"):
        staged_files(out, ["a.spice", "b.spice", "c.spice"])
    monkeypatch.undo()
    assert snapshot(tmp_path) == before


KILLED_BUILD = """
import os, sys
from ostprim import output

rename = os.rename
calls = []


def killing_rename(source, target):
    calls.append(target)
    if len(calls) == int(sys.argv[2]):
        os._exit(9)
    rename(source, target)


output.os.rename = killing_rename
with output.staged(sys.argv[1]) as staging:
    for name in ("a.spice", "b.spice", "c.spice"):
        with open(os.path.join(staging, name), "w") as stream:
            stream.write(f"new {name}\\n")
"""


@pytest.mark.parametrize("kill_at, moved", [(1, ""), (2, ""), (3, "a"), (5, "ab")],
                         ids=["first-aside", "first-move", "second-aside", "last-move"])
def test_next_build_clears_what_a_killed_build_left(tmp_path, kill_at, moved):
    out = earlier_build(tmp_path)
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    killed = subprocess.run([sys.executable, "-c", KILLED_BUILD, str(out), str(kill_at)], env=environment)
    assert killed.returncode == 9
    left = sorted(path.name[:11] for path in tmp_path.iterdir() if path.name != "build")
    assert left == [".build.new.", ".build.old."]

    staged_files(out, ["c.spice"])
    assert sorted(path.name for path in tmp_path.iterdir()) == ["build"]
    expected = {f"{name}.spice": f"{'new' if name in moved else 'old'} {name}.spice\n".encode()
                for name in ("a", "b", "kept")}
    assert contents(out) == expected | {"c.spice": b"new c.spice\n"}


def test_leftovers_of_another_folder_are_kept(tmp_path):
    out = earlier_build(tmp_path)
    other = [tmp_path / ".build2.old.abcd1234", tmp_path / ".build.old.x", tmp_path / ".build.new.abcd1234.y"]
    for folder in other:
        folder.mkdir()
    staged_files(out, ["a.spice"])
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(["build"] + [folder.name for folder in other])


def test_move_replaces_the_files_written_and_keeps_the_others(tmp_path):
    out = earlier_build(tmp_path)
    staged_files(out, ["a.spice", "c.spice"])
    assert contents(out) == {"a.spice": b"new a.spice\n", "b.spice": b"old b.spice\n",
                             "c.spice": b"new c.spice\n", "kept.spice": b"old kept.spice\n"}
    assert sorted(path.name for path in tmp_path.iterdir()) == ["build"]


def test_folder_in_the_way_is_refused(tmp_path):
    out = earlier_build(tmp_path)
    (out / "c.spice").mkdir()
    before = snapshot(tmp_path)
    with pytest.raises(OutputError, match=f"cannot write {out / 'c.spice'}: it is a folder"):
        staged_files(out, ["a.spice", "c.spice"])
    assert snapshot(tmp_path) == before


def test_error_while_writing_removes_the_temporary_folder(tmp_path):
    out = earlier_build(tmp_path)
    before = snapshot(tmp_path)
    with pytest.raises(ValueError):
        with output.staged(str(out)) as staging:
            (tmp_path / "seen").write_text(staging)
            raise ValueError("drawing failed")
    assert not os.path.exists((tmp_path / "seen").read_text())
    (tmp_path / "seen").unlink()
    assert snapshot(tmp_path) == before
