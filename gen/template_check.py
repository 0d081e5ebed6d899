import argparse
import json
import math
import sys

import klayout.db as db

# KIT LAYERS
# GDS layer and datatype pairs that each rule reads.
LAYERS = {
    "prBoundary": [(189, 4)],
    "Activ": [(1, 0)],
    "Cont": [(6, 0)],
    "Metal1": [(8, 0)],
    "Metal1.pin": [(8, 2)],
    "Metal2": [(10, 0), (10, 2)],
    "GatPoly": [(5, 0)],
    "PolyRes": [(128, 0)],
    "pSD": [(14, 0)],
    "NWell": [(31, 0)],
}

# Stands for "beyond any cell" in the track rule, in database units.
FAR = 10 ** 9


class CannotCheck(Exception):
    pass


# TEMPLATE FIGURES

class Figures:
    """Template figures in micrometres, given to the check as a flat JSON object."""

    def __init__(self, values, dbu):
        self.values = values
        self.dbu = dbu

    def um(self, name):
        if name not in self.values:
            raise CannotCheck(f"template has no {name}")
        value = self.values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CannotCheck(f"template {name} is not a number: {value!r}")
        return float(value)

    def dbu_count(self, name):
        value = self.um(name)
        count = round(value / self.dbu)
        if abs(value / self.dbu - count) > 1e-6:
            raise CannotCheck(f"template {name} = {value} is not a whole number of {self.dbu} um database units")
        return count

    def half(self, name):
        count = self.dbu_count(name)
        if count % 2:
            raise CannotCheck(f"template {name} = {self.um(name)} has no centre on the {self.dbu} um database grid")
        return count // 2


def read_figures(path):
    try:
        with open(path, encoding="utf-8") as handle:
            values = json.load(handle)
    except (OSError, ValueError) as error:
        raise CannotCheck(f"template figures {path}: {error}")
    if not isinstance(values, dict):
        raise CannotCheck(f"template figures {path}: not a JSON object")
    return values


# LEAF INPUT

def read_leaf(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CannotCheck(str(error).strip())

    cells = list(layout.each_cell())
    for cell in cells:
        if cell.child_instances():
            children = sorted({layout.cell(instance.cell_index).name for instance in cell.each_inst()})
            raise CannotCheck(f"{cell.name} places {', '.join(children)}, and a leaf must be flat")
    if not cells:
        raise CannotCheck("no cell")
    if len(cells) > 1:
        names = ", ".join(sorted(cell.name for cell in cells))
        raise CannotCheck(f"{len(cells)} cells ({names}), a leaf holds one")
    return layout, cells[0]


def region(layout, cell, name):
    result = db.Region()
    for layer, datatype in LAYERS[name]:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            result.insert(cell.begin_shapes_rec(index))
    return result


# REPORTING

class Report:

    def __init__(self, layout):
        self.dbu = layout.dbu
        self.digits = max(3, -math.floor(math.log10(self.dbu) + 1e-9))
        self.lines = []

    def um(self, value):
        return f"{value * self.dbu:.{self.digits}f}"

    def area(self, box):
        return (f"x {self.um(box.left)}..{self.um(box.right)} "
                f"y {self.um(box.bottom)}..{self.um(box.top)}")

    def add(self, rule, message):
        self.lines.append(f"{rule}: {message}")

    def each_area(self, rule, shapes, message, limit=8):
        boxes = sorted((polygon.bbox() for polygon in shapes.each_merged()),
                       key=lambda box: (box.left, box.bottom))
        for box in boxes[:limit]:
            self.add(rule, message.format(area=self.area(box)))
        if len(boxes) > limit:
            self.add(rule, f"and {len(boxes) - limit} more")


# RULE HELPERS

def full_width_band(shapes, width, y):
    """The y extent of the band of shapes that spans x 0..width unbroken and holds y."""
    clipped = shapes & db.Region(db.Box(0, -FAR, width, FAR))
    if clipped.is_empty():
        return None
    extent = clipped.bbox()
    frame = db.Box(0, extent.bottom, width, extent.top)

    # A gap polygon breaks every row that its y extent crosses, because a
    # connected polygon meets each row between its lowest and highest point.
    gaps = db.Region(frame) - clipped
    rows = db.Region([db.Box(0, gap.bbox().bottom, width, gap.bbox().top) for gap in gaps.each_merged()])
    for band in (db.Region(frame) - rows).each_merged():
        box = band.bbox()
        if box.bottom <= y <= box.top and box.height() > 0:
            return box.bottom, box.top
    return None


def band_rule(report, rule, label, shapes, width, y0, y1):
    centre = (y0 + y1) // 2
    band = full_width_band(shapes, width, centre)
    if band is None:
        report.add(rule, f"{label} does not span x {report.um(0)}..{report.um(width)} at y {report.um(centre)}")
    elif band != (y0, y1):
        report.add(rule, f"{label} spans y {report.um(band[0])}..{report.um(band[1])}, "
                         f"template {report.um(y0)}..{report.um(y1)}")


def exact_rule(report, rule, label, shapes, boxes, allowed=None):
    template = db.Region(boxes)
    beyond = shapes - template
    if allowed is not None:
        beyond -= allowed
    report.each_area(rule, beyond, label + " at {area} lies outside the template")
    report.each_area(rule, template - shapes, label + " leaves {area} of its template box uncovered")


# An rppd takes pSD around its poly, and Magic closes the gap between that pSD
# and the lower band, so pSD may also fill each resistor's span from its grown
# poly down to the band.
def resistor_psd(layout, cell, figures):
    enclosure = figures.dbu_count("rppd_psd.enclosure")
    band_top = figures.dbu_count("psd_lower.y1")
    bodies = region(layout, cell, "PolyRes")
    allowed = db.Region()
    # Magic writes an rppd's body on PolyRes alone and its heads on GatPoly.
    for piece in (region(layout, cell, "GatPoly") + bodies).merged().interacting(bodies).each():
        box = piece.bbox()
        allowed.insert(db.Box(box.left - enclosure, min(band_top, box.bottom - enclosure),
                              box.right + enclosure, box.top + enclosure))
    return allowed


# THE CHECK

def check_leaf(layout, cell, values):
    figures = Figures(values, layout.dbu)
    report = Report(layout)
    site = figures.dbu_count("site_width")
    height = figures.dbu_count("height")
    grid = figures.dbu_count("grid")

    # grid: vertices on the template grid
    for index in layout.layer_indexes():
        shapes = db.Region(cell.begin_shapes_rec(index))
        shapes.merged_semantics = False
        info = layout.get_info(index)
        points = sorted({(pair.first.p1.x, pair.first.p1.y) for pair in shapes.grid_check(grid, grid).each()})
        for x, y in points[:8]:
            report.add("grid", f"{info.layer}/{info.datatype} vertex at ({report.um(x)}, {report.um(y)}) "
                               f"is off the {report.um(grid)} grid")
        if len(points) > 8:
            report.add("grid", f"{info.layer}/{info.datatype} has {len(points) - 8} more vertices off the grid")

    # boundary: one rectangle from the origin
    boundary = region(layout, cell, "prBoundary")
    outlines = list(boundary.each_merged())
    if not outlines:
        report.add("boundary", "no cell boundary on GDS layer 189/4")
        return report.lines
    if len(outlines) > 1 or not outlines[0].is_box():
        report.add("boundary", "cell boundary is not a single rectangle")
        return report.lines
    outline = outlines[0].bbox()
    if outline.left != 0 or outline.bottom != 0:
        report.add("boundary", f"cell boundary starts at ({report.um(outline.left)}, {report.um(outline.bottom)}), "
                               "not at the origin")
        return report.lines
    width = outline.right

    # height: the template's row height
    if outline.top != height:
        report.add("height", f"height {report.um(outline.top)}, template {report.um(height)}")

    # width: whole sites
    if width % site:
        report.add("width", f"width {report.um(width)} is not a whole number of {report.um(site)} sites")

    # rail: VSS and VDD across the cell
    metal1 = region(layout, cell, "Metal1")
    rail = figures.half("rail_width")
    for net, centre in (("VSS", figures.dbu_count("vss_y")), ("VDD", figures.dbu_count("vdd_y"))):
        band_rule(report, "rail", f"{net} rail", metal1, width, centre - rail, centre + rail)

    # metal1_outside: no Metal1 beyond the cell and its rails
    inside = db.Box(0, figures.dbu_count("vss_y") - rail, width, figures.dbu_count("vdd_y") + rail)
    all_metal1 = metal1 + region(layout, cell, "Metal1.pin")
    report.each_area("metal1_outside", all_metal1 - db.Region(inside),
                     "Metal1 at {area} lies outside the cell and its rails")

    # nwell: one band with its overhang
    overhang = figures.dbu_count("nwell.overhang")
    box = db.Box(-overhang, figures.dbu_count("nwell.y0"), width + overhang, figures.dbu_count("nwell.y1"))
    exact_rule(report, "nwell", "NWell", region(layout, cell, "NWell"), [box])

    # psd: upper and lower bands with their overhang
    boxes = []
    for item in ("psd_upper", "psd_lower"):
        overhang = figures.dbu_count(f"{item}.overhang")
        boxes.append(db.Box(-overhang, figures.dbu_count(f"{item}.y0"),
                            width + overhang, figures.dbu_count(f"{item}.y1")))
    exact_rule(report, "psd", "pSD", region(layout, cell, "pSD"), boxes, resistor_psd(layout, cell, figures))

    # tap: ptap1 and ntap1 strips with a Cont on every site
    activ = region(layout, cell, "Activ")
    cont = region(layout, cell, "Cont")
    half_size = figures.half("tap_cont.size")
    pitch = figures.dbu_count("tap_cont.pitch")
    tracks = range(figures.dbu_count("tap_cont.offset"), width, pitch)
    for item in ("ptap", "ntap"):
        y0 = figures.dbu_count(f"{item}.y0")
        y1 = figures.dbu_count(f"{item}.y1")
        band_rule(report, "tap", f"{item} strip", activ, width, y0, y1)

        centre = (y0 + y1) // 2
        missing = []
        for x in tracks:
            square = db.Region(db.Box(x - half_size, centre - half_size, x + half_size, centre + half_size))
            if not (cont.interacting(square) ^ square).is_empty():
                missing.append(report.um(x))
        if len(missing) > 8:
            missing = missing[:8] + [f"and {len(missing) - 8} more"]
        if missing:
            report.add("tap_cont", f"{item} Cont missing at x {', '.join(missing)} y {report.um(centre)}")

    # metal2_track: Metal2 only on template tracks
    reach = figures.half("metal2_track.width")
    pitch = figures.dbu_count("metal2_track.pitch")
    lanes = db.Region([db.Box(x - reach, -FAR, x + reach, FAR)
                       for x in range(figures.dbu_count("metal2_track.offset"), width, pitch)])
    metal2 = region(layout, cell, "Metal2")
    off_track = metal2.merged().interacting(metal2 - lanes)
    report.each_area("metal2_track", off_track, "Metal2 at {area} is off every track")

    return report.lines


# COMMAND LINE

def main(arguments):
    parser = argparse.ArgumentParser(prog="template_check.py",
                                     description="Hold leaf GDS files to the row template.")
    parser.add_argument("figures", help="template figures as a flat JSON object, in micrometres")
    parser.add_argument("gds", nargs="+")
    options = parser.parse_args(arguments)

    try:
        values = read_figures(options.figures)
    except CannotCheck as error:
        print(error, file=sys.stderr)
        return 2

    status = 0
    for path in options.gds:
        try:
            layout, cell = read_leaf(path)
            lines = check_leaf(layout, cell, values)
        except CannotCheck as error:
            print(f"{path}: cannot check: {error}", file=sys.stderr)
            status = 2
            continue
        if not lines:
            print(f"{cell.name}: clean")
            continue
        for line in lines:
            print(f"{cell.name}: {line}")
        status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
