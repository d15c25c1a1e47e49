import argparse
import importlib.util
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "offset_groups"
SPEC = importlib.util.spec_from_file_location("decision_bench", ROOT / "studies" / "decision_bench" / "bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

# GROUPS
# Subcircuits of the slice's netlist whose devices keep their mismatch in a group's run. Every
# other device gets mult=1e12. The kit's nfet_01v8, pfet_01v8 and cap_mim_m3_1 use mult only in
# the mismatch term, so the device itself is unchanged.
GROUPS = {
    "auto-zero switch": ["column_slice_az_switch"],
    "sample switch": ["column_slice_sample_switch"],
    "pmos pair": ["column_slice_input_pair"],
    "nmos sinks": ["column_slice_sinks"],
    "bias master": ["column_bias_mirror"],
    "capacitors": ["column_slice_caps", "column_slice_hold_caps"],
    "third stage": ["column_slice_output_pullup", "column_slice_output_sink"],
    "clamp and keeper": ["column_slice_x_clamp", "column_slice_keeper"],
}
LOGIC = "logic"  # every other subcircuit
DEVICE = re.compile(r"^X[MC]\d+ .*\bsky130_fd_pr__\w+ ")
SUBCIRCUIT = re.compile(r"^\.subckt (\S+)", re.MULTILINE)
WITHOUT_MISMATCH = " mult=1e12"


def subcircuits(text):
    return SUBCIRCUIT.findall(text)


def members(group, names):
    if group == "all":
        return set(names)
    if group == LOGIC:
        listed = {name for cells in GROUPS.values() for name in cells}
        return {name for name in names if name not in listed and name not in ("column_slice", "column_bias")}
    if group not in GROUPS:
        raise ValueError(f"unknown group {group!r}")
    return set(GROUPS[group])


def keep_mismatch(text, kept):
    """The netlist with mult=1e12 on every kit device outside the subcircuits in kept."""
    lines, current, devices = [], None, 0
    for line in text.splitlines():
        found = SUBCIRCUIT.match(line)
        if found:
            current = found.group(1)
        elif line.startswith(".ends"):
            current = None
        elif DEVICE.match(line):
            devices += 1
            if current not in kept:
                line += WITHOUT_MISMATCH
        lines.append(line)
    if devices == 0:
        raise ValueError("the netlist holds no kit device")
    return "\n".join(lines) + "\n"


def sigma_of(folder, samples, corner="tt"):
    offsets = []
    for index in range(1, samples + 1):
        log = folder / f"{corner}_sample_{index}" / "run.log"
        if not log.is_file():
            raise bench.ResultError(f"{log} is missing")
        offsets.append(bench.read_figures(log.read_text(errors="replace"))["offset_mv"])
    return statistics.mean(offsets), statistics.stdev(offsets)


def patched_slice(kit, patch):
    """The slice's netlists built from a copy of the sizes file with patch applied."""
    folder = OUT / re.sub(r"\W+", "_", Path(patch).stem)
    folder.mkdir(parents=True, exist_ok=True)
    sizes = folder / "sizes.toml"
    with open(patch) as text:
        done = subprocess.run(["patch", "--quiet", "--force", "-o", str(sizes), str(ROOT / "designs" / "sizes" / f"{kit}.toml")],
                              stdin=text, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"the patch {patch} does not apply: {(done.stdout + done.stderr).strip()}")
    command = [sys.executable, "-m", "ostprim", "slice", "--kit", kit, "--description", str(ROOT / "designs" / "column_slice.toml"),
               "--sizes", str(sizes), "--out", str(folder / "column")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"the patched slice does not build: {(done.stdout + done.stderr).strip()}")
    return folder / "column"


def run(group, kit, samples, jobs, corners=("tt",), source=None):
    label = re.sub(r"\W+", "_", group) + (f"_{source.parent.name}" if source else "")
    netlists = OUT / label / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    source = source or ROOT / "build" / f"column_{kit}"
    texts = {cell: (source / f"{cell}.spice").read_text() for cell in ("column_slice", "column_bias")}
    kept = members(group, [name for text in texts.values() for name in subcircuits(text)])
    for cell, text in texts.items():
        (netlists / f"{cell}.spice").write_text(keep_mismatch(text, kept))

    base = tomllib.loads((ROOT / "signoff" / f"column_slice_{kit}.toml").read_text())
    base["library"] = {**base["library"], "schematic": f"{netlists.relative_to(ROOT)}/{{cell}}.spice"}
    deck = bench.write_deck(OUT / label / "offset.sp", ROOT / "benches" / "decision.sp", {})
    text = bench.set_deck_parameter(deck.read_text(), "input_step", "1")  # one delay run a level
    deck.write_text(text)
    config = bench.write_config(OUT / f"{label}.toml", base, deck,
                                bench.parse_options(base.get("spice", {}).get("options", "")))
    folder = OUT / label / "runs"
    command = ["signoff", "sim", str(config.relative_to(ROOT)), "decision", "--schematic", "--corner", ",".join(corners),
               "--samples", str(samples), "-j", str(jobs), "--out", str(folder.relative_to(ROOT))]
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (OUT / f"{label}.signoff.log").write_text(done.stdout + done.stderr)
    # signoff sim exits 1 when a row misses, which a fault's group is run to show; every run's
    # figures are still read and checked below.
    missed = re.search(r"^row \S+, missed", done.stdout, re.MULTILINE)
    if done.returncode != 0 and not (done.returncode == 1 and missed):
        raise bench.ResultError(f"signoff sim exits {done.returncode} for the group {group}")
    return {corner: sigma_of(folder / "spec" / "decision", samples, corner) for corner in corners}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset of the slice with mismatch on one group of devices at a time.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--groups", default=None, help="comma-separated; default all, each group and logic")
    parser.add_argument("--corners", default="tt", help="comma-separated corners of the configuration")
    parser.add_argument("--patch", default=None, help="a patch of the sizes file, applied to a copy")
    args = parser.parse_args(argv)
    groups = args.groups.split(",") if args.groups else ["all", *GROUPS, LOGIC]
    corners = args.corners.split(",")

    try:
        source = patched_slice(args.kit, args.patch) if args.patch else None
        rows = []
        for group in groups:
            for corner, (mean, sigma) in run(group, args.kit, args.samples, args.jobs, corners, source).items():
                rows.append((group, corner, mean, sigma))
                print(f"{group:18s} {corner:8s} mean {mean:+.3f} mV  sigma {sigma:.3f} mV", flush=True)
    except (RuntimeError, bench.ResultError) as error:
        print(f"offset_groups: {error}", file=sys.stderr)
        return 1
    for corner in corners:
        sigmas = {group: sigma for group, at, mean, sigma in rows if at == corner}
        parts = [sigma for group, sigma in sigmas.items() if group != "all"]
        if "all" in sigmas and len(parts) == len(GROUPS) + 1:
            summed = math.sqrt(sum(sigma ** 2 for sigma in parts))
            print(f"{'groups together':18s} {corner:8s} sigma {summed:.3f} mV, {100 * (summed / sigmas['all'] - 1):+.0f} % of all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
