import dataclasses
import re

import pytest

from ostprim import kits
from ostprim.kits.base import ParameterError
from ostprim.primitives import diff_pair, mirror, switch

from support import folder_listing, numeric_ranges, params_for


def least_point(kit, module, kind):
    """The smallest point of a kind, which fits the least pitch if any point does."""
    ranges = numeric_ranges(kit, module, kind)
    values = {name: low for name, (low, _, _) in ranges.items()}
    return params_for(module, kind=kind, **values)


CASES = [(module, kind, parameter, end)
         for module, kinds, parameters in ((switch, switch.KINDS, ("w", "l", "pitch_um")),
                                           (diff_pair, diff_pair.KINDS, ("w", "l", "fingers", "pitch_um")))
         for kind in kinds for parameter in parameters for end in ("least", "largest")]
CASE_IDS = [f"{module.__name__.rsplit('.', 1)[1]}-{kind}-{parameter}-{end}" for module, kind, parameter, end in CASES]


def past(low, high, end, offset):
    return low - offset if end == "least" else high + offset


def offsets(parameter, step, kit):
    if parameter == "fingers":
        return (1, step)
    return (step or kit.grid, 1e-6)


# JUST PAST EACH END

@pytest.mark.parametrize("module, kind, parameter, end", CASES, ids=CASE_IDS)
def test_value_past_an_end_is_refused(kit, out_dir, module, kind, parameter, end):
    low, high, step = numeric_ranges(kit, module, kind)[parameter]
    for offset in offsets(parameter, step, kit):
        value = past(low, high, end, offset)
        params = dataclasses.replace(params_for(module, kind=kind, pitch_um=module.PITCH_RANGE[1]), **{parameter: value})
        with pytest.raises(ParameterError) as caught:
            module.generate(kit, params, str(out_dir / "cell.gds"), str(out_dir / "cell.spice"), "cell")
        message = str(caught.value)
        assert re.search(rf"\b{parameter}\b", message) and f"{low:g}" in message and f"{high:g}" in message, message
        assert folder_listing(out_dir) == []


@pytest.mark.parametrize("module, parameter", [
    (switch, "kind"), (diff_pair, "kind"), (diff_pair, "pattern"),
], ids=["switch-kind", "diff_pair-kind", "diff_pair-pattern"])
def test_choice_beside_the_options_is_refused(kit, out_dir, module, parameter):
    options = module.KINDS if parameter == "kind" else diff_pair.PATTERNS
    for value in (options[0].upper(), options[-1] + " ", options[0][:-1]):
        params = dataclasses.replace(params_for(module), **{parameter: value})
        with pytest.raises(ParameterError) as caught:
            module.generate(kit, params, str(out_dir / "cell.gds"), str(out_dir / "cell.spice"), "cell")
        message = str(caught.value)
        assert re.search(rf"\b{parameter}\b", message) and all(option in message for option in options), message
        assert folder_listing(out_dir) == []


# THE ENDS THEMSELVES

@pytest.mark.parametrize("module, kind, parameter, end", CASES, ids=CASE_IDS)
def test_end_value_is_accepted(kit, out_dir, module, kind, parameter, end):
    low, high, _ = numeric_ranges(kit, module, kind)[parameter]
    value = low if end == "least" else high
    if parameter == "pitch_um" and end == "least":
        params = dataclasses.replace(least_point(kit, module, kind), pitch_um=value)
    else:
        params = dataclasses.replace(params_for(module, kind=kind, pitch_um=module.PITCH_RANGE[1]), **{parameter: value})
    module.check(kit, params)

    try:
        module.generate(kit, params, str(out_dir / "cell.gds"), str(out_dir / "cell.spice"), "cell")
    except ParameterError as error:
        # Only the least pitch may fail, and only on the width of the rows.
        assert (parameter, end) == ("pitch_um", "least") and "over the pitch_um" in str(error), str(error)
        assert folder_listing(out_dir) == []
    else:
        assert folder_listing(out_dir) == ["cell.gds", "cell.spice"]


@pytest.mark.parametrize("option", switch.KINDS)
def test_every_switch_kind_is_accepted(kit, out_dir, option):
    switch.generate(kit, switch.SwitchParams(kind=option), str(out_dir / "cell.gds"), str(out_dir / "cell.spice"), "cell")
    assert folder_listing(out_dir) == ["cell.gds", "cell.spice"]


@pytest.mark.parametrize("kind", diff_pair.KINDS)
@pytest.mark.parametrize("pattern", diff_pair.PATTERNS)
def test_every_diff_pair_choice_is_accepted(kit, out_dir, kind, pattern):
    params = diff_pair.DiffPairParams(kind=kind, pattern=pattern)
    diff_pair.generate(kit, params, str(out_dir / "cell.gds"), str(out_dir / "cell.spice"), "cell")
    assert folder_listing(out_dir) == ["cell.gds", "cell.spice"]


# LEAST PITCH

def least_pitch_cases():
    cases = []
    for kit_name in kits.KITS:
        for module in (switch, diff_pair, mirror):
            family = module.__name__.rsplit(".", 1)[1]
            cases.append(pytest.param(kit_name, module, id=f"{kit_name}-{family}"))
    return cases


@pytest.mark.parametrize("kit_name, module", least_pitch_cases())
def test_some_kind_fits_the_least_pitch(tmp_path, kit_name, module):
    kit = kits.load(kit_name)
    fitting = []
    for kind in module.KINDS:
        folder = tmp_path / kind
        params = dataclasses.replace(least_point(kit, module, kind), pitch_um=module.PITCH_RANGE[0])
        try:
            module.generate(kit, params, str(folder / "cell.gds"), str(folder / "cell.spice"), "cell")
        except ParameterError:
            assert folder_listing(folder) == []
        else:
            fitting.append(kind)
    assert fitting
