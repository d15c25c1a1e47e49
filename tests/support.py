import tomllib
from pathlib import Path

from ostprim.primitives import diff_pair, mirror, switch
from ostprim.primitives.params import L_LARGEST

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

POLARITY = {"nmos": "n", "pmos": "p"}


def numeric_ranges(kit, module, kind):
    """(least, largest, step) of every numeric parameter, from the product's own constants."""
    if module is switch:
        least = switch.least_w(kit, kind)
        w = (least, switch.W_LARGEST, kit.switch_step(least))
    else:
        w = (kit.least_w[POLARITY[kind]], module.W_LARGEST, kit.grid)
    largest_l = mirror.L_LARGEST if module is mirror else L_LARGEST
    ranges = {"w": w, "l": (kit.least_l, largest_l, kit.grid), "pitch_um": (*module.PITCH_RANGE, None)}
    if module is diff_pair:
        ranges["fingers"] = diff_pair.FINGERS
    if module is mirror:
        ranges["input_units"] = mirror.UNITS
        ranges["output_units"] = mirror.UNITS
    return ranges


def params_for(module, **values):
    if module is switch:
        return switch.SwitchParams(**values)
    if module is mirror:
        return mirror.MirrorParams(**{**dict(w=1.0, l=0.3, input_units=1, output_units=1), **values})
    base = dict(w=1.0, l=0.3, fingers=2, pattern="interdigitated")
    return diff_pair.DiffPairParams(**{**base, **values})


# Model decks per kit, relative to PDK_ROOT, with the supply used to bias a test deck.
# A kit whose models are OSDI modules needs its own .spiceinit beside the deck and the
# PDK name in the environment of ngspice, which that file reads to find them.
# Binned models make ngspice refuse a size outside every bin. PSP models take any size,
# so the valid range stated in the library is checked on every device instead.
MODEL_DECKS = {
    "sky130": {"library": "sky130A/libs.tech/combined/sky130.lib.spice", "section": "tt", "supply": 1.8,
               "spiceinit": None, "environment": {}, "binned": True,
               "range_fault": "could not find a valid modelname"},
    "sg13g2": {"library": "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib", "section": "mos_tt",
               "supply": 1.1, "spiceinit": "ihp-sg13g2/libs.tech/ngspice/.spiceinit",
               "environment": {"PDK": "ihp-sg13g2"}, "binned": False,
               "range_fault": "outside the valid model range"},
}


def sweep_path(kit_name):
    return ROOT / "designs" / f"primitives_{kit_name}.toml"


def signoff_path(kit_name):
    return ROOT / "signoff" / f"primitives_{kit_name}.toml"


def read_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def sweep_names(kit_name):
    """Names of every cell and array of a kit's sweep, in file order."""
    description = read_toml(sweep_path(kit_name))
    return [entry["name"] for key in ("cell", "array") for entry in description.get(key, [])]


def folder_listing(folder):
    """Every file under a folder, temporary leftovers included."""
    folder = Path(folder)
    if not folder.exists():
        return []
    return sorted(str(path.relative_to(folder)) for path in folder.rglob("*"))


def snapshot(folder):
    """Every path under a folder with its mode, and a file's bytes, inode and time, so
    that a file written again with the same bytes still shows. A folder's time is left
    out, because a move that is undone still changes it."""
    found = {}
    for path in sorted(folder.rglob("*")):
        status = path.lstat()
        if path.is_dir():
            found[str(path.relative_to(folder))] = (None, status.st_mode)
        else:
            found[str(path.relative_to(folder))] = (path.read_bytes(), status.st_mode, status.st_ino,
                                                    status.st_mtime_ns)
    return found
