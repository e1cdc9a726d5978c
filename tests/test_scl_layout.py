"""Source-coupled layout clearances"""

import klayout.db as db
import pytest

from itsal import build, template

NWELL = (31, 0)
WELL_SPACE = 1.80           # NW.b1
SIDE = template.NWELL_OVERHANG + WELL_SPACE
EDGE = WELL_SPACE / 2       # a flipped copy across VSS faces the same island
DOUBLE = [name for name in build.cell_names() if getattr(build.load_generator(name), "ROWS", 1) == 2]


def island_problems(layout, cell):
    """NWell islands closer than NW.b1 to each other, to the side neighbours' wells or to a copy across VSS"""
    unit = layout.dbu
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(189, 4))).bbox()
    if boundary.empty():
        return [f"{cell.name} has no prBoundary"]
    wells = list(db.Region(cell.begin_shapes_rec(layout.layer(*NWELL))).merged().each())
    problems = []
    for index, well in enumerate(wells):
        box = well.bbox()
        where = f"island at ({box.left * unit:.3f}, {box.bottom * unit:.3f})"
        sides = min(box.left - boundary.left, boundary.right - box.right) * unit
        edges = min(box.bottom - boundary.bottom, boundary.top - box.top) * unit
        if sides < SIDE - 1e-6:
            problems.append(f"{where} is {sides:.3f} from a side edge, less than {SIDE:.2f}")
        if edges < EDGE - 1e-6:
            problems.append(f"{where} is {edges:.3f} from a VSS edge, less than {EDGE:.2f}")
        for other in wells[index + 1:]:
            gap = db.Region(well).separation_check(db.Region(other), round(WELL_SPACE / unit))
            if not gap.is_empty():
                problems.append(f"{where} is closer than {WELL_SPACE} to the island at "
                                f"({other.bbox().left * unit:.3f}, {other.bbox().bottom * unit:.3f})")
    return problems


def synthetic(islands, width=33.12):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    cell.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, width, template.DOUBLE_HEIGHT))
    for box in islands:
        cell.shapes(layout.layer(*NWELL)).insert(db.DBox(*box))
    return layout, cell


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    build.build_layouts(DOUBLE, out)
    return out


def test_source_coupled_cells_found():
    print(f"double-height cells: {DOUBLE}")
    assert {"itsal_mux2scl_sd_1", "itsal_mux2scl_db_1", "itsal_bufscl_1"} <= set(DOUBLE)


@pytest.mark.parametrize("name", DOUBLE)
def test_island_clearances(layouts, name):
    layout = db.Layout()
    layout.read(str(layouts / f"{name}.gds"))
    problems = island_problems(layout, layout.cell(name))
    print(f"{name}: {problems or 'clear'}")
    assert problems == []


def test_drawn_islands_clear():
    layout, cell = synthetic([(13.5, 1.11, 19.62, 2.88), (13.5, 4.68, 19.62, 6.45)])
    assert island_problems(layout, cell) == []


@pytest.mark.parametrize("islands, fragment", [
    ([(13.5, 1.11, 19.62, 2.88), (13.5, 4.67, 19.62, 6.45)], "closer than 1.8"),
    ([(2.10, 1.11, 8.22, 2.88)], "from a side edge"),
    ([(24.91, 1.11, 31.03, 2.88)], "from a side edge"),
    ([(13.5, 0.89, 19.62, 2.88)], "from a VSS edge"),
    ([(13.5, 4.68, 19.62, 6.67)], "from a VSS edge"),
])
def test_planted_island_problems(islands, fragment):
    layout, cell = synthetic(islands)
    problems = island_problems(layout, cell)
    print(problems)
    assert any(fragment in problem for problem in problems)


def test_missing_boundary():
    layout, cell = synthetic([])
    cell.clear(layout.layer(189, 4))
    assert island_problems(layout, cell) == ["probe has no prBoundary"]
