"""NWell island capacitance tests"""

from pathlib import Path

import klayout.db as db
import pytest

from itsal.scl import islands

CELL = "itsal_bufscl_1"

NETLIST = """\
* itsal_bufscl_1, extracted by Magic
.subckt itsal_other_1 A Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends itsal_other_1
.subckt itsal_bufscl_1 A A_N Y Y_N VBN VBP VDD VSS
X0 Y VBP VDD Y sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=2u
X1 Y_N VBP VDD Y_N sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=2u
X2 Y A_N tail VSS sg13_lv_nmos w=1u l=0.5u
X3 Y_N A tail VSS sg13_lv_nmos w=1u
+ l=0.5u
X4 tail VBN VSS VSS sg13_lv_nmos w=4u l=6u
Cw0 Y VSS 1.2e-16
Cw1 Y_N A 2.1e-17
.ends itsal_bufscl_1
"""

# Rails and island origin, in um
VSS_Y = 0.0
VDD_Y = 3.78
ISLAND_Y = 1.0


def box(cell, layer, left, bottom, right, top):
    index = cell.layout().layer(*islands.LAYERS[layer])
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


def label(cell, layer, text, x, y):
    index = cell.layout().layer(*islands.LAYERS[layer])
    cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def contact(cell, x, y):
    box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def draw_island(cell, left, width, height, names=("Y",), on_metal2=False, tie_to_vdd=False):
    """Draw one load island: N+ tie, bulk-drain PMOS with its source on VDD"""
    bottom, top = ISLAND_Y, ISLAND_Y + height
    middle = (bottom + top) / 2
    box(cell, "NWell", left, bottom, left + width, top)

    # Draw the N+ tie
    box(cell, "Activ", left + 0.4, bottom + 0.4, left + 0.8, top - 0.4)
    contact(cell, left + 0.6, middle)
    box(cell, "Metal1", left + 0.3, bottom + 0.3, left + 0.9, top - 0.3)

    # Draw the PMOS, its gate splitting drain from source
    box(cell, "pSD", left + 1.3, bottom + 0.2, left + 3.7, top - 0.2)
    box(cell, "Activ", left + 1.5, bottom + 0.4, left + 3.5, top - 0.4)
    box(cell, "GatPoly", left + 2.3, bottom + 0.1, left + 2.7, top - 0.1)
    contact(cell, left + 1.9, middle)
    box(cell, "Metal1", left + 0.3, middle - 0.15, left + 2.05, middle + 0.15)
    contact(cell, left + 3.1, middle)
    box(cell, "Metal1", left + 2.95, middle - 0.15, left + 3.25, VDD_Y)

    # Strap the tie to VDD when asked
    if tie_to_vdd:
        box(cell, "Metal1", left + 0.45, middle, left + 0.75, VDD_Y)

    # Label the output on Metal1 or through Via1 on Metal2
    for name in names:
        if on_metal2:
            box(cell, "Via1", left + 0.51, bottom + 0.41, left + 0.69, bottom + 0.59)
            box(cell, "Metal2", left + 0.4, bottom + 0.3, left + 1.2, bottom + 0.7)
            label(cell, "Metal2.text", name, left + 1.0, bottom + 0.5)
        else:
            label(cell, "Metal1.text", name, left + 0.6, middle)


def draw_cell(path, specs):
    """Write a double-height test cell with the islands given as (left, width, height, options)"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    right = max(left + width for left, width, _, _ in specs) + 1.0

    # Draw the rails
    for name, y in (("VSS", VSS_Y), ("VDD", VDD_Y), ("VSS", 2 * VDD_Y)):
        box(cell, "Metal1", 0.0, y - 0.2, right, y + 0.2)
        label(cell, "Metal1.text", name, 0.5, y)

    for left, width, height, options in specs:
        draw_island(cell, left, width, height, **options)
    layout.write(str(path))
    return path


def folders(tmp_path, specs, netlist=NETLIST):
    gds = tmp_path / "gds"
    extracted = tmp_path / "extracted"
    gds.mkdir()
    extracted.mkdir()
    if specs is not None:
        draw_cell(gds / f"{CELL}.gds", specs)
    if netlist is not None:
        (extracted / f"{CELL}.spice").write_text(netlist, encoding="utf-8")
    return gds, extracted, tmp_path / "out"


def find(tmp_path, specs):
    path = draw_cell(tmp_path / f"{CELL}.gds", specs)
    layout, top = islands.read_layout(path, CELL)
    return islands.find_islands(layout, top, islands.junction_terms())


def run(gds, extracted, output, cells=(CELL,)):
    return islands.main(["--gds", str(gds), "--extracted", str(extracted), "-o", str(output), *cells])


def test_kit_terms():
    junction = islands.junction_terms()
    print(f"{junction.area} fF/um2, {junction.perimeter} fF/um from {junction.source}")
    assert "diodes.lib" in junction.source
    assert junction.zero_bias == pytest.approx((0.07013, 0.4713008), rel=1e-6)
    assert junction.area < junction.zero_bias[0]
    assert junction.perimeter < junction.zero_bias[1]


def test_reverse_bias_from_the_window():
    import tomllib
    root = Path(__file__).resolve().parents[1]
    config = tomllib.loads((root / "signoff" / "itsal.toml").read_text())
    limits = tomllib.loads((root / "signoff" / "itsal.limits.toml").read_text())
    swing = next(row["max"] for row in config["spec"] if row["name"] == "scl_swing_max")
    supply = min(corner["vdd"] for corner in limits["corner"])
    print(f"least reverse bias {supply} V - {swing} mV against {islands.REVERSE_BIAS} V")
    assert islands.REVERSE_BIAS == pytest.approx(supply - swing / 1000)


def test_kit_terms_missing(tmp_path):
    print("reading a missing and an empty model file")
    with pytest.raises(islands.IslandError, match="cannot read"):
        islands.junction_terms(tmp_path / "diodes.lib")
    (tmp_path / "empty.lib").write_text("* nothing\n")
    with pytest.raises(islands.IslandError, match="doutcaparea"):
        islands.junction_terms(tmp_path / "empty.lib")


def test_hand_calculation(tmp_path):
    # The kit's doutcaparea_mod at xd = 0, graded to 0.48 V of reverse bias by hand
    width, height = 6.12, 1.77
    area = 70.13e-3 * (1 + 0.48 / 0.3357) ** -0.3874
    side = 471.3008e-3 * (1 + 0.48 / 0.6372219) ** -0.2842892
    expected = area * width * height + side * 2 * (width + height)
    found = find(tmp_path, [(1.0, width, height, {})])
    print(f"6.12 x 1.77 um island: {found[0].capacitance:.4f} fF, by hand {expected:.4f} fF")
    assert len(found) == 1
    assert found[0].net == "Y"
    assert found[0].area == pytest.approx(10.8324)
    assert found[0].perimeter == pytest.approx(15.78)
    assert found[0].capacitance == pytest.approx(expected, rel=1e-4)
    assert found[0].capacitance == pytest.approx(6.879, abs=0.001)


@pytest.mark.parametrize("reverse", [False, True])
def test_two_islands(tmp_path, reverse):
    specs = [(1.0, 6.12, 1.77, {"names": ("Y",)}),
             (9.5, 4.5, 2.2, {"names": ("Y_N",), "on_metal2": True})]
    if reverse:
        specs.reverse()
    found = {island.net: island for island in find(tmp_path, specs)}
    for island in found.values():
        print(f"{island.net}: {island.width:.2f} x {island.height:.2f} um, {island.capacitance:.3f} fF")
    assert sorted(found) == ["Y", "Y_N"]
    assert found["Y"].area == pytest.approx(6.12 * 1.77)
    assert found["Y_N"].area == pytest.approx(4.5 * 2.2)
    assert (found["Y_N"].width, found["Y_N"].height) == pytest.approx((4.5, 2.2))


def test_unlabelled_island(tmp_path):
    print("island without a label")
    with pytest.raises(islands.IslandError, match="without a label"):
        find(tmp_path, [(1.0, 6.12, 1.77, {"names": ()})])


def test_two_labels(tmp_path):
    print("island with labels Y and Y_N")
    with pytest.raises(islands.IslandError, match="labels Y, Y_N"):
        find(tmp_path, [(1.0, 6.12, 1.77, {"names": ("Y", "Y_N")})])


def test_island_on_vdd(tmp_path):
    print("island tie strapped to VDD")
    with pytest.raises(islands.IslandError, match="VDD net"):
        find(tmp_path, [(1.0, 6.12, 1.77, {"tie_to_vdd": True})])


def test_missing_gds(tmp_path, capsys):
    gds, extracted, output = folders(tmp_path, None)
    assert run(gds, extracted, output) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert "does not exist" in error
    assert not output.exists()


def test_garbled_gds(tmp_path, capsys):
    gds, extracted, output = folders(tmp_path, None)
    (gds / f"{CELL}.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream" * 10)
    assert run(gds, extracted, output) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert "cannot be read" in error
    assert not output.exists()


def test_missing_subcircuit(tmp_path, capsys):
    netlist = NETLIST.replace("itsal_bufscl_1", "itsal_bufscl_2")
    gds, extracted, output = folders(tmp_path, [(1.0, 6.12, 1.77, {})], netlist)
    assert run(gds, extracted, output) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert f"no subcircuit {CELL}" in error
    assert not output.exists()


def test_missing_net(tmp_path, capsys):
    specs = [(1.0, 6.12, 1.77, {"names": ("Y_X",)})]
    gds, extracted, output = folders(tmp_path, specs)
    assert run(gds, extracted, output) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert "net Y_X is not in subcircuit" in error
    assert not output.exists()


def test_written_netlist(tmp_path, capsys):
    specs = [(9.5, 4.5, 2.2, {"names": ("Y_N",)}), (1.0, 6.12, 1.77, {"names": ("Y",)})]
    gds, extracted, output = folders(tmp_path, specs)
    assert run(gds, extracted, output) == 0
    print(capsys.readouterr().out.strip())
    written = (output / f"{CELL}.spice").read_text(encoding="utf-8").splitlines()
    original = NETLIST.splitlines()

    # Split the added lines from the original ones
    added = [line for line in written if line.startswith("Cisland_") or "itsal.scl.islands" in line]
    kept = [line for line in written if line not in added]
    assert kept == original
    assert len(added) == 3
    assert added[0].startswith("*")

    # Check one capacitor per island, placed before the cell's .ends
    junction = islands.junction_terms()
    capacitors = {line.split()[0]: line.split() for line in added[1:]}
    assert sorted(capacitors) == ["Cisland_Y", "Cisland_Y_N"]
    for name, (width, height) in (("Cisland_Y", (6.12, 1.77)), ("Cisland_Y_N", (4.5, 2.2))):
        words = capacitors[name]
        expected = junction.area * width * height + junction.perimeter * 2 * (width + height)
        assert words[1:3] == [name.removeprefix("Cisland_"), "VSS"]
        assert float(words[3]) == pytest.approx(expected * 1e-15, rel=1e-4)
    ends = written.index(f".ends {CELL}")
    assert all(written.index(line) == ends - 3 + index for index, line in enumerate(added))


def test_rerun_refused(tmp_path, capsys):
    gds, extracted, output = folders(tmp_path, [(1.0, 6.12, 1.77, {})])
    assert run(gds, extracted, output) == 0
    print("running again on the written netlist")
    assert run(gds, output, tmp_path / "again") == 1
    assert "already holds Cisland_Y" in capsys.readouterr().err
    assert not (tmp_path / "again").exists()


# Islands of the bias cell: an unlabelled load island and VDD wells
def find_with(tmp_path, specs, bulks):
    path = draw_cell(tmp_path / f"{CELL}.gds", specs)
    layout, top = islands.read_layout(path, CELL)
    return islands.find_islands(layout, top, islands.junction_terms(), bulks)


def test_unlabelled_island_takes_the_one_free_bulk(tmp_path):
    found = find_with(tmp_path, [(1.0, 6.12, 1.77, {"names": ()})], ["REP", "VDD"])
    print([(island.net, round(island.capacitance, 3)) for island in found])
    assert [island.net for island in found] == ["REP"]


@pytest.mark.parametrize("bulks", [["VDD"], ["REP", "OTHER", "VDD"]])
def test_unlabelled_island_without_one_free_bulk(tmp_path, bulks):
    print(f"unlabelled island with PMOS bulks {bulks}")
    with pytest.raises(islands.IslandError, match="without a label"):
        find_with(tmp_path, [(1.0, 6.12, 1.77, {"names": ()})], bulks)


def test_labelled_island_leaves_the_free_bulk(tmp_path):
    specs = [(1.0, 6.12, 1.77, {"names": ("Y",)}), (9.5, 6.12, 1.77, {"names": ()})]
    found = {island.net for island in find_with(tmp_path, specs, ["Y", "REP", "VDD"])}
    print(found)
    assert found == {"Y", "REP"}


def test_vdd_well_skipped_where_pmos_have_their_bulk_on_vdd(tmp_path):
    specs = [(1.0, 6.12, 1.77, {"names": ("Y",)}), (9.5, 4.0, 1.77, {"tie_to_vdd": True})]
    found = find_with(tmp_path, specs, ["Y", "VDD"])
    print([island.net for island in found])
    assert [island.net for island in found] == ["Y"]
    with pytest.raises(islands.IslandError, match="VDD net"):
        find_with(tmp_path, specs, ["Y"])


def test_pmos_bulks_of_a_netlist():
    text = (".subckt c A Y VDD VSS\nX0 Y A VDD VDD sg13_lv_pmos w=1u l=1u\n"
            "X1 VDD A REP REP sg13_lv_pmos w=1u l=1u\nX2 Y A VSS VSS sg13_lv_nmos w=1u l=1u\n.ends c\n")
    assert islands.pmos_bulks(text, "c") == ["REP", "VDD"]
