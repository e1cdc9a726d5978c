"""Pin access from LEF shapes"""

import argparse
import csv
import sys
from pathlib import Path

import klayout.db as db

from itsal import template as t
from itsal.edges import in_every_row
from itsal.layout.draw import VIA, VIA_M1_END, VIA_M1_SIDE, VIA_M2_END, dbu

VIA_M2_SIDE = 0.005    # M2.c
M2_SPACE = 0.21        # M2.b
SUPPLY_USES = ("POWER", "GROUND")
UNNAMED_BLOCKS = ("PORT", "OBS")
UNSUPPORTED_SHAPES = ("POLYGON", "PATH", "VIA")


class AccessError(Exception):
    pass


def numbers(words, count, where):
    if len(words) < count:
        raise AccessError(f"{where}: expected {count} numbers")
    try:
        return [float(word) for word in words[:count]]
    except ValueError:
        raise AccessError(f"{where}: expected {count} numbers, found {' '.join(words)}") from None


def read_lef(path):
    """Return {cell: macro} with each macro's size, origin, pins and OBS as Metal regions."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise AccessError(f"cannot read LEF {path}: {error}") from error

    macros = {}
    stack = []
    macro = owner = layer = None
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].replace(";", " ; ").split()
        if not words:
            continue
        where = f"{path}:{line_number}"
        keyword = words[0]
        inside = stack[-1][0] if stack else None

        # Block end
        if keyword == "END":
            closer = words[1] if len(words) > 1 else None
            if closer == "LIBRARY" and not stack:
                break
            if not stack or stack[-1][1] != closer:
                raise AccessError(f"{where}: unexpected {' '.join(words)}")
            stack.pop()
            continue

        # Block start
        if ";" not in words:
            if keyword in UNNAMED_BLOCKS:
                name = None
            elif len(words) == 2:
                name = words[1]
            else:
                raise AccessError(f"{where}: cannot parse {line.strip()!r}")
            if (keyword in ("PIN", "OBS") and inside != "MACRO") or (keyword == "PORT" and inside != "PIN"):
                raise AccessError(f"{where}: {keyword} outside its block")
            stack.append((keyword, name))
            if keyword == "MACRO":
                macro = macros[name] = {"size": None, "origin": (0.0, 0.0), "pins": {}, "obs": {}}
            elif keyword == "PIN":
                macro["pins"][name] = {"use": "SIGNAL", "shape": None, "layers": {}}
            elif keyword == "PORT":
                owner, layer = macro["pins"][stack[-2][1]]["layers"], None
            elif keyword == "OBS":
                owner, layer = macro["obs"], None
            continue

        # Macro statements
        if inside == "MACRO" and keyword == "SIZE":
            if words[2:3] != ["BY"]:
                raise AccessError(f"{where}: cannot parse SIZE")
            macro["size"] = (numbers(words[1:2], 1, where)[0], numbers(words[3:4], 1, where)[0])
        elif inside == "MACRO" and keyword == "ORIGIN":
            macro["origin"] = numbers(words[1:], 2, where)
        elif inside == "PIN" and keyword in ("USE", "SHAPE"):
            macro["pins"][stack[-1][1]][keyword.lower()] = words[1]

        # Shapes
        elif inside in UNNAMED_BLOCKS and keyword == "LAYER":
            layer = words[1]
        elif inside in UNNAMED_BLOCKS and keyword == "RECT":
            values = words[3:7] if words[1] == "MASK" else words[1:5]
            left, bottom, right, top = map(dbu, numbers(values, 4, where))
            if layer is None:
                raise AccessError(f"{where}: RECT before LAYER")
            box = db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
            owner.setdefault(layer, db.Region()).insert(box)
        elif inside in UNNAMED_BLOCKS and keyword in UNSUPPORTED_SHAPES:
            raise AccessError(f"{where}: {keyword} shapes are not supported")

    # Completeness checks
    if stack:
        raise AccessError(f"{path}: {' '.join(filter(None, stack[-1]))} is never closed")
    if not macros:
        raise AccessError(f"{path}: no MACRO")
    for cell, macro in macros.items():
        if macro["size"] is None:
            raise AccessError(f"{path}: MACRO {cell} has no SIZE")
        for pin, content in macro["pins"].items():
            if not any(not region.is_empty() for region in content["layers"].values()):
                raise AccessError(f"{path}: PIN {pin} of MACRO {cell} has no shape")

        # Move shapes by ORIGIN into cell coordinates
        shift = db.Vector(dbu(macro["origin"][0]), dbu(macro["origin"][1]))
        for regions in [macro["obs"]] + [content["layers"] for content in macro["pins"].values()]:
            for name in regions:
                regions[name] = regions[name].moved(shift)
    return macros


def signal_pins(macro):
    return [pin for pin, content in macro["pins"].items()
            if content["use"] not in SUPPLY_USES and content["shape"] != "ABUTMENT" and pin not in t.BIAS_TRACKS]


def centred(x, y, half_width, half_height):
    return db.Region(db.Box(x - half_width, y - half_height, x + half_width, y + half_height))


def count_pin(macro, pin, keepout):
    empty = db.Region()
    metal1 = macro["pins"][pin]["layers"].get("Metal1", empty)
    others = [content["layers"] for name, content in macro["pins"].items() if name != pin]
    other_metal1 = sum((layers.get("Metal1", empty) for layers in others), db.Region())
    blockage = sum((layers.get("Metal2", empty) for layers in others + [macro["obs"]]), db.Region())

    # Enclosure half sizes
    half = dbu(VIA) // 2
    metal1_side, metal1_end = half + dbu(VIA_M1_SIDE), half + dbu(VIA_M1_END)
    metal2_side, metal2_end = half + dbu(VIA_M2_SIDE), half + dbu(VIA_M2_END)

    # Take the sites of every row; the upper row of a double-height cell is flipped
    rows = max(1, round(macro["size"][1] / t.ROW_HEIGHT))
    sites = [low for y in t.PIN_VIA_Y for low, _ in in_every_row(y, y, rows)]

    points = 0
    width = dbu(macro["size"][0])
    for x in range(dbu(t.PIN_VIA_X0), width, dbu(t.PIN_VIA_PITCH)):
        for y in map(dbu, sites):

            # Metal1 enclosure, either direction
            enclosures = [centred(x, y, metal1_end, metal1_side), centred(x, y, metal1_side, metal1_end)]
            if not any((enclosure - metal1).is_empty() and
                       enclosure.interacting(other_metal1).is_empty() for enclosure in enclosures):
                continue

            # Metal2 landing along the track
            landing = centred(x, y, metal2_side, metal2_end)
            if not landing.overlapping(keepout).is_empty():
                continue

            # Require M2.b spacing, testing overlaps apart since separation_check skips them
            touching = not landing.interacting(blockage).is_empty()
            if touching or not landing.separation_check(blockage, dbu(M2_SPACE)).is_empty():
                continue
            points += 1
    return points


def count_access(lef_path):
    counts = {}
    for cell, macro in read_lef(lef_path).items():
        width, height = macro["size"]
        keepout = db.Region()
        for band in t.BIAS_KEEPOUT.values():
            for bottom, top in in_every_row(*band, max(1, round(height / t.ROW_HEIGHT))):
                keepout.insert(db.Box(0, dbu(bottom), dbu(width), dbu(top)))
        for pin in signal_pins(macro):
            counts[(cell, pin)] = count_pin(macro, pin, keepout)
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m itsal.access",
        description="Count Metal1/Metal2 pin access points from cell LEF shapes.")
    parser.add_argument("lef", nargs="+", type=Path, help="cell LEF files")
    parser.add_argument("-o", "--output", required=True, type=Path, help="CSV to write")
    arguments = parser.parse_args(argv)

    # Counts per file
    rows = []
    for path in arguments.lef:
        try:
            counts = count_access(path)
        except AccessError as error:
            sys.exit(f"access: {error}")
        cells = dict.fromkeys(cell for cell, _ in counts)
        for cell in cells:
            pins = [f"{pin}={points}" for (name, pin), points in counts.items() if name == cell]
            print(f"{cell}: {' '.join(pins)}")
        if not cells:
            print(f"{path.name}: no signal pins")
        rows += [(cell, pin, points) for (cell, pin), points in counts.items()]

    # CSV table
    with open(arguments.output, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["cell", "pin", "klayout_points"])
        writer.writerows(rows)
    print(f"wrote {len(rows)} pins to {arguments.output}")


if __name__ == "__main__":
    main()
