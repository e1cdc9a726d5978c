"""Routed block and its figures"""

import csv
import json
import re
import tomllib
from pathlib import Path

import pytest

from itsal import template
from itsal.block import platform, report, stream
from itsal.block.report import ReportError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
BLOCK = ROOT / "build" / "block"

# Pins whose OpenROAD count on the access rows differs from the KLayout query, with the reason
ACCESS_DIFFERENCES = {
    ("itsal_mux2scl_db_1", "Y"): "OpenROAD also lands on the load's drain and tie straps, 0.16 wide, which "
                                 "cross Metal2 tracks only in the db cell's island (x 14.16, 18.96, 19.44)",
    ("itsal_mux2scl_db_1", "Y_N"): "as Y, in the upper island",
}


def built(name):
    path = BLOCK / name
    assert path.is_file(), f"{path} is missing: run make block access first"
    return path


# Parsers on small cases
def test_components_of_a_small_def():
    placed = report.components(CASES / "small.def")
    print(placed)
    assert placed == {"END_0": "itsal_tap_1", "u_inv": "itsal_inv_1",
                      "u_mux": "itsal_mux2_sd_1", "FILLER_0_1": "itsal_fill_2"}


@pytest.mark.parametrize("name", ["count_mismatch.def", "no_such.def"])
def test_bad_components_fail(name):
    with pytest.raises(ReportError) as error:
        report.components(CASES / name)
    print(error.value)


def test_written_instances():
    netlist = report.written(CASES / "small.v")
    print(netlist)
    assert netlist == {"u_inv": "itsal_inv_1", "u_mux": "itsal_mux2_sd_1"}


def test_taps_and_fill_may_be_added():
    placed = report.components(CASES / "small.def")
    assert report.instance_problems(placed, report.written(CASES / "small.v")) == []


def test_added_buffer_missing_and_changed_instances_are_found():
    netlist = report.written(CASES / "small.v")
    placed = report.components(CASES / "small.def")
    placed["place_buffer_1"] = "itsal_buf_1"
    del placed["u_inv"]
    placed["u_mux"] = "itsal_mux2_db_1"
    problems = report.instance_problems(placed, netlist)
    print(problems)
    assert problems == ["u_inv (itsal_inv_1) is missing",
                        "u_mux is itsal_mux2_db_1, written as itsal_mux2_sd_1",
                        "place_buffer_1 (itsal_buf_1) was added by the flow"]


def test_wirelength_of_a_small_def():
    # Segments of 6.24, 2.00, 3.00 and 0.50 um; vias and patches add nothing
    length = report.wirelength(CASES / "small.def")
    print(f"small.def: {length} um")
    assert length == pytest.approx(11.74)


@pytest.mark.parametrize("name", ["star_start.def", "no_nets.def"])
def test_bad_routes_fail(name):
    with pytest.raises(ReportError) as error:
        report.wirelength(CASES / name)
    print(error.value)


def test_violation_report_is_counted():
    assert report.violation_count(CASES / "route_drc.rpt") == 2
    with pytest.raises(ReportError):
        report.violation_count(CASES / "no_such.rpt")


def test_router_log_without_result_fails(tmp_path):
    log = tmp_path / "flow.log"
    log.write_text("[INFO DRT-0180] Post processing.\n")
    with pytest.raises(ReportError):
        report.router_figures(log)


# The built block
def test_routed_block_holds_the_written_netlist():
    placed = report.components(built("6_final.def"))
    netlist = report.written(ROOT / "block" / "every_cell.v")
    problems = report.instance_problems(placed, netlist)
    added = sorted({placed[name] for name in placed if name not in netlist})
    print(f"{len(netlist)} written, {len(placed)} placed, added masters {added}")
    assert problems == []


def test_every_listed_row_cell_is_placed():
    with (ROOT / "signoff" / "itsal.toml").open("rb") as handle:
        cells = set(tomllib.load(handle)["library"]["cells"])
    used = set(report.components(built("6_final.def")).values())
    print(f"listed {sorted(cells)}")
    assert cells <= used, f"not placed: {sorted(cells - used)}"


def cell_width(cell):
    for line in (ROOT / "views" / "lef" / f"{cell}.lef").read_text().splitlines():
        if line.strip().startswith("SIZE"):
            return round(float(line.split()[1]) * 1000)
    raise AssertionError(f"{cell}: no SIZE in its LEF")


def test_shared_edge_cells_end_rows():
    pattern = re.compile(r"^\s*-\s+(\S+)\s+(\S+).*?\+\s+(?:PLACED|FIRM|FIXED)\s+"
                         r"\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)")
    places = {}
    for line in built("6_final.def").read_text().splitlines():
        match = pattern.match(line)
        if match:
            name, master, x, y, orient = match.groups()
            places[name] = (master, int(x), int(y), orient)
    taps = [place for place in places.values() if place[0] == "itsal_tap_1"]
    mux, inverter = places["u_end_mux"], places["u_end_inv"]
    print(f"u_end_mux {mux}, u_end_inv {inverter}")

    # Unflipped, the multiplexer's left shared edge meets the end cell on its left
    assert mux[3] in ("N", "FS")
    assert any(tap[2] == mux[2] and tap[1] + cell_width("itsal_tap_1") == mux[1] for tap in taps)

    # Flipped, the inverter's shared edge meets the end cell on its right
    assert inverter[3] in ("FN", "S")
    assert any(tap[2] == inverter[2] and inverter[1] + cell_width("itsal_inv_1") == tap[1] for tap in taps)


def test_wirelength_against_the_segments():
    figures = json.loads(built("summary.json").read_text())
    router = figures["wirelength_router_um"]
    summed = report.wirelength(built("6_final.def"))
    print(f"router {router} um, segments {summed:.2f} um")

    # The router prints whole micrometres
    assert abs(summed - router) <= max(1.0, 0.02 * router)


def read_counts(path, column):
    with built(path).open() as handle:
        return {(row["cell"], row["pin"]): int(row[column]) for row in csv.DictReader(handle)}


def test_access_differences_are_found():
    openroad = {("c", "A"): 2, ("c", "B"): 3, ("c", "C"): 2}
    klayout = {("c", "A"): 2, ("c", "B"): 2, ("c", "D"): 1}
    assert report.access_differences(openroad, klayout, {}) == ([("c", "B")], [], [("c", "C"), ("c", "D")])
    assert report.access_differences(klayout, openroad, {}) == ([("c", "B")], [], [("c", "C"), ("c", "D")])
    listed = {("c", "A"): "reason", ("c", "B"): "reason"}
    assert report.access_differences(openroad, klayout, listed) == ([], [("c", "A")], [("c", "C"), ("c", "D")])


def test_pin_access_two_ways():
    openroad = read_counts("pin_access.csv", "openroad_access_rows")
    klayout = read_counts("access_klayout.csv", "klayout_points")
    for key in sorted(openroad):
        note = f" (listed: {ACCESS_DIFFERENCES[key]})" if key in ACCESS_DIFFERENCES else ""
        print(f"{key[0]} {key[1]}: OpenROAD {openroad[key]}, KLayout {klayout.get(key)}{note}")
    unlisted, agreeing, one_side = report.access_differences(openroad, klayout, ACCESS_DIFFERENCES)
    assert not one_side, f"pins counted on one side only: {one_side}"
    assert not unlisted, f"unlisted differences: {unlisted}"
    assert not agreeing, f"listed differences that no longer differ: {agreeing}"


def test_every_signal_pin_has_two_access_points():
    openroad = read_counts("pin_access.csv", "openroad_access_rows")
    short = {key: count for key, count in openroad.items() if count < template.PIN_MIN_SITES}
    print(short)
    assert not short


# Platform and GDS inputs
def test_template_figures_reach_the_flow():
    text = platform.template_tcl()
    print(text)
    bias = " ".join(f"{name} {y}" for name, y in template.BIAS_TRACKS.items())
    assert f"variable bias_tracks {{{bias}}}" in text
    assert f"variable tap_distance {template.TAP_DISTANCE}" in text
    for layer, (direction, pitch, offset) in template.TRACKS.items():
        assert f"{{{layer} {direction} {pitch} {offset}}}" in text


def test_platform_needs_the_flow(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(platform.PlatformError):
        platform.assemble(tmp_path, tmp_path / "platform")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(platform.PlatformError):
        platform.assemble(tmp_path, tmp_path / "platform")


def test_stream_needs_a_def_and_cells(tmp_path):
    with pytest.raises(stream.StreamError):
        stream.stream(tmp_path / "none.def", tmp_path, tmp_path / "out.gds")
    (tmp_path / "lef").mkdir()
    (tmp_path / "gds").mkdir()
    with pytest.raises(stream.StreamError):
        stream.stream(CASES / "small.def", tmp_path, tmp_path / "out.gds")
