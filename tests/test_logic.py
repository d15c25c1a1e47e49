import dataclasses
import re
import subprocess

import pytest

from ostprim import kits
from ostprim.kits.base import ParameterError
from ostprim.primitives import logic
from ostprim.sweep import read

from readback import compare
from support import ROOT, folder_listing, sweep_path


def generate(kit, params, folder):
    return logic.generate(kit, params, str(folder / "cell.gds"), str(folder / "cell.spice"), "cell")


def least(kit, **values):
    base = dict(wn=kit.least_w["n"], wp=kit.least_w["p"], l=kit.least_l)
    return logic.LogicParams(**{**base, **values})


# RANGES

@pytest.mark.parametrize("parameter, end", [(p, e) for p in ("wn", "wp", "l", "pitch_um") for e in ("least", "largest")])
def test_value_past_an_end_is_refused(kit, out_dir, parameter, end):
    low = {"wn": kit.least_w["n"], "wp": kit.least_w["p"], "l": kit.least_l, "pitch_um": logic.PITCH_RANGE[0]}[parameter]
    high = {"wn": logic.WN_LARGEST, "wp": logic.WP_LARGEST, "l": logic.L_LARGEST,
            "pitch_um": logic.PITCH_RANGE[1]}[parameter]
    value = round(low - kit.grid, 4) if end == "least" else round(high + kit.grid, 4)
    params = dataclasses.replace(least(kit, pitch_um=20.0), **{parameter: value})
    with pytest.raises(ParameterError, match=rf"\b{parameter}\b"):
        generate(kit, params, out_dir)
    assert folder_listing(out_dir) == []


@pytest.mark.parametrize("kind", logic.KINDS)
@pytest.mark.parametrize("end", ["least", "largest"])
def test_range_ends_are_drawn(kit, out_dir, kind, end):
    if end == "least":
        params = least(kit, kind=kind, pitch_um=10.0)
    else:
        params = logic.LogicParams(kind=kind, wn=logic.WN_LARGEST, wp=logic.WP_LARGEST, l=logic.L_LARGEST, pitch_um=20.0)
    generate(kit, params, out_dir)
    assert compare(out_dir / "cell.gds", out_dir / "cell.spice", kit, None, logic.ports(kind), logic.GLOBAL_NETS) == []


def test_kind_beside_the_options_is_refused(kit, out_dir):
    with pytest.raises(ParameterError, match="kind"):
        generate(kit, least(kit, kind="flop"), out_dir)
    assert folder_listing(out_dir) == []


def test_latch_wider_than_its_pitch_is_refused(kit, out_dir):
    with pytest.raises(ParameterError, match="pitch_um"):
        generate(kit, least(kit, kind="latch", pitch_um=5.0), out_dir)
    assert folder_listing(out_dir) == []


# CIRCUIT

def test_latch_has_its_ten_devices(kit):
    block = logic.build(kit, least(kit), "cell")
    devices = [(kind, d, g, s) for kind, d, g, s, *_ in block.devices]
    assert len(devices) == 10
    gates = sorted((kind, g) for kind, _, g, _ in devices)
    assert gates == sorted([("n", "X"), ("n", "QB"), ("n", "ENB"), ("n", "EN"), ("n", "EN"),
                            ("p", "X"), ("p", "QB"), ("p", "EN"), ("p", "ENB"), ("p", "EN")])
    assert set(block.ports) == set(logic.ports("latch"))


@pytest.mark.parametrize("kit_name", kits.KITS)
def test_sweep_holds_each_range_end(kit_name):
    kit = kits.load(kit_name)
    points = [point for point in read(str(sweep_path(kit_name)))[0] if point.get("family") == "logic"]
    assert {point["kind"] for point in points} == set(logic.KINDS)
    for parameter, low, high in (("wn", kit.least_w["n"], logic.WN_LARGEST), ("wp", kit.least_w["p"], logic.WP_LARGEST),
                                 ("l", kit.least_l, logic.L_LARGEST)):
        values = {point[parameter] for point in points}
        assert low in values and high in values, parameter
    pitches = {point.get("pitch_um", 10.0) for point in points}
    assert logic.PITCH_RANGE[0] in pitches and logic.PITCH_RANGE[1] in pitches
    assert any(point["name"] == "logic_ref" and point["kind"] == "latch" for point in points)


# BENCH
# The deck runs on stand-ins of ideal elements: a switch onto a hold capacitor holds,
# a buffer does not, and a leak that lets the held high fall just past 0.9 of the
# supply fails where one just inside passes.

STAND_IN = """
.subckt logic_ref d en q vdd vss
S1 d q en vss sample
Chold q vss 1p
{leak}
.ends logic_ref
.model sample sw vt=0.5 vh=0 ron=100 roff=1e15
"""

BUFFER = """
.subckt logic_ref d en q vdd vss
E1 q vss d vss 1
.ends logic_ref
"""


def run_deck(tmp_path, cell):
    deck = tmp_path / "logic.sp"
    bench = (ROOT / "benches" / "logic.sp").read_text().split("\n", 1)
    deck.write_text(bench[0] + "\n.param vdd = 1\n" + cell + bench[1])
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin:/usr/local/bin", "OMP_NUM_THREADS": "1", "HOME": str(tmp_path)})
    found = re.search(r"^capture_ok\s*=\s*(\S+)", result.stdout, re.M)
    assert found, result.stdout + result.stderr
    return float(found.group(1))


@pytest.mark.ngspice
@pytest.mark.parametrize("leak, expected", [
    ("", 1.0),
    ("Rleak q vss 10meg", 0.0),  # the high falls to 0.37 of the supply in 10 us on 1 pF
    ("Rleak q vss 100meg", 1.0),  # to 0.905
    ("Rleak q vss 90meg", 0.0),  # to 0.895
], ids=["holds", "leaks-far", "droop-inside", "droop-past"])
def test_deck_reads_the_hold(tmp_path, leak, expected):
    assert run_deck(tmp_path, STAND_IN.replace("{leak}", leak)) == expected


@pytest.mark.ngspice
def test_deck_fails_a_buffer(tmp_path):
    assert run_deck(tmp_path, BUFFER) == 0.0


@pytest.mark.ngspice
def test_deck_without_the_cell_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_deck(tmp_path, "")
