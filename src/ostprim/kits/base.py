import math
from dataclasses import dataclass, field


class KitError(Exception):
    pass


class ParameterError(ValueError):
    pass


@dataclass
class Terminal:
    net: str
    layer: str
    box: tuple  # (x1, y1, x2, y2) in um


@dataclass
class Row:
    """Finger row placed in a block, with its terminals on met1."""
    kind: str = "n"
    columns: list = field(default_factory=list)  # Terminal per source/drain column
    straps: list = field(default_factory=list)  # Terminal per gate net, met1 riser foot
    body: Terminal = None
    bbox: tuple = None
    skirt: tuple = (0.0, 0.0)  # bbox edge to tap edge, left and right
    well: tuple = None  # n-well box of a p row


class Kit:
    name = None
    grid = None
    layers = {}
    rules = {}
    models = {}
    least_w = {}
    least_l = None
    switch_w_step = None
    gate_cut_size = None  # contact on a gate pad
    gate_cut_enclosure = None  # poly past that contact

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def on_grid(self, value):
        return abs(value - self.snap(value)) < 1e-9

    def switch_step(self, w):
        """W step of a switch, which keeps its half-size dummy drawable."""
        return self.switch_w_step

    def check_finger(self, kind, w, l):
        if w < self.least_w[kind] - 1e-9:
            raise ParameterError(f"finger W {w} um is under the least drawn W {self.least_w[kind]} um")
        if l < self.least_l - 1e-9:
            raise ParameterError(f"L {l} um is under {self.least_l} um")
        for value in (w, l):
            if not self.on_grid(value):
                raise ParameterError(f"{value} um is off the {self.grid} um grid")

    def contact_stack(self, low, high, size, space, enclosure):
        """Cut positions along one axis, centred in [low, high]."""
        room = high - low - 2 * enclosure
        count = max(1, int(math.floor((room - size) / (size + space) + 1e-9)) + 1)
        span = count * size + (count - 1) * space
        start = self.snap(low + (high - low - span) / 2)
        return [start + i * (size + space) for i in range(count)]

    # FINGER ROW

    def gate_pad_width(self, l):
        """Poly pad under a gate contact, centred on the gate.

        A pad narrower than L takes L. Otherwise pad and L differ by an even number of
        grid steps, so both pad edges stay on the grid for an L of odd steps."""
        pad = self.gate_cut_size + 2 * self.gate_cut_enclosure
        if l >= pad - 1e-9:
            return l
        if round((pad - l) / self.grid) % 2:
            pad += self.grid
        return self.snap(pad)

    def gate_centre(self, gate_x, l):
        """Contact centre of a gate; half a grid step left of the middle for an L of odd steps."""
        return self.snap(math.floor(round((gate_x + l / 2) / self.grid, 3)) * self.grid)

    def mos_row(self, block, x0, y0, kind, w, l, gates, columns, body_net, straps):
        raise NotImplementedError

    def device_line(self, name, kind, d, g, s, b, w, l):
        raise NotImplementedError

    # MIM UNIT
    top_inset = 0.0  # top plate inside the MIM, all round

    def top_plate(self, size):
        """Top plate of one MIM unit relative to its lower-left corner."""
        return (self.top_inset, self.top_inset, size - self.top_inset, size - self.top_inset)

    # GUARD RING
    ring_band = None  # width of the tap band
    ring_cut_rules = ()  # layer, size, space and tap enclosure of each cut row

    def ring_reach(self, kind):
        raise NotImplementedError

    def ring_boxes(self, block, key, box, width):
        """A closed band of one layer inside box: full-width bands at the bottom and
        top, and the sides between them."""
        x1, y1, x2, y2 = box
        block.box(key, x1, y1, x2, y1 + width)
        block.box(key, x1, y2 - width, x2, y2)
        block.box(key, x1, y1 + width, x1 + width, y2 - width)
        block.box(key, x2 - width, y1 + width, x2, y2 - width)

    def ring_cut_offset(self, length, size, space, low, high):
        """Offset of a cut row from the outer edge of its band, between low and high,
        that puts the corner cuts of a side of this length a whole number of pitches
        apart; the one nearest the middle of the range."""
        steps = [round(value / self.grid) for value in (length, size, size + space, low, high)]
        length, size, pitch, low, high = steps
        middle = (low + high) / 2
        found = [(length - size - count * pitch) // 2 for count in range((length - size) // pitch + 1)
                 if (length - size - count * pitch) % 2 == 0 and 2 * low <= length - size - count * pitch <= 2 * high]
        if not found:
            raise KitError(f"{self.name}: no cut row fits a ring side of {length * self.grid:g} um")
        return self.snap(min(found, key=lambda offset: (abs(offset - middle), offset)) * self.grid)

    def ring_cuts(self, block, key, box, size, space, low, high):
        """One row of cuts along every side of a ring band, the corner cuts shared, at the
        least spacing all round; low and high bound the offset from the band's outer edge."""
        x1, y1, x2, y2 = box
        pitch = size + space
        across_x = self.ring_cut_offset(x2 - x1, size, space, low, high)  # of the left and right columns
        across_y = self.ring_cut_offset(y2 - y1, size, space, low, high)  # of the bottom and top rows
        columns = round((x2 - x1 - 2 * across_x - size) / pitch)
        rows = round((y2 - y1 - 2 * across_y - size) / pitch)
        for index in range(columns + 1):
            x = x1 + across_x + index * pitch
            for y in (y1 + across_y, y2 - across_y - size):
                block.box(key, x, y, x + size, y + size)
        for index in range(1, rows):
            y = y1 + across_y + index * pitch
            for x in (x1 + across_x, x2 - across_x - size):
                block.box(key, x, y, x + size, y + size)

    def tap_ring(self, block, box, kind):
        """Tap band of a guard ring whose tap has the outer edge box: each layer that
        ring_reach names, grown by its reach, and a row of each cut layer all round."""
        x1, y1, x2, y2 = box
        band = self.ring_band
        for key, reach in self.ring_reach(kind).items():
            self.ring_boxes(block, key, (x1 - reach, y1 - reach, x2 + reach, y2 + reach), band + 2 * reach)
        for key, size, space, enclosure in self.ring_cut_rules:
            self.ring_cuts(block, key, box, size, space, enclosure, band - size - enclosure)
