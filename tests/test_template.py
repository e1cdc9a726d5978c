"""Row template document"""

import re
from pathlib import Path

import pytest

from itsal import template

DOC = Path(__file__).resolve().parent.parent / "doc" / "row_template.rst"

NUMBER_COLUMNS = ("Value", "Rule")
TOKEN = re.compile(r"(?<![\w.])\d[\w.,]*")
TAP_COMMAND = re.compile(r"``tapcell -distance ([^`\s]*)``")


class DocError(Exception):
    pass


def expected_rows():
    rows = {
        "site": ([template.SITE_WIDTH, template.ROW_HEIGHT], [template.SITE_NAME]),
        "symmetry": ([], ["SYMMETRY Y"]),
        "cell_width": ([], ["sites"]),
    }

    # Add one row per routing layer
    for layer, (direction, pitch, offset) in template.TRACKS.items():
        rows[f"{layer.lower()}_tracks"] = ([pitch, offset], [direction.lower()])

    rows.update({
        "rails": ([template.RAIL_WIDTH], [template.RAIL_LAYER]),
        "bias_tracks": ([template.BIAS_WIDTH, *template.BIAS_TRACKS.values()],
                        list(template.BIAS_TRACKS)),
        "bias_keepout": ([y for band in template.BIAS_KEEPOUT.values() for y in band],
                         list(template.BIAS_KEEPOUT)),
        "nwell": ([template.NWELL_BOTTOM, template.NWELL_OVERHANG], []),
        "psd": ([template.PSD_BOTTOM, template.PSD_OVERHANG], []),
        "n_band": (list(template.N_BAND), ["NMOS"]),
        "p_band": (list(template.P_BAND), ["PMOS"]),
        "via1_sites": ([template.PIN_VIA_X0, template.PIN_VIA_PITCH, *template.PIN_VIA_Y], []),
        "pin_min_sites": ([template.PIN_MIN_SITES], []),
        "break_edge": ([template.BREAK_ACTIV, template.BREAK_OTHER], []),
        "shared_edge": ([*template.SHARED_N_STRIP, *template.SHARED_P_STRIP,
                         *template.SHARED_CONT, template.SHARED_GATE,
                         template.SHARED_CLEAR, template.SHARED_STRAP], []),
        "top_bottom": ([], []),
        "row_ends": ([], []),
        "overlap": ([template.OVERLAP], []),
        "tap_distance": ([template.TAP_DISTANCE], []),
    })
    return rows


def read_doc(path=DOC):
    if not path.is_file():
        raise DocError(f"{path} is missing")
    return path.read_text(encoding="utf-8")


def list_tables(text):
    lines = text.splitlines()
    tables = []
    index = 0
    while index < len(lines):
        if lines[index].strip().startswith(".. list-table::"):
            index += 1
            body = []
            while index < len(lines) and (not lines[index].strip() or lines[index].startswith(" ")):
                body.append(lines[index])
                index += 1
            tables.append(body)
        else:
            index += 1
    return tables


def table_rows(body):
    rows = []
    cell = None
    for line in body:
        stripped = line.strip()
        if stripped.startswith(":") or not stripped:
            continue

        # Start a row, a cell, or continue the current cell
        if stripped.startswith("* -"):
            cell = [stripped[3:].strip()]
            rows.append([cell])
        elif stripped == "-" or stripped.startswith("- "):
            if not rows:
                raise DocError(f"cell outside a row: {stripped!r}")
            cell = [stripped[1:].strip()]
            rows[-1].append(cell)
        elif cell is not None:
            cell.append(stripped)
        else:
            raise DocError(f"text before the first row: {stripped!r}")
    return [[" ".join(part for part in cell if part) for cell in row] for row in rows]


def read_rows(text):
    rows = {}
    for body in list_tables(text):
        table = table_rows(body)
        if not table or table[0][0] != "Key":
            continue
        header = table[0]
        columns = [name for name in header if name in NUMBER_COLUMNS]
        if len(columns) != 1:
            raise DocError(f"table {header} has no single number column")
        column = header.index(columns[0])

        # Collect cells by key
        for row in table[1:]:
            if len(row) != len(header):
                raise DocError(f"row {row[0]!r} has {len(row)} cells, header has {len(header)}")
            key = row[0].strip("`")
            if key in rows:
                raise DocError(f"key {key!r} appears twice")
            rows[key] = row[column]

    # Read the tap distance from the tapcell command
    commands = TAP_COMMAND.findall(text)
    if len(commands) > 1:
        raise DocError("more than one tapcell command")
    if commands:
        if "tap_distance" in rows:
            raise DocError("key 'tap_distance' appears twice")
        rows["tap_distance"] = commands[0]
    return rows


def numbers_in(cell):
    numbers = []
    for token in TOKEN.findall(cell):
        token = token.rstrip(".,")
        try:
            numbers.append(float(token))
        except ValueError:
            raise DocError(f"garbled number {token!r} in {cell!r}") from None
    return numbers


def same(found, wanted):
    return len(found) == len(wanted) and all(
        round(a, 6) == round(b, 6) for a, b in zip(found, wanted))


def check_row(key, rows, expected=None):
    numbers, words = (expected or expected_rows())[key]
    if key not in rows:
        return [f"{key}: missing from the document"]
    cell = rows[key]
    try:
        found = numbers_in(cell)
    except DocError as error:
        return [f"{key}: {error}"]

    problems = []
    if not same(found, numbers):
        problems.append(f"{key}: document has {found}, template has {numbers}")
    for word in words:
        if word not in cell:
            problems.append(f"{key}: {word!r} not in {cell!r}")

    # Reject the opposite routing direction
    if key.endswith("_tracks"):
        for direction in ("horizontal", "vertical"):
            if direction not in words and direction in cell:
                problems.append(f"{key}: {direction!r} contradicts the template")
    return problems


def check_doc(text):
    rows = read_rows(text)
    expected = expected_rows()
    problems = [f"{key}: not in the template" for key in rows if key not in expected]
    for key in expected:
        problems += check_row(key, rows, expected)
    return problems


@pytest.fixture(scope="module")
def document_rows():
    try:
        return read_rows(read_doc())
    except DocError as error:
        pytest.fail(str(error))


# Document against template

@pytest.mark.parametrize("key", list(expected_rows()))
def test_row_matches_template(key, document_rows):
    assert check_row(key, document_rows) == []


def test_no_unknown_keys(document_rows):
    assert sorted(set(document_rows) - set(expected_rows())) == []


def test_whole_document():
    assert check_doc(read_doc()) == []


# Checker against broken documents

def test_missing_document(tmp_path):
    with pytest.raises(DocError, match="missing"):
        read_doc(tmp_path / "row_template.rst")


def test_changed_number():
    text = read_doc().replace("0.48 wide and 3.78 high", "0.48 wide and 3.87 high")
    problems = check_doc(text)
    assert len(problems) == 1 and problems[0].startswith("site:")


def test_swapped_numbers():
    text = read_doc().replace("y = 0.30 to 1.58", "y = 1.58 to 0.30")
    problems = check_doc(text)
    assert len(problems) == 1 and problems[0].startswith("n_band:")


def test_extra_number():
    text = read_doc().replace("at least 2", "at least 2 or 3")
    problems = check_doc(text)
    assert len(problems) == 1 and problems[0].startswith("pin_min_sites:")


def test_garbled_number():
    text = read_doc().replace("pitch 0.42, offset 0\n", "pitch 0.4x2, offset 0\n", 1)
    problems = check_doc(text)
    assert len(problems) == 1 and "garbled" in problems[0]
    assert problems[0].startswith("metal1_tracks:")


def test_wrong_direction():
    text = read_doc().replace("vertical, pitch 0.48, offset 0.24,", "horizontal, pitch 0.48, offset 0.24,")
    problems = check_doc(text)
    assert any(problem.startswith("metal2_tracks:") for problem in problems)


def test_missing_key():
    text = read_doc().replace("``n_band``", "``nband``")
    problems = check_doc(text)
    assert "n_band: missing from the document" in problems
    assert "nband: not in the template" in problems


def test_missing_tap_command():
    text = read_doc().replace("``tapcell -distance 18``", "``tapcell``")
    assert check_doc(text) == ["tap_distance: missing from the document"]


def test_changed_tap_distance():
    text = read_doc().replace("``tapcell -distance 18``", "``tapcell -distance 21``")
    problems = check_doc(text)
    assert len(problems) == 1 and problems[0].startswith("tap_distance:")


def test_duplicate_key():
    text = read_doc().replace("``psd``", "``nwell``")
    with pytest.raises(DocError, match="twice"):
        read_rows(text)


def test_short_row():
    text = read_doc().replace("     - pSD.c\n   * - ``n_band``", "   * - ``n_band``")
    with pytest.raises(DocError, match="cells"):
        read_rows(text)


def test_no_tables():
    rows = read_rows("Row template\n============\n")
    assert check_row("site", rows) == ["site: missing from the document"]
