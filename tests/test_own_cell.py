import re

from ostprim.__main__ import main

from support import CASES, ROOT

OWN = CASES / "own_cell"


def readme_blocks():
    text = (ROOT / "README.md").read_text()
    return re.findall(r"```[a-z]*\n(.*?)```", text, re.S)


def subcircuit_ports(path, name):
    for line in path.read_text().splitlines():
        if line.startswith(f".subckt {name} "):
            return line.split()[2:]
    raise AssertionError(f"no subcircuit {name} in {path}")


def test_example_sweep_builds_the_benched_cell(tmp_path):
    out = tmp_path / "own_cell"
    assert main(["primitives", "--kit", "sky130", "--sweep", str(OWN / "sweep.toml"), "--out", str(out)]) == 0
    ports = subcircuit_ports(out / "sample_tg.spice", "sample_tg")
    instance = [line.split() for line in (OWN / "sample_tg.sp").read_text().splitlines() if line.startswith("X")]
    assert len(instance) == 1 and instance[0][-1] == "sample_tg"
    assert [node.upper() for node in instance[0][1:-1]] == ports


def test_readme_example_is_the_case_files():
    blocks = readme_blocks()
    assert (OWN / "sweep.toml").read_text() in blocks
    deck = [line for line in (OWN / "sample_tg.sp").read_text().splitlines() if line.strip()]
    assert any(block.splitlines() == deck for block in blocks)
    config = (OWN / "sample_tg.toml").read_text()
    shown = next(block for block in blocks if block.startswith('kind = "analog"'))
    for line in shown.splitlines():
        if line and not line.startswith("#"):
            assert line in config.splitlines()
