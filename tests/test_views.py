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
