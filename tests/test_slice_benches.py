import math
import re
import subprocess

import pytest

from support import CASES, ROOT, read_toml

STAND_IN = CASES / "slice_stand_in.sp"
SUPPLY = 1.5
IREF_UA = read_toml(ROOT / "designs" / "sizes" / "sky130.toml")["bias"]["iref_ua"]
NOMINAL_SLOPE = 0.512 / 10.24e-6  # V/s
SLOW_SLOPE = 1e3  # V/s
STATIC_INPUTS = (0.05, 0.45)
INPUTS = [0.05 * step for step in range(1, 10)]
KITS = ("sky130", "sg13g2")

DECISION_FIGURES = ["offset_mv", "spread_ns", "pass", "gain_error_pct"] + [
    f"reset_{side}_{name}" for side in ("low", "high")
    for name in ("offset_mv", "spread_ns", "pass", "gain_error_pct", "delay_least_ns", "delay_largest_ns")]
STATES = ["clamp", "sample", "signal", "below", "above", "decided", "returned", "autozero"]

# Stand-in values in SI units. Delays grow by growth (s/V) from the 50 mV input.
DEFAULTS = dict(gain_low=1, gain_high=1, offset_low=0, offset_high=0, delay_low=20e-9, delay_high=20e-9,
                growth_low=0, growth_high=0, dip=0, falls=1, drift=0, high_extra=0, input_extra=0,
                **{state: 1e-6 for state in STATES})


class BenchError(Exception):
    pass


def read_figures(output, names):
    """Each named figure, printed exactly once as a finite number."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(.*?)\s*$", output, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name} is printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"{name} reads {found[0]!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} reads {found[0]!r}")
        figures[name] = value
    return figures


def run_deck(folder, bench, cells=None, body=None, **values):
    """Return code and output of a bench run on the stand-in with values in place of the defaults."""
    title, rest = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)
    params = {**DEFAULTS, **values}
    head = [f".param vdd = {SUPPLY}"] + [f".param stand_{name} = {value!r}" for name, value in params.items()]
    deck = folder / f"{bench}.sp"
    cells = STAND_IN.read_text() if cells is None else cells
    deck.write_text("\n".join([title, *head, cells, body if body is not None else rest]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin:/usr/local/bin", "OMP_NUM_THREADS": "1",
                                 "HOME": str(folder)})
    return result.returncode, result.stdout + result.stderr


def figures_of(folder, bench, names, **values):
    code, output = run_deck(folder, bench, **values)
    if code != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"the {bench} run failed with code {code}:\n{output[-3000:]}")
    return read_figures(output, names)


def decision(folder, **values):
    return figures_of(folder, "decision", DECISION_FIGURES, **values)


def expected_side(offset=0.0, gain=1.0, delay=20e-9, growth=0.0):
    """Figures of one reset level as the method reads them from the stand-in.

    The static levels are read on the slow slope, so each lies the slow slope times its
    delay above the trip level, and each delay then reads short by the slow over the
    nominal slope."""
    def trip(x):
        return offset + gain * x

    def delay_at(x):
        return delay + growth * (x - 0.05)

    least, largest = STATIC_INPUTS
    levels = [trip(x) + SLOW_SLOPE * delay_at(x) for x in STATIC_INPUTS]
    slope = (levels[1] - levels[0]) / (largest - least)
    intercept = levels[0] - slope * least
    delays = [delay_at(x) + (trip(x) - intercept - slope * x) / NOMINAL_SLOPE for x in INPUTS]
    offset_mv = 1e3 * intercept
    spread_ns = 1e9 * (max(delays) - min(delays))
    return dict(offset_mv=offset_mv, gain_error_pct=100 * abs(slope - 1), spread_ns=spread_ns,
                delay_least_ns=1e9 * min(delays), delay_largest_ns=1e9 * max(delays),
                passes=float(abs(offset_mv) <= 2 and spread_ns <= 10))


# DECISION BENCH

@pytest.mark.ngspice
@pytest.mark.parametrize("offset", [1.5e-3, -1.5e-3], ids=["positive", "negative"])
def test_offset_reads_back_with_its_sign(tmp_path, offset):
    figures = decision(tmp_path, offset_low=offset, offset_high=offset)
    expected = expected_side(offset=offset)
    assert expected["offset_mv"] == pytest.approx(1e3 * offset, abs=0.03)
    for name in ("offset_mv", "reset_low_offset_mv", "reset_high_offset_mv"):
        assert figures[name] == pytest.approx(expected["offset_mv"], abs=2e-3), name
    assert figures["reset_low_delay_least_ns"] == pytest.approx(expected["delay_least_ns"], abs=0.02)
    assert figures["pass"] == 1


@pytest.mark.ngspice
@pytest.mark.parametrize("gain", [1.02, 0.98], ids=["high", "low"])
def test_gain_error_reads_its_magnitude(tmp_path, gain):
    figures = decision(tmp_path, gain_low=gain, gain_high=gain)
    assert figures["gain_error_pct"] == pytest.approx(expected_side(gain=gain)["gain_error_pct"], abs=2e-3)
    assert figures["gain_error_pct"] == pytest.approx(2.0, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(expected_side(gain=gain)["offset_mv"], abs=2e-3)


# Rise is the growth of the delay from 50 to 450 mV. The read spread is 2 % short of it,
# for the reason that expected_side gives.
SPREADS = [(12e-9, 0), (-12e-9, 0), (8e-9, 1), (10.06e-9 / 0.98, 0), (9.94e-9 / 0.98, 1)]


@pytest.mark.ngspice
@pytest.mark.parametrize("rise, passes", SPREADS, ids=["rise12", "fall12", "rise8", "past10", "inside10"])
def test_delay_spread_and_its_limit(tmp_path, rise, passes):
    growth = rise / 0.4
    figures = decision(tmp_path, growth_low=growth, growth_high=growth)
    expected = expected_side(growth=growth)
    assert figures["spread_ns"] == pytest.approx(expected["spread_ns"], abs=0.02)
    assert figures["spread_ns"] == pytest.approx(abs(rise) * 1e9, rel=0.025)
    for side in ("low", "high"):
        for name in ("delay_least_ns", "delay_largest_ns"):
            assert figures[f"reset_{side}_{name}"] == pytest.approx(expected[name], abs=0.02), (side, name)
    assert figures["pass"] == passes == expected["passes"]


@pytest.mark.ngspice
@pytest.mark.parametrize("offset, passes", [(2.1e-3, 0), (1.9e-3, 1), (-2.1e-3, 0), (-1.9e-3, 1)],
                         ids=["past", "inside", "past-negative", "inside-negative"])
def test_offset_limit_of_pass(tmp_path, offset, passes):
    figures = decision(tmp_path, offset_low=offset, offset_high=offset)
    assert figures["offset_mv"] == pytest.approx(expected_side(offset=offset)["offset_mv"], abs=2e-3)
    assert figures["pass"] == passes
    assert figures["reset_low_pass"] == figures["reset_high_pass"] == passes


# One reset level worse in every figure, then the other.
WORSE = {
    "low": dict(offset_low=-1.8e-3, offset_high=1.2e-3, gain_low=1.015, gain_high=1.005,
                growth_low=9e-9 / 0.4, growth_high=3e-9 / 0.4),
    "high": dict(offset_low=1.2e-3, offset_high=-1.8e-3, gain_low=1.005, gain_high=1.015,
                 growth_low=3e-9 / 0.4, growth_high=9e-9 / 0.4),
}


@pytest.mark.ngspice
@pytest.mark.parametrize("worse", ["low", "high"])
def test_worse_reset_level_is_printed(tmp_path, worse):
    values = WORSE[worse]
    code, output = run_deck(tmp_path, "decision_full", body=both_levels("decision_full"), **values)
    assert code == 0, output[-3000:]
    figures = read_figures(output, DECISION_FIGURES)
    sides = {side: expected_side(offset=values[f"offset_{side}"], gain=values[f"gain_{side}"],
                                 growth=values[f"growth_{side}"]) for side in ("low", "high")}
    for side, expected in sides.items():
        for name in ("offset_mv", "gain_error_pct", "spread_ns"):
            assert figures[f"reset_{side}_{name}"] == pytest.approx(expected[name], abs=2e-3), (side, name)
    assert figures["offset_mv"] == pytest.approx(sides[worse]["offset_mv"], abs=2e-3)
    assert figures["offset_mv"] < -1.7
    assert figures["gain_error_pct"] == pytest.approx(sides[worse]["gain_error_pct"], abs=2e-3)
    assert figures["spread_ns"] == pytest.approx(sides[worse]["spread_ns"], abs=0.02)
    assert figures["pass"] == 1


@pytest.mark.ngspice
@pytest.mark.parametrize("worse", ["low", "high"])
def test_ci_form_takes_the_low_ends_delays(tmp_path, worse):
    values = WORSE[worse]
    figures = decision(tmp_path, **values)
    low = expected_side(offset=values["offset_low"], gain=values["gain_low"], growth=values["growth_low"])
    for side in ("low", "high"):
        side_values = expected_side(offset=values[f"offset_{side}"], gain=values[f"gain_{side}"])
        assert figures[f"reset_{side}_offset_mv"] == pytest.approx(side_values["offset_mv"], abs=2e-3)
        assert figures[f"reset_{side}_spread_ns"] == pytest.approx(low["spread_ns"], abs=0.02)
    assert figures["spread_ns"] == pytest.approx(low["spread_ns"], abs=0.02)


def both_levels(bench):
    text = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    assert ".param delay_levels = 1" in text
    return text.replace(".param delay_levels = 1", ".param delay_levels = 2")


@pytest.mark.ngspice
@pytest.mark.parametrize("bench", ["decision", "decision_full"])
@pytest.mark.parametrize("worse", ["low", "high"])
def test_two_delay_levels_take_each_levels_delays(tmp_path, bench, worse):
    values = WORSE[worse]
    code, output = run_deck(tmp_path, bench, body=both_levels(bench), **values)
    assert code == 0, output[-3000:]
    figures = read_figures(output, DECISION_FIGURES)
    sides = {side: expected_side(offset=values[f"offset_{side}"], gain=values[f"gain_{side}"],
                                 growth=values[f"growth_{side}"]) for side in ("low", "high")}
    for side, expected in sides.items():
        assert figures[f"reset_{side}_offset_mv"] == pytest.approx(expected["offset_mv"], abs=2e-3)
        assert figures[f"reset_{side}_spread_ns"] == pytest.approx(expected["spread_ns"], abs=0.02)
    assert figures["spread_ns"] == pytest.approx(sides[worse]["spread_ns"], abs=0.02)


@pytest.mark.ngspice
@pytest.mark.parametrize("failing", ["low", "high"])
def test_pass_needs_both_reset_levels(tmp_path, failing):
    figures = decision(tmp_path, **{f"offset_{failing}": 2.5e-3})
    other = "high" if failing == "low" else "low"
    assert figures[f"reset_{failing}_pass"] == 0
    assert figures[f"reset_{other}_pass"] == 1
    assert figures["pass"] == 0
    assert figures["offset_mv"] == pytest.approx(figures[f"reset_{failing}_offset_mv"])


@pytest.mark.ngspice
@pytest.mark.parametrize("values, message", [
    (dict(falls=0), "no static decision in 4 runs"),
    (dict(delay_low=2e-6, delay_high=2e-6), "COMP does not fall within"),
    (dict(offset_low=-0.06, offset_high=-0.06), "COMP is low when the ramp starts at input 0.05 V"),
    (dict(dip=0.3), "COMP is low when the ramp starts at input 0.25 V"),
], ids=["never-falls", "past-the-window", "before-the-ramp", "before-the-ramp-at-250mv"])
def test_decision_without_a_crossing_fails(tmp_path, values, message):
    code, output = run_deck(tmp_path, "decision", **values)
    assert code != 0
    assert re.search(rf"^Error: {message}", output, re.MULTILINE), output[-3000:]
    for name in DECISION_FIGURES:
        assert not re.search(rf"^{name}\s*=", output, re.MULTILINE), name


# Two static runs at each reset level and nine delay runs at the low one. A static run that decides within
# 1 mV of its slow start is run again, as is a delay run whose decision falls outside its
# fine window (the first only, the others taking the delay before them).

@pytest.mark.ngspice
@pytest.mark.parametrize("values, transients", [
    (dict(), 13),
    (dict(delay_low=350e-9, delay_high=350e-9), 14),
    (dict(offset_low=-2.5e-3, offset_high=-2.5e-3), 17),  # both static inputs of both levels
], ids=["plain", "outside-the-fine-window", "near-the-slow-start"])
def test_decision_runs_by_count(tmp_path, values, transients):
    code, output = run_deck(tmp_path, "decision", **values)
    assert code == 0, output[-3000:]
    assert output.count("Doing analysis") == transients
    figures = read_figures(output, DECISION_FIGURES)
    expected = expected_side(offset=values.get("offset_low", 0.0), delay=values.get("delay_low", 20e-9))
    assert figures["reset_low_delay_least_ns"] == pytest.approx(expected["delay_least_ns"], abs=0.02)
    assert figures["offset_mv"] == pytest.approx(expected["offset_mv"], abs=2e-3)


# THRESHOLDS AGAINST THE LOCKED LIMITS

def deck_parameter(text, name):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f".param {name} is set {len(found)} times in the deck")
    return float(found[0])


def locked_thresholds(kit):
    rows = {row["name"]: row for row in read_toml(ROOT / "signoff" / f"column_slice_{kit}.limits.toml")["spec"]}
    about = rows["yield_extremes"]["about"]
    offset = re.findall(r"\|offset\| <= ([0-9.]+) mV", about)
    spread = re.findall(r"spread <= ([0-9.]+) ns", about)
    assert len(offset) == 1 and len(spread) == 1, about
    assert float(spread[0]) == rows["delay_spread"]["max"]
    return float(offset[0]), float(rows["delay_spread"]["max"])


def threshold_differences(text, kit):
    offset, spread = locked_thresholds(kit)
    found = {"offset_pass_mv": (deck_parameter(text, "offset_pass_mv"), offset),
             "spread_pass_ns": (deck_parameter(text, "spread_pass_ns"), spread)}
    return {name: pair for name, pair in found.items() if pair[0] != pair[1]}


@pytest.mark.parametrize("kit", KITS)
def test_thresholds_are_the_locked_limits(kit):
    assert threshold_differences((ROOT / "benches" / "decision.sp").read_text(), kit) == {}


@pytest.mark.parametrize("line, replaced", [
    (".param offset_pass_mv = 2\n", ".param offset_pass_mv = 2.5\n"),
    (".param spread_pass_ns = 10\n", ".param spread_pass_ns = 12\n"),
], ids=["offset", "spread"])
def test_a_changed_threshold_is_found(line, replaced):
    text = (ROOT / "benches" / "decision.sp").read_text()
    assert text.count(line) == 1
    assert len(threshold_differences(text.replace(line, replaced), "sky130")) == 1


@pytest.mark.parametrize("change", ["missing", "twice"])
def test_a_threshold_missing_or_set_twice_fails(change):
    text = (ROOT / "benches" / "decision.sp").read_text()
    line = ".param offset_pass_mv = 2\n"
    text = text.replace(line, "") if change == "missing" else text.replace(line, line + line)
    with pytest.raises(BenchError):
        threshold_differences(text, "sky130")


# MISSING OR GARBLED FIGURES

@pytest.mark.ngspice
@pytest.mark.parametrize("bench, names", [("decision", DECISION_FIGURES)])
@pytest.mark.parametrize("change", ["missing", "garbled", "twice", "nan"])
def test_missing_or_garbled_figure_fails(tmp_path, bench, names, change):
    rest = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    line = f"print {names[0]}\n"
    assert rest.count(line) == 1
    body = rest.replace(line, {"missing": "", "garbled": f"echo {names[0]} = 1.2.3\n",
                               "twice": line + line, "nan": f"echo {names[0]} = nan\n"}[change])
    code, output = run_deck(tmp_path, bench, body=body)
    assert code == 0
    with pytest.raises(BenchError):
        read_figures(output, names)


@pytest.mark.ngspice
def test_deck_without_the_slice_fails(tmp_path):
    bias_only = STAND_IN.read_text().split(".subckt column_slice")[0]
    with pytest.raises(BenchError):
        figures_of(tmp_path, "decision", DECISION_FIGURES, cells=bias_only)


@pytest.mark.parametrize("deck", ["static", "decision"])
def test_reference_current_is_the_sizes_file_one(deck):
    text = (ROOT / "benches" / f"{deck}.sp").read_text()
    found = re.findall(r"^\.param iref = ([0-9.]+)u\s*$", text, re.M)
    assert found == [f"{IREF_UA:g}"]
