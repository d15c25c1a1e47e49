import dataclasses
import os
import re
import time
import tomllib

from . import kits
from .kits.base import ParameterError
from .primitives import FAMILIES
from .tile import abut

CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")
ARRAY_KEYS = {"name", "of", "count"}


def read(path):
    try:
        with open(path, "rb") as handle:
            description = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParameterError(f"cannot read the sweep {path}: {error}") from error
    points = description.get("cell")
    arrays = description.get("array", [])
    for key, entries in (("cell", points), ("array", arrays)):
        if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
            raise ParameterError(f"the sweep {path} needs [[{key}]] tables")
    if not points:
        raise ParameterError(f"the sweep {path} has no [[cell]]")
    names = []
    for entry in points + arrays:
        name = entry.get("name")
        if not isinstance(name, str) or not CELL_NAME.match(name):
            raise ParameterError(f"the sweep {path} has a cell name {name!r} that is not a plain identifier")
        if name in names:
            raise ParameterError(f"the sweep {path} repeats the cell name {name}")
        names.append(name)
    return points, arrays


def params_of(point):
    point = dict(point)
    name = point.pop("name", None)
    family = point.pop("family", None)
    if family not in FAMILIES:
        raise ParameterError(f"cell {name}: family {family!r} is not one of {', '.join(FAMILIES)}")
    module, params_class = FAMILIES[family]
    fields = {f.name for f in dataclasses.fields(params_class)}
    unknown = set(point) - fields
    if unknown:
        raise ParameterError(f"cell {name}: unknown parameters {', '.join(sorted(unknown))}")
    return name, module, params_class(**point)


def build(kit_name, sweep_path, out_dir):
    """Generate every cell of a sweep; return (name, seconds) per cell.

    Every cell is drawn in memory first, so a refused point writes no file at all."""
    kit = kits.load(kit_name)
    points, arrays = read(sweep_path)
    drawn = []
    modules = {}
    for point in points:
        name, module, params = params_of(point)
        start = time.perf_counter()
        try:
            block = module.build(kit, params, name)
        except ParameterError as error:
            raise ParameterError(f"cell {name}: {error}") from error
        modules[name] = (module, params, block)
        drawn.append((block, time.perf_counter() - start))

    # ABUTTED COLUMNS
    for array in arrays:
        name, source, count = array.get("name"), array.get("of"), array.get("count")
        unknown = set(array) - ARRAY_KEYS
        if unknown:
            raise ParameterError(f"array {name}: unknown keys {', '.join(sorted(unknown))}")
        if source not in modules or isinstance(count, bool) or not isinstance(count, int) or count < 2:
            raise ParameterError(f"array {name}: needs a cell of the sweep as 'of' and a count of at least 2")
        start = time.perf_counter()
        module, params, block = modules[source]
        nets = module.global_nets(params) if hasattr(module, "global_nets") else module.GLOBAL_NETS
        tile = abut(block, count, nets, name)
        drawn.append((tile, time.perf_counter() - start))

    # FILES
    times = []
    for block, seconds in drawn:
        start = time.perf_counter()
        block.write(os.path.join(out_dir, block.name + ".gds"), os.path.join(out_dir, block.name + ".spice"))
        times.append((block.name, seconds + time.perf_counter() - start))
    return times
