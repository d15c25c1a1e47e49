import tomllib
from pathlib import Path

from ostprim.primitives import diff_pair, switch
from ostprim.primitives.params import L_RANGE

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

POLARITY = {"nmos": "n", "pmos": "p"}


def numeric_ranges(kit, module, kind):
    """(least, largest, step) of every numeric parameter, from the product's own constants."""
    if module is switch:
        w = (switch.least_w(kit, kind), switch.W_LARGEST, kit.switch_w_step)
    else:
        w = (kit.least_w[POLARITY[kind]], diff_pair.W_LARGEST, kit.grid)
    ranges = {"w": w, "l": (*L_RANGE, kit.grid), "pitch_um": (*module.PITCH_RANGE, None)}
    if module is diff_pair:
        ranges["fingers"] = diff_pair.FINGERS
    return ranges


def params_for(module, **values):
    if module is switch:
        return switch.SwitchParams(**values)
    base = dict(w=1.0, l=0.15, fingers=2, pattern="interdigitated")
    return diff_pair.DiffPairParams(**{**base, **values})


# Model decks per kit, relative to PDK_ROOT, with the supply used to bias a test deck
MODEL_DECKS = {
    "sky130": {"library": "sky130A/libs.tech/combined/sky130.lib.spice", "section": "tt", "supply": 1.8},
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
