import os
import tempfile

import klayout.db as db

from .output import file_mode


DBU = 0.001


def marker_keys(kit):
    """Layer keys of the kit's pins and labels."""
    return tuple(key for key in kit.layers if key.endswith(("_label", "_pin")))


def copy_shapes(source, target, trans, skip=()):
    """Copy every shape of source flat into target under trans (in database units),
    leaving out the layers whose keys are in skip."""
    left_out = {tuple(source.kit.layers[key]) for key in skip}
    for layer_index in source.layout.layer_indexes():
        info = source.layout.get_info(layer_index)
        if (info.layer, info.datatype) in left_out:
            continue
        destination = target.layout.layer(info.layer, info.datatype)
        for shape in source.cell.shapes(layer_index).each():
            target.cell.shapes(destination).insert(shape.polygon.transformed(trans))


class Block:
    """A layout cell, its ports and its subcircuit, written together."""

    def __init__(self, kit, name):
        self.kit = kit
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.ports = []
        self.port_order = None  # declared order of the subcircuit, else the order drawn
        self.pins = []
        self.devices = []
        self.width_um = None

    # DRAWING

    def layer(self, key):
        number, datatype = self.kit.layers[key]
        return self.layout.layer(number, datatype)

    def box(self, key, x1, y1, x2, y2):
        snap = self.kit.snap
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if x2 - x1 <= 0 or y2 - y1 <= 0:
            raise ValueError(f"empty {key} box in {self.name}")
        shape = db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))
        self.cell.shapes(self.layer(key)).insert(shape)
        return (x1, y1, x2, y2)

    def port(self, net, metal, box):
        """Pin shape and label of a port, on its metal."""
        x1, y1, x2, y2 = self.box(metal + "_pin", *box)
        text = db.Text(net, db.Trans(round((x1 + x2) / 2 / DBU), round((y1 + y2) / 2 / DBU)))
        self.cell.shapes(self.layer(metal + "_label")).insert(text)
        self.pins.append((net, metal, (x1, y1, x2, y2)))
        if net not in self.ports:
            self.ports.append(net)

    def device(self, kind, d, g, s, b, w, l):
        self.devices.append((kind, d, g, s, b, w, l))

    def capacitor(self, top, bottom, w, l):
        """A MIM unit, top plate first."""
        self.devices.append(("c", top, bottom, w, l))

    def bbox_um(self):
        box = self.cell.bbox()
        return (box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)

    # NETLIST

    def subcircuit(self, port_order=None):
        order = port_order or self.port_order or self.ports
        missing = set(self.ports) - set(order)
        if missing:
            raise ValueError(f"ports {sorted(missing)} not in the port order of {self.name}")
        lines = [f".subckt {self.name} {' '.join(order)}"]
        transistors = capacitors = 0
        for device in self.devices:
            if device[0] == "c":
                capacitors += 1
                lines.append(self.kit.capacitor_line(f"XC{capacitors}", *device[1:]))
            else:
                transistors += 1
                lines.append(self.kit.device_line(f"XM{transistors}", *device))
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # OUTPUT

    def write(self, gds_path, spice_path, port_order=None):
        """Write both files under temporary names first, so a failure leaves neither."""
        netlist = self.subcircuit(port_order)
        mode = file_mode()
        written = []
        replaced = []
        try:
            for path, writer in ((gds_path, self._write_gds), (spice_path, self._write_text(netlist))):
                folder = os.path.dirname(os.path.abspath(path))
                os.makedirs(folder, exist_ok=True)
                handle, temporary = tempfile.mkstemp(dir=folder, suffix=os.path.splitext(path)[1])
                os.close(handle)
                written.append((temporary, path))
                writer(temporary)
                os.chmod(temporary, mode)  # mkstemp makes the file private
            for temporary, path in written:
                os.replace(temporary, path)
                replaced.append(path)
        except Exception:
            for temporary, _ in written:
                if os.path.exists(temporary):
                    os.unlink(temporary)
            for path in replaced:
                os.unlink(path)
            raise

    def _write_gds(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False  # so that a build gives the same bytes every time
        try:
            self.layout.write(path, options)
        except RuntimeError as error:  # klayout reports a file it cannot write so
            raise OSError(f"{path}: {error}") from error

    @staticmethod
    def _write_text(text):
        def writer(path):
            with open(path, "w") as handle:
                handle.write(text)
        return writer
