import dataclasses
import math

import pytest

from ostprim import kits, sweep
from ostprim.__main__ import main
from ostprim.kits.base import KitError, ParameterError
from ostprim.primitives import diff_pair, switch

from support import CASES, folder_listing, sweep_path

NAN = math.nan

GARBLED = [
    (switch, "w", "0.84"), (switch, "w", True), (switch, "w", NAN), (switch, "w", math.inf), (switch, "w", None),
    (switch, "l", "0.15"), (switch, "l", False), (switch, "l", NAN),
    (switch, "pitch_um", "10"), (switch, "pitch_um", True), (switch, "pitch_um", -math.inf),
    (switch, "kind", "nfet"), (switch, "kind", ""), (switch, "kind", None), (switch, "kind", 1),
    (diff_pair, "w", "1.0"), (diff_pair, "w", NAN), (diff_pair, "l", True),
    (diff_pair, "fingers", 2.0), (diff_pair, "fingers", "2"), (diff_pair, "fingers", True), (diff_pair, "fingers", NAN),
    (diff_pair, "kind", "tg"), (diff_pair, "pattern", "common-centroid"), (diff_pair, "pattern", None),
    (diff_pair, "pitch_um", "10.0"),
]
GARBLED_IDS = [f"{module.__name__.rsplit('.', 1)[1]}-{name}-{value!r}" for module, name, value in GARBLED]


# PRIMITIVE PARAMETERS

@pytest.mark.parametrize("module, parameter, value", GARBLED, ids=GARBLED_IDS)
def test_garbled_parameter_is_refused(kit, out_dir, module, parameter, value):
    defaults = switch.SwitchParams() if module is switch else diff_pair.DiffPairParams()
    params = dataclasses.replace(defaults, **{parameter: value})
    with pytest.raises(ParameterError, match=rf"\b{parameter}\b"):
        module.generate(kit, params, str(out_dir / "cell.gds"), str(out_dir / "cell.spice"), "cell")
    assert folder_listing(out_dir) == []


# SWEEP FILES

GARBLED_SWEEPS = {
    "garbled_syntax.toml": ["garbled_syntax.toml"],
    "unknown_parameter.toml": ["width"],
    "unknown_family.toml": ["mirror"],
    "no_family.toml": ["family"],
    "no_cells.toml": ["no_cells.toml"],
    "repeated_name.toml": ["repeated_name.toml"],
    "string_number.toml": ["switch_ref", "'0.84'"],
    "float_fingers.toml": ["diff_pair_ref", "fingers"],
    "cell_not_table.toml": ["cell_not_table.toml"],
    "cell_without_name.toml": ["name"],
    "name_with_folder.toml": ["../switch_ref"],
    "array_unknown_parameter.toml": ["pitch_um"],
    "array_unknown_cell.toml": ["mirror_ref"],
    "later_cell_out_of_range.toml": ["switch_long", "l ="],
    "cells_table.toml": ["cells_table.toml", "cells", "[[cell]] and [[array]]"],
    "missing_parameter.toml": ["cell pair_without_sizes", "w, l"],
    "guards_missing_parameter.toml": ["cell ring_without_l", "guards", "l of switch"],
    "not_utf8.toml": ["not_utf8.toml", "not UTF-8 text"],
}


@pytest.mark.parametrize("case", GARBLED_SWEEPS)
def test_garbled_sweep_is_refused(kit, out_dir, case):
    with pytest.raises(ParameterError) as caught:
        sweep.build(kit.name, str(CASES / case), str(out_dir))
    message = str(caught.value)
    assert all(part in message for part in GARBLED_SWEEPS[case]), message


@pytest.mark.parametrize("case", ["later_cell_out_of_range.toml", "array_unknown_cell.toml"])
def test_refused_sweep_writes_nothing(kit, out_dir, case):
    with pytest.raises(ParameterError):
        sweep.build(kit.name, str(CASES / case), str(out_dir))
    assert folder_listing(out_dir) == []


def test_every_garbled_sweep_case_is_listed():
    assert sorted(path.name for path in CASES.glob("*.toml")) == sorted(GARBLED_SWEEPS)


# UNKNOWN KIT

def test_unknown_kit_is_named():
    with pytest.raises(KitError) as caught:
        kits.load("nokit")
    message = str(caught.value)
    assert "nokit" in message and all(name in message for name in kits.KITS), message


def test_sweep_for_unknown_kit_writes_nothing(out_dir):
    with pytest.raises(KitError, match="nokit"):
        sweep.build("nokit", str(sweep_path(kits.KITS[0])), str(out_dir))
    assert folder_listing(out_dir) == []


def test_command_line_reports_unknown_kit(out_dir, capsys):
    status = main(["primitives", "--kit", "nokit", "--sweep", str(sweep_path(kits.KITS[0])), "--out", str(out_dir)])
    assert status == 2
    assert "nokit" in capsys.readouterr().err
    assert folder_listing(out_dir) == []
