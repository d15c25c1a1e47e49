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
    switch_w_step = None

    def snap(self, value):
        return round(round(value / self.grid) * self.grid, 6)

    def on_grid(self, value):
        return abs(value - self.snap(value)) < 1e-9

    def switch_step(self, w):
        """W step of a switch, which keeps its half-size dummy drawable."""
        return self.switch_w_step

    def check_finger(self, kind, w, l):
        pass

    def mos_row(self, block, x0, y0, kind, w, l, gates, columns, body_net, straps):
        raise NotImplementedError

    def device_line(self, name, kind, d, g, s, b, w, l):
        raise NotImplementedError
