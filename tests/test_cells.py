"""Generated cells against the row template"""

from pathlib import Path

import klayout.db as db
import pytest

from itsal import build, edges, template

NAMES = build.cell_names()


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    build.build_layouts(NAMES, out)
    return out


@pytest.mark.parametrize("name", NAMES)
def test_edges_follow_the_declared_style(layouts, name):
    left, right = edges.cell_edges(name)
    print(f"{name}: left {left}, right {right}")
    assert edges.check_gds(layouts / f"{name}.gds", name, left, right) == []


@pytest.mark.parametrize("name", NAMES)
def test_width_on_site_grid(layouts, name):
    layout = db.Layout()
    layout.read(str(layouts / f"{name}.gds"))
    boundary = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(189, 4))).bbox()
    width = round(boundary.width() * layout.dbu, 3)
    sites = width / template.SITE_WIDTH
    print(f"{name}: {width} um, {sites:g} sites")
    assert abs(sites - round(sites)) < 1e-6
    assert round(boundary.height() * layout.dbu, 3) == template.ROW_HEIGHT


@pytest.mark.parametrize("name", NAMES)
def test_activ_inside_bands(layouts, name):
    layout = db.Layout()
    layout.read(str(layouts / f"{name}.gds"))
    activ = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(1, 0)))
    for polygon in activ.merged().each():
        box = polygon.bbox().to_dtype(layout.dbu)
        bands = [band for band in (template.N_BAND, template.P_BAND)
                 if band[0] - 1e-9 <= box.bottom and box.top <= band[1] + 1e-9]
        assert bands, f"{name}: Activ {box} outside the N and P bands"


def test_committed_site_matches_template():
    text = (Path(__file__).resolve().parents[1] / "views" / "lef" / "itsal_site.lef").read_text()
    assert f"SIZE {template.SITE_WIDTH} BY {template.ROW_HEIGHT} ;" in text
