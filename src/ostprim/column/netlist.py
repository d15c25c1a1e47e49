import os

from ..kits.base import ParameterError
from ..output import OutputError, reason, staged
from ..primitives import cap_array
from . import description as slice_description

SLICE = "column_slice"


def port_order(instance):
    """Declared port order of an instance's primitive subcircuit."""
    if instance.module is cap_array:
        return list(cap_array.ports(instance.params))
    return list(instance.module.ports(instance.params.kind))


def subcircuit(kit, instance, name):
    block = instance.module.build(kit, instance.params, name)
    return block.subcircuit(port_order(instance))


def connection(instance, name, index=None):
    """Net of every port of an instance, with {index} filled for a repeated one."""
    order = port_order(instance)
    missing = [port for port in order if port not in instance.nets]
    extra = [port for port in instance.nets if port not in order]
    if missing or extra:
        raise ParameterError(f"instance {name}: ports {missing} have no net and nets {extra} no port; "
                             f"the subcircuit's ports are {order}")
    return [instance.nets[port].format(index=index) if index is not None else instance.nets[port] for port in order]


def write(kit, description_path, sizes_path, out_dir):
    """Write column_slice.spice and column_bias.spice from the primitives' own subcircuits.

    Each file holds the primitive subcircuits it uses and its own top subcircuit. Both
    are written to a folder beside out_dir and moved in together, so a refused size or a
    failed write leaves out_dir as it was."""
    read = slice_description.read(description_path, sizes_path, kit.name)
    texts = {}

    # SLICE
    parts, lines = [], [f".subckt {SLICE} {' '.join(read['ports'])}"]
    for instance in read["instances"]:
        cell = f"{SLICE}_{instance.name}"
        try:
            parts.append(subcircuit(kit, instance, cell))
        except ParameterError as error:
            raise ParameterError(f"instance {instance.name}: {error}") from error
        if instance.count == 1:
            lines.append(f"X{instance.name} {' '.join(connection(instance, instance.name))} {cell}")
        else:
            for index in range(instance.count):
                lines.append(f"X{instance.name}{index} {' '.join(connection(instance, instance.name, index))} {cell}")
    lines.append(f".ends {SLICE}")
    used = {net for line in lines[1:-1] for net in line.split()[1:-1]}
    unused = [port for port in read["ports"] if port not in used]
    if unused:
        raise ParameterError(f"ports {unused} of the slice reach no instance")
    texts[SLICE] = "\n".join(parts) + "\n" + "\n".join(lines) + "\n"

    # BIAS MASTER
    bias = read["bias"]
    cell = f"{bias.name}_mirror"
    inner = subcircuit(kit, bias, cell)
    nets = connection(bias, bias.name)
    texts[bias.name] = (inner + "\n" + f".subckt {bias.name} {' '.join(read['bias_ports'])}\n"
                        + f"Xmirror {' '.join(nets)} {cell}\n.ends {bias.name}\n")

    # FILES
    with staged(out_dir) as staging:
        for name, text in texts.items():
            try:
                with open(os.path.join(staging, f"{name}.spice"), "w") as stream:
                    stream.write(text)
            except OSError as error:
                raise OutputError(f"cannot write {name}.spice into {out_dir}: {reason(error)}; "
                                  f"it is left as it was") from error
    return read
