"""Characteriser tests"""

from pathlib import Path

import pytest

from itsal.char import deck as decks
from itsal.char import logic, run, setup
from itsal.char.setup import Cell, CharError, Corner

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = Corner("typ_0p80V_25C", "tt", 0.80, 25.0)
MUX = "(!S & A0) | (S & A1)"


def fake_cell(tmp_path, name="itsal_inv_1", ports=("A", "Y", "VDD", "VSS"), functions=None):
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(f".subckt {name} {' '.join(ports)}\n.ends\n")
    functions = functions or {"Y": "!A"}
    inputs = [port for port in ports if port not in functions and port not in setup.SUPPLIES]
    return Cell(name, "static", netlist, list(ports), functions, 1.0, inputs)


# Function parsing and arcs
def test_mux_arcs_and_senses():
    found = logic.arcs(MUX, ["A0", "A1", "S"])
    print({pin: [(logic.when(side), sense) for side, sense in sides] for pin, sides in found.items()})
    assert [sense for _, sense in found["A0"]] == ["positive", "positive"]
    assert all(side["S"] == 0 for side, _ in found["A0"])
    assert logic.timing_sense([sense for _, sense in found["S"]]) == "non_unate"
    assert logic.timing_sense([sense for _, sense in found["A1"]]) == "positive_unate"


def test_inverter_is_negative_unate():
    found = logic.arcs("!A", ["A"])
    assert logic.timing_sense([sense for _, sense in found["A"]]) == "negative_unate"


@pytest.mark.parametrize("text", ["A &", "(A | B", "A $ B", "", "A B"])
def test_garbled_function_fails(text):
    with pytest.raises(logic.LogicError):
        logic.arcs(text, ["A", "B"])


def test_function_with_unknown_input_fails():
    with pytest.raises(logic.LogicError, match="C"):
        logic.arcs("A & C", ["A", "B"])


# Netlist reading
def test_ports_read_in_order(tmp_path):
    cell = fake_cell(tmp_path)
    assert setup.read_ports(cell.netlist, cell.name) == ["A", "Y", "VDD", "VSS"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharError, match="cannot read"):
        setup.read_ports(tmp_path / "none.spice", "itsal_inv_1")


@pytest.mark.parametrize("text, message", [
    (".subckt other A Y VDD VSS\n.ends\n", "no .subckt"),
    (".subckt itsal_inv_1 A Y VDD VSS\nX0 Y A VSS VSS nmos\n", "no .ends"),
    (".subckt itsal_inv_1 A Y VDD\n.ends\n", "no port VSS"),
    ("\x00\xff\xfe garbage", "no .subckt"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "itsal_inv_1.spice"
    path.write_text(text, errors="ignore")
    with pytest.raises(CharError, match=message):
        setup.read_ports(path, "itsal_inv_1")


# Output parsing
def inverter_deck(tmp_path):
    cell = fake_cell(tmp_path)
    return decks.arc_deck(cell, TYPICAL, "A", "Y", {}, "negative", [0.1], [8.0])


def test_result_line_parsed(tmp_path):
    deck = inverter_deck(tmp_path)
    log = "ITSAL 0.1 8e-15 1e-10 1e-10 5e-11 5e-11 -1e-16 -2e-15 -1e-11 -1e-11 -2e-15 2e-15\n"
    rows = run.parse_output(log, deck, tmp_path)
    assert rows[0][2] == pytest.approx(1e-10)


@pytest.mark.parametrize("log, message", [
    ("ITSAL 0.1 8e-15 1e-10 oops\n", "unparsed"),
    ("", "expected 1 results, found 0"),
    ("Error: measure d1 failed\nITSAL 0.1 8e-15 1 1 1 1 1 1 1 1 1 1\n", "ngspice failed"),
    ("ITSAL 0.1 8e-15 nan 1 1 1 1 1 1 1 1 1\n", "nan"),
])
def test_bad_output_fails(tmp_path, log, message):
    with pytest.raises(CharError, match=message):
        run.parse_output(log, inverter_deck(tmp_path), tmp_path)


def test_nonzero_exit_fails(tmp_path):
    log = "ITSAL 0.1 8e-15 1 1 1 1 1 1 1 1 1 1\n"
    with pytest.raises(CharError, match="exit code 1"):
        run.parse_output(log, inverter_deck(tmp_path), tmp_path, returncode=1)


# Real ngspice runs that must stop with an error
def test_ngspice_error_stops_the_run(tmp_path):
    cell = fake_cell(tmp_path)
    cell.netlist.write_text(".subckt itsal_inv_1 A Y VDD VSS\nX0 Y A VSS VSS no_such_model w=1u l=0.13u\n.ends\n")
    deck = decks.leakage_deck(cell, TYPICAL, [{"A": 0}])
    print("running a deck with an unknown model")
    with pytest.raises(CharError):
        run.run_deck(deck, tmp_path / "run")


def test_failed_measure_stops_the_run(tmp_path):
    # A resistor divider never lets Y cross half the supply, so every delay measure fails
    cell = fake_cell(tmp_path)
    cell.netlist.write_text(".subckt itsal_inv_1 A Y VDD VSS\nR1 Y VSS 1k\nR2 A Y 100k\n.ends\n")
    deck = decks.arc_deck(cell, TYPICAL, "A", "Y", {}, "negative", [0.1], [8.0])
    print("running a deck whose output never switches")
    with pytest.raises(CharError):
        run.run_deck(deck, tmp_path / "run")


# Assembly of tables
def arc_row(slew, load, delay, transition=0.05e-9):
    return [slew, load * 1e-15, delay, delay, transition, transition,
            -2e-15, 1e-16, -1e-12, -1e-12, -1e-15, 1e-15]


def mux_results(tmp_path, delays):
    cell = fake_cell(tmp_path, "itsal_mux2_sd_1", ("A0", "A1", "S", "Y", "VDD", "VSS"), {"Y": MUX})
    # Only the A0 arcs are simulated here, so only A0 needs a capacitance
    cell.inputs = ["A0"]
    results = []
    for side, delay in zip(({"A1": 0, "S": 0}, {"A1": 1, "S": 0}), delays):
        deck = decks.arc_deck(cell, TYPICAL, "A0", "Y", side, "positive",
                              setup.STATIC_SLEWS, setup.STATIC_LOADS)
        rows = [arc_row(s, c, delay) for s in setup.STATIC_SLEWS for c in setup.STATIC_LOADS]
        results.append((deck, rows))
    leak = decks.leakage_deck(cell, TYPICAL, [{"A0": 0}])
    results.append((leak, [[0, 0.5]]))
    return cell, results


@pytest.mark.parametrize("delays", [(1e-10, 2e-10), (2e-10, 1e-10)])
def test_slowest_side_state_kept(tmp_path, delays):
    cell, results = mux_results(tmp_path, delays)
    data = run.collect(cell, TYPICAL, results)
    arc = data["arcs"][0]
    print("side states", arc["side_states"], "delays", delays)
    assert arc["cell_rise"][0][0] == pytest.approx(0.2)
    assert arc["cell_fall"][2][3] == pytest.approx(0.2)


def test_missing_point_fails(tmp_path):
    cell, results = mux_results(tmp_path, (1e-10, 1e-10))
    deck, rows = results[1]
    rows[:] = [row for row in rows if not (row[0] == 1.5 and abs(row[1] - 40e-15) < 1e-20)]
    with pytest.raises(CharError, match="missing"):
        run.collect(cell, TYPICAL, results)


def test_energy_removes_leakage_and_load():
    meta = {"vdd": 0.8, "half": 1.0, "first": "rise"}
    # 10 fC from VDD on the rising edge, 1 nA standing current over 1 ns, 8 fF load
    row = [0.1, 8e-15, 1e-10, 1e-10, 5e-11, 5e-11, -10e-15, 0.0, -1e-9, 0.0, -1e-15, 1e-15]
    edges, charge = run.arc_point(row, meta, 8.0)
    expected = 0.8 * 10e-15 - 0.8 * 1e-9 * 1e-9 - 8e-15 * 0.64
    assert edges["rise"][2] == pytest.approx(expected * 1e15)
    assert edges["fall"][2] == pytest.approx(0.0)
    assert charge["rise"] == pytest.approx(1.25)


def test_negative_delay_fails():
    meta = {"vdd": 0.8, "half": 1.0, "first": "fall"}
    row = [0.1, 8e-15, -1e-12, 1e-10, 5e-11, 5e-11, 0, 0, 0, 0, 0, 0]
    with pytest.raises(CharError, match="non-positive"):
        run.arc_point(row, meta, 8.0)


def test_point_off_axis_fails():
    with pytest.raises(CharError, match="not on the axis"):
        run.index_of(list(setup.STATIC_SLEWS), 0.11)


# Run-count budget of the static family over both corners
def test_static_budget(tmp_path):
    from itsal.build import cell_names, load_generator
    from itsal.lef import read_ports as cdl_ports
    total = 0
    for corner in setup.corners():
        for name in cell_names():
            generator = load_generator(name)
            # Cells with no function (tap, fill) run no deck
            if getattr(generator, "FAMILY", "static") != "static" or not generator.FUNCTIONS:
                continue
            ports = [port for port, _ in cdl_ports(ROOT / "cells" / name / f"{name}.cdl", name)]
            cell = fake_cell(tmp_path, name, tuple(ports), generator.FUNCTIONS)
            runs = sum(deck.runs for deck in run.plan(cell, corner))
            print(f"{corner.name} {name}: {runs} runs")
            total += runs
    print(f"static runs over both corners: {total}")
    assert total <= 2800
