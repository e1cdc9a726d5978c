"""Side-edge rules"""

import importlib.util
import sys
from pathlib import Path

import klayout.db as db

from itsal import template

STYLES = ("break", "shared")
ROW_COUNTS = (1, 2)
SIDES = ("left", "right")

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1 pin": (8, 2),
    "Metal1 text": (8, 25),
    "Metal2": (10, 0),
    "Metal2 pin": (10, 2),
    "Metal2 text": (10, 25),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}
LAYER_NAMES = {number: name for name, number in LAYERS.items()}

# Layers allowed past a side edge, everywhere or on the rails only
OUTSIDE_ANYWHERE = ("NWell", "pSD", "prBoundary")
OUTSIDE_ON_RAILS = ("Metal1", "Metal1 pin", "Metal1 text")

# Metal1 strap reach from a shared edge
STRAP_REACH = template.SHARED_STRAP

CELLS_DIR = Path(__file__).resolve().parents[1] / "cells"

# Far coordinate for half-plane boxes, in dbu
FAR = 10**8


class EdgeError(Exception):
    pass


def check_rows(rows, source="rows"):
    if type(rows) is not int or rows not in ROW_COUNTS:
        raise EdgeError(f"{source} {rows!r} is not one of {', '.join(map(str, ROW_COUNTS))}")
    return rows


def in_every_row(low, high, rows):
    """A span of the bottom row and its copy in every row above, odd rows flipped"""
    spans = []
    for row in range(rows):
        base = row * template.ROW_HEIGHT
        if row % 2:
            low_y, high_y = base + template.ROW_HEIGHT - high, base + template.ROW_HEIGHT - low
        else:
            low_y, high_y = base + low, base + high
        spans.append((round(low_y, 3), round(high_y, 3)))
    return spans


class Rules:
    """Template limits in database units"""

    def __init__(self, dbu, rows=1):
        self.dbu = dbu
        self.rows = check_rows(rows)
        half_rail = template.RAIL_WIDTH / 2
        self.height = self.units(rows * template.ROW_HEIGHT)
        self.rail_low = self.units(half_rail)
        self.rail_high = self.height - self.rail_low
        self.inner_rails = [
            (self.units(row * template.ROW_HEIGHT - half_rail),
             self.units(row * template.ROW_HEIGHT + half_rail))
            for row in range(1, rows)
        ]
        self.break_activ = self.units(template.BREAK_ACTIV)
        self.break_other = self.units(template.BREAK_OTHER)

        # Name the bands that reach a side edge
        if rows == 1:
            bands = {
                "N": (template.N_BAND, template.SHARED_N_STRIP),
                "P": (template.P_BAND, template.SHARED_P_STRIP),
            }
        else:
            # The PMOS loads of a double-height cell sit in NWell islands away from
            # the side edges, so only the two N bands reach them.
            lower, upper = in_every_row(*template.N_BAND, 2)
            strip_lower, strip_upper = in_every_row(*template.SHARED_N_STRIP, 2)
            bands = {"N": (lower, strip_lower), "upper N": (upper, strip_upper)}
        self.bands = {name: self.span_units(band) for name, (band, _) in bands.items()}
        self.strips = {name: self.span_units(strip) for name, (_, strip) in bands.items()}

        # Run the straps from the bottom and top rails to the far side of their bands
        bottom, top = self.bands
        self.strap_spans = {
            bottom: (self.rail_low, self.bands[bottom][1]),
            top: (self.bands[top][0], self.rail_high),
        }
        self.column = tuple(self.units(x) for x in template.SHARED_CONT)
        self.gate = self.units(template.SHARED_GATE)
        self.clear = self.units(template.SHARED_CLEAR)
        self.strap_reach = self.units(STRAP_REACH)

    def units(self, um):
        return round(um / self.dbu)

    def span_units(self, span):
        return tuple(self.units(y) for y in span)

    def on_rail(self, y):
        if not self.rail_low < y < self.rail_high:
            return True
        return any(low <= y <= high for low, high in self.inner_rails)

    def um(self, units):
        text = f"{units * self.dbu:.3f}".rstrip("0").rstrip(".")
        return "0" if text == "-0" else text

    def span(self, low, high):
        return f"{self.um(low)} to {self.um(high)}"


class EdgeView:
    """Cell shapes seen with one side edge at x = 0"""

    def __init__(self, cell, side, style, width, rules):
        self.cell = cell
        self.layout = cell.layout()
        self.side = side
        self.style = style
        self.rules = rules
        if side == "left":
            self.trans = db.Trans()
        else:
            self.trans = db.Trans(db.Trans.M90, width, 0)
        self.violations = []

    def region(self, index):
        shapes = db.Region(self.cell.begin_shapes_rec(index))
        return shapes.transformed(self.trans).merged()

    def texts(self, index):
        return db.Texts(self.cell.begin_shapes_rec(index)).transformed(self.trans)

    def layer(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        return self.region(index)

    def inside(self, name):
        return self.layer(name) & db.Box(0, -FAR, FAR, FAR)

    def off_rails(self, region):
        region = region & db.Box(-FAR, self.rules.rail_low, FAR, self.rules.rail_high)
        for low, high in self.rules.inner_rails:
            region -= db.Region(db.Box(-FAR, low, FAR, high))
        return region

    def report(self, layer, what, x, y, limit, tail=None):
        """Record one violation at the view point (x, y)"""
        point = self.trans.inverted() * db.Point(x, y)
        at = f"({self.rules.um(point.x)}, {self.rules.um(point.y)})"
        if tail is None:
            tail = f"is {self.rules.um(x)} um from the edge"
        self.violations.append(
            f"{self.side} {self.style}: {layer} {what} at {at} {tail}, rule {limit}"
        )


def nearest_point(polygon):
    """Lowest point of a polygon on its edge-facing side"""
    box = polygon.bbox()
    facing = db.Region(polygon) & db.Box(box.left, -FAR, box.left + 1, FAR)
    return box.left, facing.bbox().bottom


def layer_name(info):
    return LAYER_NAMES.get((info.layer, info.datatype), f"layer {info.layer}/{info.datatype}")


def check_outside(view):
    rules = view.rules
    beyond = db.Box(-FAR, -FAR, 0, FAR)
    for index in view.layout.layer_indexes():
        name = layer_name(view.layout.get_info(index))
        if name in OUTSIDE_ANYWHERE:
            continue
        on_rails = name in OUTSIDE_ON_RAILS

        # Report shapes past the edge
        region = view.region(index) & beyond
        if on_rails:
            region = view.off_rails(region)
        for polygon in region.each():
            box = polygon.bbox()
            view.report(name, "shape outside the cell", box.left, box.bottom,
                        "0 (inside the cell)")

        # Report labels past the edge
        for text in view.texts(index).each():
            if text.x >= 0:
                continue
            if on_rails and rules.on_rail(text.y):
                continue
            view.report(name, f"label {text.string}", text.x, text.y, "0 (inside the cell)")


def check_break(view):
    rules = view.rules
    limits = (
        ("Activ", rules.break_activ),
        ("GatPoly", rules.break_other),
        ("Cont", rules.break_other),
        ("Metal1", rules.break_other),
    )
    for name, limit in limits:
        region = view.inside(name)
        if name == "Metal1":
            region = view.off_rails(region)
        for polygon in region.each():
            if polygon.bbox().left < limit:
                view.report(name, "shape", *nearest_point(polygon), rules.um(limit))


def check_shared_activ(view):
    rules = view.rules
    activ = view.inside("Activ")

    # Flag Activ that neither reaches the edge nor keeps clear
    for polygon in activ.each():
        left = polygon.bbox().left
        if 0 < left < rules.break_activ:
            view.report("Activ", "shape short of the edge", *nearest_point(polygon),
                        f"0 or {rules.um(rules.break_activ)}")

    # Sort edge contacts into bands
    contacts = {band: [] for band in rules.bands}
    for polygon in (activ & db.Box(0, -FAR, 1, FAR)).merged().each():
        box = polygon.bbox()
        for band, (low, high) in rules.bands.items():
            if low <= box.bottom and box.top <= high:
                contacts[band].append(box)
                break
        else:
            bands = " or ".join(
                f"{band} band y {rules.span(*span)}" for band, span in rules.bands.items()
            )
            view.report("Activ", "edge contact", 0, box.bottom,
                        bands, tail=f"spans y {rules.span(box.bottom, box.top)}")

    # Check each used band covers its strip
    for band, boxes in contacts.items():
        low, high = rules.strips[band]
        if any(box.bottom <= low and high <= box.top for box in boxes):
            continue
        for box in boxes:
            view.report("Activ", f"{band} strip", 0, box.bottom,
                        f"covers y {rules.span(low, high)}",
                        tail=f"spans y {rules.span(box.bottom, box.top)}")


def check_shared(view):
    rules = view.rules
    check_shared_activ(view)

    # Keep Cont near the edge in the column
    near, far = rules.column
    for polygon in view.inside("Cont").each():
        box = polygon.bbox()
        if box.left < rules.clear and (box.left < near or box.right > far):
            view.report("Cont", "outside the column", *nearest_point(polygon),
                        f"whole contact {rules.span(near, far)}")

    # Keep gates off the edge device
    for polygon in view.inside("GatPoly").each():
        if polygon.bbox().left < rules.gate:
            view.report("GatPoly", "shape", *nearest_point(polygon), rules.um(rules.gate))

    # Allow only the column strap near the edge
    strap = (
        f"{rules.um(rules.gate)} unless a strap over the column within "
        f"{rules.um(rules.strap_reach)} and y "
        + " or ".join(rules.span(*span) for span in rules.strap_spans.values())
    )
    for polygon in view.off_rails(view.inside("Metal1")).each():
        box = polygon.bbox()
        if box.left >= rules.gate:
            continue
        if not (box.left < far and box.right > near):
            what = "shape off the column"
        elif box.right > rules.strap_reach:
            what = f"shape reaching {rules.um(box.right)}"
        elif not any(low <= box.bottom and box.top <= high
                     for low, high in rules.strap_spans.values()):
            what = f"shape spanning y {rules.span(box.bottom, box.top)}"
        else:
            continue
        view.report("Metal1", what, *nearest_point(polygon), strap)


def cell_width(cell, rules):
    """Width from the prBoundary box, which must sit at the origin with the rules' height"""
    index = cell.layout().find_layer(*LAYERS["prBoundary"])
    outline = [] if index is None else list(db.Region(cell.begin_shapes_rec(index)).merged().each())
    if not outline:
        raise EdgeError(f"cell {cell.name} has no prBoundary")
    if len(outline) > 1 or not outline[0].is_box():
        raise EdgeError(f"cell {cell.name} prBoundary is not one box")
    box = outline[0].bbox()
    if box.left != 0 or box.bottom != 0 or box.top != rules.height:
        raise EdgeError(
            f"cell {cell.name} prBoundary {box} is not at the origin with height "
            f"{rules.um(rules.height)} ({rules.rows} {'row' if rules.rows == 1 else 'rows'})"
        )
    return box.right


def check_edges(cell, left, right, rows=1):
    for style in (left, right):
        if style not in STYLES:
            raise EdgeError(f"edge style {style!r} is not one of {', '.join(STYLES)}")
    rules = Rules(cell.layout().dbu, rows)
    width = cell_width(cell, rules)

    violations = []
    for side, style in zip(SIDES, (left, right)):
        view = EdgeView(cell, side, style, width, rules)
        check_outside(view)
        if style == "break":
            check_break(view)
        else:
            check_shared(view)
        violations += view.violations
    return violations


def read_cell(gds_path, cell_name):
    """Layout and cell of one GDS"""
    path = Path(gds_path)
    if not path.is_file():
        raise EdgeError(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise EdgeError(f"{path} cannot be read: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise EdgeError(f"{path} has no cell {cell_name}")
    return layout, cell


def check_gds(gds_path, cell_name, left, right, rows=1):
    _, cell = read_cell(gds_path, cell_name)
    return check_edges(cell, left, right, rows)


def load_generator(cell_name, cells_dir=None):
    """Path and module of a cell generator"""
    cells_dir = CELLS_DIR if cells_dir is None else Path(cells_dir)
    path = cells_dir / cell_name / f"{cell_name}.py"
    if not path.is_file():
        raise EdgeError(f"{path} does not exist")

    # Load the generator under a private module name
    spec = importlib.util.spec_from_file_location(f"_itsal_cell_{cell_name}", path)
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    except Exception as error:
        raise EdgeError(f"{path} cannot be imported: {error}") from error
    return path, module


def cell_edges(cell_name, cells_dir=None):
    """Edge styles (left, right) declared by a cell generator"""
    path, module = load_generator(cell_name, cells_dir)
    edges = getattr(module, "EDGES", None)
    if edges is None:
        raise EdgeError(f"{path} declares no EDGES")
    if not (isinstance(edges, tuple) and len(edges) == 2 and all(edge in STYLES for edge in edges)):
        raise EdgeError(f"{path} EDGES {edges!r} is not a (left, right) pair of {', '.join(STYLES)}")
    return edges


def cell_rows(cell_name, cells_dir=None):
    """Rows spanned by a cell, 1 unless its generator declares ROWS"""
    path, module = load_generator(cell_name, cells_dir)
    return check_rows(getattr(module, "ROWS", 1), f"{path} ROWS")


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) not in (4, 5):
        print("usage: python -m itsal.edges GDS CELL LEFT RIGHT [ROWS]", file=sys.stderr)
        return 2
    gds_path, cell_name, left, right, *count = arguments
    rows = count[0] if count else "1"
    try:
        violations = check_gds(gds_path, cell_name, left, right, int(rows) if rows.isdigit() else rows)
    except EdgeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for violation in violations:
        print(violation)
    if violations:
        print(f"{cell_name}: {len(violations)} edge violations", file=sys.stderr)
        return 1
    print(f"{cell_name}: edges clean ({left}, {right})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
