import dataclasses
import os

from ..kits.base import ParameterError
from ..primitives import COLUMN_PITCH_UM, params_of
from ..primitives.params import number
from ..output import read_toml

ROLES = ("comparator input device", "bias mirror output")
DESCRIPTION_KEYS = ("pitch_um", "height_um", "port", "input", "abutment", "bias_master", "bands", "instance")
PORT_KEYS = ("name", "direction", "use", "width")
INSTANCE_KEYS = ("name", "band", "sizes", "role", "nets", "count")
MASTER_KEYS = ("cell", "sizes", "ports", "nets")
SIZES_KEYS = ("kit", "bias")  # and a table for each name that the description's sizes give
BIAS_KEYS = ("iref_ua",)


def refuse_unknown(table, known, what):
    unknown = sorted(set(table) - set(known))
    if unknown:
        raise ParameterError(f"{what} has unknown tables or keys {', '.join(unknown)}; "
                             f"the known ones are {', '.join(known)}")


def ports(description):
    """Port names of the slice in declared order, buses expanded (D0..D9)."""
    names = []
    for port in description.get("port", []):
        width = port.get("width")
        names += [f"{port['name']}{index}" for index in range(width)] if width else [port["name"]]
    return names


def sized(sizes, key, where, pitch_um):
    if key not in sizes or not isinstance(sizes[key], dict):
        raise ParameterError(f"{where}: the sizes have no table [{key}]")
    values = dict(sizes[key])
    family = values.pop("family", None)
    return params_of(family, values, f"{where} (sizes [{key}])", pitch_um)


def sizes_kit(sizes, sizes_path, kit_name):
    """Refuse sizes that name no kit, or another kit than the one given."""
    named = sizes.get("kit")
    if not isinstance(named, str):
        raise ParameterError(f"the sizes {sizes_path} name no kit; give kit = \"{kit_name or 'KIT'}\" at the top")
    if kit_name is not None and named != kit_name:
        raise ParameterError(f"the sizes {sizes_path} are for the kit {named}, not for {kit_name}")


@dataclasses.dataclass
class Instance:
    name: str
    module: object
    params: object
    nets: dict
    count: int = 1
    role: str = None
    band: str = None


def read(description_path, sizes_path, kit_name=None):
    """The slice's ports, instances and bias master, with every size from the sizes file.
    The sizes must name a kit, and that kit must be kit_name where one is given."""
    description = read_toml(description_path, "slice description")
    sizes = read_toml(sizes_path, "slice sizes")
    sizes_kit(sizes, sizes_path, kit_name)

    # DESCRIPTION
    refuse_unknown(description, DESCRIPTION_KEYS, f"the slice description {description_path}")
    for port in description.get("port", []):
        refuse_unknown(port, PORT_KEYS, f"port {port.get('name')!r} of the slice description")
    pitch_um = number("pitch_um of the slice description", description.get("pitch_um", COLUMN_PITCH_UM))
    master = description.get("bias_master")
    if not isinstance(master, dict):
        raise ParameterError("the slice description has no [bias_master]")
    refuse_unknown(master, MASTER_KEYS, "the [bias_master] of the slice description")

    # INSTANCES
    instances = []
    names = set()
    bands = description.get("bands", {}).get("order", [])
    for entry in description.get("instance", []):
        name = entry.get("name")
        if not isinstance(name, str) or name in names:
            raise ParameterError(f"instance name {name!r} is missing or repeated")
        names.add(name)
        refuse_unknown(entry, INSTANCE_KEYS, f"instance {name}")
        module, params = sized(sizes, entry.get("sizes"), f"instance {name}", pitch_um)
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

    # BIAS MASTER
    module, params = sized(sizes, master.get("sizes"), "bias master", pitch_um)
    bias = Instance(master.get("cell", "column_bias"), module, params, dict(master.get("nets", {})))
    bias_ports = list(master.get("ports", []))

    # SIZES THAT NO INSTANCE TAKES
    named = [entry.get("sizes") for entry in description.get("instance", [])] + [master.get("sizes")]
    refuse_unknown(sizes, SIZES_KEYS + tuple(dict.fromkeys(named)), f"the sizes {sizes_path}")
    refuse_unknown(sizes.get("bias", {}), BIAS_KEYS, f"the [bias] of the sizes {sizes_path}")
    iref = sizes.get("bias", {}).get("iref_ua")
    if isinstance(iref, bool) or not isinstance(iref, (int, float)) or not iref > 0:
        raise ParameterError("the sizes need a positive [bias] iref_ua")
    return dict(ports=ports(description), instances=instances, bias=bias, bias_ports=bias_ports,
                iref_ua=float(iref), pitch_um=pitch_um, name=os.path.basename(description_path))
