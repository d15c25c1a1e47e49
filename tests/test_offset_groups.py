import importlib.util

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
