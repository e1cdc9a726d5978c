"""Shared-diffusion cells against their diffusion-break twins"""

import klayout.db as db
import pytest

from itsal import build, edges, template, twins
from itsal.layout import mux2
from itsal.layout.draw import CONT, LAYERS, dbu
from itsal.lef import read_ports
from itsal.twins import TwinError

NAMES = build.cell_names()
SHARED = twins.shared_cells(NAMES)
STYLED = [name for name in NAMES if twins.TWIN.fullmatch(name)]

# Static pair for the comparison's own cases
SD, DB = "itsal_mux2_sd_1", "itsal_mux2_db_1"


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    build.build_layouts(STYLED, out)
    return out


@pytest.fixture(scope="module")
def extracted(layouts):
    cache = {}

    def extract(name):
        if name not in cache:
            cache[name] = twins.extract(layouts / f"{name}.gds", name)
        return cache[name]
    return extract


def edited(layouts, tmp_path, name, edit):
    """Copy of a built layout, changed by edit(layout, cell) and written to tmp_path"""
    layout = db.Layout()
    layout.read(str(layouts / f"{name}.gds"))
    edit(layout, layout.cell(name))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def report(differences):
    print(f"{len(differences)} differences")
    for difference in differences:
        print(f"  {difference}")


# Twins of the library

def test_every_shared_cell_has_a_twin():
    assert SHARED, "no itsal_<function>_sd_<drive> cell in cells/"
    for name in SHARED:
        print(f"{name} against {twins.twin_of(name, NAMES)}")


@pytest.mark.parametrize("name", SHARED)
def test_twins_have_the_same_devices_and_nets(extracted, name):
    twin = twins.twin_of(name, NAMES)
    shared, broken = extracted(name), extracted(twin)
    print(shared.summary())
    print(broken.summary())
    differences = twins.compare(shared, broken)
    report(differences)
    assert differences == []

    # Hold both to their own schematic
    for extraction in (shared, broken):
        cdl = build.CELLS / extraction.name / f"{extraction.name}.cdl"
        devices = twins.schematic_devices(extraction.name)
        ports = sorted(port for port, _ in read_ports(cdl, extraction.name))
        print(f"{extraction.name}: {devices} device fingers, ports {' '.join(ports)}")
        assert extraction.device_count() == devices
        assert sorted(set(extraction.labels())) == ports


@pytest.mark.parametrize("name", SHARED)
def test_twins_differ_at_the_edges(layouts, extracted, name):
    twin = twins.twin_of(name, NAMES)
    for cell, style in ((name, "sd"), (twin, "db")):
        declared = edges.cell_edges(cell)
        print(f"{cell}: left {declared[0]}, right {declared[1]}")
        assert declared == twins.EDGES[style]
        assert edges.check_gds(layouts / f"{cell}.gds", cell, *declared, edges.cell_rows(cell)) == []

    # Check the sites saved
    shared, broken = extracted(name).width, extracted(twin).width
    sites = round((broken - shared) / template.SITE_WIDTH, 6)
    print(f"{name} {shared:.2f} um, {twin} {broken:.2f} um, narrower by {sites:g} {'site' if sites == 1 else 'sites'}")
    assert sites >= 1


# Comparison cases

def test_twin_of_fails_without_a_break_twin():
    names = ["itsal_mux2_db_1", "itsal_mux2_sd_1", "itsal_mux2tg_sd_1"]
    assert twins.shared_cells(names) == ["itsal_mux2_sd_1", "itsal_mux2tg_sd_1"]
    assert twins.twin_of("itsal_mux2_sd_1", names) == "itsal_mux2_db_1"
    with pytest.raises(TwinError, match="itsal_mux2tg_sd_1 has no diffusion-break twin itsal_mux2tg_db_1"):
        twins.twin_of("itsal_mux2tg_sd_1", names)


def test_compare_finds_a_missing_gate(layouts, extracted, tmp_path):
    def delete_gate(layout, cell):
        shapes = cell.shapes(layout.layer(*LAYERS["GatPoly"]))
        activ = db.Region(cell.shapes(layout.layer(*LAYERS["Activ"])))
        gate = next(shape for shape in shapes.each() if db.Region(shape.polygon).interacting(activ).count())
        print(f"deleted GatPoly {gate.box}")
        shapes.erase(gate)

    broken = twins.extract(edited(layouts, tmp_path, DB, delete_gate), DB)
    print(broken.summary())
    differences = twins.compare(extracted(SD), broken)
    report(differences)
    assert broken.device_count() < extracted(SD).device_count()
    assert any(difference.startswith("device") for difference in differences)


def test_compare_finds_a_split_net(layouts, extracted, tmp_path):
    # Cut the net6 link between its low arm and the output gate pad
    x = mux2.COLUMNS["link"]
    cut = db.Box(dbu(x), dbu(mux2.LOW_ARM[1] + 0.18), dbu(x + CONT), dbu(mux2.LOW_ARM[1] + 0.28))

    def cut_link(layout, cell):
        shapes = cell.shapes(layout.layer(*LAYERS["Metal1"]))
        metal1 = db.Region(shapes)
        assert (metal1 & cut).area() == cut.area(), f"no Metal1 across {cut}"
        shapes.clear()
        shapes.insert(metal1 - db.Region(cut))
        print(f"cut Metal1 at {cut}")

    broken = twins.extract(edited(layouts, tmp_path, DB, cut_link), DB)
    print(broken.summary())
    differences = twins.compare(extracted(SD), broken)
    report(differences)
    assert broken.device_count() == extracted(SD).device_count()
    assert broken.net_count() == extracted(SD).net_count() + 1
    assert any(difference.startswith("net") for difference in differences)


def test_compare_finds_narrower_devices(layouts, extracted, tmp_path):
    # Trim the N band diffusion from the top, above the contact rows
    top = template.N_BAND[0] + mux2.WN
    trim = db.Box(0, dbu(top - 0.10), dbu(template.cell_width(mux2.SITES["db"])), dbu(top))

    def narrow(layout, cell):
        shapes = cell.shapes(layout.layer(*LAYERS["Activ"]))
        activ = db.Region(shapes)
        shapes.clear()
        shapes.insert(activ - db.Region(trim))
        print(f"trimmed Activ at {trim}")

    broken = twins.extract(edited(layouts, tmp_path, DB, narrow), DB)
    print(broken.summary())
    differences = twins.compare(extracted(SD), broken)
    report(differences)
    assert broken.device_count() == extracted(SD).device_count()
    assert differences


def test_compare_holds_labels_to_their_nets(layouts, extracted, tmp_path):
    swap = {"S": "A0", "A0": "S"}

    def swap_labels(layout, cell):
        for shape in cell.shapes(layout.layer(*LAYERS["Metal1.text"])).each():
            text = shape.text
            if text.string in swap:
                text.string = swap[text.string]
                shape.text = text

    broken = twins.extract(edited(layouts, tmp_path, DB, swap_labels), DB)
    differences = twins.compare(extracted(SD), broken)
    report(differences)
    assert f"net S in {SD} matches A0 in {DB}" in differences
    assert f"net A0 in {SD} matches S in {DB}" in differences


def test_extract_fails_on_a_missing_gds(tmp_path):
    with pytest.raises(TwinError, match="does not exist"):
        twins.extract(tmp_path / f"{SD}.gds", SD)


def test_extract_fails_without_labels(layouts, tmp_path):
    def unlabel(layout, cell):
        for layer in ("Metal1.text", "Metal2.text"):
            cell.shapes(layout.layer(*LAYERS[layer])).clear()

    with pytest.raises(TwinError, match="has no net labelled on Metal1 or Metal2"):
        twins.extract(edited(layouts, tmp_path, SD, unlabel), SD)


def test_schematic_devices_fails_without_a_cdl():
    assert twins.schematic_devices(SD) == 14
    with pytest.raises(TwinError, match="does not exist"):
        twins.schematic_devices("itsal_mux2_sd_9")
