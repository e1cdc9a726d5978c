"""Bias nets of the routed block"""

import argparse
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path
from typing import NamedTuple, Optional

from itsal import template
from itsal.block import report

BIAS_NETS = tuple(template.BIAS_TRACKS)
SUPPLY_NETS = ("VDD", "VSS")
POINT = r"\(\s*(\S+)\s+(\S+)(?:\s+\S+)?\s*\)"


class BiasError(Exception):
    pass


class Shape(NamedTuple):
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    via: Optional[int] = None       # shapes of one placed via share a number
    owner: Optional[tuple] = None   # (instance, pin, index) for an instance's pin shape


@dataclass
class Macro:
    width: Decimal = Decimal(0)
    height: Decimal = Decimal(0)
    pins: dict = field(default_factory=dict)        # pin -> [(layer, x0, y0, x1, y1)] in um
    directions: dict = field(default_factory=dict)  # pin -> LEF DIRECTION


@dataclass
class Layout:
    units: int
    components: dict    # name -> (master, x, y, orient)
    wiring: dict        # special net -> [Shape], vias placed
    connections: dict   # net -> {instance: pin}


def read(path):
    try:
        return report.read(path)
    except report.ReportError as error:
        raise BiasError(str(error)) from error


def words_of(text):
    return re.sub(r"#[^\n]*", " ", text).replace(";", " ; ").split()


def read_lef(paths):
    """Macros and fixed vias of some LEF files, in um."""
    macros, vias = {}, {}
    for path in paths:
        words = words_of(read(path))
        index = 0
        while index < len(words):
            keyword = words[index].upper()
            if keyword == "MACRO":
                index = lef_block(words, index + 1, macros, path, macro=True)
            elif keyword == "VIA" and words[index + 1] != ";":
                index = lef_block(words, index + 1, vias, path, macro=False)
            else:
                index += 1
    return macros, vias


def lef_block(words, index, found, path, macro):
    """Read one MACRO or VIA from its name to its END; return the index after it."""
    name = words[index]
    cell = Macro()
    shapes = []
    pin, layer, obstruction = None, None, False
    while index + 1 < len(words) and not (words[index].upper() == "END" and words[index + 1] == name):
        keyword = words[index].upper()
        step = 1
        if keyword == "SIZE" and macro:
            cell.width, cell.height = Decimal(words[index + 1]), Decimal(words[index + 3])
            step = 4
        elif keyword == "ORIGIN" and macro:
            if Decimal(words[index + 1]) or Decimal(words[index + 2]):
                raise BiasError(f"{path}: {name} has its ORIGIN away from 0 0")
            step = 3
        elif keyword == "PIN" and macro:
            pin = words[index + 1]
            cell.pins[pin] = []
            step = 2
        elif keyword == "DIRECTION" and pin:
            cell.directions[pin] = words[index + 1].upper()
            step = 2
        elif keyword == "OBS":
            pin, obstruction = None, True
        elif keyword == "END" and pin and words[index + 1] == pin:
            pin, layer = None, None
            step = 2
        elif keyword == "LAYER":
            layer = words[index + 1]
            step = 2
        elif keyword == "RECT" and layer and not obstruction:
            box = (layer, *(Decimal(word) for word in words[index + 1:index + 5]))
            (cell.pins[pin] if macro and pin else shapes).append(box)
            step = 5
        index += step
    found[name] = cell if macro else shapes
    return index + 2


def section(text, name, path):
    try:
        return report.section(text, name, path)[1]
    except report.ReportError as error:
        raise BiasError(str(error)) from error


def def_via(name, body):
    """Shapes of one DEF via about its origin, from its RECTs or its via-rule parameters."""
    rects = re.findall(r"\+\s*RECT\s+(\S+)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*\(\s*(-?\d+)\s+(-?\d+)\s*\)", body)
    if rects:
        return [(layer, *(int(value) for value in box)) for layer, *box in rects]
    if re.search(r"\+\s*(ORIGIN|OFFSET|PATTERN)\b", body):
        raise BiasError(f"via {name}: an origin, offset or cut pattern is not read")

    def numbers(key, count):
        match = re.search(rf"\+\s*{key}" + r"\s+(-?\d+)" * count, body)
        if not match:
            raise BiasError(f"via {name} has no {key}")
        return [int(value) for value in match.groups()]

    layers = re.search(r"\+\s*LAYERS\s+(\S+)\s+(\S+)\s+(\S+)", body)
    if not layers:
        raise BiasError(f"via {name} has no LAYERS")
    bottom, cut, top = layers.groups()
    cut_x, cut_y = numbers("CUTSIZE", 2)
    space_x, space_y = numbers("CUTSPACING", 2)
    bottom_x, bottom_y, top_x, top_y = numbers("ENCLOSURE", 4)
    rows, columns = numbers("ROWCOL", 2) if "ROWCOL" in body else (1, 1)

    # Centre the cut array on the origin and put each metal around it by its enclosure
    half_x = (columns * cut_x + (columns - 1) * space_x) / 2
    half_y = (rows * cut_y + (rows - 1) * space_y) / 2
    return [(bottom, -half_x - bottom_x, -half_y - bottom_y, half_x + bottom_x, half_y + bottom_y),
            (cut, -half_x, -half_y, half_x, half_y),
            (top, -half_x - top_x, -half_y - top_y, half_x + top_x, half_y + top_y)]


def connected(head):
    """Instance pins named before the first '+' of a net, ports left out."""
    named = dict(re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", head))
    named.pop("PIN", None)
    return named


def special_wiring(body, vias, path):
    """Shapes of every special net, with its vias placed, and the instance pins it names."""
    wiring, connections = {}, {}
    count = 0
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement.startswith("-"):
            continue
        net = statement.split()[1]
        connections[net] = connected(statement.split("+", 1)[0])
        shapes = wiring.setdefault(net, [])
        for piece in re.split(r"\+\s*(?:ROUTED|FIXED|COVER)\b|\bNEW\b", statement)[1:]:
            piece = re.split(r"\+\s*USE\b", piece)[0]
            words = piece.split()
            if len(words) < 2:
                continue
            if re.search(r"\+\s*(RECT|POLYGON)\b|\bDO\s+\d", piece):
                raise BiasError(f"{path}: {net} has a rectangle, polygon or via array, which is not read")
            layer, width = words[0], int(words[1])
            points = re.findall(POINT, piece)

            # Place a via at the last point
            via = re.search(r"\)\s*([A-Za-z_]\S*)\s*$", piece)
            if via:
                if via.group(1) not in vias:
                    raise BiasError(f"{path}: {net} uses via {via.group(1)}, which no LEF or DEF defines")
                x, y = (int(value) for value in points[-1])
                shapes += [Shape(via_layer, round(x + x0), round(y + y0), round(x + x1), round(y + y1), count)
                           for via_layer, x0, y0, x1, y1 in vias[via.group(1)]]
                count += 1
                points = points[:-1]

            # Widen each segment of the path; special wiring ends flush with its points
            previous = None
            for x_text, y_text in points:
                point = (previous[0] if x_text == "*" else int(x_text),
                         previous[1] if y_text == "*" else int(y_text))
                if previous is not None:
                    (xa, ya), (xb, yb) = previous, point
                    half = width // 2
                    if ya == yb:
                        shapes.append(Shape(layer, min(xa, xb), ya - half, max(xa, xb), ya + half))
                    elif xa == xb:
                        shapes.append(Shape(layer, xa - half, min(ya, yb), xa + half, max(ya, yb)))
                    else:
                        raise BiasError(f"{path}: {net} has a diagonal segment")
                previous = point
    return wiring, connections


def read_def(path, lef_vias):
    text = read(path)
    units = re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text)
    if not units:
        raise BiasError(f"{path}: no UNITS DISTANCE MICRONS")
    units = int(units.group(1))

    # Place the components
    components = {}
    for statement in section(text, "COMPONENTS", path).split(";"):
        match = re.match(r"\s*-\s+(\S+)\s+(\S+).*?\+\s*(?:PLACED|FIXED|FIRM|COVER)\s+"
                         r"\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*(\S+)", statement, re.S)
        if match:
            name, master, x, y, orient = match.groups()
            components[name.replace("\\", "")] = (master, int(x), int(y), orient)

    # Take the technology's vias in database units, then the design's own
    vias = {name: [(layer, *(float(value) * units for value in box)) for layer, *box in shapes]
            for name, shapes in lef_vias.items()}
    if re.search(r"^\s*VIAS\s+\d+", text, re.M):
        for statement in section(text, "VIAS", path).split(";"):
            match = re.match(r"\s*-\s+(\S+)(.*)", statement, re.S)
            if match:
                vias[match.group(1)] = def_via(match.group(1), match.group(2))

    # Collect the wiring of the special nets and the pins of every net
    wiring, connections = special_wiring(section(text, "SPECIALNETS", path), vias, path)
    for statement in section(text, "NETS", path).split(";"):
        match = re.match(r"\s*-\s+(\S+)(.*)", statement, re.S)
        if match:
            connections.setdefault(match.group(1), {}).update(connected(match.group(2).split("+", 1)[0]))
    return Layout(units, components, wiring, connections)


def pin_shapes(macro, pin, place, units, owner):
    """A pin's shapes on a placed instance, in database units."""
    _, x, y, orient = place
    width, height = macro.width * units, macro.height * units
    shapes = []
    for number, (layer, *box) in enumerate(macro.pins.get(pin, [])):
        x0, y0, x1, y1 = (value * units for value in box)
        if orient == "N":
            box = (x0, y0, x1, y1)
        elif orient == "S":
            box = (width - x1, height - y1, width - x0, height - y0)
        elif orient == "FN":
            box = (width - x1, y0, width - x0, y1)
        elif orient == "FS":
            box = (x0, height - y1, x1, height - y0)
        else:
            raise BiasError(f"{owner}: orientation {orient} is not read")
        shapes.append(Shape(layer, *(int(offset + value) for offset, value in zip((x, y, x, y), box)),
                            owner=(owner, pin, number)))
    return shapes


def touching(first, second):
    return (first.layer == second.layer and first.x0 <= second.x1 and second.x0 <= first.x1
            and first.y0 <= second.y1 and second.y0 <= first.y1)


def pieces(shapes):
    """Label each shape with its piece: shapes join where they touch on a layer or belong to one via."""
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for first in range(len(shapes)):
        for second in range(first + 1, len(shapes)):
            one_via = shapes[first].via is not None and shapes[first].via == shapes[second].via
            if one_via or touching(shapes[first], shapes[second]):
                parent[root(first)] = root(second)
    return [root(index) for index in range(len(shapes))]


def on_net(layout, macros, net):
    """The net's wiring and the pin shapes of every instance on it, and the problems found on the way."""
    problems, drivers = [], []
    shapes = list(layout.wiring.get(net, []))
    if not shapes:
        problems.append(f"{net} has no special wiring")
    named = dict(layout.connections.get(net, {}))

    # Expand a wildcard to every component whose master has the pin
    if "*" in named:
        pin = named.pop("*")
        for instance, place in layout.components.items():
            if place[0] in macros and pin in macros[place[0]].pins:
                named.setdefault(instance, pin)
    for instance, pin in sorted(named.items()):
        place = layout.components.get(instance)
        if place is None:
            problems.append(f"{net}: {instance} is not a component")
            continue
        macro = macros.get(place[0])
        if macro is None:
            raise BiasError(f"no LEF for {place[0]}, the master of {instance}")
        found = pin_shapes(macro, pin, place, layout.units, instance)
        if not found:
            problems.append(f"{net}: {instance} ({place[0]}) has no {pin} shape in its LEF")
        if macro.directions.get(pin) == "OUTPUT":
            drivers.append(instance)
        shapes += found
    if len(drivers) != 1:
        problems.append(f"{net} is driven by {len(drivers)} instances, not one")
    return shapes, drivers, problems


def driver_piece(layout, macros, net):
    """Shapes on the net, the piece of each, the pieces of the driver's pins, and the problems found."""
    shapes, drivers, problems = on_net(layout, macros, net)
    labels = pieces(shapes)
    main = {labels[index] for index, shape in enumerate(shapes) if shape.owner and shape.owner[0] in drivers[:1]}
    return shapes, labels, main, problems


def net_problems(layout, macros, net):
    """Pin shapes of a bias net that miss the driver's piece, and every break of its wiring."""
    shapes, labels, main, problems = driver_piece(layout, macros, net)
    if not main:
        return problems
    others = set(labels) - main
    if others:
        problems.append(f"{net} falls into {len(others) + len(main)} pieces")
    for index, shape in enumerate(shapes):
        if shape.owner and labels[index] not in main:
            instance, pin, number = shape.owner
            problems.append(f"{net}: {instance} {pin} shape {number} ({shape.layer} at y "
                            f"{(shape.y0 + shape.y1) / 2 / layout.units:.2f}) does not reach the driver")
    return problems


def reached(layout, macros, net):
    """Instances with every shape of their pin on the driver's piece of the net."""
    shapes, labels, main, _ = driver_piece(layout, macros, net)
    owners = {shape.owner[0] for shape in shapes if shape.owner}
    missing = {shape.owner[0] for index, shape in enumerate(shapes) if shape.owner and labels[index] not in main}
    return owners - missing if main else set()


def touch_problems(layout, macros):
    """Shapes of a bias net, pins included, that touch a supply or the other bias net."""
    problems = []
    nets = {net: on_net(layout, macros, net)[0] for net in BIAS_NETS}
    for index, net in enumerate(BIAS_NETS):
        for other in list(SUPPLY_NETS) + list(BIAS_NETS[index + 1:]):
            for shape in nets[net]:
                for other_shape in nets.get(other) or layout.wiring.get(other, []):
                    if touching(shape, other_shape):
                        problems.append(f"{net} touches {other} on {shape.layer} near "
                                        f"({shape.x0 / layout.units:.2f}, {shape.y0 / layout.units:.2f})")
                        break
    return problems


def check(layout, macros):
    problems = []
    for net in BIAS_NETS:
        problems += net_problems(layout, macros, net)
    return problems + touch_problems(layout, macros)


def load(def_path, lef_paths):
    macros, vias = read_lef(lef_paths)
    return read_def(def_path, vias), macros


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsal.block.bias")
    parser.add_argument("def_path", type=Path)
    parser.add_argument("--lef", type=Path, nargs="+", required=True)
    args = parser.parse_args(argv)
    try:
        layout, macros = load(args.def_path, args.lef)
        for net in BIAS_NETS:
            names = sorted(reached(layout, macros, net))
            print(f"bias: {net} reaches {len(names)} instances: {' '.join(names)}", flush=True)
        problems = check(layout, macros)
    except BiasError as error:
        print(f"itsal.block.bias: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"bias: {problem}", flush=True)
    if problems:
        print(f"itsal.block.bias: {len(problems)} problems on the bias nets", file=sys.stderr)
        return 1
    print("bias: no problem", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
