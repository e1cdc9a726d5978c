"""Liberty, Verilog and datasheet writer tests"""

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from itsal.views import datasheet, liberty, verilog
from itsal.views.liberty import ViewError

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "cases" / "char"
CELLS = ["itsal_inv_1", "itsal_mux2_sd_1", "itsal_tap_1", "itsal_tie_1"]
TYPICAL = "typ_0p80V_25C"


def copy_fixtures(tmp_path):
    target = tmp_path / "char"
    shutil.copytree(FIXTURES, target)
    return target


def cdl(cell):
    return ROOT / "cells" / cell / f"{cell}.cdl"


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    out = tmp_path_factory.mktemp("lib") / "itsal.lib"
    liberty.write_library(FIXTURES, TYPICAL, out, CELLS)
    return out


# Interpolation
AXIS_1, AXIS_2 = [0.1, 0.3], [1.0, 5.0]
TABLE = [[1.0, 2.0], [3.0, 6.0]]


def test_interpolate_grid_point():
    assert verilog.interpolate(AXIS_1, AXIS_2, TABLE, 0.3, 1.0) == pytest.approx(3.0)


def test_interpolate_between_points():
    value = verilog.interpolate(AXIS_1, AXIS_2, TABLE, 0.2, 3.0)
    assert value == pytest.approx((1.5 + 4.5) / 2)


@pytest.mark.parametrize("x, y", [(0.0999, 1.0), (0.3001, 1.0), (0.2, 0.999), (0.2, 5.001)])
def test_interpolate_just_outside_fails(x, y):
    with pytest.raises(ViewError, match="outside"):
        verilog.interpolate(AXIS_1, AXIS_2, TABLE, x, y)


# Liberty
def test_opensta_reads_without_warning(library, tmp_path):
    assert shutil.which("sta"), "OpenSTA (sta) is not on the PATH"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\n")
    done = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True)
    output = done.stdout + done.stderr
    print(output[-300:])
    assert done.returncode == 0
    assert not re.search(r"warning|error", output, re.IGNORECASE)


def test_yosys_reads(library):
    assert shutil.which("yosys"), "yosys is not on the PATH"
    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {library}"], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_liberty_holds_the_tables(library):
    text = library.read_text()
    data = json.loads((FIXTURES / TYPICAL / "itsal_inv_1.json").read_text())
    first = data["arcs"][0]["cell_rise"][0][0]
    assert "cell (itsal_inv_1)" in text and "cell (itsal_tap_1)" in text
    assert f"{first:g}" in text
    assert text.splitlines()[0].startswith("/*") or "Generated" in text.splitlines()[0]


def test_liberty_rebuilds_identically(library, tmp_path):
    again = tmp_path / "again.lib"
    liberty.write_library(FIXTURES, TYPICAL, again, CELLS)
    assert again.read_text() == library.read_text()


def test_missing_result_fails(tmp_path):
    with pytest.raises(ViewError):
        liberty.write_library(tmp_path, TYPICAL, tmp_path / "x.lib", ["itsal_inv_1"])


def test_garbled_result_fails(tmp_path):
    char = copy_fixtures(tmp_path)
    (char / TYPICAL / "itsal_inv_1.json").write_text("{ not json")
    with pytest.raises(ViewError):
        liberty.write_library(char, TYPICAL, tmp_path / "x.lib", ["itsal_inv_1"])


@pytest.mark.parametrize("change", ["short_row", "nan_delay", "negative_delay", "bad_sense"])
def test_bad_table_fails(tmp_path, change):
    char = copy_fixtures(tmp_path)
    path = char / TYPICAL / "itsal_inv_1.json"
    data = json.loads(path.read_text())
    arc = data["arcs"][0]
    if change == "short_row":
        arc["cell_rise"][0] = arc["cell_rise"][0][:-1]
    elif change == "nan_delay":
        arc["cell_fall"][1][1] = float("nan")
    elif change == "negative_delay":
        arc["cell_fall"][1][1] = -0.01
    else:
        arc["sense"] = "sideways"
    path.write_text(json.dumps(data))
    with pytest.raises(ViewError):
        liberty.write_library(char, TYPICAL, tmp_path / "x.lib", ["itsal_inv_1"])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ViewError):
        liberty.write_library(FIXTURES, "nokit_corner", tmp_path / "x.lib", ["itsal_inv_1"])


# Verilog
def test_specify_delays_come_from_the_tables(tmp_path):
    out = tmp_path / "itsal_mux2_sd_1.v"
    verilog.write_verilog(FIXTURES / TYPICAL / "itsal_mux2_sd_1.json", cdl("itsal_mux2_sd_1"), out)
    text = out.read_text()
    print(text)
    data = json.loads((FIXTURES / TYPICAL / "itsal_mux2_sd_1.json").read_text())
    for arc in data["arcs"]:
        match = re.search(rf"\({arc['related']} => {arc['output']}\) = \(([\d.]+), ([\d.]+)\);", text)
        assert match, f"no specify line for {arc['related']}"
        for value, name in zip(match.groups(), ("cell_rise", "cell_fall")):
            expected = verilog.interpolate(arc["index_1"], arc["index_2"], arc[name], 0.1, 10.0)
            assert float(value) == pytest.approx(expected, abs=1e-4)
            flat = [entry for row in arc[name] for entry in row]
            assert min(flat) <= float(value) <= max(flat)


@pytest.mark.parametrize("cell", CELLS)
def test_verilog_parses(tmp_path, cell):
    assert shutil.which("iverilog"), "iverilog is not on the PATH"
    out = tmp_path / f"{cell}.v"
    verilog.write_verilog(FIXTURES / TYPICAL / f"{cell}.json", cdl(cell), out)
    done = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "a.out"), str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def test_verilog_of_missing_result_fails(tmp_path):
    with pytest.raises(ViewError):
        verilog.write_verilog(tmp_path / "none.json", cdl("itsal_inv_1"), tmp_path / "x.v")


# Datasheet
def test_datasheet_figure(tmp_path):
    out = tmp_path / "itsal_inv_1.rst"
    datasheet.write_datasheet("itsal_inv_1", FIXTURES, [TYPICAL], cdl("itsal_inv_1"), out)
    text = out.read_text()
    # Independent bilinear interpolation at 0.1 ns (a grid row) and 10 fF (between 8 and 18)
    arc = json.loads((FIXTURES / TYPICAL / "itsal_inv_1.json").read_text())["arcs"][0]
    row = arc["cell_rise"][arc["index_1"].index(0.1)]
    expected = row[2] + (row[3] - row[2]) * (10.0 - 8.0) / (18.0 - 8.0)
    print(f"expected rise delay {expected:.3f} ns")
    assert f"{expected:.3f}" in text
    assert "make liberty" in text


def test_datasheet_missing_corner_fails(tmp_path):
    with pytest.raises(ViewError):
        datasheet.write_datasheet("itsal_inv_1", FIXTURES, [TYPICAL, "nokit_corner"], cdl("itsal_inv_1"),
                                  tmp_path / "x.rst")


def test_xor_keeps_liberty_precedence():
    # Liberty binds ^ tighter than &, Verilog the other way round
    assert verilog.to_verilog("A & B ^ C") == "A & (B ^ C)"
    assert verilog.to_verilog("!A | B") == "~A | B"


def test_garbled_function_fails():
    with pytest.raises(ViewError):
        verilog.to_verilog("A &")


# Source-coupled datasheet
SCL = "itsal_mux2scl_sd_1"
SLOW = "slow_0p72V_m40C"
CORNERS = [TYPICAL, SLOW]
SPEC = """
[[spec]]
name = "scl_swing_min"
min = 165
unit = "mV"
at = {temp = [-40, 125], iref = ["100n", "1u"]}
samples = 30
corners = ["typ_0p80V_25C", "slow_0p72V_m40C"]

[[spec]]
name = "scl_swing_max"
max = 240
unit = "mV"
at = {temp = [-40, 125], iref = ["100n", "1u"]}
samples = 30
corners = ["typ_0p80V_25C", "slow_0p72V_m40C"]
"""


def scl_sheet(tmp_path, char=FIXTURES, config=ROOT / "signoff" / "itsal.toml"):
    out = tmp_path / f"{SCL}.rst"
    datasheet.write_datasheet(SCL, char, CORNERS, cdl(SCL), out, config)
    return out.read_text()


def scl_rows(text, corner):
    """{figure: [least, greatest]} of one corner's table in the source-coupled section."""
    section = text.split("Source-coupled operation")[1]
    block = section.split(f"{corner}\n{'~' * len(corner)}")[1]
    rows, current = {}, None
    for line in block.splitlines():
        if line.startswith("   * - "):
            current = line[7:]
            rows[current] = []
        elif line.startswith("     - "):
            rows[current].append(line[7:])
        elif rows and not line:
            break
    return rows


def change_scl(tmp_path, edit, corner=TYPICAL):
    char = copy_fixtures(tmp_path)
    path = char / corner / f"{SCL}.json"
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data))
    return char


def test_scl_datasheet_holds_currents_and_swing(tmp_path):
    text = scl_sheet(tmp_path)
    for corner in CORNERS:
        data = json.loads((FIXTURES / corner / f"{SCL}.json").read_text())
        scl = data["scl"]
        vdd = data["corner"]["vdd"]
        swings = [abs(y - y_n) * 1000 for y, y_n in zip(scl["output_at_rest"]["Y"], scl["output_at_rest"]["Y_N"])]
        expected = {
            "tail current I_SS (nA)": [f"{min(scl['iss']) * 1e9:.4g}", f"{max(scl['iss']) * 1e9:.4g}"],
            "bias cell current, IREF not counted (nA)": [f"{min(scl['fixture_current']) * 1e9:.4g}",
                                                         f"{max(scl['fixture_current']) * 1e9:.4g}"],
            "leakage with fixture (nW)": [f"{min(i['power'] for i in data['leakage']):.4g}",
                                          f"{max(i['power'] for i in data['leakage']):.4g}"],
            "swing at rest, ``Y`` against ``Y_N`` (mV)": [f"{min(swings):.1f}", f"{max(swings):.1f}"],
            "swing window (mV)": [f"{(vdd - scl['output_levels']['Y'][0]) * 1000:.0f}",
                                  f"{scl['swing_max'] * 1000:.0f}"],
        }
        rows = scl_rows(text, corner)
        print(f"{corner}: {rows}")
        assert rows["figure"] == ["least", "greatest"]
        for name, values in expected.items():
            assert rows[name] == values, name
        assert rows["swing window (mV)"] == ["165", "240"]
    assert rows["tail current I_SS (nA)"] == ["96.89", "96.89"]
    assert "``scl_swing_min`` and ``scl_swing_max``" in text
    assert "doc/study/scl_spec.rst" in text and "signoff run signoff/itsal.toml" in text
    assert "−40 and 125 °C" in text and "100 nA and 1 µA" in text and "30 mismatch samples" in text


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_scl_datasheet_least_and_greatest_over_states(tmp_path, order):
    steps = [90e-9 + 1e-9 * step for step in range(8)]
    if order == "falling":
        steps.reverse()

    def edit(data):
        data["scl"]["iss"] = steps
        data["scl"]["output_at_rest"]["Y"][3] = 0.78   # swing 179.1 mV in that state
    text = scl_sheet(tmp_path, change_scl(tmp_path, edit))
    rows = scl_rows(text, TYPICAL)
    print(f"{order}: {rows['tail current I_SS (nA)']}, {rows['swing at rest, ``Y`` against ``Y_N`` (mV)']}")
    assert rows["tail current I_SS (nA)"] == ["90", "97"]
    assert rows["swing at rest, ``Y`` against ``Y_N`` (mV)"] == ["179.1", "198.6"]


def test_scl_datasheet_reads_each_arc_at_its_own_slew(tmp_path):
    text = scl_sheet(tmp_path)
    data = json.loads((FIXTURES / TYPICAL / f"{SCL}.json").read_text())
    for arc in data["arcs"]:
        slew = data["scl"]["operating_slew"] if arc["related"] in data["scl"]["data_pins"] else 0.1
        row = arc["index_1"].index(slew)
        column = arc["index_2"].index(10.0)
        expected = f"{arc['cell_rise'][row][column]:.3f}"
        line = (f"   * - ``{arc['related']}`` to ``{arc['output']}``\n     - {arc['sense']}\n"
                f"     - {slew:g}\n     - {expected}\n")
        print(f"{arc['related']} to {arc['output']} at {slew:g} ns: {expected} ns")
        assert line in text
    assert "Arcs from the control pins ``S`` and ``S_N`` are read at 0.1 ns" in text
    assert "100 ns at ``typ_0p80V_25C`` and 85 ns at ``slow_0p72V_m40C``" in text
    assert "negative" in text and "reduced swing" in text and "     - rail" in text


def test_scl_datasheet_without_scl_object_fails(tmp_path):
    char = change_scl(tmp_path, lambda data: data.pop("scl"), SLOW)
    with pytest.raises(ViewError, match="without its scl object"):
        scl_sheet(tmp_path, char)
    print("a source-coupled result without its scl object fails")


GARBLED = {
    "short_iss": lambda data: data["scl"]["iss"].pop(),
    "text_current": lambda data: data["scl"]["fixture_current"].__setitem__(0, "high"),
    "no_rest_level": lambda data: data["scl"]["output_at_rest"].pop("Y_N"),
    "zero_slew": lambda data: data["scl"].__setitem__("operating_slew", 0.0),
    "lost_pin": lambda data: data["scl"]["data_pins"].remove("A1_N"),
    "no_swing_max": lambda data: data["scl"].pop("swing_max"),
    "levels_not_a_map": lambda data: data["scl"].__setitem__("output_levels", [0.635, 0.776]),
    "uneven_input_levels": lambda data: data["scl"]["input_levels"].__setitem__("A1", [0.5, 0.8]),
    "uneven_output_levels": lambda data: data["scl"]["output_levels"].__setitem__("Y_N", [0.636, 0.776]),
    "static_family": lambda data: data.pop("family"),
    "arc_from_bias": lambda data: data["arcs"][0].__setitem__("related", "VBN"),
    "window_differs": lambda data: data["scl"].__setitem__("swing_max", 0.241),
    "unpaired_output": lambda data: [part.__setitem__("Z", part.pop("Y_N")) for part in
                                     (data["outputs"], data["scl"]["output_at_rest"], data["scl"]["output_levels"])],
}


@pytest.mark.parametrize("change", sorted(GARBLED))
def test_scl_datasheet_garbled_fails(tmp_path, change):
    char = change_scl(tmp_path, GARBLED[change])
    with pytest.raises(ViewError) as caught:
        scl_sheet(tmp_path, char)
    print(f"{change}: {caught.value}")


@pytest.mark.parametrize("old, new, count", [
    ("min = 165", "min = 166", 1),
    ("max = 240", "max = 239", 1),
    ('name = "scl_swing_max"', 'name = "scl_swing_high"', 1),
    ("samples = 30", "samples = 20", 1),
    ('iref = ["100n", "1u"]', 'iref = ["100x", "1u"]', 2),
    ('unit = "mV"', 'unit = "V"', 1),
    ("samples = 30\n", "", 2),
])
def test_scl_window_must_match_the_signoff_rows(tmp_path, old, new, count):
    good = tmp_path / "good.toml"
    good.write_text(SPEC)
    assert "165 to 240 mV" in scl_sheet(tmp_path, config=good)
    assert SPEC.count(old) >= count
    bad = tmp_path / "bad.toml"
    bad.write_text(SPEC.replace(old, new, count))
    with pytest.raises(ViewError) as caught:
        scl_sheet(tmp_path, config=bad)
    print(f"{old!r} -> {new!r}: {caught.value}")


def test_scl_window_without_config_fails(tmp_path):
    with pytest.raises(ViewError, match="cannot read"):
        scl_sheet(tmp_path, config=tmp_path / "none.toml")


def test_static_datasheet_unchanged(tmp_path):
    # Figures and the fixture's order of leakage states differ from the committed run
    out = tmp_path / "itsal_mux2_sd_1.rst"
    datasheet.write_datasheet("itsal_mux2_sd_1", FIXTURES, CORNERS, cdl("itsal_mux2_sd_1"), out,
                              tmp_path / "no_config_needed.toml")

    def shape(text):
        text = re.sub(r"(?m)^   \* - ``[!A-Z0-9_ &]+``$", "   * - ``state``", text)
        return re.sub(r"-?\d+(\.\d+)?(e-?\d+)?", "#", text)
    committed = (ROOT / "views" / "datasheets" / "itsal_mux2_sd_1.rst").read_text()
    text = out.read_text()
    print(f"{len(text.splitlines())} lines, committed {len(committed.splitlines())}")
    assert shape(text) == shape(committed)
    for word in ("Source-coupled", "input slew (ns)", "reduced swing", "rail"):
        assert word not in text
