"""Pin access tests"""

import csv
import functools
from pathlib import Path

import pytest

from itsal import access, template
from itsal.access import AccessError, count_access
from itsal.layout.draw import VIA

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = REPOSITORY / "tests" / "cases" / "access"
VIEWS = REPOSITORY / "views" / "lef"

# Real pins below PIN_MIN_SITES, with their counts
SHORT_PINS = {}


def test_enclosure_width():
    counts = count_access(CASES / "enclosure.lef")
    print(counts)
    assert counts == {("access_narrow", "A"): 0, ("access_wide", "A"): 1}


@pytest.mark.parametrize("reach, expected", [(0.005, 0), (0.0, 1)])
def test_bias_band(monkeypatch, reach, expected):
    # Move the VBN band onto the top of the only landing, no site reaches the real bands
    landing_top = template.PIN_VIA_Y[1] + VIA / 2 + access.VIA_M2_END
    band = (landing_top - reach, landing_top + 0.62)
    monkeypatch.setattr(template, "BIAS_KEEPOUT", {"VBN": band})
    counts = count_access(CASES / "enclosure.lef")
    print(f"band {band[0]:.3f}-{band[1]:.3f}: {counts}")
    assert counts[("access_wide", "A")] == expected


def test_pin_order():
    counts = count_access(CASES / "pairs.lef")
    print(counts)
    assert counts == {
        ("access_pair_forward", "ONE"): 1, ("access_pair_forward", "TWO"): 2,
        ("access_pair_reverse", "TWO"): 2, ("access_pair_reverse", "ONE"): 1,
    }


@pytest.mark.parametrize("name, message", [
    ("absent.lef", "cannot read"),
    ("garbled.lef", "never closed"),
    ("empty_pin.lef", "PIN B of MACRO access_empty_pin has no shape"),
    ("no_size.lef", "has no SIZE"),
])
def test_bad_input(name, message):
    print(f"reading {name}")
    with pytest.raises(AccessError, match=message):
        count_access(CASES / name)


def test_command_line(tmp_path, capsys):
    output = tmp_path / "access.csv"
    access.main([str(CASES / "pairs.lef"), "-o", str(output)])
    printed = capsys.readouterr().out
    print(printed)
    rows = list(csv.reader(output.open()))
    assert rows[0] == ["cell", "pin", "klayout_points"]
    assert ["access_pair_reverse", "TWO", "2"] in rows
    assert "access_pair_forward: ONE=1 TWO=2" in printed


@functools.cache
def view_counts(path):
    return count_access(path)


def view_pins():
    for path in sorted(VIEWS.glob("itsal_*.lef")):
        if path.name == "itsal_site.lef":
            continue
        for cell, macro in access.read_lef(path).items():
            for pin in access.signal_pins(macro):
                marks = []
                if (cell, pin) in SHORT_PINS:
                    points = SHORT_PINS[cell, pin]
                    reason = f"{cell} {pin}: {points} access points, Metal2 OBS blocks the landings"
                    marks = [pytest.mark.xfail(strict=True, reason=reason)]
                yield pytest.param(path, cell, pin, marks=marks, id=f"{cell}-{pin}")


@pytest.mark.parametrize("path, cell, pin", list(view_pins()))
def test_view_pins(path, cell, pin):
    points = view_counts(path)[cell, pin]
    print(f"{cell} {pin}: {points} access points, {template.PIN_MIN_SITES} needed")
    assert points >= template.PIN_MIN_SITES
