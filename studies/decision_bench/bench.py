import argparse
import datetime
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "decision_bench"

OFFSET_TOLERANCE_MV = 0.02
SPREAD_TOLERANCE_NS = 0.2

SIDES = ("low", "high")
LEVEL_FIGURES = ("offset_mv", "spread_ns", "pass", "gain_error_pct", "delay_least_ns", "delay_largest_ns")
FIGURES = ["offset_mv", "spread_ns", "pass", "gain_error_pct"] + [
    f"reset_{side}_{name}" for side in SIDES for name in LEVEL_FIGURES]
# Figures held to a tolerance: the worse-level figures and each reset level's own.
CHECKED = {"offset_mv": OFFSET_TOLERANCE_MV, "spread_ns": SPREAD_TOLERANCE_NS}
for _side in SIDES:
    CHECKED[f"reset_{_side}_offset_mv"] = OFFSET_TOLERANCE_MV
    CHECKED[f"reset_{_side}_spread_ns"] = SPREAD_TOLERANCE_NS

# ngspice's defaults, for tolerances that the configuration leaves out.
TOLERANCES = {"reltol": 1e-3, "abstol": 1e-12, "vntol": 1e-6, "chgtol": 1e-14, "trtol": 7}
# Deck parameters that are time steps: a tighter run divides them as it divides the tolerances.
# The fine window (fine_before, fine_after) is a span, not a step, and stays.
STEPS = ("time_step", "fine_step")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ResultError(Exception):
    pass


# SETTINGS

def number(text):
    """A SPICE number: 20n, 1e-4, 4.5u."""
    found = re.fullmatch(r"\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\s*(meg|[fpnum]?)\s*", str(text), re.IGNORECASE)
    if not found:
        raise ValueError(f"not a number: {text!r}")
    suffix = found.group(2).lower()
    return float(found.group(1)) * (1e6 if suffix == "meg" else UNITS[suffix])


def parse_options(text):
    """name=value pairs of a [spice] options string, in order; bare words map to None."""
    options = {}
    for word in (text or "").split():
        name, _, value = word.partition("=")
        options[name.lower()] = value if value else None
    return options


def format_options(options):
    return " ".join(name if value is None else f"{name}={value}" for name, value in options.items())


def deck_parameter(text, name):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f".param {name} is set {len(found)} times in the deck")
    return found[0]


def set_deck_parameter(text, name, value):
    deck_parameter(text, name)
    return re.sub(rf"^(\.param\s+{name}\s*=\s*)\S+", lambda match: f"{match.group(1)}{value}", text,
                  flags=re.MULTILINE)


def tighter(options, params, factor):
    """Tolerances (each of TOLERANCES, set or default) and time steps divided by factor."""
    tight = dict(options)
    for name, default in TOLERANCES.items():
        value = number(options[name]) if options.get(name) else default
        tight[name] = f"{value / factor:g}"
    return tight, {name: f"{number(value) / factor:g}" for name, value in params.items()}


# CONFIGURATIONS

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise TypeError(f"no TOML form for {value!r}")


def write_config(path, base, deck, options):
    """A configuration with base's include, library and [spice], and the decision bench on deck."""
    lines = [f"include = {toml_value(base['include'])}", f"name = {toml_value(path.stem)}", "", "[library]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in base["library"].items()]
    spice = {**base.get("spice", {}), "options": format_options(options)}
    lines += ["", "[spice]"] + [f"{key} = {toml_value(value)}" for key, value in spice.items()]
    lines += ["", "[[bench]]", 'name = "decision"', f"deck = {toml_value(str(deck.relative_to(ROOT)))}", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def write_deck(path, source, params):
    text = source.read_text()
    for name, value in params.items():
        text = set_deck_parameter(text, name, value)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


class Variant:
    """One form of the bench under one set of settings."""

    def __init__(self, label, deck, options, params, fixed=None):
        self.label, self.deck, self.options, self.params = label, deck, options, params
        self.fixed = dict(fixed or {})  # deck parameters that a tighter run keeps

    def describe(self):
        steps = ", ".join(f"{name}={value}" for name, value in {**self.params, **self.fixed}.items())
        return f"{self.label}: {self.deck.relative_to(ROOT)}, options '{format_options(self.options)}', {steps}"

    def run(self, base, corners, samples, jobs):
        folder = OUT / self.label
        deck = write_deck(OUT / "decks" / f"{self.label}.sp", self.deck, {**self.params, **self.fixed})
        config = write_config(OUT / f"{self.label}.toml", base, deck, self.options)
        command = ["signoff", "sim", str(config.relative_to(ROOT)), "decision", "--corner", ",".join(corners),
                   "--samples", str(samples), "-j", str(jobs), "--out", str(folder.relative_to(ROOT))]
        print("$ " + " ".join(command), flush=True)
        started = datetime.datetime.now()
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        seconds = (datetime.datetime.now() - started).total_seconds()
        (OUT / f"{self.label}.signoff.log").write_text(done.stdout + done.stderr)
        print(f"  {seconds:.0f} s, signoff exit {done.returncode}", flush=True)
        return folder / "spec" / "decision"


# RESULTS

def read_figures(text):
    """Every figure of FIGURES, printed exactly once as a finite number, or ResultError."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"^{name}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ResultError(f"{name} is printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise ResultError(f"{name} reads {found[0]!r}") from None
        if not math.isfinite(value):
            raise ResultError(f"{name} reads {found[0]!r}")
        figures[name] = value
    errors = re.findall(r"^\s*error\b.*$", text, re.IGNORECASE | re.MULTILINE)
    if errors:
        raise ResultError(errors[0].strip())
    return figures


def read_runs(folder, expected=()):
    """{run: figures or ResultError} for every run folder below folder and every expected run."""
    folder = Path(folder)
    runs = {name: ResultError("no run folder") for name in expected}
    if folder.is_dir():
        for run in sorted(path for path in folder.iterdir() if path.is_dir()):
            log = run / "run.log"
            try:
                runs[run.name] = read_figures(log.read_text(errors="replace")) if log.is_file() \
                    else ResultError("no run.log")
            except ResultError as error:
                runs[run.name] = error
    return runs


def expected_runs(corners, samples):
    return [corner for corner in corners] + [f"{corner}_sample_{index}" for corner in corners
                                              for index in range(1, samples + 1)]


def run_order(name):
    corner, _, sample = name.partition("_sample_")
    order = ["tt", "ss", "ff", "ss_85c"]
    return (order.index(corner) if corner in order else len(order), corner, int(sample or 0))


def compare(first, second):
    """Rows of the table and the list of failures, first and second being read_runs results."""
    rows, failures = [], []
    for run in sorted(set(first) | set(second), key=run_order):
        a, b = first.get(run, ResultError("no run")), second.get(run, ResultError("no run"))
        bad = [f"{side}: {result}" for side, result in (("first", a), ("second", b))
               if isinstance(result, ResultError)]
        if bad:
            failures.append(f"{run}: " + "; ".join(bad))
            rows.append((run, None, None))
            continue
        for name, tolerance in CHECKED.items():
            difference = b[name] - a[name]
            if not abs(difference) <= tolerance:
                failures.append(f"{run}: {name} differs by {difference:+.4f} (at most {tolerance:g})")
        rows.append((run, a, b))
    return rows, failures


def format_table(rows, first_name, second_name):
    head = ["run", f"offset {first_name}", f"offset {second_name}", "diff mV",
            f"spread {first_name}", f"spread {second_name}", "diff ns",
            f"gain {first_name}", f"gain {second_name}", "diff %"]
    lines = []
    for run, a, b in rows:
        if a is None:
            lines.append([run] + ["no result"] + [""] * 8)
            continue
        line = [run]
        for name, digits in (("offset_mv", 4), ("spread_ns", 3), ("gain_error_pct", 4)):
            line += [f"{a[name]:.{digits}f}", f"{b[name]:.{digits}f}", f"{b[name] - a[name]:+.{digits}f}"]
        lines.append(line)
    widths = [max(len(str(row[index])) for row in [head] + lines) for index in range(len(head))]
    text = ["  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)) for row in [head] + lines]
    return "\n".join(text)


def format_rst(rows, first_name, second_name):
    head = ["run", f"offset_mv {first_name}", f"offset_mv {second_name}", "difference",
            f"spread_ns {first_name}", f"spread_ns {second_name}", "difference",
            f"gain_error_pct {first_name}", f"gain_error_pct {second_name}", "difference"]
    out = [".. list-table::", "   :header-rows: 1", ""]
    body = []
    for run, a, b in rows:
        if a is None:
            body.append([run, "no result"] + [""] * 8)
            continue
        cells = [run]
        for name, digits in (("offset_mv", 3), ("spread_ns", 3), ("gain_error_pct", 4)):
            cells += [f"{a[name]:.{digits}f}", f"{b[name]:.{digits}f}", f"{b[name] - a[name]:+.{digits}f}"]
        body.append(cells)
    for cells in [head] + body:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(out)


def report(first, second, first_name, second_name, save=None):
    rows, failures = compare(first, second)
    print(format_table(rows, first_name, second_name))
    if save is not None:
        save.parent.mkdir(parents=True, exist_ok=True)
        save.write_text(format_rst(rows, first_name, second_name) + "\n")
        plain = {name: {run: str(result) if isinstance(result, ResultError) else result
                        for run, result in runs.items()}
                 for name, runs in ((first_name, first), (second_name, second))}
        save.with_suffix(".json").write_text(json.dumps(plain, indent=1))
    for failure in failures:
        print(f"FAIL {failure}")
    print(f"{'FAIL' if failures else 'PASS'}: offsets within {OFFSET_TOLERANCE_MV} mV and spreads within "
          f"{SPREAD_TOLERANCE_NS} ns over {len(rows)} runs" + (f", {len(failures)} failures" if failures else ""))
    return 1 if failures else 0


# COMMANDS

def base_config(kit):
    path = ROOT / "signoff" / f"column_slice_{kit}.toml"
    return tomllib.loads(path.read_text())


def ci_variant(base, label, deck):
    options = parse_options(base.get("spice", {}).get("options", ""))
    text = (ROOT / "benches" / "decision.sp").read_text()
    params = {name: deck_parameter(text, name) for name in STEPS}
    return Variant(label, ROOT / "benches" / deck, options, params)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The slice's decision bench outside CI: the full form against the CI form (compare), the settings against ten times tighter ones (converge), the full form alone (full), one set of settings (run) and two finished run folders (table). Each exits 1 when an offset differs by more than 0.02 mV or a spread by more than 0.2 ns.")
    parser.add_argument("command", choices=["compare", "converge", "full", "run", "table"])
    parser.add_argument("folders", nargs="*", help="for table: two run folders (.../spec/decision)")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--corners", default=None)
    parser.add_argument("--samples", type=int, default=None)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--factor", type=float, default=10, help="converge: how much tighter")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="converge: a tolerance (reltol, abstol, vntol, chgtol, any option) or a time "
                             "step (time_step, fine_step) in place of the configuration's")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="a deck parameter other than a time step (longest_hold, input_step, delay_levels), "
                             "the same in a tighter run")
    parser.add_argument("--label", default=None, help="run, converge, full: name of the run folders")
    args = parser.parse_args(argv)

    if args.command == "table":
        if len(args.folders) != 2:
            parser.error("table takes two run folders")
        return report(read_runs(args.folders[0]), read_runs(args.folders[1]), "first", "second")

    def fixed(variant):
        for item in args.param:
            name, _, value = item.partition("=")
            if name in STEPS or not value:
                parser.error(f"--param takes NAME=VALUE of a deck parameter other than a time step, not {item!r}")
            try:
                deck_parameter(variant.deck.read_text(), name)
            except ValueError as error:
                parser.error(str(error))
            variant.fixed[name] = value
        return variant

    base = base_config(args.kit)
    stamp = datetime.date.today().isoformat()
    if args.command == "full":
        corners = (args.corners or "tt,ss,ff,ss_85c").split(",")
        full = fixed(ci_variant(base, args.label or "full", "decision_full.sp"))
        print(full.describe())
        runs = read_runs(full.run(base, corners, args.samples or 0, args.jobs),
                         expected_runs(corners, args.samples or 0))
        bad = 0
        for run, result in sorted(runs.items(), key=lambda item: run_order(item[0])):
            if isinstance(result, ResultError):
                bad += 1
                print(f"{run}: FAIL {result}")
            else:
                print(f"{run}: " + ", ".join(f"{name}={result[name]:.5g}" for name in FIGURES))
        return 1 if bad else 0

    if args.command == "compare":
        corners = (args.corners or "tt,ss,ff,ss_85c").split(",")
        samples = 3 if args.samples is None else args.samples
        full = fixed(ci_variant(base, "full", "decision_full.sp"))
        short = fixed(ci_variant(base, "short", "decision.sp"))
        for variant in (full, short):
            print(variant.describe())
        expected = expected_runs(corners, samples)
        first = read_runs(full.run(base, corners, samples, args.jobs), expected)
        second = read_runs(short.run(base, corners, samples, args.jobs), expected)
        print(f"full form against short form, {args.kit}, {stamp}")
        return report(first, second, "full", "short", OUT / "compare_table.rst")

    # converge
    corners = (args.corners or "tt").split(",")
    samples = 3 if args.samples is None else args.samples
    candidate = ci_variant(base, args.label or "settings", "decision.sp")
    for item in args.set:
        name, _, value = item.partition("=")
        if name in STEPS:
            candidate.params[name] = value
        else:
            candidate.options[name.lower()] = value
    fixed(candidate)
    if args.command == "run":
        print(candidate.describe())
        runs = read_runs(candidate.run(base, corners, samples, args.jobs), expected_runs(corners, samples))
        for run, result in sorted(runs.items(), key=lambda item: run_order(item[0])):
            print(f"{run}: " + (f"FAIL {result}" if isinstance(result, ResultError) else
                                ", ".join(f"{name}={result[name]:.5g}" for name in FIGURES[:4])))
        return 1 if any(isinstance(result, ResultError) for result in runs.values()) else 0
    options, params = tighter(candidate.options, candidate.params, args.factor)
    tight = Variant(f"{candidate.label}_tight", candidate.deck, options, params, candidate.fixed)
    for variant in (candidate, tight):
        print(variant.describe())
    expected = expected_runs(corners, samples)
    first = read_runs(candidate.run(base, corners, samples, args.jobs), expected)
    second = read_runs(tight.run(base, corners, samples, args.jobs), expected)
    print(f"settings against {args.factor:g} times tighter, short form, {args.kit}, {stamp}")
    return report(first, second, "settings", "tighter", OUT / f"converge_{candidate.label}_table.rst")


if __name__ == "__main__":
    sys.exit(main())
