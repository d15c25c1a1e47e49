import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from ostprim.primitives import switch

from readback import length_um, scaled, spice_lines
from support import MODEL_DECKS

pytestmark = pytest.mark.ngspice

BIAS = {"A": 0.5, "GN": 1.0, "VDD": 1.0}  # fractions of the supply; other ports at 0 V, Y on a load


def model_library(kit):
    if kit.name not in MODEL_DECKS:
        pytest.fail(f"no model deck is listed for the kit {kit.name}")
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    deck = MODEL_DECKS[kit.name]
    library = Path(root) / deck["library"]
    assert library.is_file(), f"{library} is missing"
    return library, deck["section"], deck["supply"]


def operating_point_deck(kit, netlist, cell, ports):
    library, section, supply = model_library(kit)
    lines = [f"least switch of {cell} at its operating point",
             f".lib {library} {section}",
             f".include {netlist}"]
    for port in ports:
        if port == "Y":
            lines.append("RY Y 0 1meg")
        else:
            lines.append(f"V{port} {port} 0 {BIAS.get(port, 0.0) * supply:g}")
    lines += [f"X1 {' '.join(ports)} {cell}",
              ".control", "op", "print v(Y)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder):
    """Run one deck in batch mode on one thread; return its problems, empty on success."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (folder / ".spiceinit").write_text("set num_threads=1\nset rndseed=1\n")
    (folder / "deck.cir").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "deck.cir"], cwd=folder, env=environment,
                            capture_output=True, text=True)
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
    problems = run_ngspice(operating_point_deck(kit, netlist, "least", switch.ports(kind)), tmp_path)
    assert problems == []


def test_dummy_under_the_model_bins_is_reported(kit, tmp_path):
    block, netlist = least_switch(kit, "nmos", tmp_path)
    half = kit.snap(switch.least_w(kit, "nmos") / 2)

    # Halve the dummy again, below every model bin of the kit, to see the check fail.
    lines = []
    for line in spice_lines(netlist.read_text()):
        tokens = line.split()
        if any(token.lower().startswith("w=") and length_um(token[2:]) == half for token in tokens):
            tokens = [f"w={scaled(token[2:], 0.5)}" if token.lower().startswith("w=") else token for token in tokens]
        lines.append(" ".join(tokens))
    narrow = tmp_path / "narrow.spice"
    narrow.write_text("\n".join(lines) + "\n")
    assert narrow.read_text() != netlist.read_text()

    problems = run_ngspice(operating_point_deck(kit, narrow, "least", switch.ports("nmos")), tmp_path)
    assert any("could not find a valid modelname" in problem for problem in problems), problems
