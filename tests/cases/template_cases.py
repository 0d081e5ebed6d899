import json
import os
import sys

import klayout.db as db

LAYERS = {
    "prBoundary": (189, 4),
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PolyRes": (128, 0),
}

CASES = []


def case(kind, expect=(), miss=""):
    def register(edit):
        CASES.append({"name": edit.__name__, "kind": kind, "expect": list(expect), "miss": miss, "edit": edit})
        return edit
    return register


def clean(edit):
    return case("clean")(edit)


def violation(*expect):
    return case("violation", expect)


def broken(expect, miss=""):
    return case("broken", [expect], miss)


# CLEAN LEAF
# Two sites wide, drawn from the template figures as Magic writes shd_endcap,
# with one Metal2 strap on track 1 so that the track rule has a shape to hold.

class Leaf:

    def __init__(self, figures, sites=2):
        self.width = sites * figures["site_width"]
        self.dbu = 0.001
        self.shapes = {}
        self.extra = []
        self.children = []
        self.others = []
        self.empty = False
        self.bytes = None
        self.missing = False
        width = self.width

        self.shapes["boundary"] = ("prBoundary", db.DBox(0, 0, width, figures["height"]))

        overhang = figures["nwell.overhang"]
        self.shapes["nwell"] = ("NWell", db.DBox(-overhang, figures["nwell.y0"], width + overhang, figures["nwell.y1"]))
        for item in ("psd_upper", "psd_lower"):
            overhang = figures[f"{item}.overhang"]
            self.shapes[item] = ("pSD", db.DBox(-overhang, figures[f"{item}.y0"], width + overhang, figures[f"{item}.y1"]))

        half = figures["tap_cont.size"] / 2
        for item in ("ptap", "ntap"):
            y0, y1 = figures[f"{item}.y0"], figures[f"{item}.y1"]
            self.shapes[item] = ("Activ", db.DBox(0, y0, width, y1))
            centre = (y0 + y1) / 2
            for site in range(sites):
                x = figures["tap_cont.offset"] + site * figures["tap_cont.pitch"]
                self.shapes[f"{item}_cont_{site}"] = ("Cont", db.DBox(x - half, centre - half, x + half, centre + half))

        half = figures["rail_width"] / 2
        for net, centre in (("vss", figures["vss_y"]), ("vdd", figures["vdd_y"])):
            rail = db.DBox(0, centre - half, width, centre + half)
            self.shapes[f"{net}_rail"] = ("Metal1", rail)
            self.shapes[f"{net}_pin"] = ("Metal1.pin", rail)
            self.shapes[f"{net}_label"] = ("Metal1.text", db.DText(net.upper(), width / 2, centre))

        track = figures["metal2_track.offset"] + figures["metal2_track.pitch"]
        half = figures["metal2_track.width"] / 2
        self.shapes["strap"] = ("Metal2", db.DBox(track - half, 0.60, track + half, 3.20))

    # EDITS
    def box(self, name):
        return self.shapes[name][1]

    def replace(self, name, shape):
        self.shapes[name] = (self.shapes[name][0], shape)

    def move(self, name, left=0, bottom=0, right=0, top=0):
        box = self.box(name)
        self.replace(name, db.DBox(box.left + left, box.bottom + bottom, box.right + right, box.top + top))

    def remove(self, name):
        del self.shapes[name]

    def add(self, layer, shape):
        self.extra.append((layer, shape))

    # STREAM OUT
    def write(self, path, name):
        layout = db.Layout()
        layout.dbu = self.dbu
        if not self.empty:
            cell = layout.create_cell(name)
            for layer, shape in list(self.shapes.values()) + self.extra:
                cell.shapes(layout.layer(*LAYERS[layer])).insert(shape)
            for child in self.children:
                other = layout.create_cell(child)
                other.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, 0.2, 0.2))
                cell.insert(db.DCellInstArray(other.cell_index(), db.DTrans()))
            for other_name in self.others:
                other = layout.create_cell(other_name)
                other.shapes(layout.layer(*LAYERS["Metal1"])).insert(db.DBox(0, 0, 0.2, 0.2))
        layout.write(path)

        if self.bytes is not None:
            with open(path, "rb") as handle:
                data = handle.read()
            with open(path, "wb") as handle:
                handle.write(self.bytes(data))


# CLEAN VARIANTS

@clean
def as_drawn(leaf):
    pass


@clean
def vss_rail_two_boxes(leaf):
    leaf.move("vss_rail", right=-0.56)
    leaf.add("Metal1", db.DBox(0.40, -0.22, 0.96, 0.22))


@clean
def vss_rail_two_boxes_reversed(leaf):
    leaf.move("vss_rail", left=0.30)
    leaf.add("Metal1", db.DBox(0, -0.22, 0.50, 0.22))


@clean
def vdd_rail_split_at_centre(leaf):
    leaf.move("vdd_rail", bottom=0.22)
    leaf.add("Metal1", db.DBox(0, 3.56, 0.96, 3.78))


@clean
def metal1_strap_on_rail(leaf):
    leaf.add("Metal1", db.DBox(0.20, 0.22, 0.40, 1.00))
    leaf.add("Metal1", db.DBox(0.50, 2.80, 0.70, 3.56))


@clean
def magic_psd_inside_boxes(leaf):
    leaf.add("pSD", db.DBox(0, -0.15, 0.96, 0.15))
    leaf.add("pSD", db.DBox(0.10, 1.90, 0.80, 3.40))


# An rppd with the pSD that Magic writes around it, closed down to the lower band.
def add_rppd(leaf, psd_left=0.02):
    leaf.add("GatPoly", db.DBox(0.20, 0.68, 0.35, 1.18))
    leaf.add("PolyRes", db.DBox(0.35, 0.68, 0.61, 1.18))
    leaf.add("GatPoly", db.DBox(0.61, 0.68, 0.76, 1.18))
    leaf.add("pSD", db.DBox(psd_left, 0.18, 0.94, 1.36))


@clean
def rppd_with_its_psd(leaf):
    add_rppd(leaf)


@clean
def nwell_as_polygon(leaf):
    leaf.replace("nwell", db.DPolygon([db.DPoint(*point) for point in
                                       ((-0.24, 1.75), (1.20, 1.75), (1.20, 4.17), (0.48, 4.17), (-0.24, 4.17))]))


@clean
def nwell_in_two_pieces(leaf):
    leaf.replace("nwell", db.DPolygon([db.DPoint(*point) for point in
                                       ((-0.24, 1.75), (1.20, 1.75), (1.20, 3.00), (0.48, 3.00), (0.48, 4.17), (-0.24, 4.17))]))
    leaf.add("NWell", db.DBox(0.40, 2.90, 1.20, 4.17))


@clean
def metal2_at_track_edges(leaf):
    leaf.replace("strap", db.DBox(0.14, 0.60, 0.34, 3.20))
    leaf.add("Metal2", db.DBox(0.62, 1.00, 0.82, 2.00))
    leaf.add("Metal2.pin", db.DBox(0.62, 1.00, 0.82, 2.00))


@clean
def metal2_path_on_track(leaf):
    leaf.replace("strap", db.DPath([db.DPoint(0.72, 0.60), db.DPoint(0.72, 3.20)], 0.20))


@clean
def poly_is_not_checked(leaf):
    leaf.add("GatPoly", db.DBox(0.40, 0.50, 0.53, 3.30))


@clean
def database_unit_5nm(leaf):
    leaf.dbu = 0.005


@clean
def database_unit_half_nm(leaf):
    leaf.dbu = 0.0005


# JUST PAST EACH LIMIT
# Most cases move the edges of one shape of the clean leaf, in micrometres.

def moved(name, shape, edges, *expect):
    def edit(leaf):
        leaf.move(shape, **edges)
    edit.__name__ = name
    violation(*expect)(edit)


GRID = 0.005

moved("vss_rail_5nm_narrow", "vss_rail", {"top": -GRID},
      "rail: VSS rail spans y -0.220..0.215, template -0.220..0.220")
moved("vss_rail_5nm_wide", "vss_rail", {"bottom": -GRID},
      "rail: VSS rail spans y -0.225..0.220, template -0.220..0.220",
      "metal1_outside: Metal1 at x 0.000..0.960 y -0.225..-0.220 lies outside the cell and its rails")
moved("vdd_rail_5nm_narrow", "vdd_rail", {"bottom": GRID},
      "rail: VDD rail spans y 3.565..4.000, template 3.560..4.000")
moved("vdd_rail_5nm_wide", "vdd_rail", {"top": GRID},
      "rail: VDD rail spans y 3.560..4.005, template 3.560..4.000",
      "metal1_outside: Metal1 at x 0.000..0.960 y 4.000..4.005 lies outside the cell and its rails")
moved("vss_rail_5nm_short", "vss_rail", {"right": -GRID},
      "rail: VSS rail does not span x 0.000..0.960 at y 0.000")

moved("nwell_bottom_5nm_low", "nwell", {"bottom": -GRID},
      "nwell: NWell at x -0.240..1.200 y 1.745..1.750 lies outside the template")
moved("nwell_bottom_5nm_high", "nwell", {"bottom": GRID},
      "nwell: NWell leaves x -0.240..1.200 y 1.750..1.755 of its template box uncovered")
moved("nwell_side_5nm_short", "nwell", {"right": -GRID},
      "nwell: NWell leaves x 1.195..1.200 y 1.750..4.170 of its template box uncovered")
moved("nwell_side_5nm_long", "nwell", {"left": -GRID},
      "nwell: NWell at x -0.245..-0.240 y 1.750..4.170 lies outside the template")

moved("psd_upper_edge_5nm_high", "psd_upper", {"top": GRID},
      "psd: pSD at x -0.070..1.030 y 3.600..3.605 lies outside the template")
moved("psd_upper_edge_5nm_low", "psd_upper", {"top": -GRID},
      "psd: pSD leaves x -0.070..1.030 y 3.595..3.600 of its template box uncovered")
moved("psd_lower_edge_5nm_low", "psd_lower", {"bottom": -GRID},
      "psd: pSD at x -0.070..1.030 y -0.185..-0.180 lies outside the template")
moved("psd_lower_edge_5nm_high", "psd_lower", {"top": -GRID},
      "psd: pSD leaves x -0.070..1.030 y 0.175..0.180 of its template box uncovered")
moved("psd_side_5nm_short", "psd_upper", {"left": GRID},
      "psd: pSD leaves x -0.070..-0.065 y 1.760..3.600 of its template box uncovered")

moved("ptap_cont_5nm_off_centre", "ptap_cont_1", {"left": GRID, "right": GRID},
      "tap_cont: ptap Cont missing at x 0.720 y 0.000")
moved("ntap_cont_5nm_large", "ntap_cont_0", {"left": -GRID, "bottom": -GRID},
      "tap_cont: ntap Cont missing at x 0.240 y 3.780")
moved("ptap_strip_5nm_narrow", "ptap", {"top": -GRID},
      "tap: ptap strip spans y -0.150..0.145, template -0.150..0.150")
moved("ntap_strip_5nm_short", "ntap", {"left": GRID},
      "tap: ntap strip does not span x 0.000..0.960 at y 3.780")

moved("metal2_5nm_right_of_track", "strap", {"left": GRID, "right": GRID},
      "metal2_track: Metal2 at x 0.625..0.825 y 0.600..3.200 is off every track")
moved("metal2_5nm_left_of_track", "strap", {"left": -GRID, "right": -GRID},
      "metal2_track: Metal2 at x 0.615..0.815 y 0.600..3.200 is off every track")

moved("height_5nm_short", "boundary", {"top": -GRID},
      "height: height 3.775, template 3.780")
moved("height_5nm_tall", "boundary", {"top": GRID},
      "height: height 3.785, template 3.780")
moved("boundary_off_origin", "boundary", {"left": GRID, "right": GRID},
      "boundary: cell boundary starts at (0.005, 0.000), not at the origin")


@violation("rail: VDD rail does not span x 0.000..0.960 at y 3.780")
def vdd_rail_5nm_gap(leaf):
    leaf.move("vdd_rail", right=-0.56)
    leaf.add("Metal1", db.DBox(0.405, 3.56, 0.96, 4.00))


@violation("nwell: NWell at x 0.200..0.600 y 0.600..1.000 lies outside the template")
def nwell_stray_piece(leaf):
    leaf.add("NWell", db.DBox(0.20, 0.60, 0.60, 1.00))


@violation("tap_cont: ptap Cont missing at x 0.720 y 0.000")
def ptap_cont_missing(leaf):
    leaf.remove("ptap_cont_1")


@violation("tap_cont: ntap Cont missing at x 0.240 y 3.780")
def ntap_cont_missing(leaf):
    leaf.remove("ntap_cont_0")


# Every full-width shape follows the boundary, so only the width is wrong.
@violation("width: width 0.965 is not a whole number of 0.480 sites")
def width_5nm_past_two_sites(leaf):
    for name in ("boundary", "nwell", "psd_upper", "psd_lower", "ptap", "ntap", "vss_rail", "vdd_rail", "vss_pin", "vdd_pin"):
        leaf.move(name, right=GRID)


@violation("metal2_track: Metal2 at x 0.135..0.335 y 1.000..2.000 is off every track")
def metal2_pin_5nm_off_track(leaf):
    leaf.add("Metal2.pin", db.DBox(0.135, 1.00, 0.335, 2.00))


@violation("metal2_track: Metal2 at x 1.100..1.300 y 0.600..3.200 is off every track")
def metal2_track_outside_cell(leaf):
    leaf.add("Metal2", db.DBox(1.10, 0.60, 1.30, 3.20))


@violation("boundary: no cell boundary on GDS layer 189/4")
def boundary_missing(leaf):
    leaf.remove("boundary")


# A diagonal edge is held like any other, and this strap stays inside its track.
@clean
def metal2_diagonal_edge(leaf):
    leaf.replace("strap", db.DPolygon([db.DPoint(*point) for point in
                                       ((0.62, 0.60), (0.82, 0.60), (0.82, 3.20), (0.62, 3.00))]))


@violation("metal2_track: Metal2 at x 0.620..0.825 y 0.600..3.200 is off every track")
def metal2_diagonal_edge_5nm_off_track(leaf):
    leaf.replace("strap", db.DPolygon([db.DPoint(*point) for point in
                                       ((0.62, 0.60), (0.82, 0.60), (0.825, 3.20), (0.62, 3.00))]))


@violation("grid: 8/0 vertex at (0.202, 0.220) is off the 0.005 grid",
           "grid: 8/0 vertex at (0.202, 1.000) is off the 0.005 grid",
           "grid: 8/0 vertex at (0.402, 0.220) is off the 0.005 grid",
           "grid: 8/0 vertex at (0.402, 1.000) is off the 0.005 grid")
def vertex_off_grid(leaf):
    leaf.add("Metal1", db.DBox(0.202, 0.22, 0.402, 1.00))


@violation("psd: pSD at x 0.015..0.020 y 0.180..1.360 lies outside the template")
def rppd_psd_5nm_wide(leaf):
    add_rppd(leaf, psd_left=0.015)


@violation("psd: pSD at x 0.200..0.700 y 0.600..1.200 lies outside the template")
def psd_without_rppd(leaf):
    leaf.add("pSD", db.DBox(0.20, 0.60, 0.70, 1.20))


@violation("metal1_outside: Metal1 at x 0.960..1.160 y 1.000..2.000 lies outside the cell and its rails")
def metal1_outside_cell(leaf):
    leaf.add("Metal1", db.DBox(0.96, 1.00, 1.16, 2.00))


# UNREADABLE INPUTS
# Byte edits apply to the written file. Byte 0 starts the HEADER record with
# two bytes of length, one of record type and one of data type.

def garbled(name, expect, change, miss=""):
    def edit(leaf):
        leaf.bytes = change
    edit.__name__ = name
    broken(expect, miss)(edit)


def poke(offset, patch):
    return lambda data: data[:offset] + bytes(patch) + data[offset + len(patch):]


garbled("truncated_inside_record", "*Unexpected end-of-file*", lambda data: data[:-10])
garbled("truncated_inside_header", "*unknown format*", lambda data: data[:2])
garbled("endlib_missing", "*Unexpected end-of-file*", lambda data: data[:-4])
garbled("record_length_odd", "*unknown format*", poke(0, [0, 5]))
garbled("record_length_below_header", "*unknown format*", poke(0, [0, 2]))
garbled("record_type_unknown", "*unknown format*", poke(2, [0x7F]))
garbled("record_data_type_wrong", "*unknown format*", poke(3, [3]))

# KLayout's reader stops at the first ENDLIB and reads no further, so a second
# library record after it goes unseen.
garbled("data_after_endlib", "*data after ENDLIB*", lambda data: data + bytes([0, 4, 4, 0]),
        miss="KLayout's GDS reader ignores what follows ENDLIB")


@broken("*places case_child, and a leaf must be flat")
def hierarchical(leaf):
    leaf.children.append("case_child")


@broken("*no cell")
def no_cell(leaf):
    leaf.empty = True


@broken("*2 cells (case_other, two_cells), a leaf holds one")
def two_cells(leaf):
    leaf.others.append("case_other")


@broken("*file_missing.gds*")
def file_missing(leaf):
    leaf.missing = True


# MAIN

def main(figures_path, folder):
    with open(figures_path, encoding="utf-8") as handle:
        figures = json.load(handle)
    os.makedirs(folder, exist_ok=True)

    manifest = []
    for entry in CASES:
        leaf = Leaf(figures)
        entry["edit"](leaf)
        path = os.path.join(folder, entry["name"] + ".gds")
        if os.path.exists(path):
            os.remove(path)
        if not leaf.missing:
            leaf.write(path, entry["name"])
        manifest.append({key: entry[key] for key in ("name", "kind", "expect", "miss")} | {"gds": path})

    with open(os.path.join(folder, "cases.json"), "w", encoding="utf-8") as handle:
        json.dump(manifest, handle, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
