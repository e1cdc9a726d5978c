"""Routed block and its figures"""

import csv
import json
import re
import tomllib
from decimal import Decimal
from pathlib import Path

import pytest

from itsal import template
from itsal.block import bias, platform, report, stream
from itsal.block.report import ReportError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "block"
BLOCK = ROOT / "build" / "block"
PLATFORM = ROOT / "build" / "platform"
NETLIST = ROOT / "block" / "every_cell.v"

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


def platform_lefs():
    tech = PLATFORM / "sg13g2_tech.lef"
    assert tech.is_file(), f"{tech} is missing: run make block first"
    return [tech] + sorted((PLATFORM / "lef").glob("itsal_*.lef"))


def placements(def_path):
    """Placed components of a DEF, as name to (master, x, y, orientation)."""
    pattern = re.compile(r"^\s*-\s+(\S+)\s+(\S+).*?\+\s+(?:PLACED|FIRM|FIXED)\s+"
                         r"\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)")
    places = {}
    for line in def_path.read_text().splitlines():
        match = pattern.match(line)
        if match:
            name, master, x, y, orient = match.groups()
            places[name] = (master, int(x), int(y), orient)
    return places


def instances(verilog_path):
    """Cell instances of a structural Verilog module, as name to (master, pin to net)."""
    text = re.sub(r"//[^\n]*", "", verilog_path.read_text())
    found = {}
    for master, name, body in re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\);", text, re.M | re.S):
        if master != "module":
            found[name] = (master, dict(re.findall(r"\.(\w+)\((\w+)\)", body)))
    return found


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
        config = tomllib.load(handle)
    cells = set(config["library"]["cells"]) | {cell["name"] for cell in config.get("cell", [])}
    used = set(report.components(built("6_final.def")).values())
    print(f"listed {sorted(cells)}")
    assert cells <= used, f"not placed: {sorted(cells - used)}"


def cell_width(cell):
    for line in (ROOT / "views" / "lef" / f"{cell}.lef").read_text().splitlines():
        if line.strip().startswith("SIZE"):
            return round(float(line.split()[1]) * 1000)
    raise AssertionError(f"{cell}: no SIZE in its LEF")


def test_shared_edge_cells_end_rows():
    places = placements(built("6_final.def"))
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


# Source-coupled cells in the netlist
def test_select_pairs_come_from_static_inverters():
    cells = instances(NETLIST)
    for name, (master, pins) in sorted(cells.items()):
        if not master.startswith("itsal_mux2scl_"):
            continue
        inverters = [inputs for kind, inputs in cells.values() if kind == "itsal_inv_1" and inputs["Y"] == pins["S_N"]]
        print(f"{name}: S {pins['S']}, S_N {pins['S_N']} from an inverter of {[one['A'] for one in inverters]}")
        assert len(inverters) == 1 and inverters[0]["A"] == pins["S"]


def test_data_pairs_stay_paired():
    cells = instances(NETLIST)
    header = re.sub(r"//[^\n]*", "", NETLIST.read_text())
    ports = set(re.findall(r"\w+", " ".join(re.findall(r"^\s*input\s+([^;]+);", header, re.M))))
    outputs = {pins[pin]: (name, pin) for name, (master, pins) in cells.items()
               if "VBN" in pins for pin in ("Y", "Y_N") if pin in pins}
    for name, (master, pins) in sorted(cells.items()):
        if "VBN" not in pins:
            continue
        for pin in sorted(pin for pin in pins if f"{pin}_N" in pins and pin not in ("S", "Y")):
            true, false = pins[pin], pins[f"{pin}_N"]
            print(f"{name} {pin}/{pin}_N: {true}/{false}")
            if true in outputs:
                source = outputs[true][0]
                assert outputs[true] == (source, "Y") and outputs.get(false) == (source, "Y_N")
            else:
                assert {true, false} <= ports


# Bias net reader on small cases
def test_via_from_its_rule():
    shapes = bias.def_via("v", "+ VIARULE via2Array + CUTSIZE 190 190 + LAYERS Metal2 Via2 Metal3 "
                               "+ CUTSPACING 220 220 + ENCLOSURE 5 50 50 5 + ROWCOL 1 2")
    print(shapes)
    assert shapes == [("Metal2", -305, -145, 305, 145), ("Via2", -300, -95, 300, 95),
                      ("Metal3", -350, -100, 350, 100)]
    with pytest.raises(bias.BiasError):
        bias.def_via("v", "+ VIARULE via2Array + CUTSIZE 190 190 + LAYERS Metal2 Via2 Metal3")


def test_pin_shapes_follow_the_orientation():
    macro = bias.Macro(Decimal("2"), Decimal("7.56"),
                       pins={"VBN": [("Metal2", Decimal("0"), Decimal("0.46"), Decimal("0.5"), Decimal("0.66"))]})
    expected = {"N": (10000, 20460, 10500, 20660), "FS": (10000, 26900, 10500, 27100),
                "FN": (11500, 20460, 12000, 20660), "S": (11500, 26900, 12000, 27100)}
    for orient, box in expected.items():
        shape = bias.pin_shapes(macro, "VBN", ("cell", 10000, 20000, orient), 1000, "u")[0]
        print(orient, shape)
        assert (shape.x0, shape.y0, shape.x1, shape.y1) == box


# Double-height rows and bias nets of the built block
def test_double_height_cells_sit_on_double_rows_between_taps():
    def_path = built("6_final.def")
    rows = {(int(y), orient) for site, y, orient in
            re.findall(r"^ROW\s+\S+\s+(\S+)\s+-?\d+\s+(-?\d+)\s+(\S+)", def_path.read_text(), re.M)
            if site == template.SITE_NAME}
    doubles = {int(y) for y in re.findall(rf"^ROW\s+\S+\s+{template.DOUBLE_SITE_NAME}\s+-?\d+\s+(-?\d+)",
                                          def_path.read_text(), re.M)}
    macros, _ = bias.read_lef(platform_lefs())
    places = placements(def_path)
    taps = [place for place in places.values() if place[0] == "itsal_tap_1"]
    tap_width = round(macros["itsal_tap_1"].width * 1000)
    row_height = round(template.ROW_HEIGHT * 1000)
    found = 0
    for name, (master, x, y, orient) in sorted(places.items()):
        if macros[master].height != Decimal(str(template.DOUBLE_HEIGHT)):
            continue
        found += 1
        width = round(macros[master].width * 1000)
        print(f"{name} ({master}) at ({x / 1000}, {y / 1000}) {orient}")

        # An N row below and the FS row above it
        assert y in doubles
        assert (y, "N") in rows and (y + row_height, "FS") in rows

        # A tap within one tap width of each side, in both rows
        for row_y in (y, y + row_height):
            left = [tap for tap in taps if tap[2] == row_y and x - 2 * tap_width < tap[1] <= x - tap_width]
            right = [tap for tap in taps if tap[2] == row_y and x + width <= tap[1] < x + width + tap_width]
            assert left and right, f"{name}: no tap beside it in the row at {row_y / 1000}"
    assert found >= 4


def test_bias_nets_reach_every_source_coupled_instance():
    layout, macros = bias.load(built("6_final.def"), platform_lefs())
    netlist = report.written(NETLIST)
    expected = {name for name, master in netlist.items() if set(bias.BIAS_NETS) <= set(macros[master].pins)}
    masters = {netlist[name] for name in expected}
    print(f"source-coupled instances {sorted(expected)}")
    assert {"itsal_mux2scl_sd_1", "itsal_mux2scl_db_1", "itsal_bufscl_1", "itsal_sclbias_1"} <= masters
    for net in bias.BIAS_NETS:
        reached = bias.reached(layout, macros, net)
        print(f"{net} reaches {sorted(reached)}")
        assert reached == expected
    problems = bias.check(layout, macros)
    print(problems)
    assert problems == []


def test_bias_nets_are_driven_inside():
    text = built("6_final.def").read_text()
    body = re.search(r"^PINS\s+\d+\s*;(.*?)^END PINS", text, re.S | re.M).group(1)
    pins = set(re.findall(r"^\s*-\s+(\S+)\s+\+\s*NET", body, re.M))
    print(sorted(pins))
    assert not pins & set(bias.BIAS_NETS)
    assert {"IREF", "VREF"} <= pins


def test_cut_stripe_fails():
    layout, macros = bias.load(CASES / "bias_cut.def", platform_lefs())
    problems = bias.check(layout, macros)
    print("\n".join(problems))
    assert "VBN falls into 2 pieces" in problems
    assert any(problem.startswith("VBN: u_scl_db VBN") for problem in problems)
    assert "u_scl_db" not in bias.reached(layout, macros, "VBN")
    assert "u_scl_db" in bias.reached(layout, macros, "VBP")


def test_bias_touching_a_supply_fails():
    layout, macros = bias.load(built("6_final.def"), platform_lefs())
    strap = next(shape for shape in layout.wiring["VDD"] if shape.layer == "Metal4")
    layout.wiring["VBP"].append(bias.Shape("Metal4", strap.x0, strap.y0, strap.x1, strap.y0 + 1000))
    problems = bias.touch_problems(layout, macros)
    print(problems)
    assert any(problem.startswith("VBP touches VDD on Metal4") for problem in problems)



def test_bias_driver_count_fails_both_ways():
    layout, macros = bias.load(built("6_final.def"), platform_lefs())

    # No driver: the bias cell left off VBN
    del layout.connections["VBN"]["u_bias"]
    problems = bias.check(layout, macros)
    print(problems)
    assert "VBN is driven by 0 instances, not one" in problems
    assert bias.reached(layout, macros, "VBN") == set()

    # Two drivers: a second bias cell's VBP put on VBN
    layout.connections["VBN"]["u_bias"] = "VBN"
    layout.connections["VBN"]["u_bias_twin"] = "VBP"
    layout.components["u_bias_twin"] = layout.components["u_bias"]
    problems = bias.check(layout, macros)
    print(problems)
    assert "VBN is driven by 2 instances, not one" in problems
    assert not any(problem.startswith("VBP is driven") for problem in problems)


def test_bias_touching_the_other_bias_net_fails():
    layout, macros = bias.load(built("6_final.def"), platform_lefs())
    strap = next(shape for shape in layout.wiring["VBP"] if shape.layer == "Metal4")
    layout.wiring["VBN"].append(bias.Shape("Metal4", strap.x0, strap.y0, strap.x1, strap.y0 + 1000))
    problems = bias.touch_problems(layout, macros)
    print(problems)
    assert any(problem.startswith("VBN touches VBP on Metal4") for problem in problems)


def test_bias_reader_missing_or_garbled_def(tmp_path, capsys):
    lefs = [str(path) for path in platform_lefs()]
    assert bias.main([str(tmp_path / "none.def"), "--lef", *lefs]) == 1
    assert "cannot read" in capsys.readouterr().err
    garbled = tmp_path / "garbled.def"
    garbled.write_text("VERSION 5.8 ;\nUNITS DISTANCE MICRONS 1000 ;\nEND DESIGN\n")
    assert bias.main([str(garbled), "--lef", *lefs]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "no COMPONENTS section" in error


# Platform and GDS inputs
def test_template_figures_reach_the_flow():
    text = platform.template_tcl()
    print(text)
    bias = " ".join(f"{name} {y}" for name, y in template.BIAS_TRACKS.items())
    assert f"variable bias_tracks {{{bias}}}" in text
    assert f"variable tap_distance {template.TAP_DISTANCE}" in text
    assert f"variable double_site {template.DOUBLE_SITE_NAME}" in text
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
