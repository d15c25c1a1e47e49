import dataclasses
import os
import time
import tomllib

from . import kits
from .kits.base import ParameterError
from .primitives import FAMILIES


def read(path):
    try:
        with open(path, "rb") as handle:
            points = tomllib.load(handle)["cell"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise ParameterError(f"cannot read the sweep {path}: {error}") from error
    names = [point.get("name") for point in points]
    if len(set(names)) != len(names):
        raise ParameterError(f"the sweep {path} repeats a cell name")
    return points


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
    """Generate every cell of a sweep; return (name, seconds) per cell."""
    kit = kits.load(kit_name)
    times = []
    for point in read(sweep_path):
        name, module, params = params_of(point)
        start = time.perf_counter()
        try:
            module.generate(kit, params, os.path.join(out_dir, name + ".gds"), os.path.join(out_dir, name + ".spice"), name)
        except ParameterError as error:
            raise ParameterError(f"cell {name}: {error}") from error
        times.append((name, time.perf_counter() - start))
    return times
