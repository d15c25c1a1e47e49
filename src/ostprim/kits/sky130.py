from .base import Kit, Row, Terminal


# Rule values in um, from the SkyWater SKY130 PDK design rules, section
# "Periphery Rules", by rule name.
RULES = {
    "poly_width": 0.15,  # poly.1a
    "poly_space": 0.21,  # poly.2
    "poly_diff_space": 0.075,  # poly.4
    "diff_past_gate": 0.25,  # poly.7
    "poly_endcap": 0.13,  # poly.8
    "diff_width": 0.15,  # difftap.1
    "diff_space": 0.27,  # difftap.3
    "ndiff_nwell_space": 0.34,  # difftap.9
    "nwell_pdiff_enclosure": 0.18,  # difftap.8
    "nwell_ntap_enclosure": 0.18,  # difftap.10
    "ptap_nwell_space": 0.13,  # difftap.11
    "nwell_width": 0.84,  # nwell.1
    "nwell_space": 1.27,  # nwell.2a
    "licon_size": 0.17,  # licon.1
    "licon_space": 0.17,  # licon.2
    "diff_licon_enclosure": 0.04,  # licon.5a
    "diff_licon_enclosure_one": 0.06,  # licon.5c
    "tap_licon_enclosure_one": 0.12,  # licon.7
    "poly_licon_enclosure": 0.05,  # licon.8
    "poly_licon_enclosure_one": 0.08,  # licon.8a
    "licon_gate_space": 0.055,  # licon.11
    "poly_licon_diff_space": 0.19,  # licon.14
    "poly_licon_pdiff_space": 0.235,  # licon.9 with psd.5a
    "gate_width": 0.42,  # diff/tap.2, least drawn transistor W
    "npc_licon_enclosure": 0.10,  # licon.15
    "diff_licon_npc_space": 0.09,  # licon.4
    "npc_width": 0.27,  # npc.1
    "implant_diff_enclosure": 0.125,  # nsd.5a, psd.5a
    "implant_width": 0.38,  # nsd.1, psd.1
    "li_width": 0.17,  # li.1
    "li_space": 0.17,  # li.3
    "li_licon_enclosure_one": 0.08,  # li.5
    "li_area": 0.0561,  # li.6
    "mcon_size": 0.17,  # ct.1
    "mcon_space": 0.19,  # ct.2
    "m1_width": 0.14,  # m1.1
    "m1_space": 0.14,  # m1.2
    "m1_mcon_enclosure": 0.03,  # m1.4
    "m1_mcon_enclosure_one": 0.06,  # m1.5
    "m1_area": 0.083,  # m1.6
    "via_size": 0.15,  # via.1a
    "via_space": 0.17,  # via.2
    "m1_via_enclosure": 0.055,  # via.4a
    "m1_via_enclosure_one": 0.085,  # via.5a
    "m2_width": 0.14,  # m2.1
    "m2_space": 0.14,  # m2.2
    "m2_via_enclosure": 0.055,  # m2.4
    "m2_via_enclosure_one": 0.085,  # m2.5
    "via2_size": 0.20,  # via2.1a
    "via2_space": 0.20,  # via2.2
    "m2_via2_enclosure": 0.04,  # via2.4
    "m3_via2_enclosure": 0.065,  # met3.4
    "m3_space": 0.30,  # met3.2
    "m3_width": 0.30,  # met3.1
    "m3_wide_space": 0.40,  # met3.3d
    "m3_via2_enclosure": 0.065,  # met3.4
    "via3_size": 0.20,  # via3.1
    "via3_space": 0.20,  # via3.2
    "m4_via3_enclosure": 0.065,  # met4.3
    "m4_wide_space": 0.40,  # met4.5b
    "capm_width": 1.0,  # capm.1
    "m3_capm_enclosure": 0.14,  # capm.3
    "capm_via3_enclosure": 0.14,  # capm.4
    "capm_via3_space": 0.14,  # capm.5
    "capm_via2_space": 0.14,  # capm.8
    "capm_m3_space": 1.34,  # capm.11, to unrelated met3
}

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "capm": (89, 44),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "boundary": (235, 4),
}


class Sky130(Kit):
    name = "sky130"
    grid = 0.005
    layers = LAYERS
    rules = RULES
    models = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
    least_w = {"n": 0.42, "p": 0.42}  # diff/tap.2, above the nfet model bins from 0.36
    least_l = 0.15
    switch_w_step = 0.01  # keeps W/2 on the 5 nm grid
    gate_cut_size = RULES["licon_size"]
    gate_cut_enclosure = RULES["poly_licon_enclosure"]

    # ROUTING METALS
    # Met1 risers from the rows, met2 tracks along the column, met3 spines across tiers
    riser_layer, track_via, track_layer = "met1", "via1", "met2"
    spine_via, spine_layer = "via2", "met3"
    track_via_size = RULES["via_size"]
    riser_via_end = RULES["m1_via_enclosure_one"]
    spine_via_size = RULES["via2_size"]
    track_clearance = RULES["m2_space"] + 0.1  # top of the rows to the first track

    # Routing pitch on risers and tracks, with a via pad at each end
    riser_width = RULES["via_size"] + 2 * RULES["m1_via_enclosure"]
    track_height = RULES["via_size"] + 2 * RULES["m2_via_enclosure"]
    track_pitch = track_height + RULES["m2_space"]
    row_gap = 0.40  # clears n diffusion from a neighbouring well (difftap.9)
    edge_margin = 0.64  # half the well spacing (nwell.2a), for abutment
    column_track_inset = 0.35  # column nets of neighbours stay 0.7 um apart

    # Stacked tiers: tracks tall enough to hold a via2, and met3 spines across the groups
    stacked_track_height = RULES["via2_size"] + 2 * RULES["m2_via2_enclosure"]
    stacked_track_pitch = stacked_track_height + RULES["m2_space"]
    spine_width = RULES["via2_size"] + 2 * RULES["m3_via2_enclosure"]
    spine_pitch = spine_width + RULES["m3_space"]
    spine_end = spine_width / 2  # spine past its end track centres
    tier_gap = 0.20  # last track of a group to the next tier's rows

    # Least spacing of each drawn layer, of which a cell keeps half from its edges
    edge_spacing = {
        "nwell": RULES["nwell_space"], "diff": RULES["diff_space"], "tap": RULES["diff_space"],
        "poly": RULES["poly_space"], "licon": RULES["licon_space"], "npc": 0.27,  # npc.2
        "nsdm": 0.38, "psdm": 0.38,  # nsd.2, psd.2
        "li": RULES["li_space"], "mcon": RULES["mcon_space"], "met1": RULES["m1_space"],
        "via1": RULES["via_space"], "met2": RULES["m2_space"],
        "via2": RULES["via2_space"], "met3": RULES["m3_space"],
        "capm": 0.84, "via3": RULES["via3_space"], "met4": RULES["m4_wide_space"],  # capm.2a
    }

    # MIM UNIT
    # sky130_fd_pr__cap_mim_m3_1: met3 plate, capm, via3 up to a met4 top plate. The
    # plate reaches past capm at the bottom, where a via2 takes it down to its lane.
    mim_model = "sky130_fd_pr__cap_mim_m3_1"
    least_unit = RULES["capm_width"]
    mim_layers = dict(plate="met3", top="met4", down_via="via2", lane="met2", bus_via="via1", bus="met1",
                      short_via="via3")
    down_via_size = RULES["via2_size"]
    down_via_low = -(RULES["capm_via2_space"] + RULES["via2_size"])  # lower edge, from the capm bottom
    plate_margin = (RULES["m3_capm_enclosure"], RULES["capm_via2_space"] + RULES["via2_size"]
                    + RULES["m3_via2_enclosure"], RULES["m3_capm_enclosure"], RULES["m3_capm_enclosure"])
    plate_gap = RULES["capm_m3_space"] - RULES["m3_capm_enclosure"]  # plates of two nets
    plate_via_enclosure = RULES["m3_via2_enclosure"]
    top_inset = 0.0
    top_space = RULES["m4_wide_space"]
    lane_width = RULES["via2_size"] + 2 * RULES["m2_via2_enclosure"]
    lane_pitch = lane_width + RULES["m2_space"]
    lane_via_end = 0.085  # via.5a
    bus_via_size = RULES["via_size"]
    bus_height = RULES["via_size"] + 2 * RULES["m1_via_enclosure"]
    bus_pitch = bus_height + RULES["m1_space"]
    short_via_size = RULES["via3_size"]
    short_via_space = RULES["capm_via3_space"]  # short via to the dummy's capm
    short_top_enclosure = RULES["m4_via3_enclosure"]
    plate_edge = plate_gap / 2  # a neighbour's plate may be on another net

    def capacitor_line(self, name, top, bottom, w, l):
        return f"{name} {top} {bottom} {self.mim_model} w={w:g} l={l:g}"

    def mim_unit(self, block, x, y, size):
        """One capm unit with its lower-left corner at (x, y); returns its top-plate box."""
        r = self.rules
        left, bottom, right, top = self.plate_margin
        block.box("met3", x - left, y - bottom, x + size + right, y + size + top)
        block.box("capm", x, y, x + size, y + size)
        inset = r["capm_via3_enclosure"]
        cuts = self.contact_stack(x, x + size, r["via3_size"], r["via3_space"], inset)
        rows = self.contact_stack(y, y + size, r["via3_size"], r["via3_space"], inset)
        for cx in cuts:
            for cy in rows:
                block.box("via3", cx, cy, cx + r["via3_size"], cy + r["via3_size"])
        return block.box("met4", x, y, x + size, y + size)

    # GUARD RING
    # The tap band is wider than one cut row needs, so that each row can move across it
    # by half a cut pitch and the cuts meet at every corner at the least spacing.
    ring_band = 0.58
    ring_implant = {"ptap": "psdm", "nwell": "nsdm"}
    ring_cut_rules = (("licon", RULES["licon_size"], RULES["licon_space"], RULES["tap_licon_enclosure_one"]),
                      ("mcon", RULES["mcon_size"], RULES["mcon_space"], RULES["m1_mcon_enclosure_one"]))
    ring_loops = (("tap", "tap", None), ("licon", "licon", RULES["licon_space"]), ("li", "li", None),
                  ("mcon", "mcon", RULES["mcon_space"]), ("met1", "met1", None))  # layer, name, cut spacing
    ring_tap, ring_p_implant, ring_well = "tap", "psdm", "nwell"

    def ring_reach(self, kind):
        """How far each band layer of a ring reaches past its tap, on both sides."""
        reach = {"tap": 0.0, "li": 0.0, "met1": 0.0, self.ring_implant[kind]: RULES["implant_diff_enclosure"]}
        if kind == "nwell":
            reach["nwell"] = RULES["nwell_ntap_enclosure"]
        return reach

    def ring_pin(self, block, x1, x2, centre):
        """Via1 row along [x1, x2] from the ring's met1 up to a met2 track centred at centre."""
        r = self.rules
        via = r["via_size"]
        for x in self.contact_stack(x1, x2, via, r["via_space"], r["m1_via_enclosure_one"]):
            block.box("via1", x, centre - via / 2, x + via, centre + via / 2)

    def ring_join(self, block, x1, x2, centres):
        """Via1 from a side of the ring's met1, across [x1, x2], up to each met2 track
        centred at centres."""
        for centre in centres:
            self.ring_pin(block, x1, x2, centre)

    def device_line(self, name, kind, d, g, s, b, w, l):
        return f"{name} {d} {g} {s} {b} {self.models[kind]} w={w:g} l={l:g}"

    # FINGER ROW

    def column_width(self, l):
        """Inner source/drain column, wide enough for gate pads side by side."""
        r = self.rules
        contact = 2 * r["licon_gate_space"] + r["licon_size"]
        pad = self.gate_pad_width(l)
        return self.snap(max(contact, pad + r["poly_space"] - l if l < pad else contact))

    def end_width(self):
        r = self.rules
        return r["licon_gate_space"] + r["licon_size"] + r["diff_licon_enclosure_one"]

    def row_geometry(self, w, l, gate_count):
        inner = self.column_width(l)
        end = self.end_width()
        gates = [end + k * (l + inner) for k in range(gate_count)]
        centres = [end - self.rules["licon_gate_space"] - self.rules["licon_size"] / 2]
        centres += [gates[k] - inner / 2 for k in range(1, gate_count)]
        centres.append(gates[-1] + l + self.rules["licon_gate_space"] + self.rules["licon_size"] / 2)
        length = 2 * end + gate_count * l + (gate_count - 1) * inner
        return gates, [self.snap(c) for c in centres], self.snap(length)

    def mos_row(self, block, x0, y0, kind, w, l, gates, columns, body_net, straps, under=()):
        """Draw one diffusion with its gates, contacts up to met1 and a body tap.

        gates: net of each gate, left to right; a gate on body_net is tied to the tap
        below the row. columns: net of each source/drain column. straps: gate nets
        in the order of their li straps above the row. under: gate nets whose straps
        run below the row, outwards from it, as those above mirrored about the row."""
        r = self.rules
        self.check_finger(kind, w, l)
        if len(columns) != len(gates) + 1:
            raise ValueError("a row needs one more column than gates")
        lc = r["licon_size"]
        gate_x, centres, length = self.row_geometry(w, l, len(gates))
        gate_x = [x0 + g for g in gate_x]
        centres = [x0 + c for c in centres]
        row = Row(kind=kind)

        # DIFFUSION AND IMPLANT
        block.box("diff", x0, y0, x0 + length, y0 + w)
        implant = "nsdm" if kind == "n" else "psdm"
        tap_implant = "psdm" if kind == "n" else "nsdm"
        grow = r["implant_diff_enclosure"]
        block.box(implant, x0 - grow, y0 - grow, x0 + length + grow, y0 + w + grow)

        # SOURCE AND DRAIN COLUMNS
        cuts = self.contact_stack(y0, y0 + w, lc, r["licon_space"], r["diff_licon_enclosure_one"])
        # Ends 5 nm past li.5 keep the least strip clear of the li.6 area.
        li_low = cuts[0] - r["li_licon_enclosure_one"] - self.grid
        li_high = cuts[-1] + lc + r["li_licon_enclosure_one"] + self.grid
        mcons = self.contact_stack(li_low, li_high, r["mcon_size"], r["mcon_space"], 0.0)
        m1_low = mcons[0] - r["m1_mcon_enclosure_one"]
        m1_high = mcons[-1] + r["mcon_size"] + r["m1_mcon_enclosure_one"]
        for centre, net in zip(centres, columns):
            for y in cuts:
                block.box("licon", centre - lc / 2, y, centre + lc / 2, y + lc)
            block.box("li", centre - lc / 2, li_low, centre + lc / 2, li_high)
            for y in mcons:
                block.box("mcon", centre - lc / 2, y, centre + lc / 2, y + lc)
            half = self.riser_width / 2
            row.columns.append(Terminal(net, "met1", (centre - half, m1_low, centre + half, m1_high)))

        # GATES AND STRAPS
        # With straps under the row, every strap runs from the first strapped gate, so
        # that each column lies between a strap above and one below at equal distances.
        pad_width = self.gate_pad_width(l)
        pad_grow = (pad_width - l) / 2
        strap_pitch = lc + r["li_licon_enclosure_one"] + r["li_space"]
        strap_gap = r["poly_licon_pdiff_space"] + 0.01  # diffusion to the nearest strap's contacts
        strap_base = y0 + w + strap_gap
        last_column = centres[-1] + self.riser_width / 2
        nets = list(straps) + list(under)
        riser_x = [self.snap(last_column + r["m1_space"] + self.riser_width / 2 + s * self.track_pitch)
                   for s in range(len(nets))]
        levels = [(net, self.snap(strap_base + s * strap_pitch), 1) for s, net in enumerate(straps)]
        levels += [(net, self.snap(y0 - strap_gap - lc - s * strap_pitch), -1) for s, net in enumerate(under)]
        strapped = [k for k, g in enumerate(gates) if g in nets]
        top = y0 + w + r["poly_endcap"]
        bottom_strap = y0
        for s, (net, y, side) in enumerate(levels):
            members = [k for k, g in enumerate(gates) if g == net]
            if not members:
                raise ValueError(f"strap {net} has no gate")
            pad_low, pad_high = y - r["poly_licon_enclosure_one"], y + lc + r["poly_licon_enclosure_one"]
            for k in members:
                cx = self.gate_centre(gate_x[k], l)
                if side > 0:
                    block.box("poly", gate_x[k], y0 - r["poly_endcap"], gate_x[k] + l, pad_high)
                else:
                    block.box("poly", gate_x[k], pad_low, gate_x[k] + l, y0 + w + r["poly_endcap"])
                block.box("poly", gate_x[k] - pad_grow, pad_low, gate_x[k] + l + pad_grow, pad_high)
                block.box("licon", cx - lc / 2, y, cx + lc / 2, y + lc)
            start = strapped[0] if under else members[0]
            first = self.gate_centre(gate_x[start], l) - lc / 2 - r["li_licon_enclosure_one"]
            rx = riser_x[s]
            if side > 0:
                strap_low, strap_high = y, y + lc + r["li_licon_enclosure_one"]
                cut = y + 0.04
                top = strap_high
            else:
                strap_low, strap_high = y - r["li_licon_enclosure_one"], y + lc
                cut = y - 0.04
                bottom_strap = strap_low
            block.box("li", first, strap_low, rx + lc / 2 + r["li_licon_enclosure_one"], strap_high)
            block.box("mcon", rx - lc / 2, cut, rx + lc / 2, cut + lc)
            row.straps.append(Terminal(net, "met1", (rx - self.riser_width / 2, cut - r["m1_mcon_enclosure_one"],
                                                     rx + self.riser_width / 2, max(strap_high, cut + lc))))
        if straps:
            block.box("npc", x0, strap_base - r["npc_licon_enclosure"], x0 + length,
                      strap_base + (len(straps) - 1) * strap_pitch + lc + r["npc_licon_enclosure"])
        right = riser_x[-1] + self.riser_width / 2 if nets else last_column

        # BODY-TIED GATES
        # Pads below the row keep li.3 from the lowest column strip any W can have. Under
        # a strap they keep it from the strap, and their li, as wide as the poly pad,
        # ends at the contact so as to save the height of a strap.
        lowest_strip = y0 + r["diff_licon_enclosure_one"] - r["li_licon_enclosure_one"] - self.grid
        if under:
            pad_top = self.snap(bottom_strap - r["li_space"])
            tie_top, tie_half = pad_top, lc / 2 + r["li_licon_enclosure_one"]
        else:
            pad_top = self.snap(lowest_strip - r["li_space"] - r["li_licon_enclosure_one"] - 2 * self.grid)
            tie_top, tie_half = pad_top + r["li_licon_enclosure_one"], lc / 2
        tied = [k for k, g in enumerate(gates) if g == body_net]
        for k in tied:
            cx = self.gate_centre(gate_x[k], l)
            block.box("poly", gate_x[k], pad_top - lc - r["poly_licon_enclosure_one"], gate_x[k] + l, y0 + w + r["poly_endcap"])
            block.box("poly", gate_x[k] - pad_grow, pad_top - lc - r["poly_licon_enclosure_one"],
                      gate_x[k] + l + pad_grow, pad_top + r["poly_licon_enclosure_one"])
            block.box("licon", cx - lc / 2, pad_top - lc, cx + lc / 2, pad_top)
        npc_top = y0 - strap_gap + r["npc_licon_enclosure"] if under else pad_top + r["npc_licon_enclosure"]
        if tied or under:
            block.box("npc", x0, pad_top - lc - r["npc_licon_enclosure"], x0 + length, npc_top)
        for k, g in enumerate(gates):
            if g not in nets and g != body_net:
                raise ValueError(f"gate net {g} has neither a strap nor the body")

        # BODY TAP
        tap_top = pad_top - lc - r["poly_licon_pdiff_space"] - 0.01
        tap_height = lc + 2 * r["tap_licon_enclosure_one"]
        tap_low = tap_top - tap_height
        body_x = self.snap(x0 + centres[0] - x0 - self.riser_width / 2 - r["m1_space"] - self.riser_width / 2)
        tap_left = body_x - self.riser_width / 2 - 0.1
        tap_right = right + 0.1
        block.box("tap", tap_left, tap_low, tap_right, tap_top)
        block.box(tap_implant, tap_left - grow, tap_low - grow, tap_right + grow, tap_top + grow)
        cut_y = tap_low + r["tap_licon_enclosure_one"]
        tap_cuts = self.contact_stack(tap_left, tap_right, lc, r["licon_space"], r["tap_licon_enclosure_one"])
        for x in tap_cuts:
            block.box("licon", x, cut_y, x + lc, cut_y + lc)
        # Rails run to the tap ends, so that rows sharing a tap edge merge their rails,
        # and cuts keep half their spacing from those ends.
        block.box("li", tap_left, cut_y, tap_right, cut_y + lc)
        mcon_clear = r["mcon_space"] / 2
        for x in self.contact_stack(tap_left, tap_right, r["mcon_size"], r["mcon_space"], mcon_clear):
            block.box("mcon", x, cut_y, x + lc, cut_y + lc)
        rail = (tap_left, cut_y - r["m1_mcon_enclosure"], tap_right, cut_y + lc + r["m1_mcon_enclosure"])
        block.box("met1", *rail)
        for k in tied:
            cx = self.gate_centre(gate_x[k], l)
            block.box("li", cx - tie_half, cut_y, cx + tie_half, tie_top)
        row.body = Terminal(body_net, "met1", (body_x - self.riser_width / 2, rail[1], body_x + self.riser_width / 2, rail[3]))

        # COLUMNS ACROSS THE LOWER STRAPS
        # Every column reaches down across the straps under the row to the rail's met1
        # spacing, as it crosses the straps above on its way up and runs on to its track.
        if under:
            reach = rail[3] + r["m1_space"]
            row.columns = [Terminal(t.net, t.layer, (t.box[0], reach, t.box[2], t.box[3])) for t in row.columns]

        # WELL
        left = min(tap_left - grow, rail[0])
        right = max(tap_right + grow, rail[2])
        if kind == "p":
            enclosure = r["nwell_pdiff_enclosure"]
            well = (min(x0, tap_left) - enclosure, tap_low - enclosure,
                    max(x0 + length, tap_right) + enclosure, y0 + w + enclosure)
            block.box("nwell", *well)
            left, right = min(left, well[0]), max(right, well[2])
        bottom = tap_low - grow
        if kind == "p":
            bottom = min(bottom, well[1])
        row.well = well if kind == "p" else None
        row.bbox = (left, bottom, right, top)
        row.skirt = (tap_left - left, right - tap_right)
        return row
