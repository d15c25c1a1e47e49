import math
import re
import subprocess

import pytest

from support import CASES, ROOT, read_toml

STAND_IN = CASES / "static_stand_in.sp"
SUPPLY = 1.5
IREF_UA = read_toml(ROOT / "designs" / "sizes" / "sky130.toml")["bias"]["iref_ua"]
LIMIT_UA = 5.0

STATES = ["clamp", "sample", "signal", "dark_waiting", "below", "above", "decided", "full_scale", "returned",
          "dark_returned", "autozero"]
DARK_STATES = ["dark_waiting", "dark_returned"]
FIGURES = (["i_column_ua", "settle_ua"] + [f"i_{state}_ua" for state in STATES]
           + [f"swing_{state}_mv" for state in STATES])

# Stand-in values in SI units. The swings of Y are peak to peak in V and the drift of the dark
# waiting current is in A/s.
DEFAULTS = dict(high_extra=0, input_extra=0, away=0, drift=0, ripple=0, period=250e-9, swing_high_extra=0,
                **{state: 1e-6 for state in STATES}, **{f"swing_{state}": 0 for state in STATES})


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


def run_static(folder, cells=None, body=None, **values):
    """Return code and output of the static bench on the stand-in with values in place of the defaults."""
    title, rest = (ROOT / "benches" / "static.sp").read_text().split("\n", 1)
    unknown = set(values) - set(DEFAULTS)
    assert not unknown, unknown
    params = {**DEFAULTS, **values}
    head = [f".param vdd = {SUPPLY}"] + [f".param stand_{name} = {value!r}" for name, value in params.items()]
    deck = folder / "static.sp"
    cells = STAND_IN.read_text() if cells is None else cells
    deck.write_text("\n".join([title, *head, cells, body if body is not None else rest]))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin:/usr/local/bin", "OMP_NUM_THREADS": "1",
                                 "HOME": str(folder)})
    return result.returncode, result.stdout + result.stderr


def static(folder, **values):
    code, output = run_static(folder, **values)
    if code != 0 or re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"the static run failed with code {code}:\n{output[-3000:]}")
    return read_figures(output, FIGURES)


def assert_no_figure(output):
    for name in FIGURES:
        assert not re.search(rf"^{name}\s*=", output, re.MULTILINE), name


# CURRENTS

@pytest.mark.ngspice
@pytest.mark.parametrize("state", STATES)
def test_largest_state_current_is_picked(tmp_path, state):
    currents = {name: (1.0 + 0.1 * index) * 1e-6 for index, name in enumerate(STATES)}
    currents[state] = 3.7e-6
    figures = static(tmp_path, **currents)
    assert figures["i_column_ua"] == pytest.approx(3.7 + IREF_UA, abs=1e-4)
    for name, current in currents.items():
        assert figures[f"i_{name}_ua"] == pytest.approx(1e6 * current + IREF_UA, abs=1e-4), name


@pytest.mark.ngspice
@pytest.mark.parametrize("dark, other, larger", [
    (dict(dark_waiting=2.9e-6), dict(decided=2.6e-6), 2.9), (dict(dark_waiting=2.6e-6), dict(decided=2.9e-6), 2.9),
    (dict(dark_returned=2.9e-6), dict(signal=2.6e-6), 2.9), (dict(dark_returned=2.6e-6), dict(signal=2.9e-6), 2.9),
], ids=["waiting-larger", "decided-larger", "returned-larger", "signal-larger"])
def test_dark_state_against_another(tmp_path, dark, other, larger):
    figures = static(tmp_path, **dark, **other)
    assert figures["i_column_ua"] == pytest.approx(larger + IREF_UA, abs=1e-4)
    for name, current in {**dark, **other}.items():
        assert figures[f"i_{name}_ua"] == pytest.approx(1e6 * current + IREF_UA, abs=1e-4), name


@pytest.mark.ngspice
@pytest.mark.parametrize("state", DARK_STATES)
@pytest.mark.parametrize("past", [0.01, -0.01], ids=["over", "under"])
def test_dark_current_about_the_limit(tmp_path, state, past):
    figures = static(tmp_path, **{state: (LIMIT_UA + past - IREF_UA) * 1e-6})
    assert figures["i_column_ua"] == pytest.approx(LIMIT_UA + past, abs=1e-4)
    assert (figures["i_column_ua"] > LIMIT_UA) == (past > 0)


@pytest.mark.ngspice
@pytest.mark.parametrize("values, extra", [
    (dict(high_extra=0.3e-6), 0.3), (dict(high_extra=-0.3e-6), 0.0),
    (dict(input_extra=0.3e-6), 0.3), (dict(input_extra=-0.3e-6), 0.0),
], ids=["reset-high", "reset-low", "input-largest", "input-least"])
def test_largest_over_reset_levels_and_inputs(tmp_path, values, extra):
    figures = static(tmp_path, decided=2e-6, **values)
    assert figures["i_column_ua"] == pytest.approx(2.0 + IREF_UA + extra, abs=1e-4)


# A current drawn only while SAMPLE is low and VIN lies off the held level shows in the states
# that follow the signal level's sample, so the bench moves the column line away there.
AWAY_STATES = ["signal", "below", "above", "decided", "full_scale", "returned"]


@pytest.mark.ngspice
def test_states_with_the_column_line_away(tmp_path):
    figures = static(tmp_path, away=0.4e-6)
    for state in STATES:
        expected = 1.0 + IREF_UA + (0.4 if state in AWAY_STATES else 0.0)
        assert figures[f"i_{state}_ua"] == pytest.approx(expected, abs=1e-4), state


# SETTLING

# The drift is in A/s (uA/us) on the dark waiting state, so two reads 1 us apart differ by it in uA.

@pytest.mark.ngspice
def test_drift_inside_the_tolerance_settles(tmp_path):
    figures = static(tmp_path, drift=0.019)
    assert figures["settle_ua"] == pytest.approx(0.019, abs=1e-4)


@pytest.mark.ngspice
def test_unsettled_current_fails(tmp_path):
    code, output = run_static(tmp_path, drift=0.021)
    assert code != 0
    errors = re.findall(r"^Error: (\S+) current of [0-9.]+ uA moved", output, re.MULTILINE)
    assert errors == ["dark_waiting"] * 2, output[-3000:]
    assert_no_figure(output)


# The ripple of the current has the period of the swing, and 1 us holds four periods, so
# the current reads settled and only the swing of Y names the state.

@pytest.mark.ngspice
@pytest.mark.parametrize("state", DARK_STATES + ["full_scale"])
def test_oscillating_state_fails_by_name(tmp_path, state):
    code, output = run_static(tmp_path, ripple=0.1e-6, **{f"swing_{state}": 1.4})
    assert code != 0
    swings = re.findall(r"^Error: (\S+) state swings Y by ([0-9.]+) mV at input (\S+) V and reset (\S+) V",
                        output, re.MULTILINE)
    assert [found[0] for found in swings] == [state] * 2, output[-3000:]
    assert all(float(found[1]) > 1300 for found in swings)
    assert sorted(float(found[3]) for found in swings) == [0.9, 1.1]
    assert not re.search(r"^Error: \S+ current of", output, re.MULTILINE)
    assert_no_figure(output)


@pytest.mark.ngspice
@pytest.mark.parametrize("swing_mv, passes", [(99, True), (101, False)], ids=["inside", "past"])
def test_swing_bound(tmp_path, swing_mv, passes):
    code, output = run_static(tmp_path, swing_dark_returned=swing_mv * 1e-3)
    if passes:
        assert code == 0, output[-3000:]
        figures = read_figures(output, FIGURES)
        assert figures["swing_dark_returned_mv"] == pytest.approx(swing_mv, abs=1e-3)
        assert figures["swing_dark_waiting_mv"] == pytest.approx(0, abs=1e-3)
    else:
        assert code != 0
        swings = re.findall(r"^Error: dark_returned state swings Y by ([0-9.]+) mV", output, re.MULTILINE)
        assert [float(found) for found in swings] == pytest.approx([swing_mv] * 2, abs=1e-3), output[-3000:]
        assert_no_figure(output)


@pytest.mark.ngspice
@pytest.mark.parametrize("high, larger", [(30, 80), (-30, 50)], ids=["reset-high", "reset-low"])
def test_largest_swing_over_reset_levels(tmp_path, high, larger):
    figures = static(tmp_path, swing_dark_returned=50e-3, swing_high_extra=high * 1e-3)
    assert figures["swing_dark_returned_mv"] == pytest.approx(larger, abs=1e-3)


# MISSING OR GARBLED READINGS

@pytest.mark.ngspice
def test_slice_without_y_fails(tmp_path):
    cells = STAND_IN.read_text()
    line = "By y vss v = {vdd / 2} + 0.5 * v(swinging) * sgn(sin(2 * pi * time / {stand_period}))\n"
    assert cells.count(line) == 1
    without_y = cells.replace(line, "By unread vss v = 0\n")
    code, output = run_static(tmp_path, cells=without_y)
    assert code != 0
    assert re.search(r"^Error: no reading of the clamp state at input 0 V and reset 0.9 V", output, re.MULTILINE), \
        output[-3000:]
    assert_no_figure(output)


@pytest.mark.ngspice
def test_deck_without_the_slice_fails(tmp_path):
    bias_only = STAND_IN.read_text().split(".subckt column_slice")[0]
    with pytest.raises(BenchError):
        static(tmp_path, cells=bias_only)


@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["i_column_ua", "swing_dark_waiting_mv"])
@pytest.mark.parametrize("change", ["missing", "garbled", "twice", "nan"])
def test_missing_or_garbled_figure_fails(tmp_path, name, change):
    rest = (ROOT / "benches" / "static.sp").read_text().split("\n", 1)[1]
    line = f"print {name}\n"
    assert rest.count(line) == 1
    body = rest.replace(line, {"missing": "", "garbled": f"echo {name} = 1.2.3\n",
                               "twice": line + line, "nan": f"echo {name} = nan\n"}[change])
    code, output = run_static(tmp_path, body=body)
    assert code == 0
    with pytest.raises(BenchError):
        read_figures(output, FIGURES)


def test_every_state_is_printed():
    text = (ROOT / "benches" / "static.sp").read_text()
    for name in FIGURES:
        assert len(re.findall(rf"^print {name}$", text, re.MULTILINE)) == 1, name
