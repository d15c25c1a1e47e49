import importlib.util
import re
import shutil

import pytest

from support import ROOT

SPEC = importlib.util.spec_from_file_location("offset_groups", ROOT / "studies" / "offset_groups" / "groups.py")
groups = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(groups)

NETLIST = """.subckt column_slice_az_switch A Y GN DN VSS
XM1 Y GN A VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5
.ends column_slice_az_switch

.subckt column_slice_caps T A B VSS
XC1 T A sky130_fd_pr__cap_mim_m3_1 w=3.52 l=3.52
.ends column_slice_caps

.subckt column_slice_set_gate A B Y VDD VSS
XM1 VSS A Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends column_slice_set_gate

.subckt column_slice VDD VSS
Xaz X G AZD AZE VSS column_slice_az_switch
.ends column_slice
"""


def kept_lines(group):
    names = groups.subcircuits(NETLIST)
    text = groups.keep_mismatch(NETLIST, groups.members(group, names))
    return [line for line in text.splitlines() if line.startswith("X") and "sky130_fd_pr__" in line
            and not line.endswith(groups.WITHOUT_MISMATCH)]


@pytest.mark.parametrize("group, kept", [
    ("auto-zero switch", ["XM1 Y GN A VSS"]),
    ("capacitors", ["XC1 T A"]),
    ("logic", ["XM1 VSS A Y VSS"]),
    ("all", ["XM1 Y GN A VSS", "XC1 T A", "XM1 VSS A Y VSS"]),
])
def test_only_the_group_keeps_its_mismatch(group, kept):
    lines = kept_lines(group)
    assert len(lines) == len(kept)
    assert all(line.startswith(start) for line, start in zip(lines, kept))


def test_instances_of_subcircuits_are_left_alone():
    text = groups.keep_mismatch(NETLIST, set())
    assert "Xaz X G AZD AZE VSS column_slice_az_switch\n" in text


def test_unknown_group_fails():
    with pytest.raises(ValueError, match="unknown group"):
        groups.members("nokit devices", groups.subcircuits(NETLIST))


def test_netlist_without_devices_fails():
    with pytest.raises(ValueError, match="no kit device"):
        groups.keep_mismatch(".subckt column_slice VDD VSS\n.ends column_slice\n", set())


def test_missing_run_fails(tmp_path):
    with pytest.raises(groups.bench.ResultError, match="missing"):
        groups.sigma_of(tmp_path, 2)


def write_log(folder, offset):
    folder.mkdir(parents=True)
    lines = [f"{name} = {offset if name == 'offset_mv' else 0}" for name in groups.bench.FIGURES]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_sigma_is_read_at_its_corner(tmp_path):
    for index, (tt, ss) in enumerate([(-0.2, 0.5), (-0.4, 1.5)], start=1):
        write_log(tmp_path / f"tt_sample_{index}", tt)
        write_log(tmp_path / f"ss_sample_{index}", ss)
    assert groups.sigma_of(tmp_path, 2, "tt") == pytest.approx((-0.3, 0.1414), abs=1e-4)
    assert groups.sigma_of(tmp_path, 2, "ss") == pytest.approx((1.0, 0.7071), abs=1e-4)


def test_corner_without_runs_fails(tmp_path):
    write_log(tmp_path / "tt_sample_1", -0.2)
    with pytest.raises(groups.bench.ResultError, match="missing"):
        groups.sigma_of(tmp_path, 1, "ff")


@pytest.fixture
def source(tmp_path, monkeypatch):
    """Stand-in netlists of the slice, and a study folder under the project's build folder."""
    column = tmp_path / "column"
    column.mkdir()
    for cell in ("column_slice", "column_bias"):
        (column / f"{cell}.spice").write_text(NETLIST)
    out = ROOT / "build" / "test_offset_groups" / tmp_path.name
    monkeypatch.setattr(groups, "OUT", out)
    yield column
    shutil.rmtree(out, ignore_errors=True)


@pytest.mark.parametrize("code, stdout", [(1, ""), (2, "row offset_sigma, missed on the schematic: 0.7 mV\n"),
                                          (1, "row offset_sigma, met on the schematic: 0.3 mV\n")],
                         ids=["no-row", "error-exit", "met-rows-only"])
def test_failed_simulation_fails(source, monkeypatch, code, stdout):
    failed = groups.subprocess.CompletedProcess([], code, stdout, "Error: no such corner\n")
    monkeypatch.setattr(groups.subprocess, "run", lambda *args, **kwargs: failed)
    with pytest.raises(groups.bench.ResultError, match=f"exits {code}"):
        groups.run("capacitors", "sky130", 2, 1, ("tt",), source)


def test_patch_that_does_not_apply_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(groups, "OUT", tmp_path)
    patch = tmp_path / "garbled.patch"
    patch.write_text("--- a/designs/sizes/sky130.toml\n+++ b/designs/sizes/sky130.toml\n"
                     "@@ -15,3 +15,3 @@\n [input_pair]\n-w = 9.0\n+w = 0.5\n")
    with pytest.raises(RuntimeError, match="does not apply"):
        groups.patched_slice("sky130", patch)


def test_fault_patch_builds_a_quarter_w_slice(tmp_path, monkeypatch):
    monkeypatch.setattr(groups, "OUT", tmp_path)
    column = groups.patched_slice("sky130", ROOT / "tests" / "faults" / "input_pair_quarter_w.patch")
    text = (column / "column_slice.spice").read_text()
    pair = text.split(".subckt column_slice_input_pair")[1].split(".ends")[0]
    widths = re.findall(r"pfet_01v8 w=(\S+)", pair)
    assert widths and set(widths) == {"0.5"}


def test_missed_row_reads_the_runs(source, monkeypatch):
    missed = groups.subprocess.CompletedProcess([], 1, "row offset_sigma, missed on the schematic: 0.7 mV\n", "")
    monkeypatch.setattr(groups.subprocess, "run", lambda *args, **kwargs: missed)
    folder = groups.OUT / f"capacitors_{source.parent.name}" / "runs" / "spec" / "decision"
    for index, offset in enumerate([0.5, -0.5], start=1):
        write_log(folder / f"tt_sample_{index}", offset)
    assert groups.run("capacitors", "sky130", 2, 1, ("tt",), source)["tt"] == pytest.approx((0.0, 0.7071), abs=1e-4)
