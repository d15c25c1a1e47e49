import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ostprim import kits
from ostprim.primitives import switch

from readback import length_um, read_spice_devices, scaled, spice_lines
from support import CASES, MODEL_DECKS

pytestmark = pytest.mark.ngspice

BIAS = {"A": 0.5, "GN": 1.0, "VDD": 1.0}  # fractions of the supply; other ports at 0 V, Y on a load


def model_deck(kit):
    """Model library, section, supply, .spiceinit and ngspice environment of a kit."""
    if kit.name not in MODEL_DECKS:
        pytest.fail(f"no model deck is listed for the kit {kit.name}")
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    deck = dict(MODEL_DECKS[kit.name])
    deck["range"] = None
    deck["library"] = Path(root) / deck["library"]
    assert deck["library"].is_file(), f"{deck['library']} is missing"
    if deck["spiceinit"] is not None:
        deck["spiceinit"] = Path(root) / deck["spiceinit"]
        assert deck["spiceinit"].is_file(), f"{deck['spiceinit']} is missing"
    if not deck["binned"]:
        deck["range"] = model_range(deck["library"])
    return deck


# MODEL RANGE

RANGE_VALUE = r"\(\s*([0-9.eE+-]+)\s*-\s*([0-9.eE+-]+)\s*\)\s*um"
RANGE_L = re.compile(r"^\*\s*Valid range for model:\s*L\s*=\s*" + RANGE_VALUE + r"\s*$")
RANGE_W = re.compile(r"^\*\s*W\s*=\s*" + RANGE_VALUE + r"\s*$")


def model_range(library):
    """Valid W and L of a model library, in um, from its one 'Valid range for model' header."""
    lines = Path(library).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if "valid range for model" in line.lower()]
    if len(starts) != 1:
        raise ValueError(f"{library} states {len(starts)} valid model ranges, not one")
    start = starts[0]
    length = RANGE_L.match(lines[start].strip())
    width = RANGE_W.match(lines[start + 1].strip()) if start + 1 < len(lines) else None
    if not length or not width:
        raise ValueError(f"the valid model range of {library} cannot be read: {lines[start:start + 2]!r}")
    found = {}
    for name, match in (("w", width), ("l", length)):
        low, high = float(match.group(1)), float(match.group(2))
        if not 0 < low < high:
            raise ValueError(f"the valid model {name.upper()} of {library} runs from {low:g} to {high:g} um")
        found[name] = (low, high)
    return found


def range_problems(netlist, kit, ranges):
    """Devices of a netlist whose W or L lies outside the valid model range."""
    problems = []
    for index, device in enumerate(read_spice_devices(netlist, kit), start=1):
        for name in ("w", "l"):
            value, (low, high) = getattr(device, name), ranges[name]
            if value < low - 1e-9 or value > high + 1e-9:
                problems.append(f"device {index} ({device.polarity}) {name.upper()} {value:g} um is "
                                f"outside the valid model range {low:g} to {high:g} um")
    return problems


def model_problems(kit, netlist, ports, folder):
    """Problems of a least switch netlist under the kit's models, from ngspice and the range."""
    deck = model_deck(kit)
    problems = run_ngspice(kit, operating_point_deck(kit, netlist, "least", ports), folder)
    if deck["range"] is not None:
        problems += range_problems(netlist, kit, deck["range"])
    return problems


def operating_point_deck(kit, netlist, cell, ports):
    deck = model_deck(kit)
    lines = [f"least switch of {cell} at its operating point",
             f".lib {deck['library']} {deck['section']}",
             f".include {netlist}"]
    for port in ports:
        if port == "Y":
            lines.append("RY Y 0 1meg")
        else:
            lines.append(f"V{port} {port} 0 {BIAS.get(port, 0.0) * deck['supply']:g}")
    lines += [f"X1 {' '.join(ports)} {cell}",
              ".control", "op", "print v(Y)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(kit, deck, folder):
    """Run one deck in batch mode on one thread; return its problems, empty on success."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    models = model_deck(kit)

    # The kit's own .spiceinit goes first, then the thread count and seed of the run.
    spiceinit = models["spiceinit"].read_text() + "\n" if models["spiceinit"] else ""
    (folder / ".spiceinit").write_text(spiceinit + "set num_threads=1\nset rndseed=1\n")
    (folder / "deck.cir").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", **models["environment"])
    result = subprocess.run([ngspice, "-b", "deck.cir"], cwd=folder, env=environment, capture_output=True, text=True)
    output = result.stdout + result.stderr
    problems = [line.strip() for line in output.splitlines()
                if "could not find a valid modelname" in line or re.search(r"\berror\b", line, re.IGNORECASE)]
    if result.returncode:
        problems.append(f"ngspice exited {result.returncode}")
    if not re.search(r"^v\(y\) = ", output, re.MULTILINE | re.IGNORECASE):
        problems.append("no operating point was printed")
    return problems


def least_switch(kit, kind, folder):
    params = switch.SwitchParams(kind=kind, w=switch.least_w(kit, kind), pitch_um=20.0)
    netlist = folder / "least.spice"
    block = switch.generate(kit, params, str(folder / "least.gds"), str(netlist), "least")
    return block, netlist


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_least_switch_dummy_is_modelled(kit, tmp_path, kind):
    block, netlist = least_switch(kit, kind, tmp_path)
    widths = sorted({device[5] for device in block.devices})
    assert widths == [kit.snap(switch.least_w(kit, kind) / 2), switch.least_w(kit, kind)]
    assert widths[0] == kit.least_w[kind[0]]
    assert model_problems(kit, netlist, switch.ports(kind), tmp_path) == []


def test_dummy_under_the_model_bins_is_reported(kit, tmp_path):
    block, netlist = least_switch(kit, "nmos", tmp_path)
    half = kit.snap(switch.least_w(kit, "nmos") / 2)
    assert half == kit.least_w["n"]

    # Halve the dummy again, below every model bin or the valid model range of the kit,
    # to see the check fail.
    lines = []
    for line in spice_lines(netlist.read_text()):
        tokens = line.split()
        if any(token.lower().startswith("w=") and length_um(token[2:]) == half for token in tokens):
            tokens = [f"w={scaled(token[2:], 0.5)}" if token.lower().startswith("w=") else token for token in tokens]
        lines.append(" ".join(tokens))
    narrow = tmp_path / "narrow.spice"
    narrow.write_text("\n".join(lines) + "\n")
    assert narrow.read_text() != netlist.read_text()

    problems = model_problems(kit, narrow, switch.ports("nmos"), tmp_path)
    fault = MODEL_DECKS[kit.name]["range_fault"]
    assert any(fault in problem for problem in problems), problems


# RANGE CHECK OF UNBINNED MODELS

UNBINNED = [name for name, deck in MODEL_DECKS.items() if not deck["binned"]]


@pytest.fixture(params=UNBINNED)
def unbinned_kit(request):
    return kits.load(request.param)


def test_model_range_holds_the_least_drawn_sizes(unbinned_kit):
    ranges = model_deck(unbinned_kit)["range"]
    assert ranges == {"w": (0.15, 10.0), "l": (0.13, 10.0)}
    for polarity in ("n", "p"):
        assert ranges["w"][0] <= unbinned_kit.least_w[polarity] <= ranges["w"][1]
    assert ranges["l"][0] <= unbinned_kit.least_l <= ranges["l"][1]


@pytest.mark.parametrize("w, l, outside", [
    ("least", "least", []), ("below", "least", ["W"]), ("least", "below", ["L"]),
    ("largest", "largest", []), ("above", "least", ["W"]), ("least", "above", ["L"]), ("below", "above", ["W", "L"]),
])
def test_size_just_outside_the_model_range_is_reported(unbinned_kit, tmp_path, w, l, outside):
    ranges = model_deck(unbinned_kit)["range"]
    grid = unbinned_kit.grid
    place = {"least": lambda low, high: low, "below": lambda low, high: low - grid,
             "largest": lambda low, high: high, "above": lambda low, high: high + grid}
    width, length = place[w](*ranges["w"]), place[l](*ranges["l"])
    netlist = tmp_path / "sizes.spice"
    netlist.write_text(".subckt sizes A B\n" + unbinned_kit.device_line("XM1", "n", "A", "B", "A", "B", width, length)
                       + "\n.ends sizes\n")
    problems = range_problems(netlist, unbinned_kit, ranges)
    assert [problem.split()[3] for problem in problems] == outside, problems


GARBLED_RANGES = {
    "model_range_missing.lib": "0 valid model ranges",
    "model_range_twice.lib": "2 valid model ranges",
    "model_range_garbled.lib": "cannot be read",
    "model_range_reversed.lib": "runs from 10 to 0.15 um",
}


@pytest.mark.parametrize("case", GARBLED_RANGES)
def test_garbled_model_range_fails(case):
    with pytest.raises(ValueError, match=GARBLED_RANGES[case]):
        model_range(CASES / case)


def test_every_garbled_model_range_case_is_listed():
    assert sorted(path.name for path in CASES.glob("model_range_*.lib")) == sorted(GARBLED_RANGES)


def test_missing_model_library_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model_range(tmp_path / "absent.lib")
