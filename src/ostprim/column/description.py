import dataclasses
import os
import tomllib

from ..kits.base import ParameterError
from ..primitives import FAMILIES

ROLES = ("comparator input device", "bias mirror output")


def read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParameterError(f"cannot read the {what} {path}: {error}") from error


def ports(description):
    """Port names of the slice in declared order, buses expanded (D0..D9)."""
    names = []
    for port in description.get("port", []):
        width = port.get("width")
        names += [f"{port['name']}{index}" for index in range(width)] if width else [port["name"]]
    return names


def params_of(sizes, key, where):
    if key not in sizes or not isinstance(sizes[key], dict):
        raise ParameterError(f"{where}: the sizes have no table [{key}]")
    entry = dict(sizes[key])
    family = entry.pop("family", None)
    if family not in FAMILIES:
        raise ParameterError(f"{where}: family {family!r} of [{key}] is not one of {', '.join(FAMILIES)}")
    module, params_class = FAMILIES[family]
    fields = {field.name for field in dataclasses.fields(params_class)}
    unknown = set(entry) - fields
    if unknown:
        raise ParameterError(f"{where}: [{key}] has unknown sizes {', '.join(sorted(unknown))}")
    return module, params_class(**entry)


@dataclasses.dataclass
class Instance:
    name: str
    module: object
    params: object
    nets: dict
    count: int = 1
    role: str = None
    band: str = None


def read(description_path, sizes_path):
    """The slice's ports, instances and bias master, with every size from the sizes file."""
    description = read_toml(description_path, "slice description")
    sizes = read_toml(sizes_path, "slice sizes")
    instances = []
    names = set()
    bands = description.get("bands", {}).get("order", [])
    for entry in description.get("instance", []):
        name = entry.get("name")
        if not isinstance(name, str) or name in names:
            raise ParameterError(f"instance name {name!r} is missing or repeated")
        names.add(name)
        module, params = params_of(sizes, entry.get("sizes"), f"instance {name}")
        count = entry.get("count", 1)
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ParameterError(f"instance {name}: count must be a whole number of at least 1")
        role = entry.get("role")
        if role is not None and role not in ROLES:
            raise ParameterError(f"instance {name}: role {role!r} is not one of {', '.join(ROLES)}")
        if entry.get("band") not in bands:
            raise ParameterError(f"instance {name}: band {entry.get('band')!r} is not in the bands {bands}")
        instances.append(Instance(name, module, params, dict(entry.get("nets", {})), count, role, entry["band"]))
    if not instances:
        raise ParameterError(f"the slice description {description_path} has no [[instance]]")
    for role in ROLES:
        if [instance.role for instance in instances].count(role) != 1:
            raise ParameterError(f"the slice description must name exactly one {role}")
    master = description.get("bias_master")
    if not isinstance(master, dict):
        raise ParameterError("the slice description has no [bias_master]")
    module, params = params_of(sizes, master.get("sizes"), "bias master")
    bias = Instance(master.get("cell", "column_bias"), module, params, dict(master.get("nets", {})))
    bias_ports = list(master.get("ports", []))
    iref = sizes.get("bias", {}).get("iref_ua")
    if isinstance(iref, bool) or not isinstance(iref, (int, float)) or not iref > 0:
        raise ParameterError("the sizes need a positive [bias] iref_ua")
    return dict(ports=ports(description), instances=instances, bias=bias, bias_ports=bias_ports,
                iref_ua=float(iref), pitch_um=description.get("pitch_um"), name=os.path.basename(description_path))
