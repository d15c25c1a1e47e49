"""The decision bench's comparison script on made-up run folders, and the short form's stop."""
import importlib.util
import re
import shutil
import tomllib

import pytest

from support import ROOT
from test_slice_benches import decision, read_figures, run_deck, DECISION_FIGURES

SPEC = importlib.util.spec_from_file_location("decision_bench", ROOT / "studies" / "decision_bench" / "bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

BASE = dict(offset_mv=-0.365, spread_ns=1.96, gain_error_pct=0.03)


def figures(**changes):
    values = {**BASE, **changes}
    out = {"pass": 1.0}
    for name in ("offset_mv", "spread_ns", "gain_error_pct"):
        out[name] = values[name]
        for side in ("low", "high"):
            out[f"reset_{side}_{name}"] = values[name]
    for side in ("low", "high"):
        out[f"reset_{side}_pass"] = 1.0
        out[f"reset_{side}_delay_least_ns"] = 56.0
        out[f"reset_{side}_delay_largest_ns"] = 56.0 + values["spread_ns"]
    return out


def write_runs(folder, runs):
    for run, text in runs.items():
        (folder / run).mkdir(parents=True)
        if text is not None:
            (folder / run / "run.log").write_text(text)
    return folder


def log(values):
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def table(tmp_path, first, second):
    a = write_runs(tmp_path / "a", first)
    b = write_runs(tmp_path / "b", second)
    return bench.main(["table", str(a), str(b)])


@pytest.mark.parametrize("changes, code", [
    (dict(offset_mv=-0.365 + 0.0199), 0), (dict(offset_mv=-0.365 + 0.0201), 1),
    (dict(offset_mv=-0.365 - 0.0201), 1),
    (dict(spread_ns=1.96 + 0.199), 0), (dict(spread_ns=1.96 + 0.201), 1), (dict(spread_ns=1.96 - 0.201), 1),
    (dict(gain_error_pct=0.5), 0),
], ids=["offset-inside", "offset-past", "offset-past-below", "spread-inside", "spread-past",
        "spread-past-below", "gain-not-held"])
def test_table_fails_just_past_the_tolerances(tmp_path, changes, code):
    first = {"tt": log(figures()), "tt_sample_1": log(figures())}
    second = {"tt": log(figures()), "tt_sample_1": log(figures(**changes))}
    assert table(tmp_path, first, second) == code


def test_one_reset_level_past_the_tolerance_fails(tmp_path):
    changed = figures()
    changed["reset_high_offset_mv"] += 0.03
    assert table(tmp_path, {"tt": log(figures())}, {"tt": log(changed)}) == 1


@pytest.mark.parametrize("change", ["no-log", "no-run", "missing", "garbled", "twice", "nan", "error-line"])
def test_missing_or_garbled_result_fails(tmp_path, change):
    good = log(figures())
    bad = {"no-log": None, "missing": good.replace("spread_ns = ", "spread = ", 1),
           "garbled": re.sub(r"^offset_mv = .*$", "offset_mv = 1.2.3", good, flags=re.M),
           "twice": good + "offset_mv = 1\n", "nan": re.sub(r"^offset_mv = .*$", "offset_mv = nan", good, flags=re.M),
           "error-line": "Error: COMP does not fall\n" + good}.get(change)
    second = {"tt": good} if change == "no-run" else {"tt": good, "tt_sample_1": bad}
    assert table(tmp_path, {"tt": good, "tt_sample_1": good}, second) == 1


def test_expected_runs_that_never_ran_fail():
    runs = bench.read_runs("/nonexistent", bench.expected_runs(["tt"], 1))
    rows, failures = bench.compare(runs, runs)
    assert len(failures) == 2


def test_tighter_divides_every_tolerance_and_step():
    options, params = bench.tighter({"reltol": "1e-4", "gmin": "1e-15"}, {"time_step": "20n", "fine_step": "4n"}, 10)
    assert {name: float(value) for name, value in options.items() if name in bench.TOLERANCES} == pytest.approx(
        dict(reltol=1e-5, abstol=1e-13, vntol=1e-7, chgtol=1e-15, trtol=0.7))
    assert options["gmin"] == "1e-15"
    assert {name: float(value) for name, value in params.items()} == pytest.approx(dict(time_step=2e-9, fine_step=4e-10))


def test_deck_parameters_are_set_once():
    text = (ROOT / "benches" / "decision.sp").read_text()
    changed = bench.set_deck_parameter(text, "fine_step", "0.4n")
    assert bench.deck_parameter(changed, "fine_step") == "0.4n"
    with pytest.raises(ValueError):
        bench.set_deck_parameter(text, "no_such_step", "1n")


def test_fixed_parameters_reach_the_deck_and_stay_in_a_tighter_run(tmp_path, monkeypatch):
    out = ROOT / "build" / "test_decision_bench" / tmp_path.name
    monkeypatch.setattr(bench, "OUT", out)
    variant = bench.Variant("drift", ROOT / "benches" / "decision.sp", {}, {"time_step": "20n"},
                            {"input_step": "1"})
    calls = []
    monkeypatch.setattr(bench.subprocess, "run", lambda command, **kwargs: calls.append(command)
                        or bench.subprocess.CompletedProcess(command, 0, "", ""))
    monkeypatch.setattr(bench, "write_config", lambda path, base, deck, options: ROOT / "signoff" / "x.toml")
    try:
        variant.run({}, ["tt"], 0, 1)
        deck = (out / "decks" / "drift.sp").read_text()
    finally:
        shutil.rmtree(out, ignore_errors=True)
    assert bench.deck_parameter(deck, "input_step") == "1"
    assert bench.deck_parameter(deck, "time_step") == "20n"
    options, params = bench.tighter({}, variant.params, 10)
    assert "input_step" not in params


@pytest.mark.parametrize("item", ["time_step=2n", "no_such_parameter=1", "input_step"])
def test_param_refuses_steps_unknown_names_and_no_value(item):
    with pytest.raises(SystemExit) as stopped:
        bench.main(["run", "--param", item])
    assert stopped.value.code == 2


# THE SHORT FORM'S STOP

def full_form_body():
    return (ROOT / "benches" / "decision_full.sp").read_text().split("\n", 1)[1]


@pytest.mark.ngspice
@pytest.mark.parametrize("values", [dict(), dict(offset_low=1.2e-3, offset_high=-0.8e-3, growth_low=6e-9 / 0.4,
                                                  growth_high=6e-9 / 0.4, gain_low=1.01)],
                         ids=["plain", "uneven"])
def test_stop_leaves_the_figures_of_the_full_form(tmp_path, values):
    short = decision(tmp_path, **values)
    code, output = run_deck(tmp_path, "decision", body=full_form_body(), **values)
    assert code == 0, output[-3000:]
    full = read_figures(output, DECISION_FIGURES)
    for name in DECISION_FIGURES:
        assert short[name] == pytest.approx(full[name], abs=2e-3), name


@pytest.mark.ngspice
def test_short_form_stops_each_delay_run_after_its_decision(tmp_path):
    code, output = run_deck(tmp_path, "decision")
    assert code == 0
    assert output.count("condition met: stop") == 9
    code, output = run_deck(tmp_path, "decision", body=full_form_body())
    assert code == 0
    assert "condition met" not in output


def test_kick_study_runs_at_the_sign_off_settings():
    study = tomllib.loads((ROOT / "studies" / "vbn_kick" / "kick.toml").read_text())
    sign_off = tomllib.loads((ROOT / "signoff" / "column_slice_sky130.toml").read_text())
    assert study["spice"]["options"] == sign_off["spice"]["options"]
