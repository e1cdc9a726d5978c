"""Side-edge checker tests"""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from itsal import edges
from itsal.edges import EdgeError, check_edges, check_gds, cell_edges, cell_rows

REPOSITORY = Path(__file__).resolve().parents[1]

# Cell frame in dbu, four sites wide
WIDTH = 1920
HEIGHT = 3780

RAILS = [("Metal1", (0, -220, WIDTH, 220)), ("Metal1", (0, 3560, WIDTH, 4000))]

# Double-height frame: VSS, VDD and VSS rails
DOUBLE_HEIGHT = 2 * HEIGHT
DOUBLE_RAILS = RAILS + [("Metal1", (0, DOUBLE_HEIGHT - 220, WIDTH, DOUBLE_HEIGHT + 220))]

# Clean shared-edge source in both bands
N_STRIP = ("Activ", (0, 300, 900, 600))
P_STRIP = ("Activ", (0, 3180, 900, 3480))
N_CONT = ("Cont", (90, 370, 250, 530))
P_CONT = ("Cont", (90, 3250, 250, 3410))
N_STRAP = ("Metal1", (40, 0, 300, 600))
P_STRAP = ("Metal1", (40, 3180, 300, 3780))
GATE = ("GatPoly", (360, 180, 490, 3600))
SOURCE = [N_STRIP, P_STRIP, N_CONT, P_CONT, N_STRAP, P_STRAP, GATE]


def replace(old, new, source=SOURCE):
    return [new if shape == old else shape for shape in source]


def flipped(shape):
    """Shape of the lower half copied into the upper half of a double-height cell"""
    name, (left, bottom, right, top) = shape
    return name, (left, DOUBLE_HEIGHT - top, right, DOUBLE_HEIGHT - bottom)


# Clean double-height source: N strips in both halves, no P band at the edge
LOWER_GATE = ("GatPoly", (360, 180, 490, 1700))
LOWER_SOURCE = [N_STRIP, N_CONT, N_STRAP, LOWER_GATE]
UPPER_N_STRIP, UPPER_N_CONT, UPPER_N_STRAP, UPPER_GATE = [flipped(shape) for shape in LOWER_SOURCE]
DOUBLE_SOURCE = LOWER_SOURCE + [UPPER_N_STRIP, UPPER_N_CONT, UPPER_N_STRAP, UPPER_GATE]


def build(shapes, side="left", boundary=True, rows=1):
    """Layout of one cell with the shapes drawn at the given side"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("edge_case")
    if boundary:
        cell.shapes(layout.layer(*edges.LAYERS["prBoundary"])).insert(db.Box(0, 0, WIDTH, rows * HEIGHT))
    for name, shape in (RAILS if rows == 1 else DOUBLE_RAILS) + shapes:
        index = layout.layer(*edges.LAYERS[name])
        if name.endswith("text"):
            label, x, y = shape
            x = WIDTH - x if side == "right" else x
            cell.shapes(index).insert(db.Text(label, db.Trans(x, y)))
            continue
        left, bottom, right, top = shape
        if side == "right":
            left, right = WIDTH - right, WIDTH - left
        cell.shapes(index).insert(db.Box(left, bottom, right, top))
    return layout


def check(shapes, left, right, side="left", boundary=True, rows=1):
    layout = build(shapes, side, boundary, rows)
    return check_edges(layout.top_cell(), left, right, rows)


def styles(side, style):
    return (style, "break") if side == "left" else ("break", style)


# Planted cases: (name, style, shapes, fragment or None for a clean edge)
CASES = [
    # Break edge
    ("break clean", "break", [("Activ", (210, 300, 900, 1000)), ("GatPoly", (90, 180, 220, 1700)),
                              ("Cont", (90, 1800, 250, 1960)), ("Metal1", (90, 1200, 400, 1400))], None),
    ("break Activ 0.20", "break", [("Activ", (200, 300, 900, 1000))], "Activ shape"),
    ("break Activ 0.21", "break", [("Activ", (210, 300, 900, 1000))], None),
    ("break GatPoly 0.08", "break", [("GatPoly", (80, 180, 210, 1700))], "GatPoly shape"),
    ("break GatPoly 0.09", "break", [("GatPoly", (90, 180, 220, 1700))], None),
    ("break Cont 0.08", "break", [("Cont", (80, 400, 240, 560))], "Cont shape"),
    ("break Cont 0.09", "break", [("Cont", (90, 400, 250, 560))], None),
    ("break Metal1 0.08", "break", [("Metal1", (80, 1200, 400, 1400))], "Metal1 shape"),
    ("break Metal1 0.09", "break", [("Metal1", (90, 1200, 400, 1400))], None),
    ("break VSS rail strap", "break", [("Metal1", (0, 0, 160, 220))], None),
    ("break VSS strap past rail", "break", [("Metal1", (0, 0, 160, 230))], "Metal1 shape"),
    ("break VDD rail strap", "break", [("Metal1", (0, 3560, 160, 3780))], None),
    ("break VDD strap past rail", "break", [("Metal1", (0, 3550, 160, 3780))], "Metal1 shape"),

    # Shared edge
    ("shared clean", "shared", SOURCE, None),
    ("shared Activ 0.05 short", "shared", replace(N_STRIP, ("Activ", (50, 300, 900, 600))),
     "Activ shape short of the edge"),
    ("shared Activ 0.20 away", "shared", SOURCE + [("Activ", (200, 800, 900, 1200))],
     "Activ shape short of the edge"),
    ("shared Activ 0.21 away", "shared", SOURCE + [("Activ", (210, 800, 900, 1200))], None),
    ("shared N strip to 0.59", "shared", replace(N_STRIP, ("Activ", (0, 300, 900, 590))), "Activ N strip"),
    ("shared N strip from 0.31", "shared", replace(N_STRIP, ("Activ", (0, 310, 900, 600))), "Activ N strip"),
    ("shared P strip to 3.47", "shared", replace(P_STRIP, ("Activ", (0, 3180, 900, 3470))), "Activ P strip"),
    ("shared P strip from 3.19", "shared", replace(P_STRIP, ("Activ", (0, 3190, 900, 3480))), "Activ P strip"),
    ("shared second N contact", "shared", SOURCE + [("Activ", (0, 1000, 900, 1200))], None),
    ("shared second P contact", "shared", SOURCE + [("Activ", (0, 2200, 900, 2400))], None),
    ("shared strip to N band top", "shared", replace(N_STRIP, ("Activ", (0, 300, 900, 1580))), None),
    ("shared strip past N band", "shared", replace(N_STRIP, ("Activ", (0, 300, 900, 1590))),
     "Activ edge contact"),
    ("shared strip below N band", "shared", replace(N_STRIP, ("Activ", (0, 290, 900, 600))),
     "Activ edge contact"),
    ("shared Activ between bands", "shared", SOURCE + [("Activ", (0, 1700, 900, 1900))],
     "Activ edge contact"),
    ("shared Cont 0.26", "shared", replace(N_CONT, ("Cont", (260, 370, 420, 530))), "Cont outside the column"),
    ("shared Cont 0.08", "shared", replace(N_CONT, ("Cont", (80, 370, 240, 530))), "Cont outside the column"),
    ("shared Cont to 0.26", "shared", replace(N_CONT, ("Cont", (100, 370, 260, 530))), "Cont outside the column"),
    ("shared Cont 0.54", "shared", SOURCE + [("Cont", (540, 800, 700, 960))], "Cont outside the column"),
    ("shared Cont 0.55", "shared", SOURCE + [("Cont", (550, 800, 710, 960))], None),
    ("shared GatPoly 0.35", "shared", replace(GATE, ("GatPoly", (350, 180, 480, 3600))), "GatPoly shape"),
    ("shared GatPoly 0.36", "shared", replace(GATE, ("GatPoly", (360, 180, 490, 3600))), None),
    ("shared strap to 0.31", "shared", replace(N_STRAP, ("Metal1", (40, 0, 310, 600))),
     "Metal1 shape reaching 0.31"),
    ("shared Metal1 0.35", "shared", SOURCE + [("Metal1", (350, 1200, 900, 1400))], "Metal1 shape off the column"),
    ("shared Metal1 0.36", "shared", SOURCE + [("Metal1", (360, 1200, 900, 1400))], None),
    ("shared N strap to 1.58", "shared", replace(N_STRAP, ("Metal1", (40, 0, 300, 1580))), None),
    ("shared N strap to 1.59", "shared", replace(N_STRAP, ("Metal1", (40, 0, 300, 1590))),
     "Metal1 shape spanning y"),
    ("shared P strap from 2.20", "shared", replace(P_STRAP, ("Metal1", (40, 2200, 300, 3780))), None),
    ("shared P strap from 2.19", "shared", replace(P_STRAP, ("Metal1", (40, 2190, 300, 3780))),
     "Metal1 shape spanning y"),

    # Either style
    ("break Activ outside", "break", [("Activ", (-50, 300, 900, 1000))], "Activ shape outside the cell"),
    ("shared Activ outside", "shared", replace(N_STRIP, ("Activ", (-50, 300, 900, 600))),
     "Activ shape outside the cell"),
    ("break GatPoly outside", "break", [("GatPoly", (-10, 180, 120, 1700))], "GatPoly shape outside the cell"),
    ("shared Cont outside", "shared", SOURCE + [("Cont", (-100, 1000, 60, 1160))], "Cont shape outside the cell"),
    ("break Metal2 outside", "break", [("Metal2", (-10, 1000, 190, 2000))], "Metal2 shape outside the cell"),
    ("break Metal1 outside", "break", [("Metal1", (-10, 1200, 400, 1400))], "Metal1 shape outside the cell"),
    ("shared wells and rails outside", "shared",
     SOURCE + [("NWell", (-310, 1890, WIDTH + 310, 4090)), ("pSD", (-180, 1890, WIDTH + 180, 3960)),
               ("Metal1", (-100, -220, WIDTH + 100, 220)), ("Metal1 pin", (-100, 3560, 400, 4000)),
               ("Metal1 text", ("VDD", -50, 3780))], None),
    ("break label outside", "break", [("Metal1 text", ("A", -50, 1260))], "Metal1 text label A"),
]


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("name, style, shapes, fragment", CASES, ids=[case[0] for case in CASES])
def test_planted_case(side, name, style, shapes, fragment):
    violations = check(shapes, *styles(side, style), side)
    if fragment is None:
        assert violations == []
        return
    assert violations, f"{name} passed on the {side} edge"
    assert all(violation.startswith(f"{side} {style}: ") for violation in violations), violations
    assert any(fragment in violation for violation in violations), violations


# Planted double-height cases, in the same form
DOUBLE_CASES = [
    # Shared edge
    ("double shared clean", "shared", DOUBLE_SOURCE, None),
    ("double shared lower half only", "shared", LOWER_SOURCE, None),
    ("double shared upper N strip missing", "shared",
     replace(UPPER_N_STRIP, ("Activ", (0, 6000, 900, 6900)), DOUBLE_SOURCE), "Activ upper N strip"),
    ("double shared upper N strip to 7.25", "shared",
     replace(UPPER_N_STRIP, ("Activ", (0, 6960, 900, 7250)), DOUBLE_SOURCE), "Activ upper N strip"),
    ("double shared upper strip to N band bottom", "shared",
     replace(UPPER_N_STRIP, ("Activ", (0, 5980, 900, 7260)), DOUBLE_SOURCE), None),
    ("double shared upper strip past N band", "shared",
     replace(UPPER_N_STRIP, ("Activ", (0, 5970, 900, 7260)), DOUBLE_SOURCE), "Activ edge contact"),
    ("double shared P strip", "shared", DOUBLE_SOURCE + [P_STRIP], "Activ edge contact"),
    ("double shared upper Cont 0.26", "shared",
     replace(UPPER_N_CONT, ("Cont", (260, 7030, 420, 7190)), DOUBLE_SOURCE), "Cont outside the column"),
    ("double shared upper Cont 0.08", "shared",
     replace(UPPER_N_CONT, ("Cont", (80, 7030, 240, 7190)), DOUBLE_SOURCE), "Cont outside the column"),
    ("double shared upper strap from 5.98", "shared",
     replace(UPPER_N_STRAP, ("Metal1", (40, 5980, 300, 7560)), DOUBLE_SOURCE), None),
    ("double shared upper strap from 5.97", "shared",
     replace(UPPER_N_STRAP, ("Metal1", (40, 5970, 300, 7560)), DOUBLE_SOURCE), "Metal1 shape spanning y"),
    ("double shared Metal1 off the middle rail", "shared",
     DOUBLE_SOURCE + [("Metal1", (40, 3400, 300, 3780))], "Metal1 shape spanning y 3.4 to 3.56"),
    ("double shared Metal1 above the middle rail", "shared",
     DOUBLE_SOURCE + [("Metal1", (40, 3780, 300, 4010))], "Metal1 shape spanning y 4 to 4.01"),
    ("double shared middle rail strap", "shared", DOUBLE_SOURCE + [("Metal1", (40, 3560, 300, 4000))], None),

    # Break edge
    ("double break Activ 0.20 upper", "break", [("Activ", (200, 6000, 900, 7000))], "Activ shape"),
    ("double break Activ 0.21 upper", "break", [("Activ", (210, 6000, 900, 7000))], None),
    ("double break upper GatPoly 0.08", "break", [("GatPoly", (80, 5900, 210, 7380))], "GatPoly shape"),
    ("double break middle rail strap", "break", [("Metal1", (0, 3560, 160, 4000))], None),
    ("double break strap below the middle rail", "break", [("Metal1", (0, 3550, 160, 3780))], "Metal1 shape"),
    ("double break strap above the middle rail", "break", [("Metal1", (0, 3780, 160, 4010))], "Metal1 shape"),
    ("double break top rail strap", "break", [("Metal1", (0, 7340, 160, 7560))], None),

    # Either style
    ("double shared rails outside", "shared",
     DOUBLE_SOURCE + [("Metal1", (-100, 3560, WIDTH + 100, 4000)), ("Metal1 pin", (-100, 3560, 400, 4000)),
                      ("Metal1 text", ("VDD", -50, 3780)), ("Metal1", (-100, 7340, WIDTH + 100, 7780)),
                      ("Metal1 text", ("VSS", -50, 7560))], None),
    ("double break middle rail outside", "break",
     [("Metal1", (-100, 3560, WIDTH + 100, 4000)), ("Metal1 text", ("VDD", -50, 3780))], None),
    ("double break Metal1 outside off the rails", "break",
     [("Metal1", (-100, 4100, 400, 4300))], "Metal1 shape outside the cell"),
    ("double break label outside off the rails", "break",
     [("Metal1 text", ("A", -50, 5000))], "Metal1 text label A"),
    ("double shared bias tracks", "shared",
     DOUBLE_SOURCE + [(name, (0, y - 100, WIDTH, y + 100)) for y in (560, 3220, 4340, 7000)
                      for name in ("Metal2", "Metal2 pin")], None),
    ("double break Metal2 bias track outside", "break",
     [("Metal2", (-10, 6900, WIDTH, 7100))], "Metal2 shape outside the cell"),
]


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("name, style, shapes, fragment", DOUBLE_CASES, ids=[case[0] for case in DOUBLE_CASES])
def test_planted_double_case(side, name, style, shapes, fragment):
    violations = check(shapes, *styles(side, style), side, rows=2)
    print(f"{name}, {side}: {len(violations)} violations")
    if fragment is None:
        assert violations == []
        return
    assert violations, f"{name} passed on the {side} edge"
    assert all(violation.startswith(f"{side} {style}: ") for violation in violations), violations
    assert any(fragment in violation for violation in violations), violations


def test_double_message():
    shapes = replace(UPPER_N_CONT, ("Cont", (260, 7030, 420, 7190)), DOUBLE_SOURCE)
    violations = check(shapes, "shared", "break", rows=2)
    print(violations)
    assert violations == [
        "left shared: Cont outside the column at (0.26, 7.03) is 0.26 um from the edge, "
        "rule whole contact 0.09 to 0.25"
    ]


@pytest.mark.parametrize("drawn, declared, height", [(2, 1, "3.78"), (1, 2, "7.56")])
def test_height_against_rows(drawn, declared, height):
    layout = build([], rows=drawn)
    print(f"{drawn} rows drawn, {declared} declared")
    with pytest.raises(EdgeError, match=rf"height {height} \({declared} rows?\)"):
        check_edges(layout.top_cell(), "break", "break", declared)


@pytest.mark.parametrize("rows", [0, 3, "2", 2.0, True])
def test_bad_rows(rows):
    layout = build([])
    print(f"rows {rows!r}")
    with pytest.raises(EdgeError, match="not one of 1, 2"):
        check_edges(layout.top_cell(), "break", "break", rows)


@pytest.mark.parametrize("side, expected", [
    ("left", "left break: Activ shape at (0.2, 0.3) is 0.2 um from the edge, rule 0.21"),
    ("right", "right break: Activ shape at (1.72, 0.3) is 0.2 um from the edge, rule 0.21"),
])
def test_message(side, expected):
    layout = build([("Activ", (200, 300, 900, 1000))], side)
    assert check_edges(layout.top_cell(), "break", "break") == [expected]


def test_both_edges_reported():
    shapes = [("GatPoly", (80, 180, 210, 1700)), ("GatPoly", (WIDTH - 200, 180, WIDTH - 70, 1700))]
    violations = check(shapes, "break", "break")
    assert [violation.split(":")[0] for violation in violations] == ["left break", "right break"]


def test_shared_source_fails_break_rules():
    violations = check(SOURCE, "break", "break")
    assert any("Activ shape" in violation for violation in violations)
    assert any("Metal1 shape" in violation for violation in violations)


def test_bad_style():
    with pytest.raises(EdgeError):
        check([], "shared", "nokit")


def test_missing_boundary():
    with pytest.raises(EdgeError, match="no prBoundary"):
        check([], "break", "break", boundary=False)


def test_boundary_off_origin():
    layout = build([], boundary=False)
    cell = layout.top_cell()
    cell.shapes(layout.layer(*edges.LAYERS["prBoundary"])).insert(db.Box(10, 0, WIDTH, HEIGHT))
    with pytest.raises(EdgeError, match="origin"):
        check_edges(cell, "break", "break")


def write(layout, path):
    layout.write(str(path))
    return path


def test_gds_clean_and_failing(tmp_path):
    clean = write(build(SOURCE), tmp_path / "clean.gds")
    assert check_gds(clean, "edge_case", "shared", "break") == []
    failing = write(build([("Cont", (80, 400, 240, 560))]), tmp_path / "failing.gds")
    assert len(check_gds(failing, "edge_case", "break", "break")) == 1


def test_gds_missing_file(tmp_path):
    with pytest.raises(EdgeError, match="does not exist"):
        check_gds(tmp_path / "none.gds", "edge_case", "break", "break")


def test_gds_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(EdgeError, match="cannot be read"):
        check_gds(garbled, "edge_case", "break", "break")


def test_gds_missing_cell(tmp_path):
    path = write(build([]), tmp_path / "cell.gds")
    with pytest.raises(EdgeError, match="no cell"):
        check_gds(path, "nokit_cell", "break", "break")


def test_gds_missing_boundary(tmp_path):
    path = write(build([], boundary=False), tmp_path / "cell.gds")
    with pytest.raises(EdgeError, match="no prBoundary"):
        check_gds(path, "edge_case", "break", "break")


def test_command_line(tmp_path, capsys):
    clean = write(build(SOURCE), tmp_path / "clean.gds")
    failing = write(build([("Cont", (80, 400, 240, 560))]), tmp_path / "failing.gds")
    assert edges.main([str(clean), "edge_case", "shared", "break"]) == 0
    assert edges.main([str(failing), "edge_case", "break", "break"]) == 1
    assert "left break: Cont shape" in capsys.readouterr().out
    assert edges.main([str(tmp_path / "none.gds"), "edge_case", "break", "break"]) == 2
    assert edges.main([str(clean), "edge_case", "break"]) == 2
    assert edges.main([str(clean), "edge_case", "shared", "break", "1"]) == 0
    assert edges.main([str(clean), "edge_case", "shared", "break", "2"]) == 2
    assert edges.main([str(clean), "edge_case", "shared", "break", "two"]) == 2
    double = write(build(DOUBLE_SOURCE, rows=2), tmp_path / "double.gds")
    assert edges.main([str(double), "edge_case", "shared", "break", "2"]) == 0
    assert edges.main([str(double), "edge_case", "shared", "break"]) == 2


def test_module_entry(tmp_path):
    failing = write(build([("Cont", (80, 400, 240, 560))]), tmp_path / "failing.gds")
    result = subprocess.run(
        [sys.executable, "-m", "itsal.edges", str(failing), "edge_case", "break", "break"],
        cwd=REPOSITORY, capture_output=True, text=True,
    )
    assert result.returncode == 1, result.stderr
    assert "Cont shape" in result.stdout


def generator(cells_dir, name, text):
    folder = cells_dir / name
    folder.mkdir(parents=True)
    (folder / f"{name}.py").write_text(text)


def test_cell_edges(tmp_path):
    generator(tmp_path, "itsal_inv_1", 'EDGES = ("shared", "break")\n')
    assert cell_edges("itsal_inv_1", tmp_path) == ("shared", "break")


@pytest.mark.parametrize("text", [
    None,
    "WIDTH = 2\n",
    'EDGES = ("shared", "nokit")\n',
    'EDGES = ("shared",)\n',
    "raise RuntimeError('broken generator')\n",
], ids=["missing module", "no EDGES", "bad style", "one side", "import error"])
def test_cell_edges_fails(tmp_path, text):
    if text is not None:
        generator(tmp_path, "itsal_inv_1", text)
    with pytest.raises(EdgeError):
        cell_edges("itsal_inv_1", tmp_path)


@pytest.mark.parametrize("text, rows", [(None, 1), ("ROWS = 1\n", 1), ("ROWS = 2\n", 2)],
                         ids=["absent", "one", "two"])
def test_cell_rows(tmp_path, text, rows):
    generator(tmp_path, "itsal_bufscl_1", 'EDGES = ("shared", "shared")\n' + (text or ""))
    print(f"ROWS {text!r}: {rows}")
    assert cell_rows("itsal_bufscl_1", tmp_path) == rows


@pytest.mark.parametrize("text", [
    None,
    "ROWS = 3\n",
    "ROWS = 0\n",
    'ROWS = "2"\n',
    "ROWS = 2.0\n",
    "ROWS = True\n",
    "ROWS = (2,)\n",
    "raise RuntimeError('broken generator')\n",
], ids=["missing module", "three", "zero", "string", "float", "bool", "tuple", "import error"])
def test_cell_rows_fails(tmp_path, text):
    if text is not None:
        generator(tmp_path, "itsal_bufscl_1", text)
    with pytest.raises(EdgeError):
        cell_rows("itsal_bufscl_1", tmp_path)
