"""Generated cells against the row template"""

from pathlib import Path

import klayout.db as db
import pytest

from itsal import build, edges, template

NAMES = build.cell_names()

# NW.d, NWell to NMOS Activ outside it
NWELL_SPACE = 0.31

# Double-height Activ limits
VSS_CLEAR = template.N_BAND[0]
SIDE_CLEAR = round(template.NWELL_OVERHANG + NWELL_SPACE, 3)

FAR = edges.FAR


def declared_rows(name):
    # Sort a garbled ROWS as single height here, so that test_width_on_site_grid reports it
    try:
        return edges.cell_rows(name)
    except edges.EdgeError:
        return 1


DOUBLE = [name for name in NAMES if declared_rows(name) == 2]
SINGLE = [name for name in NAMES if name not in DOUBLE]


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    build.build_layouts(NAMES, out)
    return out


def read(layouts, name):
    layout = db.Layout()
    layout.read(str(layouts / f"{name}.gds"))
    return layout


def region(cell, name):
    index = cell.layout().find_layer(*edges.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def units(cell, um):
    return round(um / cell.layout().dbu)


def in_um(cell, box):
    return str(box.to_dtype(cell.layout().dbu))


def um(cell, value):
    return round(value * cell.layout().dbu, 3)


def bias_tracks(rows):
    """(net, track y span, keep-out y span) in every row, bottom to top"""
    half = template.BIAS_WIDTH / 2
    tracks = []
    for net, centre in template.BIAS_TRACKS.items():
        spans = edges.in_every_row(round(centre - half, 3), round(centre + half, 3), rows)
        keepouts = edges.in_every_row(*template.BIAS_KEEPOUT[net], rows)
        tracks += [(net, span, keepout) for span, keepout in zip(spans, keepouts)]
    return sorted(tracks, key=lambda track: track[1])


def activ_problems(layout, rows):
    cell = layout.top_cell()
    activ = region(cell, "Activ")
    problems = []

    # Hold single-height Activ to the N and P bands
    if rows == 1:
        for polygon in activ.each():
            box = polygon.bbox()
            if not any(units(cell, low) <= box.bottom and box.top <= units(cell, high)
                       for low, high in (template.N_BAND, template.P_BAND)):
                problems.append(f"Activ {in_um(cell, box)} outside the N and P bands")
        return problems

    width = edges.cell_width(cell, edges.Rules(cell.layout().dbu, rows))
    height = units(cell, template.DOUBLE_HEIGHT)
    psd = region(cell, "pSD")

    # Keep Activ off the top and bottom edges
    clear = units(cell, VSS_CLEAR)
    for polygon in activ.each():
        box = polygon.bbox()
        if box.bottom < clear or box.top > height - clear:
            problems.append(f"Activ {in_um(cell, box)} within {VSS_CLEAR} of the top or bottom edge")

    # Keep NMOS clear of the side neighbours' NWell between the N bands
    (_, low), (high, _) = edges.in_every_row(*template.N_BAND, rows)
    side = units(cell, SIDE_CLEAR)
    zones = db.Region(db.Box(-FAR, units(cell, low), side, units(cell, high)))
    zones += db.Region(db.Box(width - side, units(cell, low), FAR, units(cell, high)))
    for polygon in ((activ - psd) & zones).each():
        problems.append(f"NMOS Activ {in_um(cell, polygon.bbox())} within {SIDE_CLEAR} of a side edge "
                        f"between y {low} and {high}")

    # Keep PMOS inside NWell; P+ Activ that no gate crosses outside NWell is a substrate tie
    outside = ((activ & psd) - region(cell, "NWell")).interacting(region(cell, "GatPoly"))
    for polygon in outside.each():
        problems.append(f"PMOS Activ {in_um(cell, polygon.bbox())} outside NWell")
    return problems


def keepout_problems(layout, rows=1):
    cell = layout.top_cell()
    metal2 = region(cell, "Metal2") + region(cell, "Metal2 pin")
    problems = []
    for net, _, (low, high) in bias_tracks(rows):
        band = db.Box(-FAR, units(cell, low), FAR, units(cell, high))
        for polygon in (metal2 & band).merged().each():
            problems.append(f"Metal2 {in_um(cell, polygon.bbox())} inside the {net} keep-out band "
                            f"y {low} to {high}")
    return problems


def track_problems(layout, rows=2):
    cell = layout.top_cell()
    width = edges.cell_width(cell, edges.Rules(cell.layout().dbu, rows))
    layers = {name: region(cell, name) for name in ("Metal2", "Metal2 pin")}
    index = cell.layout().find_layer(*edges.LAYERS["Metal2 text"])
    labels = [] if index is None else list(db.Texts(cell.begin_shapes_rec(index)).each())
    problems = []
    for net, (low, high), (keep_low, keep_high) in bias_tracks(rows):
        where = f"{net} track y {low} to {high}"
        box = db.Box(0, units(cell, low), width, units(cell, high))
        track = db.Region(box)
        band = db.Box(-FAR, units(cell, keep_low), FAR, units(cell, keep_high))

        # Match the full-width box on Metal2 and on its pin layer
        for name, shapes in layers.items():
            inside = shapes & band
            if not (track - inside).is_empty():
                problems.append(f"{where}: {name} does not cover x 0 to {um(cell, width):g}")
            for polygon in (inside - track).each():
                problems.append(f"{where}: other {name} {in_um(cell, polygon.bbox())} within the "
                                f"keep-out band y {keep_low} to {keep_high}")

        # Label the track with its net
        nets = sorted(label.string for label in labels if box.contains(db.Point(label.x, label.y)))
        if not nets:
            problems.append(f"{where}: no Metal2 label")
        for name in nets:
            if name != net:
                problems.append(f"{where}: labelled {name}")
    return problems


@pytest.mark.parametrize("name", NAMES)
def test_edges_follow_the_declared_style(layouts, name):
    left, right = edges.cell_edges(name)
    rows = edges.cell_rows(name)
    print(f"{name}: left {left}, right {right}, {rows} rows")
    assert edges.check_gds(layouts / f"{name}.gds", name, left, right, rows) == []


@pytest.mark.parametrize("name", NAMES)
def test_width_on_site_grid(layouts, name):
    layout = read(layouts, name)
    boundary = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(189, 4))).bbox()
    width = round(boundary.width() * layout.dbu, 3)
    sites = width / template.SITE_WIDTH
    rows = edges.cell_rows(name)
    print(f"{name}: {width} um, {sites:g} sites, {rows} rows")
    assert abs(sites - round(sites)) < 1e-6
    assert round(boundary.height() * layout.dbu, 3) == round(rows * template.ROW_HEIGHT, 3)


@pytest.mark.parametrize("name", NAMES)
def test_activ_inside_bands(layouts, name):
    rows = edges.cell_rows(name)
    problems = activ_problems(read(layouts, name), rows)
    print(f"{name}: {rows} rows, {len(problems)} Activ problems")
    assert problems == []


@pytest.mark.parametrize("name", SINGLE)
def test_metal2_clear_of_bias_keepout(layouts, name):
    problems = keepout_problems(read(layouts, name))
    print(f"{name}: {len(problems)} Metal2 shapes in the bias keep-out bands")
    assert problems == []


@pytest.mark.parametrize("name", DOUBLE)
def test_bias_tracks_are_full_width_pins(layouts, name):
    problems = track_problems(read(layouts, name))
    print(f"{name}: {len(problems)} bias track problems")
    assert problems == []


def test_committed_site_matches_template():
    text = (Path(__file__).resolve().parents[1] / "views" / "lef" / "itsal_site.lef").read_text()
    assert f"SIZE {template.SITE_WIDTH} BY {template.ROW_HEIGHT} ;" in text


# Planted cells, four sites wide, shapes in um

WIDTH = template.cell_width(4)


def planted(rows, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("planted")
    shapes = [("prBoundary", (0, 0, WIDTH, round(rows * template.ROW_HEIGHT, 3)))] + shapes
    for name, shape in shapes:
        index = layout.layer(*edges.LAYERS[name])
        if name.endswith("text"):
            net, x, y = shape
            cell.shapes(index).insert(db.DText(net, db.DTrans(x, y)))
        else:
            cell.shapes(index).insert(db.DBox(*shape))
    return layout


def track_shapes(net, low, high, right=WIDTH):
    return [("Metal2", (0, low, WIDTH, high)), ("Metal2 pin", (0, low, right, high)),
            ("Metal2 text", (net, WIDTH / 2, round((low + high) / 2, 3)))]


TRACKS = bias_tracks(2)
TRACK_IDS = [f"{net} {low}" for net, (low, _), _ in TRACKS]


def all_tracks(skip=None, **change):
    """Shapes of the four tracks, with one track changed or left out"""
    shapes = []
    for index, (net, (low, high), _) in enumerate(TRACKS):
        if index == skip:
            if change:
                shapes += track_shapes(change.get("net", net), low, high, change.get("right", WIDTH))
            continue
        shapes += track_shapes(net, low, high)
    return shapes


def test_planted_track_spans():
    spans = [(net, low, high) for net, (low, high), _ in TRACKS]
    print(spans)
    assert spans == [("VBN", 0.46, 0.66), ("VBP", 3.12, 3.32), ("VBP", 4.24, 4.44), ("VBN", 6.9, 7.1)]
    assert [keepout for _, _, keepout in TRACKS] == [(0.25, 0.87), (2.91, 3.53), (4.03, 4.65), (6.69, 7.31)]


def test_planted_tracks_clean():
    problems = track_problems(planted(2, all_tracks()))
    print(problems)
    assert problems == []


@pytest.mark.parametrize("skip", range(len(TRACKS)), ids=TRACK_IDS)
def test_planted_pin_short_of_the_edge(skip):
    problems = track_problems(planted(2, all_tracks(skip, right=round(WIDTH - 0.01, 3))))
    print(problems)
    assert len(problems) == 1 and "Metal2 pin does not cover" in problems[0]


@pytest.mark.parametrize("skip", range(len(TRACKS)), ids=TRACK_IDS)
def test_planted_wrong_net(skip):
    net = TRACKS[skip][0]
    wrong = "VBP" if net == "VBN" else "VBN"
    problems = track_problems(planted(2, all_tracks(skip, net=wrong)))
    print(problems)
    assert problems == [f"{net} track y {TRACKS[skip][1][0]} to {TRACKS[skip][1][1]}: labelled {wrong}"]


@pytest.mark.parametrize("skip", range(len(TRACKS)), ids=TRACK_IDS)
def test_planted_missing_track(skip):
    problems = track_problems(planted(2, all_tracks(skip)))
    print(problems)
    assert any("Metal2 does not cover" in problem for problem in problems)
    assert any("Metal2 pin does not cover" in problem for problem in problems)
    assert any("no Metal2 label" in problem for problem in problems)


@pytest.mark.parametrize("shape, fragment", [
    (("Metal2", (0.86, 0.70, 1.06, 1.40)), "other Metal2 (0.86,0.7;1.06,0.87)"),
    (("Metal2", (0.86, 6.60, 1.06, 6.70)), "other Metal2 (0.86,6.69;1.06,6.7)"),
    (("Metal2 pin", (0.86, 4.50, 1.06, 5.00)), "other Metal2 pin"),
    (("Metal2", (0, 0.46, WIDTH, 0.67)), "other Metal2"),
    (("Metal2", (-0.10, 3.12, 0, 3.32)), "other Metal2"),
    (("Metal2", (0.86, 0.87, 1.06, 2.91)), None),
    (("Metal2", (0.86, 4.65, 1.06, 6.69)), None),
], ids=["VBN from above", "upper VBN from below", "upper VBP pin", "VBN 0.21 high",
        "VBP past the edge", "between lower bands", "between upper bands"])
def test_planted_metal2_near_a_track(shape, fragment):
    problems = track_problems(planted(2, all_tracks() + [shape]))
    print(problems)
    if fragment is None:
        assert problems == []
    else:
        assert len(problems) == 1 and fragment in problems[0]


@pytest.mark.parametrize("shape, fragment", [
    (("Metal2", (0.86, 0.80, 1.06, 1.50)), "inside the VBN keep-out band y 0.25 to 0.87"),
    (("Metal2", (0.86, 1.50, 1.06, 2.92)), "inside the VBP keep-out band y 2.91 to 3.53"),
    (("Metal2 pin", (0.86, 3.50, 1.06, 3.70)), "inside the VBP keep-out band"),
    (("Metal2", (0, 0.46, WIDTH, 0.66)), "inside the VBN keep-out band"),
    (("Metal2", (0.86, 0.87, 1.06, 2.91)), None),
    (("Metal2", (0.86, 3.53, 1.06, 3.78)), None),
], ids=["VBN", "VBP", "VBP pin", "bias track", "between the bands", "above VBP"])
def test_planted_keepout(shape, fragment):
    problems = keepout_problems(planted(1, [shape]))
    print(problems)
    if fragment is None:
        assert problems == []
    else:
        assert len(problems) == 1 and fragment in problems[0]


DOUBLE_NWELL = ("NWell", (0.70, 2.60, 1.22, 4.96))
DOUBLE_PSD = ("pSD", (0.70, 2.60, 1.22, 4.96))
DOUBLE_ACTIV = [("Activ", (0, 0.30, 0.90, 0.60)), ("Activ", (0, 6.96, 0.90, 7.26)),
                ("Activ", (0.80, 3.00, 1.12, 4.56)), DOUBLE_NWELL, DOUBLE_PSD]


@pytest.mark.parametrize("shape, fragment", [
    (None, None),
    (("Activ", (0.62, 2.00, 1.00, 2.40)), None),
    (("Activ", (0.61, 2.00, 1.00, 2.40)), "NMOS Activ (0.61,2;0.62,2.4) within 0.62 of a side edge"),
    (("Activ", (0.90, 5.00, 1.31, 5.40)), "NMOS Activ (1.3,5;1.31,5.4) within 0.62"),
    (("Activ", (0, 1.00, 0.90, 1.58)), None),
    (("Activ", (0, 5.98, 0.90, 6.50)), None),
    (("Activ", (0, 1.00, 0.90, 1.59)), "within 0.62 of a side edge between y 1.58 and 5.98"),
    (("Activ", (1.30, 0.29, 1.50, 0.60)), "Activ (1.3,0.29;1.5,0.6) within 0.3 of the top or bottom edge"),
    (("Activ", (1.30, 7.00, 1.50, 7.27)), "within 0.3 of the top or bottom edge"),
    (("Activ", (0.80, 2.00, 1.00, 2.40)), None),
    (("pSD", (0.80, 1.00, 1.00, 1.40)), "PMOS Activ (0.8,1;1,1.4) outside NWell"),
    (("tie", (0.80, 1.00, 1.00, 1.40)), None),
], ids=["clean", "NMOS 0.62", "NMOS 0.61", "NMOS 0.61 right", "N band top", "upper N band bottom",
        "past N band", "bottom 0.29", "top 7.27", "NMOS mid-cell", "PMOS outside NWell", "substrate tie"])
def test_planted_double_activ(shape, fragment):
    shapes = DOUBLE_ACTIV + ([] if shape is None or shape[0] == "tie" else [shape])
    if shape and shape[0] in ("pSD", "tie"):
        shapes.append(("Activ", shape[1]))
    if shape and shape[0] == "tie":
        shapes.append(("pSD", shape[1]))
    if shape and shape[0] == "pSD":
        # A gate across the P+ Activ makes it a transistor, not a substrate tie
        x1, y1, x2, y2 = shape[1]
        shapes.append(("GatPoly", ((x1 + x2) / 2 - 0.05, y1 - 0.18, (x1 + x2) / 2 + 0.05, y2 + 0.18)))
    problems = activ_problems(planted(2, shapes), 2)
    print(problems)
    if fragment is None:
        assert problems == []
    else:
        assert len(problems) == 1 and fragment in problems[0]


@pytest.mark.parametrize("shape, fragment", [
    (("Activ", (0.80, 2.20, 1.00, 3.48)), None),
    (("Activ", (0.80, 1.00, 1.00, 1.59)), "outside the N and P bands"),
])
def test_planted_single_activ(shape, fragment):
    problems = activ_problems(planted(1, [shape]), 1)
    print(problems)
    assert problems == ([] if fragment is None else [f"Activ (0.8,{shape[1][1]:g};1,1.59) {fragment}"])
