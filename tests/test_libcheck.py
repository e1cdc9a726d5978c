"""Liberty check tests"""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from itsal import build
from itsal.views import libcheck, liberty
from itsal.views.libcheck import CheckError

ROOT = Path(__file__).resolve().parents[1]
BUILD_CHAR = ROOT / "build" / "char"
BUILD_LIB = ROOT / "build" / "lib"
COMMITTED = ROOT / "views" / "lib"
LIMITS = ROOT / "signoff" / "itsal.limits.toml"
CASES = ROOT / "tests" / "cases" / "libcheck"
FAULT = ROOT / "tests" / "faults" / "liberty_entry_scaled.patch"
SLOW = "slow_0p72V_m40C"
CASE_LIBRARY = f"itsal_{SLOW}.lib"
CASE_CELLS = ["itsal_inv_1", "itsal_mux2_sd_1", "itsal_tap_1", "itsal_tie_1"]

# The cell list of make liberty, which leaves out the bias cell; the kit reference is characterised
# but never written
CELLS = sorted(name for name in build.cell_names()
               if getattr(build.load_generator(name), "FAMILY", "static") != "scl" or build.load_generator(name).FUNCTIONS)
REFERENCE = "sg13g2_mux2_1"
CORNERS = liberty.corner_names(LIMITS)


def report_of(report):
    print(report.summary())
    for problem in report.problems:
        print(f"  {problem}")
    return report


# Built and committed libraries

def expected_counts(corner, cells):
    """Count the figures of the cells' results straight from the JSON files."""
    counts = {"cells": 0, "arcs": 0, "delay entries": 0, "energy entries": 0, "capacitances": 0,
              "leakage values": 0}
    for cell in cells:
        data = json.loads((BUILD_CHAR / corner / f"{cell}.json").read_text())
        counts["cells"] += 1
        counts["capacitances"] += 3 * len(data["inputs"])
        counts["leakage values"] += 1 + len(data["leakage"])
        for arc in data["arcs"]:
            size = len(arc["index_1"]) * len(arc["index_2"])
            counts["arcs"] += 1
            counts["delay entries"] += 4 * size
            counts["energy entries"] += 2 * size
    return counts


def check_against_build(library, corner):
    assert (BUILD_CHAR / corner).is_dir(), f"no characterisation results {BUILD_CHAR / corner}; run make liberty first"
    assert library.is_file(), f"no library {library}; run make liberty first"

    # Check every cell the library holds, and every cell folder besides
    held = [group.argument for group in libcheck.read_liberty(library).children("cell")]
    assert REFERENCE not in held, f"{library} holds the kit reference {REFERENCE}"
    cells = sorted(set(held) | set(CELLS))
    print(f"{library.relative_to(ROOT)}: {len(held)} cells held, {len(CELLS)} cell folders")
    report = report_of(libcheck.check_library(BUILD_CHAR, library, corner, cells))
    assert not report.problems, "\n".join(report.problems)

    # Check that nothing was left out
    for name, count in expected_counts(corner, cells).items():
        assert report.counts[name] == count, f"compared {report.counts[name]} {name}, the results hold {count}"
    assert report.counts["delay entries"] > 0


def test_kit_reference_is_not_a_library_cell():
    assert REFERENCE not in CELLS
    assert CELLS, "no cell folders under cells/"


@pytest.mark.parametrize("corner", CORNERS)
def test_built_library_equals_the_results(corner):
    check_against_build(BUILD_LIB / corner / f"itsal_{corner}.lib", corner)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_library_equals_the_results(corner):
    check_against_build(COMMITTED / f"itsal_{corner}.lib", corner)


# Small cases

@pytest.fixture
def case(tmp_path):
    target = tmp_path / "case"
    shutil.copytree(CASES, target)
    return target


def check_case(case, cells=CASE_CELLS):
    return report_of(libcheck.check_library(case / "char", case / CASE_LIBRARY, SLOW, cells))


def read_lines(case):
    return (case / CASE_LIBRARY).read_text().splitlines()


def write_lines(case, lines):
    (case / CASE_LIBRARY).write_text("\n".join(lines) + "\n")


def find(lines, cell, group=None, related=None, table=None):
    """Return the line number of a cell, of its arc group or of a table in it."""
    index = lines.index(f"  cell ({cell}) {{")
    if group:
        index = next(number for number in range(index, len(lines))
                     if lines[number].strip() == f"{group} () {{"
                     and lines[number + 1].strip() == f'related_pin : "{related}" ;')
    if table:
        index = next(number for number in range(index, len(lines)) if lines[number].strip().startswith(f"{table} ("))
    return index


def remove_group(lines, index):
    depth = 0
    for end in range(index, len(lines)):
        depth += lines[end].count("{") - lines[end].count("}")
        if depth == 0:
            del lines[index:end + 1]
            return
    raise AssertionError(f"group at line {index + 1} does not close")


def characterised(case, cell, related, key, row, column):
    data = json.loads((case / "char" / SLOW / f"{cell}.json").read_text())
    arc = next(arc for arc in data["arcs"] if arc["related"] == related)
    return arc[key][row][column]


def set_entry(case, cell, group, related, table, row, column, text):
    lines = read_lines(case)
    start = find(lines, cell, group, related, table)
    index = lines.index("          values ( \\", start) + 1 + row
    head, body, tail = lines[index].split('"')
    entries = body.split(", ")
    old = entries[column]
    entries[column] = text
    lines[index] = f'{head}"{", ".join(entries)}"{tail}'
    write_lines(case, lines)
    print(f"{cell} {related} {table}[{row}][{column}]: {old} -> {text}")


def test_case_library_passes(case):
    report = check_case(case)
    assert not report.problems
    assert report.counts["cells"] == len(CASE_CELLS)
    assert report.counts["delay entries"] == 4 * 4 * 25
    assert report.counts["energy entries"] == 4 * 2 * 25


def test_fresh_writer_output_passes(tmp_path):
    out = tmp_path / CASE_LIBRARY
    liberty.write_library(CASES / "char", SLOW, out, CASE_CELLS, limits=LIMITS)
    report = report_of(libcheck.check_library(CASES / "char", out, SLOW, CASE_CELLS))
    assert not report.problems


def test_tolerance_is_half_the_sixth_digit():
    assert libcheck.tolerance(2.127577) == pytest.approx(5e-6, rel=1e-8)
    assert libcheck.tolerance(1.0) == pytest.approx(5e-6, rel=1e-8)
    assert libcheck.tolerance(0.999999) == pytest.approx(5e-7, rel=1e-8)
    assert libcheck.tolerance(-0.0125) == pytest.approx(5e-8, rel=1e-8)
    assert libcheck.tolerance(0.0) == 0.0


# An energy entry of seven digits, so the library holds it rounded
ROUNDED = ("itsal_mux2_sd_1", "internal_power", "A0", "rise_power")


def rounded_entry(case):
    value = characterised(case, "itsal_mux2_sd_1", "A0", "rise_energy", 0, 0)
    assert f"{value:.6g}" != repr(value), "the case entry is not rounded by the writer"
    return value, 0.5 * 10 ** (math.floor(math.log10(abs(value))) - 5)


@pytest.mark.parametrize("share", [0.9, -0.9])
def test_entry_within_the_printed_precision_passes(case, share):
    value, half = rounded_entry(case)
    set_entry(case, *ROUNDED, 0, 0, f"{value + share * half:.12g}")
    assert not check_case(case).problems


@pytest.mark.parametrize("change", ["over_by_tenth", "under_by_tenth", "next_digit_up", "next_digit_down"])
def test_entry_just_beyond_the_rounding_fails(case, change):
    value, half = rounded_entry(case)
    printed = float(f"{value:.6g}")
    text = {
        "over_by_tenth": f"{value + 1.1 * half:.12g}",
        "under_by_tenth": f"{value - 1.1 * half:.12g}",
        "next_digit_up": f"{printed + 2 * half:.6g}",
        "next_digit_down": f"{printed - 2 * half:.6g}",
    }[change]
    set_entry(case, *ROUNDED, 0, 0, text)
    problems = check_case(case).problems
    assert len(problems) == 1 and "rise_power[0][0]" in problems[0]


# The first table of the library and the last one
TABLES = {
    "first": ("itsal_inv_1", "timing", "A", "cell_rise", "cell_rise"),
    "last": ("itsal_mux2_sd_1", "internal_power", "S", "fall_power", "fall_energy"),
}


@pytest.mark.parametrize("factor", [0.7, 1 / 0.7])
@pytest.mark.parametrize("position", [(0, 0), (4, 4)])
@pytest.mark.parametrize("table", ["first", "last"])
def test_changed_first_or_last_entry_fails(case, table, position, factor):
    cell, group, related, name, key = TABLES[table]
    row, column = position
    value = characterised(case, cell, related, key, row, column)
    set_entry(case, cell, group, related, name, row, column, f"{value * factor:.6g}")
    problems = check_case(case).problems
    assert len(problems) == 1
    assert f"{cell} pin Y arc {related} {name}[{row}][{column}]" in problems[0]


def test_swapped_first_and_last_entries_fail(case):
    cell, group, related, name, key = TABLES["first"]
    first = characterised(case, cell, related, key, 0, 0)
    last = characterised(case, cell, related, key, 4, 4)
    set_entry(case, cell, group, related, name, 0, 0, f"{last:.6g}")
    set_entry(case, cell, group, related, name, 4, 4, f"{first:.6g}")
    problems = check_case(case).problems
    assert len(problems) == 2
    assert f"{name}[0][0]" in problems[0] and f"{name}[4][4]" in problems[1]


def test_transposed_table_fails(case):
    cell, group, related, name, key = TABLES["first"]
    data = json.loads((case / "char" / SLOW / f"{cell}.json").read_text())
    table = next(arc for arc in data["arcs"] if arc["related"] == related)[key]
    for row in range(5):
        for column in range(5):
            set_entry(case, cell, group, related, name, row, column, f"{table[column][row]:.6g}")
    problems = check_case(case).problems
    assert len(problems) == 20
    assert all(f"{cell} pin Y arc {related} {name}[" in problem for problem in problems)


# A part of the library taken out, as the line that opens it
MISSING = {
    "cell": (lambda lines: find(lines, "itsal_tie_1"), "library has no cell itsal_tie_1"),
    "pin": (lambda lines: lines.index("    pin (S) {", find(lines, "itsal_mux2_sd_1")), "has no pin S"),
    "arc": (lambda lines: find(lines, "itsal_mux2_sd_1", "timing", "A1"), "arc A1 has no timing group"),
    "energy_arc": (lambda lines: find(lines, "itsal_mux2_sd_1", "internal_power", "S"),
                   "arc S has no internal_power group"),
    "table": (lambda lines: find(lines, "itsal_inv_1", "timing", "A", "fall_transition"),
              "arc A has no fall_transition table"),
    "energy_table": (lambda lines: find(lines, "itsal_mux2_sd_1", "internal_power", "A0", "rise_power"),
                     "arc A0 has no rise_power table"),
    "leakage_state": (lambda lines: lines.index('      when : "A" ;', find(lines, "itsal_inv_1")) - 1,
                      'leakage_power when "A" is missing'),
    "template": (lambda lines: lines.index("  power_lut_template (power_5x5_1) {"),
                 "refers to power_5x5_1, not a power_lut_template"),
}


@pytest.mark.parametrize("part", sorted(MISSING))
def test_missing_part_fails(case, part):
    opening, message = MISSING[part]
    lines = read_lines(case)
    index = opening(lines)
    print(f"removing the group of line {index + 1}: {lines[index].strip()}")
    remove_group(lines, index)
    write_lines(case, lines)
    problems = check_case(case).problems
    assert any(message in problem for problem in problems)


# One line of the library replaced: (cell or None, old line, new line, message)
CHANGED = {
    "capacitance": ("itsal_inv_1", "      rise_capacitance : 2.38768 ;", "      rise_capacitance : 2.3877 ;",
                    "itsal_inv_1 pin A rise_capacitance"),
    "cell_leakage": ("itsal_inv_1", "    cell_leakage_power : 0.00013256 ;", "    cell_leakage_power : 0.0001326 ;",
                     "itsal_inv_1 cell_leakage_power"),
    "leakage_state": ("itsal_inv_1", "      value : 8.38107e-06 ;", "      value : 8.38108e-06 ;",
                      'itsal_inv_1 leakage_power when "A" value'),
    "leakage_when": ("itsal_inv_1", '      when : "A" ;', '      when : "!!A" ;', 'when "!!A", which is not'),
    "table_axis": ("itsal_mux2_sd_1", '          index_2 ("1, 3, 8, 18, 40") ;',
                   '          index_2 ("1, 3, 8, 18, 41") ;', "arc A0 cell_rise index_2[4]"),
    "template_axis": (None, '    index_1 ("0.02, 0.1, 0.3, 0.7, 1.5") ;', '    index_1 ("0.02, 0.1, 0.3, 0.7, 1.6") ;',
                      "template delay_5x5_1 index_1[4]"),
    "max_capacitance": ("itsal_inv_1", "      max_capacitance : 40 ;", "      max_capacitance : 41 ;",
                        "itsal_inv_1 pin Y max_capacitance"),
    "time_unit": (None, '  time_unit : "1ns" ;', '  time_unit : "1ps" ;', "library time_unit"),
    "sense": ("itsal_inv_1", "        timing_sense : negative_unate ;", "        timing_sense : positive_unate ;",
              "timing_sense is positive_unate, expected negative_unate"),
    "nom_voltage": (None, "  nom_voltage : 0.72 ;", "  nom_voltage : 0.8 ;", "library nom_voltage"),
}


def replace_line(case, cell, old, new):
    lines = read_lines(case)
    index = lines.index(old, find(lines, cell) if cell else 0)
    lines[index] = new
    write_lines(case, lines)
    print(f"line {index + 1}: {old.strip()} -> {new.strip()}")


@pytest.mark.parametrize("figure", sorted(CHANGED))
def test_changed_figure_fails(case, figure):
    cell, old, new, message = CHANGED[figure]
    replace_line(case, cell, old, new)
    problems = check_case(case).problems
    assert problems and any(message in problem for problem in problems)


def test_missing_cell_in_the_list_fails(case):
    problems = check_case(case, CASE_CELLS[:-1]).problems
    assert any("holds cell itsal_tie_1, which is not in the cell list" in problem for problem in problems)


GARBLED = {
    "entry": ("itsal_inv_1", "            \"0.122883, 0.184756, 0.33738, 0.641491, 1.30998\", \\",
              "            \"0.122883, 0.18x756, 0.33738, 0.641491, 1.30998\", \\"),
    "empty_entry": ("itsal_inv_1", "            \"0.122883, 0.184756, 0.33738, 0.641491, 1.30998\", \\",
                    "            \"0.122883, , 0.33738, 0.641491, 1.30998\", \\"),
    "nan_entry": ("itsal_inv_1", "            \"0.122883, 0.184756, 0.33738, 0.641491, 1.30998\", \\",
                  "            \"0.122883, nan, 0.33738, 0.641491, 1.30998\", \\"),
    "axis": ("itsal_inv_1", '          index_1 ("0.02, 0.1, 0.3, 0.7, 1.5") ;',
             '          index_1 ("0.02, 0.1, 0.3, 0..7, 1.5") ;'),
    "capacitance": ("itsal_inv_1", "      capacitance : 2.38803 ;", "      capacitance : 2.388O3 ;"),
    "leakage": ("itsal_inv_1", "      value : 8.38107e-06 ;", "      value : 8.38107e-0.6 ;"),
}


@pytest.mark.parametrize("number", sorted(GARBLED))
def test_garbled_number_fails(case, number):
    replace_line(case, *GARBLED[number])
    with pytest.raises(CheckError, match="not a number"):
        check_case(case)


UNPARSED = {
    "no_semicolon": ("    area : 5.4432 ;", "    area : 5.4432"),
    "blank": ("    area : 5.4432 ;", ""),
    "unknown_attribute": ("    area : 5.4432 ;", "    drive_strength : 1 ;"),
    "unknown_group": ("    area : 5.4432 ;", "    ff (IQ, IQN) {"),
    "row_outside_values": ("    area : 5.4432 ;", '            "0.1, 0.2" \\'),
    "two_statements": ("    area : 5.4432 ;", "    dont_touch : true ; dont_use : true ;"),
}


@pytest.mark.parametrize("change", sorted(UNPARSED))
def test_unparsed_line_fails(case, change):
    old, new = UNPARSED[change]
    lines = read_lines(case)
    index = lines.index(old, find(lines, "itsal_inv_1"))
    lines.insert(index + 1, new)
    write_lines(case, lines)
    print(f"inserted after line {index + 1}: {new!r}")
    with pytest.raises(CheckError):
        check_case(case)


@pytest.mark.parametrize("end", ["truncated", "trailing"])
def test_broken_end_fails(case, end):
    lines = read_lines(case)
    if end == "truncated":
        lines = lines[:-1]
    else:
        lines.append("}")
    write_lines(case, lines)
    with pytest.raises(CheckError):
        check_case(case)


def test_missing_result_fails(case):
    (case / "char" / SLOW / "itsal_tie_1.json").unlink()
    with pytest.raises(CheckError, match="itsal_tie_1.json not found"):
        check_case(case)


def test_missing_library_fails(case):
    (case / CASE_LIBRARY).unlink()
    with pytest.raises(CheckError, match="not found"):
        check_case(case)


# Command line

def run_command(char, library, cells):
    done = subprocess.run(
        [sys.executable, "-m", "itsal.views.libcheck", "--char", str(char), "--lib", str(library),
         "--corner", SLOW, *cells],
        cwd=ROOT, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)},
    )
    print(done.stdout + done.stderr)
    return done


def test_command_line_prints_counts(case):
    done = run_command(case / "char", case / CASE_LIBRARY, CASE_CELLS)
    assert done.returncode == 0
    assert "4 cells" in done.stdout and "400 delay entries" in done.stdout and "200 energy entries" in done.stdout


def test_command_line_fails_on_a_mismatch(case):
    set_entry(case, *TABLES["first"][:4], 2, 3, "0.5")
    done = run_command(case / "char", case / CASE_LIBRARY, CASE_CELLS)
    assert done.returncode != 0
    assert "cell_rise[2][3]" in done.stdout


# Planted writer fault

def test_planted_scaled_entry_is_caught(tmp_path):
    assert FAULT.is_file(), f"fault patch {FAULT} is missing"
    head = FAULT.read_text().split("\n--- ")[0].split("\ndiff ")[0]
    assert head.startswith("Deliberate test bug"), "the patch does not say that it is a deliberate test bug"
    assert shutil.which("patch"), "patch is not on the PATH"

    # Apply the patch to a copy of the package
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "itsal", copy / "itsal", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULT)], cwd=copy,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0, "the fault patch does not apply"

    # Write the library with the patched writer and with the real one
    patched = tmp_path / "patched" / CASE_LIBRARY
    done = subprocess.run(
        [sys.executable, "-m", "itsal.views.liberty", "--char", str(CASES / "char"), "--corner", SLOW,
         "--limits", str(LIMITS), "-o", str(patched), *CASE_CELLS],
        cwd=copy, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(copy)},
    )
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    clean = tmp_path / CASE_LIBRARY
    liberty.write_library(CASES / "char", SLOW, clean, CASE_CELLS, limits=LIMITS)
    changed = [pair for pair in zip(clean.read_text().splitlines(), patched.read_text().splitlines())
               if pair[0] != pair[1]]
    print(f"patched writer changed {len(changed)} line: {changed}")
    assert len(changed) == 1

    # Check the patched library
    done = run_command(CASES / "char", patched, CASE_CELLS)
    assert done.returncode != 0
    mismatches = [line for line in done.stdout.splitlines() if "mismatch:" in line]
    assert len(mismatches) == 1
    assert "itsal_inv_1 pin Y arc A fall_transition[4][0]" in mismatches[0]


# Level groups of the source-coupled pins

SCL_CHAR = ROOT / "tests" / "cases" / "char"
SCL_CELLS = ["itsal_inv_1", "itsal_mux2scl_sd_1"]


@pytest.fixture
def scl_library(tmp_path):
    out = tmp_path / CASE_LIBRARY
    liberty.write_library(SCL_CHAR, SLOW, out, SCL_CELLS, limits=LIMITS)
    return out


def scl_problems(library):
    report = report_of(libcheck.check_library(SCL_CHAR, library, SLOW, SCL_CELLS))
    return report.problems


def replace_text(library, old, new, count=1):
    text = library.read_text()
    assert text.count(old) >= count, f"{old!r} is not in the library"
    library.write_text(text.replace(old, new, count))


def test_scl_levels_pass(scl_library):
    print("checking the written source-coupled level groups")
    assert not scl_problems(scl_library)


@pytest.mark.parametrize("old, new, message", [
    ("vil : 0.555 ;", "vil : 0.5551 ;", "input_voltage scl_swing vil"),
    ("vomin : 0.48 ;", "vomin : 0.4801 ;", "output_voltage scl_swing vomin"),
    ("vih : 0.72 ;", "vih : 0.7199 ;", "input_voltage rail vih"),
])
def test_scl_level_just_off_fails(scl_library, old, new, message):
    print(f"planting {new!r} for {old!r}")
    replace_text(scl_library, old, new)
    problems = scl_problems(scl_library)
    assert any(message in problem for problem in problems), problems


def test_scl_data_pin_without_its_group_fails(scl_library):
    replace_text(scl_library, "      input_voltage : scl_swing ;\n", "")
    problems = scl_problems(scl_library)
    assert any("input_voltage" in problem for problem in problems), problems


def test_scl_control_pin_on_the_data_group_fails(scl_library):
    replace_text(scl_library, "      input_voltage : rail ;", "      input_voltage : scl_swing ;")
    problems = scl_problems(scl_library)
    assert any("input_voltage is scl_swing, expected rail" in problem for problem in problems), problems


def test_static_pin_with_a_level_group_fails(scl_library):
    text = scl_library.read_text()
    start = text.index("cell (itsal_inv_1)")
    position = text.index("      direction : input ;", start)
    scl_library.write_text(text[:position] + "      input_voltage : rail ;\n" + text[position:])
    problems = scl_problems(scl_library)
    assert any("full-swing pin" in problem for problem in problems), problems


def test_missing_level_group_fails(scl_library):
    text = scl_library.read_text()
    start = text.index("  output_voltage (scl_swing) {")
    end = text.index("  }\n", start) + len("  }\n")
    scl_library.write_text(text[:start] + text[end:])
    problems = scl_problems(scl_library)
    assert any("no output_voltage scl_swing" in problem for problem in problems), problems


def test_unused_level_group_fails(scl_library):
    replace_text(scl_library, "  input_voltage (rail) {", "  input_voltage (spare) {\n    vil : 0 ;\n  }\n  input_voltage (rail) {")
    problems = scl_problems(scl_library)
    assert any("spare, which no characterised cell uses" in problem for problem in problems), problems


def test_scl_bias_pin_missing_fails(scl_library):
    text = scl_library.read_text()
    start = text.index("    pin (VBN) {")
    end = text.index("    }\n", start) + len("    }\n")
    scl_library.write_text(text[:start] + text[end:])
    problems = scl_problems(scl_library)
    assert any("has no pin VBN" in problem for problem in problems), problems


def test_scl_bias_pin_with_a_capacitance_fails(scl_library):
    text = scl_library.read_text()
    start = text.index("    pin (VBP) {")
    position = text.index("      direction : input ;", start) + len("      direction : input ;\n")
    scl_library.write_text(text[:position] + "      capacitance : 1 ;\n" + text[position:])
    problems = scl_problems(scl_library)
    assert any("bias pin VBP has capacitance" in problem for problem in problems), problems


# Source-coupled results the Liberty writer refuses
def planted_scl_result(tmp_path, edit):
    data = json.loads((SCL_CHAR / SLOW / "itsal_mux2scl_sd_1.json").read_text())
    edit(data)
    path = tmp_path / "itsal_mux2scl_sd_1.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda data: data["scl"].__setitem__("bias_pins", ["VBN", "S"]), "bias_pins"),
    (lambda data: data["scl"].__setitem__("bias_pins", []), "bias_pins"),
    (lambda data: data["scl"].pop("bias_pins"), "bias_pins"),
    (lambda data: data["scl"]["output_levels"].__setitem__("Y_N", [0.555, 0.697]), "output_levels"),
    (lambda data: data["scl"]["input_levels"].update({pin: [0.72, 0.52] for pin in data["scl"]["input_levels"]}),
     "not above"),
    (lambda data: data["scl"].__setitem__("control_pins", ["S"]), "not the inputs"),
    (lambda data: data["scl"].__setitem__("swing_max", "wide"), "swing_max"),
])
def test_garbled_scl_result_fails(tmp_path, edit, message):
    path = planted_scl_result(tmp_path, edit)
    with pytest.raises(liberty.ViewError, match=message) as caught:
        liberty.read_result(path)
    print(f"refused: {caught.value}")
