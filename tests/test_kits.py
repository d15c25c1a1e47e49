import os
import subprocess
import sys
import textwrap

import pytest

from ostprim import kits
from ostprim.kits import KitError
from ostprim.primitives import diff_pair, switch

from readback import read_spice_devices, spice_lines
from support import ROOT, folder_listing, sweep_path

# Points valid on every kit
SHARED_POINTS = {
    "switch_n": (switch, switch.SwitchParams(kind="nmos", w=0.84, l=0.3)),
    "switch_tg": (switch, switch.SwitchParams(kind="tg", w=1.0, l=0.3, pitch_um=12.0)),
    "pair_n_cc4": (diff_pair, diff_pair.DiffPairParams(kind="nmos", w=1.0, l=0.3, fingers=4, pattern="common_centroid")),
    "pair_p_id2": (diff_pair, diff_pair.DiffPairParams(kind="pmos", w=1.0, l=0.3, fingers=2, pattern="interdigitated")),
}
SG13G2_PCELLS = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "python")


def netlist_lines(path, kit):
    """Subcircuit line, and each device as (terminals, model, polarity, W and L in um)."""
    lines = spice_lines(path.read_text())
    devices = []
    for line, device in zip([line for line in lines if line[0].lower() in "xm"], read_spice_devices(path, kit)):
        tokens = line.split()
        devices.append((tuple(tokens[:5]), tokens[5], device.polarity, device.w, device.l))
    return lines[0], devices


def command_line(out, kit_name="sg13g2", **environment):
    """Run the primitives command in its own process; return its exit status and error text."""
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"), **environment)
    env = {key: value for key, value in env.items() if value is not None}
    result = subprocess.run([sys.executable, "-m", "ostprim", "primitives", "--kit", kit_name, "--sweep",
                             str(sweep_path("sg13g2")), "--out", str(out)],
                            cwd=ROOT, env=env, capture_output=True, text=True)
    return result.returncode, result.stderr


def run_python(script):
    """Run a script in a fresh process, where no PCell library is registered yet."""
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    result = subprocess.run([sys.executable, "-c", textwrap.dedent(script)], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def empty_pcell_folders(root):
    """A PDK root whose PCell folders exist but hold nothing."""
    python = root / SG13G2_PCELLS
    (python / "sg13g2_pycell_lib").mkdir(parents=True)
    (python / "pycell4klayout-api" / "source" / "python").mkdir(parents=True)
    return root


# ONE DESCRIPTION, EVERY KIT

@pytest.fixture(scope="module")
def shared_netlists(tmp_path_factory):
    built = {}
    for kit_name in kits.KITS:
        kit = kits.load(kit_name)
        folder = tmp_path_factory.mktemp(f"shared_{kit_name}")
        for name, (module, params) in SHARED_POINTS.items():
            spice = folder / f"{name}.spice"
            module.generate(kit, params, str(folder / f"{name}.gds"), str(spice), name)
            built[kit_name, name] = spice
    return built


@pytest.mark.parametrize("name", SHARED_POINTS)
def test_same_point_gives_one_port_line_and_own_models(shared_netlists, name):
    module, params = SHARED_POINTS[name]
    read = {kit_name: netlist_lines(shared_netlists[kit_name, name], kits.load(kit_name)) for kit_name in kits.KITS}
    assert {subckt for subckt, _ in read.values()} == {f".subckt {name} {' '.join(module.ports(params.kind))}"}

    polarities = {"nmos": {"n"}, "pmos": {"p"}, "tg": {"n", "p"}}[params.kind]
    drawn = set()
    for kit_name, (_, devices) in read.items():
        kit = kits.load(kit_name)
        assert devices
        assert {model for _, model, *_ in devices} == {kit.models[polarity] for polarity in polarities}
        assert all(model == kit.models[polarity] for _, model, polarity, _, _ in devices), devices
        drawn.add(tuple((terminals, polarity, w, l) for terminals, _, polarity, w, l in devices))
    assert len(drawn) == 1, drawn


def test_kits_have_their_own_model_names():
    models = [kits.load(kit_name).models for kit_name in kits.KITS]
    names = [name for table in models for name in table.values()]
    assert len(set(names)) == len(names) == 2 * len(kits.KITS)


# KIT THAT CANNOT LOAD

def test_missing_pdk_root_is_named(tmp_path):
    missing = tmp_path / "missing"
    with pytest.raises(KitError) as caught:
        kits.load("sg13g2", pdk_root=str(missing))
    assert str(missing) in str(caught.value)
    assert not missing.exists()


def test_empty_pcell_folder_is_refused(tmp_path):
    (tmp_path / SG13G2_PCELLS).mkdir(parents=True)
    with pytest.raises(KitError) as caught:
        kits.load("sg13g2", pdk_root=str(tmp_path))
    assert str(tmp_path / SG13G2_PCELLS) in str(caught.value)


def test_empty_pcell_folders_are_refused_in_a_fresh_process(tmp_path):
    root = empty_pcell_folders(tmp_path / "empty")
    status, output = run_python(f"""
        from ostprim import kits
        try:
            kits.load("sg13g2", pdk_root={str(root)!r})
        except kits.KitError as error:
            print("refused:", error)
    """)
    assert status == 0 and "refused:" in output and str(root) in output, output


def test_refused_pdk_root_does_not_spoil_a_later_load(tmp_path):
    root = empty_pcell_folders(tmp_path / "empty")
    status, output = run_python(f"""
        from ostprim import kits
        try:
            kits.load("sg13g2", pdk_root={str(root)!r})
        except kits.KitError:
            pass
        kits.load("sg13g2")
        print("loaded")
    """)
    assert status == 0 and "loaded" in output, output


def test_empty_pcell_folders_are_refused_after_a_good_load(tmp_path):
    root = empty_pcell_folders(tmp_path / "empty")
    status, output = run_python(f"""
        from ostprim import kits
        kits.load("sg13g2")
        try:
            kits.load("sg13g2", pdk_root={str(root)!r})
        except kits.KitError as error:
            print("refused:", error)
    """)
    assert status == 0 and "refused:" in output, output


def test_command_line_with_a_missing_pdk_root_writes_nothing(tmp_path):
    missing, out = tmp_path / "missing", tmp_path / "out"
    status, error = command_line(out, PDK_ROOT=str(missing))
    assert status != 0
    assert str(missing) in error, error
    assert folder_listing(out) == []


def test_command_line_without_pdk_root_writes_nothing(tmp_path):
    out = tmp_path / "out"
    status, error = command_line(out, PDK_ROOT=None)
    assert status != 0
    assert "PDK_ROOT is not set" in error, error
    assert folder_listing(out) == []


def test_command_line_names_a_wrong_kit(tmp_path):
    out = tmp_path / "out"
    status, error = command_line(out, kit_name="nokit")
    assert status != 0
    assert "nokit" in error and all(name in error for name in kits.KITS), error
    assert folder_listing(out) == []


def stub_pcell_folders(root, init_text):
    """A PDK root that holds every PCell file the kit looks for, with a library of its own."""
    python = root / SG13G2_PCELLS
    (python / "sg13g2_pycell_lib" / "ihp").mkdir(parents=True)
    (python / "sg13g2_pycell_lib" / "__init__.py").write_text(init_text)
    for name in ("nmos_code.py", "pmos_code.py"):
        (python / "sg13g2_pycell_lib" / "ihp" / name).write_text("")
    (python / "pycell4klayout-api" / "source" / "python" / "cni").mkdir(parents=True)
    return root


def test_library_that_exits_is_a_kit_error(tmp_path):
    root = stub_pcell_folders(tmp_path / "exits", "import sys\nsys.exit(1)\n")
    status, output = run_python(f"""
        from ostprim import kits
        try:
            kits.load("sg13g2", pdk_root={str(root)!r})
        except kits.KitError as error:
            print("refused:", error)
    """)
    assert status == 0 and "refused:" in output and "does not load" in output, output


def test_load_leaves_the_temp_folder_as_it_was(tmp_path):
    temp = tmp_path / "temp"
    temp.mkdir()
    env_script = f"""
        import os, tempfile
        os.environ["TMPDIR"] = {str(temp)!r}
        tempfile.tempdir = None
        from ostprim import kits
        kits.load("sg13g2")
        print("temp:", tempfile.gettempdir())
    """
    status, output = run_python(env_script)
    assert status == 0 and f"temp: {temp}" in output, output
    assert folder_listing(temp) == []
