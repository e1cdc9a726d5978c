"""Source-coupled characteriser tests"""

import json
import re
from pathlib import Path

import pytest

from itsal.char import run, scl, setup
from itsal.char.deck import Deck
from itsal.char.setup import CharError, Corner

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "itsal.toml"
CELLS = ("itsal_mux2scl_sd_1", "itsal_mux2scl_db_1", "itsal_bufscl_1")
TYPICAL = Corner("typ_0p80V_25C", "tt", 0.80, 25.0)
BUDGET = 1000
SLEWS = scl.slew_axis(100.0)

# Synthetic output levels, V
LOW = 0.6009
HIGH = 0.7995

# Supply figures of one edge
SUPPLY = [-3.65e-13, -4.77e-7, -1.03e-15, 1.02e-15, 9.8e-8]
DELAY = 41e-9
TRANSITION = 85e-9
FIELDS = ("delay", "slew", "start", "end", "residue")


@pytest.fixture(scope="module")
def buffer():
    return setup.load_cell("itsal_bufscl_1")


def buffer_deck(cell, load):
    senses = {"Y": "positive", "Y_N": "negative"}
    return scl.arc_deck(cell, TYPICAL, "A", {}, senses, SLEWS, load)


def echo_row(cell, slew, load):
    """One echo line as the deck prints it: Y follows A, Y_N goes the other way."""
    row = [slew, load]
    for edge in (0, 1):
        row += SUPPLY
        for output in cell.functions:
            rising = (edge == 0) == (output == "Y")
            start, end = (LOW, HIGH) if rising else (HIGH, LOW)
            row += [DELAY, TRANSITION, start, end, end]
    return row


def position(cell, edge, output, name):
    outputs = list(cell.functions)
    return 2 + edge * (5 + 5 * len(outputs)) + 5 + 5 * outputs.index(output) + FIELDS.index(name)


def values(cell, row, meta):
    return scl.point_values(row, meta, list(cell.functions))


# Run budget, both corners
def test_budget_as_characterise_prints(tmp_path, monkeypatch, capsys):
    cells = [setup.load_cell(name) for name in CELLS]
    corners = setup.corners()
    print("corners", [corner.name for corner in corners])
    assert [corner.name for corner in corners] == ["typ_0p80V_25C", "slow_0p72V_m40C"]

    # Own count per corner
    expected = {}
    for corner in corners:
        expected[corner.name] = 1
        for cell in cells:
            runs = sum(deck.runs for deck in run.plan(cell, corner, scl.slew_axis(100.0)))
            print(f"{corner.name} {cell.name}: {runs} runs")
            expected[corner.name] += runs
        print(f"{corner.name} loaded stage: 1 run")

    # The stage deck returns 100 ns on both edges, and every arc deck stops the run before ngspice.
    class Stop(Exception):
        pass

    def fake_run(deck, folder):
        if deck.kind == "stage":
            return [[100.0, 0.2, 100.0, 0.2, 100.0, 0.2, 100.0, 0.2]]
        raise Stop(deck.key)

    monkeypatch.setattr(run, "run_deck", fake_run)
    with pytest.raises(Stop):
        run.characterise(cells, corners, tmp_path / "out", tmp_path / "work")
    printed = capsys.readouterr().out
    found = {name: int(count) for name, count in re.findall(r"^runs scl (\S+): (\d+)$", printed, re.MULTILINE)}
    print(printed)
    print("counted", expected, "printed", found, "budget", BUDGET)
    assert found == expected
    assert sum(found.values()) <= BUDGET


@pytest.mark.parametrize("corner", ["typ_0p80V_25C", "slow_0p72V_m40C"])
@pytest.mark.parametrize("name", CELLS)
def test_results_on_disk_follow_the_plan(name, corner):
    chosen = next(item for item in setup.corners() if item.name == corner)
    cell = setup.load_cell(name)
    runs = sum(deck.runs for deck in run.plan(cell, chosen, SLEWS))
    data = json.loads((ROOT / "build" / "char" / corner / f"{name}.json").read_text())
    print(f"{corner} {name}: plan {runs} runs, results {data['runs']} runs")
    assert data["runs"] == runs


# Operating slew and axes
STAGE_LEAST = (0.165 - 0.024) / 2
@pytest.mark.parametrize("slews, expected", [
    ((85.34, 71.2, 80.0, 60.0), 85.0),
    ((60.0, 80.0, 71.2, 85.34), 85.0),
    ((123.4, 99.0, 99.0, 99.0), 120.0),
    ((0.04567, 0.01, 0.01, 0.01), 0.046),
])
def test_operating_slew_is_the_slowest_edge_in_two_digits(slews, expected):
    row = [value for slew in slews for value in (slew, 0.19)]
    found = scl.operating_slew([row], STAGE_LEAST)
    print("stage slews", slews, "operating slew", found)
    assert found == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("rows, message", [
    ([[100.0, 0.19, 100.0, 0.19, 100.0, 0.19, 100.0, 0.0]], "did not switch"),
    ([[100.0, 0.19, 0.0, 0.19, 100.0, 0.19, 100.0, 0.19]], "did not switch"),
    ([[100.0, 0.19, -5.0, 0.19, 100.0, 0.19, 100.0, 0.19]], "did not switch"),
    ([[100.0, 0.19, 100.0, 0.19, 100.0, 0.19, 100.0]], "gave no slews"),
    ([], "gave no slews"),
    ([[100.0, 0.19] * 4, [100.0, 0.19] * 4], "gave no slews"),
])
def test_stage_without_slews_fails(rows, message):
    with pytest.raises(CharError, match=message):
        scl.operating_slew(rows, STAGE_LEAST)


@pytest.mark.parametrize("swing, switched", [(STAGE_LEAST * 0.999, False), (STAGE_LEAST * 1.001, True)])
def test_stage_swing_just_past_the_least(swing, switched):
    row = [100.0, 0.19, 100.0, swing, 100.0, 0.19, 100.0, 0.19]
    print(f"stage swing {swing * 1e3:.3f} mV against {STAGE_LEAST * 1e3:.3f} mV")
    if switched:
        assert scl.operating_slew([row], STAGE_LEAST) == 100.0
    else:
        with pytest.raises(CharError, match="did not switch"):
            scl.operating_slew([row], STAGE_LEAST)


def test_slew_axis_from_operating_slew():
    # Half to four times
    assert scl.slew_axis(100.0) == (50.0, 100.0, 200.0, 400.0)
    assert scl.slew_axis(85.0) == (42.5, 85.0, 170.0, 340.0)


@pytest.mark.parametrize("value, index", [(100.0 * (1 + 0.5e-6), 1), (400.0 * (1 - 0.5e-6), 3),
                                          (100.0 * (1 + 2e-6), None), (50.0 * (1 - 2e-6), None)])
def test_index_on_the_axis(value, index):
    if index is None:
        with pytest.raises(CharError, match="not on the axis"):
            scl.index_of(SLEWS, value)
    else:
        assert scl.index_of(SLEWS, value) == index


# Table edges
@pytest.mark.parametrize("load", [scl.LOADS[0], scl.LOADS[-1]])
@pytest.mark.parametrize("slew", [SLEWS[0], SLEWS[-1]])
def test_row_at_table_corner_passes(buffer, slew, load):
    deck = buffer_deck(buffer, load)
    found, charges = values(buffer, echo_row(buffer, slew, load), deck.meta)
    print(f"{slew} ns, {load} fF:", found["Y"]["rise"][:2], found["Y_N"]["fall"][:2])
    assert found["Y"]["rise"][0] == pytest.approx(DELAY * 1e9)
    assert found["Y_N"]["rise"][1] == pytest.approx(TRANSITION * 1e9)
    assert set(charges) == {("A", "rise"), ("A", "fall"), ("A_N", "rise"), ("A_N", "fall")}


@pytest.mark.parametrize("offset, fails", [(-2e-9, True), (2e-9, True), (-0.5e-9, False), (0.5e-9, False),
                                           (-0.01, True), (0.01, True)])
@pytest.mark.parametrize("slew", [SLEWS[0], SLEWS[-1]])
def test_slew_just_off_the_axis(buffer, slew, offset, fails):
    deck = buffer_deck(buffer, 10.0)
    row = echo_row(buffer, slew * (1 + offset), 10.0)
    print(f"slew {row[0]!r} ns against the axis {list(SLEWS)}")
    if fails:
        with pytest.raises(CharError, match="names slew"):
            values(buffer, row, deck.meta)
    else:
        values(buffer, row, deck.meta)


@pytest.mark.parametrize("offset, fails", [(-2e-9, True), (2e-9, True), (-0.5e-9, False), (0.5e-9, False)])
@pytest.mark.parametrize("load", [scl.LOADS[0], scl.LOADS[-1]])
def test_load_just_off_the_axis(buffer, load, offset, fails):
    deck = buffer_deck(buffer, load)
    row = echo_row(buffer, SLEWS[1], load * (1 + offset))
    print(f"load {row[1]!r} fF in a deck at {load} fF")
    if fails:
        with pytest.raises(CharError, match="names slew"):
            values(buffer, row, deck.meta)
    else:
        values(buffer, row, deck.meta)


def test_slew_between_axis_points_fails(buffer):
    deck = buffer_deck(buffer, 10.0)
    with pytest.raises(CharError, match="names slew 75"):
        values(buffer, echo_row(buffer, 75.0, 10.0), deck.meta)


# Least swing
def test_least_swing_is_half_the_stated_window(buffer):
    # Y and Y_N are stated between vdd - 0.165 and vdd - 0.024.
    least = (0.165 - 0.024) / 2
    deck = buffer_deck(buffer, 10.0)
    print("least swing", deck.meta["least_swing"], "from the stated levels", least)
    assert deck.meta["least_swing"] == pytest.approx({"Y": least, "Y_N": least})


@pytest.mark.parametrize("margin, fails", [(-1e-6, True), (1e-6, False)])
@pytest.mark.parametrize("edge", [0, 1])
@pytest.mark.parametrize("output", ["Y", "Y_N"])
def test_least_swing(buffer, output, edge, margin, fails):
    least = (0.165 - 0.024) / 2
    deck = buffer_deck(buffer, 10.0)
    row = echo_row(buffer, SLEWS[1], 10.0)
    start = row[position(buffer, edge, output, "start")]
    direction = 1 if row[position(buffer, edge, output, "end")] > start else -1
    end = start + direction * (least + margin)
    row[position(buffer, edge, output, "end")] = end
    row[position(buffer, edge, output, "residue")] = end
    print(f"{output} edge {edge} moves {abs(end - start) * 1e3:.4f} mV, least {least * 1e3:.4f} mV")
    if fails:
        with pytest.raises(CharError, match=f"{output} moved by"):
            values(buffer, row, deck.meta)
    else:
        values(buffer, row, deck.meta)


# Settling limit
@pytest.mark.parametrize("share, fails", [(1.01, True), (0.99, False)])
@pytest.mark.parametrize("side", [-1, 1])
@pytest.mark.parametrize("edge", [0, 1])
@pytest.mark.parametrize("output", ["Y", "Y_N"])
def test_residue_against_half_a_percent(buffer, output, edge, side, share, fails):
    deck = buffer_deck(buffer, 10.0)
    row = echo_row(buffer, SLEWS[1], 10.0)

    # 0.5 % of 198.6 mV
    allowed = 0.005 * (HIGH - LOW)
    end = row[position(buffer, edge, output, "end")]
    row[position(buffer, edge, output, "residue")] = end + side * share * allowed
    print(f"{output} edge {edge}: residue {side * share * allowed * 1e3:+.4f} mV, allowed {allowed * 1e3:.4f} mV")
    if fails:
        with pytest.raises(CharError, match=f"{output} has not settled"):
            values(buffer, row, deck.meta)
    else:
        values(buffer, row, deck.meta)


# Delay and slew signs
@pytest.mark.parametrize("name, value, fails", [
    ("delay", 0.0, True), ("delay", -1e-12, True), ("delay", 1e-15, False),
    ("slew", 0.0, True), ("slew", -1e-12, True), ("slew", 1e-15, False),
])
@pytest.mark.parametrize("edge", [0, 1])
def test_non_positive_delay_or_slew(buffer, edge, name, value, fails):
    deck = buffer_deck(buffer, 10.0)
    row = echo_row(buffer, SLEWS[1], 10.0)
    row[position(buffer, edge, "Y_N", name)] = value
    print(f"Y_N edge {edge}: {name} {value}")
    if fails:
        with pytest.raises(CharError, match="non-positive"):
            values(buffer, row, deck.meta)
    else:
        values(buffer, row, deck.meta)


@pytest.mark.parametrize("edge", [0, 1])
def test_two_edges_of_one_direction_fail(buffer, edge):
    deck = buffer_deck(buffer, 10.0)
    row = echo_row(buffer, SLEWS[1], 10.0)
    other = 1 - edge
    for name in ("start", "end", "residue"):
        row[position(buffer, edge, "Y", name)] = row[position(buffer, other, "Y", name)]
    with pytest.raises(CharError, match="Y makes two"):
        values(buffer, row, deck.meta)


# Missing and garbled values
@pytest.mark.parametrize("change", ["drop last", "drop first figure", "extra"])
def test_row_of_wrong_length_fails(buffer, change):
    deck = buffer_deck(buffer, 10.0)
    row = echo_row(buffer, SLEWS[1], 10.0)
    if change == "drop last":
        row = row[:-1]
    elif change == "drop first figure":
        row = row[:2] + row[3:]
    else:
        row = row + [0.0]
    print(change, len(row), "values")
    with pytest.raises(CharError, match="result line has"):
        values(buffer, row, deck.meta)


def test_short_row_passes_parsing_and_stops_at_the_point(buffer, tmp_path):
    deck = buffer_deck(buffer, 10.0)
    single = Deck(deck.key, deck.text, 1, deck.kind, deck.meta)
    row = echo_row(buffer, SLEWS[1], 10.0)[:-1]
    rows = run.parse_output("ITSAL " + " ".join(f"{value:g}" for value in row) + "\n", single, tmp_path)
    with pytest.raises(CharError, match="result line has"):
        values(buffer, rows[0], deck.meta)


@pytest.mark.parametrize("word, message", [("garbled", "unparsed"), ("$&dy1_0", "unparsed"), ("0.6.1", "unparsed"),
                                           ("nan", "nan or inf"), ("inf", "nan or inf")])
def test_garbled_value_fails(buffer, tmp_path, word, message):
    deck = buffer_deck(buffer, 10.0)
    single = Deck(deck.key, deck.text, 1, deck.kind, deck.meta)
    words = [f"{value:g}" for value in echo_row(buffer, SLEWS[1], 10.0)]
    words[position(buffer, 1, "Y", "delay")] = word
    with pytest.raises(CharError, match=message):
        run.parse_output("ITSAL " + " ".join(words) + "\n", single, tmp_path)


# Worst side state
def mux_results(cell, slow_by_edge, reverse):
    """Decks of A0 at both side states; slow_by_edge names the side state index that is slower on each edge."""
    sides = scl.pin_sides(cell)["A0"]
    assert [side for side, _ in sides] == [{"A1": 0, "S": 0}, {"A1": 1, "S": 0}]
    results = []
    for load in scl.LOADS:
        for index, (side, senses) in enumerate(sides):
            deck = scl.arc_deck(cell, TYPICAL, "A0", side, senses, SLEWS, load)
            rows = []
            for slew in SLEWS:
                row = [slew, load]

                # Input charge: 1.1 fC on one side state, 1 fC on the other, 3 fC off the operating slew
                if slew != SLEWS[scl.OPERATING]:
                    pin = 3e-15
                else:
                    pin = 1.1e-15 if slow_by_edge[0] == index else 1e-15
                for edge in (0, 1):
                    slow = slow_by_edge[edge] == index
                    sign = -1 if edge == 0 else 1
                    # No standing current
                    row += [-2e-15 if slow else -1e-15, 0.0, sign * pin, -sign * pin, 1e-7]
                    for output in cell.functions:
                        rising = (edge == 0) == (output == "Y")
                        start, end = (LOW, HIGH) if rising else (HIGH, LOW)
                        row += [60e-9 if slow else 40e-9, 90e-9 if slow else 80e-9, start, end, end]
                rows.append(row)
            results.append((deck, rows))
    leakage = scl.leakage_deck(cell, TYPICAL, [{"A0": 0}, {"A0": 1}])
    results.append((leakage, [[0, 380.0, 9.8e-8, 1.8e-7, LOW, HIGH], [1, 380.0, 9.8e-8, 1.8e-7, HIGH, LOW]]))
    return results[::-1] if reverse else results


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("slow_by_edge", [(0, 0), (1, 1), (0, 1), (1, 0)])
def test_slowest_side_state_kept(slow_by_edge, reverse):
    cell = setup.load_cell("itsal_mux2scl_sd_1")
    results = mux_results(cell, slow_by_edge, reverse)

    # Only A0 is simulated here, so only A0 needs a capacitance.
    cell.inputs = ["A0"]
    data = scl.collect(cell, TYPICAL, results, SLEWS)
    arcs = {(arc["output"], arc["related"]): arc for arc in data["arcs"]}
    assert set(arcs) == {("Y", "A0"), ("Y_N", "A0")}

    # The slower side has 60 ns delay, 90 ns slew and draws 2 fC;
    # each output takes half of 0.8 V x 2 fC less C x 0.8 V squared.
    for j, load in enumerate(scl.LOADS):
        energy = (0.8 * 2.0 - load * 0.64) / 2
        for output, first, second in (("Y", "rise", "fall"), ("Y_N", "fall", "rise")):
            arc = arcs[(output, "A0")]
            for direction in (first, second):
                for i in range(len(SLEWS)):
                    assert arc[f"cell_{direction}"][i][j] == pytest.approx(60.0)
                    assert arc[f"{direction}_transition"][i][j] == pytest.approx(90.0)
                    assert arc[f"{direction}_energy"][i][j] == pytest.approx(energy)
    arc = arcs[("Y", "A0")]
    print("slow side per edge", slow_by_edge, "reversed" if reverse else "as planned",
          "rise", arc["cell_rise"][1], "fall", arc["cell_fall"][1], "energy", arc["rise_energy"][1])
    assert arc["side_states"] == ["!A1 & !S", "A1 & !S"]

    # 1.1 fC over the 0.2 V swing is 5.5 fF
    print("inputs", data["inputs"])
    for pin in ("A0", "A0_N"):
        assert data["inputs"][pin] == pytest.approx({"capacitance": 5.5, "rise_capacitance": 5.5,
                                                     "fall_capacitance": 5.5})
    assert arc["sense"] == "positive_unate"
    assert arcs[("Y_N", "A0")]["sense"] == "negative_unate"


def test_missing_point_in_collect_fails():
    cell = setup.load_cell("itsal_mux2scl_sd_1")
    results = mux_results(cell, (0, 0), False)
    cell.inputs = ["A0"]
    for deck, rows in results:
        if deck.kind == "arc" and deck.meta["load"] == scl.LOADS[-1]:
            rows[:] = [row for row in rows if row[0] != SLEWS[-1]]
    with pytest.raises(CharError, match="missing"):
        scl.collect(cell, TYPICAL, results, SLEWS)


# Fixture and configuration
def edited_config(tmp_path, old, new):
    text = CONFIG.read_text()
    assert text.count(old) == 3, f"{old!r} is not in each source-coupled fixture"
    path = tmp_path / "itsal.toml"
    path.write_text(text.replace(old, new))
    return path


def test_config_fixture_drives_both_bias_pins():
    for name in CELLS:
        cell = setup.load_cell(name)
        lines, probes = scl.fixture_lines(cell)
        print(name, "bias", cell.scl.bias, "probes", probes)
        assert cell.scl.bias == ["VBN", "VBP"]
        assert probes == ["vprobe_xbias"]
        assert "XBIAS fiin fvref VBN VBP vdd_xbias VSS itsal_sclbias_1" in lines
        assert scl.driven(cell, "VBN") and scl.driven(cell, "VBP")


@pytest.mark.parametrize("new, pin", [
    ("XBIAS fiin fvref VBN_CUT VBP VDD VSS itsal_sclbias_1", "VBN"),
    ("XBIAS fiin fvref VBN VBP_CUT VDD VSS itsal_sclbias_1", "VBP"),
    ("XBIAS fiin fvref VBP VBN VDD VSS itsal_sclbias_1", "VBN"),
])
@pytest.mark.parametrize("name", CELLS)
def test_floating_bias_pin_stops(tmp_path, name, new, pin):
    config = edited_config(tmp_path, "XBIAS fiin fvref VBN VBP VDD VSS itsal_sclbias_1", new)
    cell = setup.load_cell(name, config=config)
    print(name, "fixture line", new)
    assert not scl.driven(cell, pin)
    with pytest.raises(CharError, match=rf"leaves {pin} floating"):
        scl.fixture_lines(cell)
    with pytest.raises(CharError, match=rf"leaves {pin} floating"):
        run.plan(cell, TYPICAL, SLEWS)


def test_fixture_without_library_cell_fails(tmp_path):
    config = edited_config(tmp_path, "XBIAS fiin fvref VBN VBP VDD VSS itsal_sclbias_1\n", "")
    cell = setup.load_cell("itsal_bufscl_1", config=config)
    with pytest.raises(CharError, match="holds no library cell"):
        scl.fixture_lines(cell)


@pytest.mark.parametrize("replacement", ["", 'fixture = ""\n', 'fixture = "   "\n', "fixture = 7\n"])
def test_config_without_fixture_fails(tmp_path, replacement):
    text = CONFIG.read_text()
    blocks = re.findall(r'^fixture = """.*?"""\n', text, re.MULTILINE | re.DOTALL)
    assert len(blocks) == 3
    path = tmp_path / "itsal.toml"
    path.write_text(text.replace(blocks[0], replacement))
    with pytest.raises(CharError, match="has no fixture"):
        setup.load_cell("itsal_mux2scl_sd_1", config=path)


@pytest.mark.parametrize("text", [None, "", '[[cell]\nname = "itsal_bufscl_1"\n', "\x00\xff garbage = = \n",
                                  '[[cell]]\nname = "itsal_bufscl_1"\nfixture = """\nXBIAS\n'])
def test_missing_or_garbled_config_fails(tmp_path, text):
    path = tmp_path / "itsal.toml"
    if text is not None:
        path.write_text(text, errors="ignore")
    print("config", repr(text))
    with pytest.raises(CharError):
        setup.load_cell("itsal_bufscl_1", config=path)


# Gmin stepping in logs
GMIN = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
"""
SOURCE_START = "Note: Starting source stepping\n"
SOURCE_DONE = "Note: Source stepping completed\n"
RESULT = "ITSAL 0 381.37 9.8155e-08 1.79857e-07 0.6009 0.7995\n"


def one_row_deck():
    return Deck(("cell", "corner", "leakage"), "", 1, "leakage", {})


def test_gmin_failure_rescued_by_source_stepping_passes(tmp_path):
    rows = run.parse_output(GMIN + SOURCE_START + SOURCE_DONE + RESULT, one_row_deck(), tmp_path)
    print(rows)
    assert rows == [[0.0, 381.37, 9.8155e-08, 1.79857e-07, 0.6009, 0.7995]]


@pytest.mark.parametrize("log", [
    GMIN + SOURCE_START + RESULT,
    GMIN + RESULT,
    GMIN + SOURCE_START + SOURCE_DONE + GMIN + SOURCE_START + RESULT,
    GMIN + SOURCE_START + "Warning: source stepping failed\n" + RESULT,
])
def test_gmin_failure_without_completed_source_stepping_fails(tmp_path, log):
    with pytest.raises(CharError, match="gmin stepping failed|source stepping failed"):
        run.parse_output(log, one_row_deck(), tmp_path)


def test_two_operating_points_both_rescued_pass(tmp_path):
    log = (GMIN + SOURCE_START + SOURCE_DONE) * 2 + RESULT
    assert len(run.parse_output(log, one_row_deck(), tmp_path)) == 1


# Energy of one edge
def test_energy_against_hand_calculation():
    # 50 fC drawn over 500 ns against 60 nA standing, which alone draws 30 fC: 0.8 V x 20 fC = 16 fJ,
    # less 2 x 10 fF x 0.64 V^2 / 2 = 6.4 fJ for two outputs.
    found = scl.energy(-50e-15, -60e-9, 500e-9, 10.0, 0.8, 2)
    print("drawing edge", found, "fJ")
    assert found == pytest.approx(16.0 - 6.4)


def test_energy_of_balanced_edge_is_minus_c_vdd_squared():
    # Only the outputs' term
    found = scl.energy(-30e-15, -60e-9, 500e-9, 10.0, 0.8, 2)
    print("balanced edge", found, "fJ")
    assert found == pytest.approx(-6.4)
    assert found < 0


def test_energy_of_returned_charge_is_negative():
    # 10 fC returned against the standing draw gives 0.8 V x -10 fC = -8 fJ,
    # less 3 fF x 0.64 V^2 / 2 = 0.96 fJ for one output.
    found = scl.energy(-20e-15, -60e-9, 500e-9, 3.0, 0.8, 1)
    print("returning edge", found, "fJ")
    assert found == pytest.approx(-8.0 - 0.96)


def test_point_splits_the_edge_energy_between_outputs(buffer):
    deck = buffer_deck(buffer, 10.0)
    row = echo_row(buffer, SLEWS[1], 10.0)
    (start, finish), _ = deck.meta["windows"][SLEWS[1]]
    window = (finish - start) * 1e-9

    # Edge draws 1 fC
    for edge in (0, 1):
        row[2 + edge * 15] = -4.77e-7 * window - 1e-15
    found, _ = values(buffer, row, deck.meta)

    # 0.8 V x 1 fC = 0.8 fJ, less 6.4 fJ for two outputs of 10 fF, split between them.
    share = (0.8 - 6.4) / 2
    print("window", window, "s, per output", found["Y"]["rise"][2], found["Y_N"]["fall"][2], "fJ")
    assert found["Y"]["rise"][2] == pytest.approx(share, abs=1e-9)
    assert found["Y_N"]["fall"][2] == pytest.approx(share, abs=1e-9)


# Tail current between the ends of a point's two edges
@pytest.mark.parametrize("share, settled", [(1.011, False), (0.989, False), (1.009, True), (0.991, True)])
def test_tail_current_just_past_its_bound(buffer, share, settled):
    deck = buffer_deck(buffer, scl.LOADS[0])
    row = echo_row(buffer, SLEWS[0], scl.LOADS[0])
    second = 2 + 5 + 5 * len(buffer.functions) + 4
    row[second] *= share
    print(f"second edge's tail current at {share:.3f} of the first")
    if settled:
        values(buffer, row, deck.meta)
    else:
        with pytest.raises(CharError, match="tail current moved"):
            values(buffer, row, deck.meta)


def test_no_tail_current_fails(buffer):
    deck = buffer_deck(buffer, scl.LOADS[0])
    row = echo_row(buffer, SLEWS[0], scl.LOADS[0])
    for edge in (0, 1):
        row[2 + edge * (5 + 5 * len(buffer.functions)) + 4] = 0.0
    with pytest.raises(CharError, match="tail current moved"):
        values(buffer, row, deck.meta)


# Control edges from the operating point
def test_control_edges_start_from_their_own_operating_point():
    cell = setup.load_cell("itsal_mux2scl_db_1")
    decks = [deck for deck in run.plan(cell, TYPICAL, SLEWS) if deck.kind == "arc"]
    held = [deck for deck in decks if deck.meta["held"]]
    print(len(decks), "arc decks,", len(held), "held")
    assert {deck.meta["pin"] for deck in held} == {"S"}
    assert {deck.meta["pin"] for deck in decks if not deck.meta["held"]} == {"A0", "A1"}
    assert len(held) == 2 * len(scl.LOADS)

    for deck in held:
        lines = deck.text.splitlines()
        start = lines.index(".control")
        trans = [number for number, line in enumerate(lines) if line.startswith("tran ")]
        assert deck.runs == len(trans) == 2 * len(setup.STATIC_SLEWS)

        # Reset, then S and S_N held at their levels before the edge from 0 to START
        for count, number in enumerate(trans):
            before = 0.0 if count % 2 == 0 else TYPICAL.vdd
            assert number - 3 > start and lines[number - 3] == "reset"
            for offset, name, level in ((2, "vs", before), (1, "vs_n", TYPICAL.vdd - before)):
                line = lines[number - offset]
                assert line.startswith(f"alter @{name}[pwl] = [ ")
                points = [float(word) for word in line.split("[ ")[1].rstrip(" ]").split()]
                assert points[:4] == [0.0, level, scl.START * 1e-9, level]
                assert points[-1] == TYPICAL.vdd - level


def held_row(cell, slew, load, edge, delays, follows=True):
    """One edge line of a held S deck; Y falls on edge 0 where it follows A0 = 1, A1 = 0, else it rises."""
    row = [slew, load, edge, -1e-15, 0.0, 0.0, 0.0, 1e-7]
    for output in cell.functions:
        rising = ((edge == 1) == (output == "Y")) == follows
        start, end = (LOW, HIGH) if rising else (HIGH, LOW)
        row += [delays["rise" if rising else "fall"], 90e-9, start, end, end]
    return row


@pytest.fixture(scope="module")
def select_deck():
    cell = setup.load_cell("itsal_mux2scl_db_1")
    side, senses = next((side, senses) for side, senses in scl.pin_sides(cell)["S"] if side == {"A0": 1, "A1": 0})
    return cell, scl.held_deck(cell, TYPICAL, "S", side, senses, setup.STATIC_SLEWS, 10.0)


def test_held_edge_lines_join_per_slew(select_deck):
    cell, deck = select_deck
    delays = {"fall": 80e-9, "rise": 60e-9}
    rows = [held_row(cell, slew, 10.0, edge, delays) for slew in setup.STATIC_SLEWS for edge in (0, 1)]
    joined = scl.joined_edges(rows, deck.meta)
    assert len(joined) == len(setup.STATIC_SLEWS)
    found, _ = scl.point_values(joined[1], deck.meta, list(cell.functions))
    print("Y", found["Y"], "Y_N", found["Y_N"])
    assert found["Y"]["fall"][0] == pytest.approx(80.0)
    assert found["Y"]["rise"][0] == pytest.approx(60.0)
    assert found["Y_N"]["rise"][0] == pytest.approx(60.0)


@pytest.mark.parametrize("change, message", [
    ("swap edges", "not the two edges"),
    ("other slew", "not the two edges"),
    ("other load", "not the two edges"),
    ("drop line", "edge lines, not"),
    ("short line", "edge lines of"),
])
def test_held_edge_lines_out_of_order_fail(select_deck, change, message):
    cell, deck = select_deck
    rows = [held_row(cell, slew, 10.0, edge, {"fall": 80e-9, "rise": 60e-9})
            for slew in setup.STATIC_SLEWS for edge in (0, 1)]
    if change == "swap edges":
        rows[2], rows[3] = rows[3], rows[2]
    elif change == "other slew":
        rows[3][0] = setup.STATIC_SLEWS[2]
    elif change == "other load":
        rows[3][1] = 3.0
    elif change == "drop line":
        rows = rows[:-1]
    else:
        rows[3] = rows[3][:-1]
    print(change)
    with pytest.raises(CharError, match=message):
        scl.joined_edges(rows, deck.meta)


@pytest.mark.parametrize("reverse", [False, True])
def test_slower_held_side_state_kept(reverse):
    cell = setup.load_cell("itsal_mux2scl_db_1")
    results = []
    for load in scl.LOADS:
        for side, senses in scl.pin_sides(cell)["S"]:
            deck = scl.held_deck(cell, TYPICAL, "S", side, senses, setup.STATIC_SLEWS, load)
            # The slower fall is at A0 = 1 and the slower rise at A0 = 0
            follows = side["A0"] == 1
            delays = {"fall": 85e-9, "rise": 60e-9} if follows else {"fall": 81e-9, "rise": 62e-9}
            rows = [held_row(cell, slew, load, edge, delays, follows)
                    for slew in setup.STATIC_SLEWS for edge in (0, 1)]
            results.append((deck, rows))
    leakage = scl.leakage_deck(cell, TYPICAL, [{"S": 0}, {"S": 1}])
    results.append((leakage, [[0, 380.0, 9.8e-8, 1.8e-7, LOW, HIGH], [1, 380.0, 9.8e-8, 1.8e-7, HIGH, LOW]]))
    results = results[::-1] if reverse else results
    cell.inputs = ["S"]
    data = scl.collect(cell, TYPICAL, results, SLEWS)
    arc = next(arc for arc in data["arcs"] if arc["output"] == "Y" and arc["related"] == "S")
    print("reversed" if reverse else "as planned", "fall", arc["cell_fall"][1], "rise", arc["cell_rise"][1])
    assert arc["side_states"] == ["!A0 & A1", "A0 & !A1"]
    assert arc["sense"] == "non_unate"
    assert all(value == pytest.approx(85.0) for row in arc["cell_fall"] for value in row)
    assert all(value == pytest.approx(62.0) for row in arc["cell_rise"] for value in row)
