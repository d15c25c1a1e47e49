import os
import re
import time

from . import kits
from .kits.base import ParameterError
from .output import OutputError, read_toml, reason, staged
from .primitives import params_of as family_params
from .tile import abut

CELL_NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")
TABLES = ("cell", "array")
ARRAY_KEYS = ("name", "of", "count")


def read(path):
    description = read_toml(path, "sweep")
    unknown = sorted(set(description) - set(TABLES))
    if unknown:
        raise ParameterError(f"the sweep {path} has unknown tables or keys {', '.join(unknown)}; "
                             f"the known ones are {' and '.join(f'[[{key}]]' for key in TABLES)}")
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
    for array in arrays:
        unknown = sorted(set(array) - set(ARRAY_KEYS))
        if unknown:
            raise ParameterError(f"array {array['name']}: unknown keys {', '.join(unknown)}; "
                                 f"the known ones are {', '.join(ARRAY_KEYS)}")
    return points, arrays


def params_of(point):
    """Name, module and parameters of a [[cell]] of a sweep."""
    values = dict(point)
    name = values.pop("name", None)
    family = values.pop("family", None)
    module, params = family_params(family, values, f"cell {name}")
    return name, module, params


def build(kit_name, sweep_path, out_dir):
    """Generate every cell of a sweep; return (name, seconds) per cell.

    Every cell is drawn in memory first, so a refused point writes no file at all. The
    files are written to a folder beside out_dir and moved in together, so a failed
    write leaves out_dir as it was."""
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
        name, source, count = array["name"], array.get("of"), array.get("count")
        if source not in modules or isinstance(count, bool) or not isinstance(count, int) or count < 2:
            raise ParameterError(f"array {name}: needs a cell of the sweep as 'of' and a count of at least 2")
        start = time.perf_counter()
        module, params, block = modules[source]
        nets = module.global_nets(params) if hasattr(module, "global_nets") else module.GLOBAL_NETS
        tile = abut(block, count, nets, name)
        drawn.append((tile, time.perf_counter() - start))

    # FILES
    times = []
    with staged(out_dir) as staging:
        for block, seconds in drawn:
            start = time.perf_counter()
            try:
                block.write(os.path.join(staging, block.name + ".gds"), os.path.join(staging, block.name + ".spice"))
            except OSError as error:
                raise OutputError(f"cannot write cell {block.name} into {out_dir}: {reason(error)}; "
                                  f"it is left as it was") from error
            times.append((block.name, seconds + time.perf_counter() - start))
    return times
