import klayout.db as db

from .block import DBU, Block, copy_shapes, marker_keys


def abut(block, count, global_nets, name=None):
    """Columns of one block side by side at its pitch, drawn flat.

    Global nets keep their names and join through the abutting tracks. Column nets
    take the column index as a suffix (A0, A1, ...), so a short between neighbours
    shows up in LVS."""
    kit = block.kit
    pitch = block.width_um
    tile = Block(kit, name or f"{block.name}_x{count}")

    # SHAPES
    for index in range(count):
        copy_shapes(block, tile, db.Trans(round(index * pitch / DBU), 0), marker_keys(kit))

    # PINS AND DEVICES
    def rename(net, index):
        return net if net in global_nets else f"{net}{index}"

    order = []
    for index in range(count):
        offset = index * pitch
        for net, metal, (x1, y1, x2, y2) in block.pins:
            tile.port(rename(net, index), metal, (x1 + offset, y1, x2 + offset, y2))
        for device in block.devices:
            if device[0] == "c":
                _, top, bottom, w, l = device
                tile.capacitor(rename(top, index), rename(bottom, index), w, l)
            else:
                kind, d, g, s, b, w, l = device
                tile.device(kind, *(rename(net, index) for net in (d, g, s, b)), w, l)
        order += [rename(net, index) for net in block.port_order or block.ports]
    tile.port_order = list(dict.fromkeys(order))
    tile.width_um = count * pitch
    return tile
