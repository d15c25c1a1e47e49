import math
import os
import shutil
import sys
import tempfile

import klayout.db as db

from .base import Kit, KitError, ParameterError, Row, Terminal


# Rule values in um, from the SG13G2 Layout Rules, section 5 "Layout Rules", by rule
# name: 5.1 NWell, 5.5 Activ, 5.8 GatPoly, 5.10 pSD, 5.14 Cont, 5.16 Metal1,
# 5.17 Metal(n), 5.19 Via1 and 5.20 Via(n).
RULES = {
    "nwell_space": 0.62,  # NW.b, same net
    "nwell_pdiff_enclosure": 0.31,  # NW.c
    "nwell_ndiff_space": 0.31,  # NW.d
    "nwell_ntap_enclosure": 0.24,  # NW.e
    "nwell_ptap_space": 0.24,  # NW.f
    "diff_width": 0.15,  # Act.a
    "diff_space": 0.21,  # Act.b
    "diff_area": 0.122,  # Act.d
    "poly_width": 0.13,  # Gat.a
    "poly_space": 0.18,  # Gat.b
    "poly_endcap": 0.18,  # Gat.c
    "poly_diff_space": 0.07,  # Gat.d
    "poly_area": 0.09,  # Gat.e
    "psd_pdiff_nwell_enclosure": 0.18,  # pSD.c, in NWell
    "psd_pdiff_enclosure": 0.03,  # pSD.c1, in PWell
    "psd_ndiff_space": 0.18,  # pSD.d
    "cont_size": 0.16,  # Cnt.a
    "cont_space": 0.18,  # Cnt.b
    "diff_cont_enclosure": 0.07,  # Cnt.c
    "poly_cont_enclosure": 0.07,  # Cnt.d
    "poly_cont_diff_space": 0.14,  # Cnt.e
    "cont_gate_space": 0.11,  # Cnt.f
    "m1_width": 0.16,  # M1.a
    "m1_space": 0.18,  # M1.b
    "m1_cont_enclosure_one": 0.05,  # M1.c1
    "m1_area": 0.09,  # M1.d
    "via_size": 0.19,  # V1.a, Vn.a
    "via_space": 0.22,  # V1.b, Vn.b
    "m1_via_enclosure": 0.01,  # V1.c
    "m1_via_enclosure_one": 0.05,  # V1.c1
    "mn_width": 0.20,  # M2.a, Mn.a
    "mn_space": 0.21,  # M2.b, Mn.b
    "mn_via_enclosure": 0.005,  # Mn.c
    "mn_via_enclosure_one": 0.05,  # Mn.c1
    "mn_area": 0.144,  # Mn.d
    "mn_wide_space": 0.24,  # Mn.e
    "mim_width": 1.14,  # 6.11 MIM.a
    "m5_mim_enclosure": 0.60,  # 6.11 MIM.c
    "topvia1_size": 0.42,  # TV1.a
    "m5_topvia1_enclosure": 0.10,  # TV1.c
    "tm1_topvia1_enclosure": 0.42,  # TV1.d
    "tm1_width": 1.64,  # TM1.a
    "tm1_space": 1.64,  # TM1.b
}

# GDS layer and datatype, from the kit's KLayout layer table
LAYERS = {
    "diff": (1, 0),  # Activ
    "poly": (5, 0),  # GatPoly
    "cont": (6, 0),
    "psd": (14, 0),
    "nwell": (31, 0),
    "met1": (8, 0),
    "met1_pin": (8, 2),
    "met1_label": (8, 25),
    "via1": (19, 0),
    "met2": (10, 0),
    "met2_pin": (10, 2),
    "met2_label": (10, 25),
    "via2": (29, 0),
    "met3": (30, 0),
    "met3_pin": (30, 2),
    "met3_label": (30, 25),
    "via3": (49, 0),
    "met4": (50, 0),
    "met4_pin": (50, 2),
    "met4_label": (50, 25),
    "via4": (66, 0),
    "met5": (67, 0),
    "met5_pin": (67, 2),
    "met5_label": (67, 25),
    "mim": (36, 0),
    "vmim": (129, 0),
    "topvia1": (125, 0),
    "topmet1": (126, 0),
    "topmet1_pin": (126, 2),
    "topmet1_label": (126, 25),
    "boundary": (189, 4),  # prBoundary
}

# PCell layers kept in a row; pins, text and the thermal marker are not
PCELL_LAYERS = ("diff", "poly", "cont", "met1", "psd", "nwell")
PCELL_LIBRARY = "SG13_dev"
PCELL_NAMES = {"n": "nmos", "p": "pmos"}


def pcell_path(pdk_root):
    return os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "python")


# PCell source files that a kit path must hold
PCELL_FILES = (("sg13g2_pycell_lib", "__init__.py"), ("sg13g2_pycell_lib", "ihp", "nmos_code.py"),
               ("sg13g2_pycell_lib", "ihp", "pmos_code.py"), ("pycell4klayout-api", "source", "python", "cni"))

loaded_from = None  # the PCell folder that registered SG13_dev in this process


def load_library(pdk_root):
    """Load the kit's PCell library through klayout.db, with pya aliased to it.

    SG13_dev registers once a process, so a second kit path is refused rather than
    served from the first."""
    global loaded_from
    if not pdk_root:
        raise KitError("sg13g2: PDK_ROOT is not set, so the SG13_dev PCells cannot be found")
    path = os.path.realpath(pcell_path(pdk_root))
    for parts in PCELL_FILES:
        if not os.path.exists(os.path.join(path, *parts)):
            raise KitError(f"sg13g2: no PCell library at {path} ({os.path.join(*parts)} is missing); "
                           f"PDK_ROOT must hold ihp-sg13g2")
    library = db.Library.library_by_name(PCELL_LIBRARY)
    if library is not None:
        if loaded_from != path:
            raise KitError(f"sg13g2: SG13_dev is already loaded from {loaded_from}, not from {path}")
        return library

    # IMPORT WITH PYA ALIASED
    # The library writes preprocessed modules to the temp folder under fixed names and
    # deletes them, so each load takes a folder of its own.
    api = os.path.join(path, "pycell4klayout-api", "source", "python")
    previous = sys.modules.get("pya")
    before = set(sys.modules)
    saved_temp = tempfile.tempdir
    tempfile.tempdir = tempfile.mkdtemp(prefix="ostprim_pcells_")
    sys.modules["pya"] = db
    sys.path[:0] = [path, api]
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        library = db.Library.library_by_name(PCELL_LIBRARY)
        if library is None:
            raise KitError(f"sg13g2: {path} loaded, but no {PCELL_LIBRARY} library was registered")
    except (Exception, SystemExit) as error:
        # A failed import must not stay cached, or a later load from a good path fails too.
        # The library calls sys.exit when one of its modules does not run.
        for name in set(sys.modules) - before:
            if name != "pya":
                del sys.modules[name]
        if isinstance(error, KitError):
            raise
        raise KitError(f"sg13g2: the PCell library at {path} does not load: {error}") from error
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = saved_temp
        for folder in (path, api):
            if folder in sys.path:
                sys.path.remove(folder)
        if previous is None:
            sys.modules.pop("pya", None)
        else:
            sys.modules["pya"] = previous
    loaded_from = path
    return library


class Sg13g2(Kit):
    name = "sg13g2"
    grid = 0.005
    layers = LAYERS
    rules = RULES
    models = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
    least_w = {"n": 0.15, "p": 0.15}  # the PCells' least W, wmin of the models
    least_l = 0.13
    contact_w = 0.30  # a finger under this W is drawn with its contacts on a dogbone
    switch_w_step = 0.01
    gate_cut_size = RULES["cont_size"]
    gate_cut_enclosure = RULES["poly_cont_enclosure"]

    # ROUTING METALS
    # Metal1 straps over the rows, Metal2 risers, Metal3 tracks, Metal4 spines
    riser_layer, track_via, track_layer = "met2", "via2", "met3"
    spine_via, spine_layer = "via3", "met4"
    track_via_size = RULES["via_size"]
    riser_via_end = RULES["mn_via_enclosure_one"]
    spine_via_size = RULES["via_size"]
    track_clearance = 0.30  # top of the rows to the first track

    riser_width = RULES["mn_width"]
    track_height = RULES["mn_width"]
    track_pitch = track_height + RULES["mn_space"]
    stacked_track_height = track_height  # a track holds Via2 and Via3 alike
    stacked_track_pitch = track_pitch
    spine_width = RULES["mn_width"]
    spine_pitch = spine_width + RULES["mn_space"]
    spine_end = RULES["via_size"] / 2 + RULES["mn_via_enclosure_one"]  # spine past its end track centres
    tier_gap = 0.20
    row_gap = 0.35  # n diffusion from a neighbouring well (NW.d)
    edge_margin = 0.31  # half the same-net well spacing (NW.b), as every well is on VDD
    column_track_inset = 0.35

    # Metal1 straps above a row, and the riser pitch right of it
    strap_height = RULES["via_size"] + 2 * RULES["m1_via_enclosure"]
    strap_pitch = strap_height + RULES["m1_space"]
    strap_riser_pitch = 0.45
    tap_height = RULES["cont_size"] + 2 * RULES["diff_cont_enclosure"]
    tap_reach = 0.12  # tap end past the outermost riser, over half the Metal2 space
    psd_pad_reach = 0.10  # pSD past the poly pads of a p row
    psd_tap_reach = 0.05  # pSD past a substrate tap, over pSD.c1

    edge_spacing = {
        "nwell": RULES["nwell_space"], "diff": RULES["diff_space"], "poly": RULES["poly_space"],
        "cont": RULES["cont_space"], "psd": 0.31,  # pSD.b
        "met1": RULES["m1_space"], "via1": RULES["via_space"], "met2": RULES["mn_space"],
        "via2": RULES["via_space"], "met3": RULES["mn_space"], "via3": RULES["via_space"],
        "met4": RULES["mn_space"], "via4": RULES["via_space"], "met5": RULES["mn_wide_space"],
        "mim": 0.60, "topvia1": 0.42, "topmet1": RULES["tm1_space"],  # MIM.b, TV1.b
    }

    def __init__(self, pdk_root=None):
        root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
        self.library = load_library(root)
        self.scratch = db.Layout()
        self.scratch.dbu = 0.001
        self.scratch.technology_name = "sg13g2"
        self.pcells = {}

    # MIM UNIT
    # cap_cmim from the cmim PCell: Metal5 plate, MIM, Vmim up to a TopMetal1 top plate.
    # The PCell sizes its TopMetal1 to the Vmim array (0.42 um past it), not to the MIM, so
    # the top plate is read from each size it draws. Its inset into the MIM runs from
    # -0.06 um to 0.565 um over the unit range.
    mim_model = "cap_cmim"
    least_unit = 1.64  # TM1.a
    mim_layers = dict(plate="met5", top="topmet1", down_via="via4", lane="met4", bus_via="via3", bus="met3",
                      short_via="topvia1")
    down_via_size = RULES["via_size"]
    down_via_low = -(RULES["m5_mim_enclosure"] - RULES["mn_via_enclosure_one"])
    plate_margin = (RULES["m5_mim_enclosure"],) * 4
    plate_gap = RULES["mn_wide_space"]
    plate_via_enclosure = RULES["mn_via_enclosure_one"]
    top_width = RULES["tm1_width"]
    top_space = RULES["tm1_space"]
    lane_width = RULES["via_size"] + 2 * RULES["mn_via_enclosure"]
    lane_pitch = lane_width + RULES["mn_space"]
    lane_via_end = RULES["mn_via_enclosure_one"]
    bus_via_size = RULES["via_size"]
    bus_height = RULES["mn_width"]
    bus_pitch = bus_height + RULES["mn_space"]
    short_via_size = RULES["topvia1_size"]
    short_via_space = RULES["m5_mim_enclosure"]  # short via to the dummy's MIM
    short_top_enclosure = RULES["tm1_topvia1_enclosure"]
    plate_edge = 0.12  # half the wide Metal5 space; the MIM then keeps 0.72 um from the cell edge

    def capacitor_line(self, name, top, bottom, w, l):
        return f"{name} {top} {bottom} {self.mim_model} w={w:g}u l={l:g}u"

    def cmim_shapes(self, size):
        """Boxes of the cmim PCell at one size by layer, relative to the MIM's lower-left
        corner, drawn once a size."""
        key = ("cmim", size)
        if key in self.pcells:
            return self.pcells[key]
        params = {"w": f"{size:.4f}u", "l": f"{size:.4f}u"}
        cell = self.scratch.create_cell("cmim", PCELL_LIBRARY, params)
        if cell is None:
            raise KitError(f"sg13g2: the {PCELL_LIBRARY} library has no cmim PCell")
        shapes = {}
        for name in ("met5", "mim", "vmim", "topmet1"):
            index = self.scratch.find_layer(*LAYERS[name])
            boxes = []
            if index is not None:
                for shape in cell.shapes(index).each():
                    box = shape.bbox()
                    boxes.append(tuple(round(v * self.scratch.dbu, 6)
                                       for v in (box.left, box.bottom, box.right, box.top)))
            shapes[name] = sorted(set(boxes))
        self.scratch.delete_cell(cell.cell_index())
        drawn = shapes["mim"][0] if len(shapes["mim"]) == 1 else None
        if drawn is None or max(abs(a - b) for a, b in zip(drawn, (0.0, 0.0, size, size))) > 1e-6 \
                or not shapes["vmim"] or len(shapes["topmet1"]) != 1:
            raise KitError(f"sg13g2: the cmim PCell drew an unexpected unit at {size} um")
        self.pcells[key] = shapes
        return shapes

    def top_box(self, size):
        """The TopMetal1 box that the cmim PCell draws at one size, relative to the MIM."""
        return self.cmim_shapes(size)["topmet1"][0]

    def top_plate(self, size):
        """Top plate of one unit in the array, relative to the MIM: the PCell's TopMetal1,
        widened about its centre to TM1.a in each direction where the PCell draws it narrower.

        Under 2.40 um the PCell holds one Vmim and draws its TopMetal1 1.26 um wide, so
        there the array's mesh sets the plate."""
        plate = list(self.top_box(size))
        for low, high in ((0, 2), (1, 3)):
            if plate[high] - plate[low] < self.top_width - 1e-9:
                centre = (plate[low] + plate[high]) / 2
                plate[low] = self.snap(centre - self.top_width / 2)
                plate[high] = self.snap(plate[low] + self.top_width)
        return tuple(plate)

    def mim_unit(self, block, x, y, size):
        """One cmim PCell unit with its MIM's lower-left corner at (x, y); returns the
        PCell's TopMetal1 box."""
        top = None
        for name, boxes in self.cmim_shapes(size).items():
            for x1, y1, x2, y2 in boxes:
                drawn = block.box(name, x + x1, y + y1, x + x2, y + y2)
                if name == "topmet1":
                    top = drawn
        return top

    def switch_step(self, w):
        """W step of a switch: its half-size dummy under 0.3 um needs W/2 on 10 nm."""
        return 0.02 if w / 2 < self.contact_w - 1e-9 else 0.01

    # GUARD RING
    # The tap band is wider than one cut row needs, so that each row can move across it
    # by half a cut pitch and the cuts meet at every corner at the least spacing.
    ring_band = 0.47
    ring_cut_rules = (("cont", RULES["cont_size"], RULES["cont_space"], RULES["diff_cont_enclosure"]),)
    ring_loops = (("diff", "Activ", None), ("cont", "Cont", RULES["cont_space"]),
                  ("met1", "Metal1", None))  # layer, name, cut spacing
    ring_tap, ring_p_implant, ring_well = "diff", "psd", "nwell"

    def ring_reach(self, kind):
        """How far each band layer of a ring reaches past its tap, on both sides."""
        reach = {"diff": 0.0, "met1": 0.0}
        if kind == "ptap":
            reach["psd"] = self.psd_tap_reach
        else:
            reach["nwell"] = RULES["nwell_ntap_enclosure"]  # NW.e
        return reach

    def ring_pin(self, block, x1, x2, centre):
        """Via1 and Via2 stacked along [x1, x2] on a Metal2 strip, from the ring's Metal1
        up to a Metal3 track centred at centre."""
        r = self.rules
        via = r["via_size"]
        cuts = self.contact_stack(x1, x2, via, r["via_space"], r["m1_via_enclosure_one"])
        for x in cuts:
            for key in ("via1", "via2"):
                block.box(key, x, centre - via / 2, x + via, centre + via / 2)
        half = r["mn_width"] / 2
        block.box("met2", cuts[0] - r["mn_via_enclosure_one"], centre - half,
                  cuts[-1] + via + r["mn_via_enclosure_one"], centre + half)

    def ring_join(self, block, x1, x2, centres):
        """Via1 and Via2 stacked from a side of the ring's Metal1, across [x1, x2], up to each
        Metal3 track centred at centres, on a Metal2 pad as wide as the band.

        A pad under one track would be under Mn.d, so it is made taller than the track, and
        pads that would come closer than Mn.b merge into one."""
        r = self.rules
        via = r["via_size"]
        steps = math.ceil(round(r["mn_area"] / (x2 - x1) / self.grid, 6))
        half = max(via / 2 + r["mn_via_enclosure_one"], math.ceil(steps / 2) * self.grid)
        pads = []
        for centre in sorted(centres):
            for x in self.contact_stack(x1, x2, via, r["via_space"], r["m1_via_enclosure_one"]):
                for key in ("via1", "via2"):
                    block.box(key, x, centre - via / 2, x + via, centre + via / 2)
            if pads and centre - half - pads[-1][1] < r["mn_space"] - 1e-9:
                pads[-1][1] = centre + half
            else:
                pads.append([centre - half, centre + half])
        for low, high in pads:
            block.box("met2", x1, low, x2, high)

    def check_finger(self, kind, w, l):
        super().check_finger(kind, w, l)
        if w < self.contact_w - 1e-9 and abs(w / 0.01 - round(w / 0.01)) > 1e-6:
            raise ParameterError(f"finger W {w} um under {self.contact_w} um must be a multiple of 10 nm, "
                                 f"or the kit's PCell draws it without contacts")

    def device_line(self, name, kind, d, g, s, b, w, l):
        return f"{name} {d} {g} {s} {b} {self.models[kind]} w={w:g}u l={l:g}u ng=1"

    # PCELL

    def mos(self, kind, w, l, fingers):
        """Shapes of an SG13_dev nmos or pmos of this many fingers, in um, by layer key.

        The PCell draws the diffusion, the gates and every source/drain column with its
        contacts and Metal1; its pins, text and thermal marker are left out."""
        key = (kind, w, l, fingers)
        if key in self.pcells:
            return self.pcells[key]
        params = {"w": f"{w * fingers:.4f}u", "l": f"{l:.4f}u", "ng": str(fingers)}
        cell = self.scratch.create_cell(PCELL_NAMES[kind], PCELL_LIBRARY, params)
        if cell is None:
            raise KitError(f"sg13g2: the {PCELL_LIBRARY} library has no {PCELL_NAMES[kind]} PCell")
        shapes = {}
        for key_name in PCELL_LAYERS:
            number, datatype = LAYERS[key_name]
            index = self.scratch.find_layer(number, datatype)
            boxes = []
            if index is not None:
                for shape in cell.shapes(index).each():
                    if shape.is_box() or shape.is_polygon():
                        box = shape.bbox()
                        if not shape.is_box() and db.Polygon(box) != shape.polygon:
                            raise KitError(f"sg13g2: the {PCELL_NAMES[kind]} PCell drew a polygon that is no box")
                        boxes.append(tuple(round(v * self.scratch.dbu, 6)
                                           for v in (box.left, box.bottom, box.right, box.top)))
            shapes[key_name] = sorted(set(boxes))  # the pmos PCell draws its pins twice
        columns = shapes["met1"]
        gates = shapes["poly"]
        if len(gates) != fingers or len(columns) != fingers + 1:
            raise KitError(f"sg13g2: the {PCELL_NAMES[kind]} PCell drew {len(gates)} gates and "
                           f"{len(columns)} columns for {fingers} fingers")
        for column in columns:
            cuts = [c for c in shapes["cont"] if c[0] >= column[0] - 1e-9 and c[2] <= column[2] + 1e-9]
            if not cuts:
                raise KitError(f"sg13g2: the {PCELL_NAMES[kind]} PCell drew a column without contacts "
                               f"at W {w} um")
        self.scratch.delete_cell(cell.cell_index())
        self.pcells[(kind, w, l, fingers)] = (shapes, gates, columns)
        return self.pcells[(kind, w, l, fingers)]

    # FINGER ROW

    def mos_row(self, block, x0, y0, kind, w, l, gates, columns, body_net, straps, under=()):
        """Place one PCell row with its gate contacts, a Metal2 riser foot on every
        terminal and a body tap.

        gates: net of each gate, left to right; a gate on body_net is tied to the tap
        below the row. columns: net of each source/drain column. straps: gate nets in
        the order of their Metal1 straps above the row. under: gate nets whose straps
        run below the row, outwards from it, as those above mirrored about the row."""
        r = self.rules
        self.check_finger(kind, w, l)
        if kind == "p" and body_net != "VDD":
            raise ValueError(f"a p row's well must be on VDD, not {body_net}, for the cell's edge margin")
        if len(columns) != len(gates) + 1:
            raise ValueError("a row needs one more column than gates")
        shapes, gate_boxes, column_boxes = self.mos(kind, w, l, len(gates))
        for key_name, boxes in shapes.items():
            for x1, y1, x2, y2 in boxes:
                block.box(key_name, x0 + x1, y0 + y1, x0 + x2, y0 + y2)
        row = Row(kind=kind)
        diff = [box for box in shapes["diff"]]
        diff_left = x0 + min(b[0] for b in diff)
        diff_right = x0 + max(b[2] for b in diff)
        diff_low = y0 + min(b[1] for b in diff)
        diff_top = y0 + max(b[3] for b in diff)
        gate_x = [x0 + g[0] for g in gate_boxes]
        gate_low = y0 + gate_boxes[0][1]
        gate_top = y0 + gate_boxes[0][3]
        via, half = r["via_size"], self.riser_width / 2
        m1_low = y0 + min(c[1] for c in column_boxes)
        m1_top = y0 + max(c[3] for c in column_boxes)

        # SOURCE AND DRAIN COLUMNS
        # A Via1 stack on each column's Metal1, widened for the via, and a Metal2 foot.
        # The widened Metal1 grows along the column where a short one would be under M1.d.
        vias = self.contact_stack(m1_low, m1_top, via, r["via_space"], r["m1_via_enclosure_one"])
        enclosure = via / 2 + r["m1_via_enclosure"]
        patch_low = vias[0] - r["m1_via_enclosure_one"]
        patch_top = vias[-1] + via + r["m1_via_enclosure_one"]
        short = r["m1_area"] / (2 * enclosure) - (patch_top - patch_low)
        if short > 0:
            patch_top = self.snap(patch_top + math.ceil(round(short / self.grid, 6)) * self.grid)
        m1_low, m1_top = min(m1_low, patch_low), max(m1_top, patch_top)
        for (cx1, _, cx2, _), net in zip(column_boxes, columns):
            centre = self.snap(x0 + (cx1 + cx2) / 2)
            block.box("met1", centre - enclosure, patch_low, centre + enclosure, patch_top)
            for y in vias:
                block.box("via1", centre - via / 2, y, centre + via / 2, y + via)
            row.columns.append(Terminal(net, "met2", (centre - half, vias[0] - r["mn_via_enclosure_one"],
                                                      centre + half, vias[-1] + via + r["mn_via_enclosure_one"])))
        last_column = row.columns[-1].box[2]

        # GATES AND STRAPS
        # With straps under the row, every strap runs from the first strapped gate, so
        # that each column lies between a strap above and one below at equal distances.
        cont = r["cont_size"]
        pad_width = self.gate_pad_width(l)
        pad_grow = (pad_width - l) / 2
        strap_base = self.snap(max(diff_top, m1_top) + r["m1_space"])
        under_base = self.snap(min(diff_low, m1_low) - r["m1_space"] - self.strap_height)
        nets = list(straps) + list(under)
        riser_x = [self.snap(last_column + r["mn_space"] + half + s * self.strap_riser_pitch)
                   for s in range(len(nets))]
        levels = [(net, self.snap(strap_base + s * self.strap_pitch), 1) for s, net in enumerate(straps)]
        levels += [(net, self.snap(under_base - s * self.strap_pitch), -1) for s, net in enumerate(under)]
        strapped = [k for k, g in enumerate(gates) if g in nets]
        top = gate_top
        bottom_strap = min(diff_low, m1_low)
        for s, (net, y, side) in enumerate(levels):
            cut_low = y + (self.strap_height - cont) / 2
            members = [k for k, g in enumerate(gates) if g == net]
            if not members:
                raise ValueError(f"strap {net} has no gate")
            for k in members:
                cx = self.gate_centre(gate_x[k], l)
                pad_low = cut_low - r["poly_cont_enclosure"]
                pad_top = cut_low + cont + r["poly_cont_enclosure"]
                if side > 0:
                    block.box("poly", gate_x[k], gate_low, gate_x[k] + l, pad_top)
                else:
                    block.box("poly", gate_x[k], pad_low, gate_x[k] + l, gate_top)
                block.box("poly", gate_x[k] - pad_grow, pad_low, gate_x[k] + l + pad_grow, pad_top)
                block.box("cont", cx - cont / 2, cut_low, cx + cont / 2, cut_low + cont)
                if side > 0:
                    top = max(top, pad_top)
            start = strapped[0] if under else members[0]
            first = self.gate_centre(gate_x[start], l) - cont / 2 - r["m1_cont_enclosure_one"]
            rx = riser_x[s]
            foot = via / 2 + r["m1_via_enclosure_one"]
            block.box("met1", first, y, rx + foot, y + self.strap_height)
            centre_y = y + self.strap_height / 2
            block.box("via1", rx - via / 2, centre_y - via / 2, rx + via / 2, centre_y + via / 2)
            row.straps.append(Terminal(net, "met2", (rx - half, centre_y - via / 2 - r["mn_via_enclosure_one"],
                                                     rx + half, centre_y + via / 2 + r["mn_via_enclosure_one"])))
            if side > 0:
                top = max(top, y + self.strap_height)
            else:
                bottom_strap = y
        right = riser_x[-1] + max(half, via / 2 + r["m1_via_enclosure_one"]) if nets else last_column
        for k, g in enumerate(gates):
            if g not in nets and g != body_net:
                raise ValueError(f"gate net {g} has neither a strap nor the body")

        # BODY-TIED GATES
        # Contacts below the row keep Metal1 clear of the columns and Cont clear of Activ,
        # at one height for every W, so that rows of one polarity share their tap. Under
        # a strap they keep Metal1 clear of the strap.
        if diff_low < y0 - 1e-9 or m1_low < y0 - 1e-9:
            raise KitError(f"sg13g2: the {PCELL_NAMES[kind]} PCell drew below its origin at W {w} um")
        if under:
            tie_cut_top = self.snap(bottom_strap - r["m1_space"] - r["m1_cont_enclosure_one"])
        else:
            tie_cut_top = self.snap(y0 - max(r["poly_cont_diff_space"], r["m1_space"] + r["m1_cont_enclosure_one"]))
        tie_cut_low = tie_cut_top - cont
        tie_pad_low = tie_cut_low - r["poly_cont_enclosure"]
        tied = [k for k, g in enumerate(gates) if g == body_net]
        for k in tied:
            cx = self.gate_centre(gate_x[k], l)
            block.box("poly", gate_x[k], tie_pad_low, gate_x[k] + l, gate_top)
            block.box("poly", gate_x[k] - pad_grow, tie_pad_low, gate_x[k] + l + pad_grow,
                      tie_cut_top + r["poly_cont_enclosure"])
            block.box("cont", cx - cont / 2, tie_cut_low, cx + cont / 2, tie_cut_top)

        # BODY TAP
        # The tap keeps its implant edge clear of the lowest poly pad any row has.
        tap_top = self.snap(tie_pad_low - self.psd_pad_reach - r["psd_ndiff_space"])
        tap_low = tap_top - self.tap_height
        body_x = self.snap(row.columns[0].box[0] - r["mn_space"] - half)
        tap_left = body_x - half - self.tap_reach
        tap_right = right + self.tap_reach
        block.box("diff", tap_left, tap_low, tap_right, tap_top)
        cut_y = tap_low + r["diff_cont_enclosure"]
        # Cuts keep half their spacing from the tap ends, for rows that share an end.
        for x in self.contact_stack(tap_left, tap_right, cont, r["cont_space"], r["cont_space"] / 2):
            block.box("cont", x, cut_y, x + cont, cut_y + cont)
        # Rails run to the tap ends, so that rows sharing a tap edge merge their rails.
        rail_low = cut_y + cont / 2 - self.strap_height / 2
        rail = (tap_left, rail_low, tap_right, rail_low + self.strap_height)
        block.box("met1", *rail)
        block.box("via1", body_x - via / 2, rail_low + r["m1_via_enclosure"], body_x + via / 2,
                  rail_low + r["m1_via_enclosure"] + via)
        for k in tied:
            cx = self.gate_centre(gate_x[k], l)
            block.box("met1", cx - cont / 2, rail[3] - 0.01, cx + cont / 2, tie_cut_top + r["m1_cont_enclosure_one"])
        row.body = Terminal(body_net, "met2", (body_x - half, rail_low + r["m1_via_enclosure"] - r["mn_via_enclosure_one"],
                                               body_x + half, rail_low + r["m1_via_enclosure"] + via
                                               + r["mn_via_enclosure_one"]))

        # COLUMNS ACROSS THE LOWER STRAPS
        # Every column reaches down across the straps under the row to the rail, as it
        # crosses the straps above on its way up and runs on to its track.
        if under:
            row.columns = [Terminal(t.net, t.layer, (t.box[0], rail[3], t.box[2], t.box[3])) for t in row.columns]

        # IMPLANT AND WELL
        grow = self.psd_tap_reach
        left, right_edge = tap_left, tap_right
        bottom = tap_low
        if kind == "n":
            block.box("psd", tap_left - grow, tap_low - grow, tap_right + grow, tap_top + grow)
            left, right_edge, bottom = tap_left - grow, tap_right + grow, tap_low - grow
            row.well = None
        else:
            # pSD over the whole gate, pads included; the tap stays n-type
            psd = (diff_left - r["psd_pdiff_nwell_enclosure"], tie_pad_low - self.psd_pad_reach,
                   diff_right + r["psd_pdiff_nwell_enclosure"], top + self.psd_pad_reach)
            block.box("psd", *psd)
            well = (min(diff_left - r["nwell_pdiff_enclosure"], tap_left - r["nwell_ntap_enclosure"]),
                    tap_low - r["nwell_ntap_enclosure"],
                    max(diff_right + r["nwell_pdiff_enclosure"], tap_right + r["nwell_ntap_enclosure"]),
                    diff_top + r["nwell_pdiff_enclosure"])
            block.box("nwell", *well)
            left, right_edge, bottom = min(left, well[0], psd[0]), max(right_edge, well[2], psd[2]), well[1]
            top = max(top, well[3], psd[3])
            row.well = well
        row.bbox = (left, bottom, right_edge, top)
        row.skirt = (tap_left - left, right_edge - tap_right)
        return row
