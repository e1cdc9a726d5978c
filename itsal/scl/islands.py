"""NWell island capacitance"""

import argparse
import ast
import math
import os
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from itsal import edges
from itsal.kit import KitError, kit_root
from itsal.layout.draw import LAYERS

ROOT = Path(__file__).resolve().parents[2]
GENERATOR = "itsal.scl.islands"

# The kit models no plain NWell diode, so the NWell-to-substrate diode of the isolbox
# (subcircuit ddnwpsub) is used. Its doutcaparea instance is scaled by the area in um2
# (area=mf*abus) and perimeter in um (pj=mf*pbs), so cj is F/um2 and cjsw F/um. The fixed
# corner term doutcapcorner (pj=mf*14.4 on every isolbox) is left out because it does not
# scale with the island.
MODELS = Path("libs.tech/ngspice/models/diodes.lib")
JUNCTION_MODEL = "doutcaparea_mod"
JUNCTION_INSTANCE = re.compile(r"^doutcaparea\s+\S+\s+\S+\s+doutcaparea_mod\s+area=mf\*abus\s+pj=mf\*pbs\b",
                               re.IGNORECASE)

# Evaluate cjsw at xd = 0, because the cells draw no PWell block around an island.
PWELL_BLOCK = 0.0

# Take the capacitance at the least reverse bias an island sees, where it is greatest: the
# low output at the slow corner, 0.72 V less VSW_MAX (0.24 V).
REVERSE_BIAS = 0.48

RAILS = ("VDD", "VSS")
GROUND = "VSS"


class IslandError(Exception):
    pass


@dataclass(frozen=True)
class Junction:
    area: float            # fF/um2 at REVERSE_BIAS
    perimeter: float       # fF/um at REVERSE_BIAS
    source: str
    zero_bias: tuple = ()  # (fF/um2, fF/um) at 0 V


@dataclass(frozen=True)
class Island:
    net: str
    width: float           # um
    height: float          # um
    area: float            # um2
    perimeter: float       # um
    capacitance: float     # fF


def _join_cards(text):
    cards = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and cards:
            cards[-1] += " " + stripped[1:].strip()
        else:
            cards.append(stripped)
    return cards


def _evaluate(expression, names):
    """Evaluate a model parameter expression of numbers, names and + - * / **"""
    functions = {"sqrt": math.sqrt, "ln": math.log, "exp": math.exp}

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp):
            left, right = walk(node.left), walk(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            for kind, operation in operations.items():
                if isinstance(node.op, kind):
                    return operation()
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in functions
                and len(node.args) == 1 and not node.keywords):
            return functions[node.func.id](walk(node.args[0]))
        raise ValueError(f"unsupported term {ast.dump(node)}")

    try:
        return walk(ast.parse(expression.strip().strip("'{}"), mode="eval"))
    except (SyntaxError, ValueError, ZeroDivisionError) as error:
        raise IslandError(f"cannot evaluate '{expression}': {error}") from error


def junction_terms(models=None):
    """Read the NWell-to-substrate area and perimeter terms from the kit's diode models"""
    if models is None:
        try:
            models = kit_root() / MODELS
        except KitError as error:
            raise IslandError(str(error)) from error
    models = Path(models)
    try:
        cards = _join_cards(models.read_text(encoding="utf-8", errors="replace"))
    except OSError as error:
        raise IslandError(f"cannot read kit models {models}: {error}") from error

    # Check the scaling of the instance
    if not any(JUNCTION_INSTANCE.match(card) for card in cards):
        raise IslandError(f"{models}: no doutcaparea instance scaled by area=mf*abus pj=mf*pbs, "
                          f"so the units of {JUNCTION_MODEL} are unknown")

    # Find the model card
    found = [card for card in cards if re.match(rf"\.model\s+{JUNCTION_MODEL}\s", card, re.IGNORECASE)]
    if len(found) != 1:
        raise IslandError(f"{models}: expected one .model {JUNCTION_MODEL}, found {len(found)}")
    parameters = {key.lower(): value for key, value in
                  re.findall(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s']+)", found[0])}

    # Take the terms and their grading
    terms = {}
    for key in ("cj", "mj", "vj", "cjsw", "mjsw", "php"):
        if key not in parameters:
            raise IslandError(f"{models}: {JUNCTION_MODEL} has no {key}")
        terms[key] = _evaluate(parameters[key], {"xds": PWELL_BLOCK})
        if not terms[key] > 0:
            raise IslandError(f"{models}: {JUNCTION_MODEL} {key} is {terms[key]}, not positive")

    # Grade both terms to the reverse bias as the diode model does
    area = terms["cj"] * (1 + REVERSE_BIAS / terms["vj"]) ** -terms["mj"]
    perimeter = terms["cjsw"] * (1 + REVERSE_BIAS / terms["php"]) ** -terms["mjsw"]
    return Junction(area=area * 1e15, perimeter=perimeter * 1e15,
                    source=f"{models} .model {JUNCTION_MODEL} at xd=0 and {REVERSE_BIAS} V reverse bias",
                    zero_bias=(terms["cj"] * 1e15, terms["cjsw"] * 1e15))


def read_layout(gds_path, cell):
    try:
        layout, top = edges.read_cell(gds_path, cell)
    except edges.EdgeError as error:
        raise IslandError(str(error)) from error

    # Flatten the cell so every net lives in one circuit
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


def find_islands(layout, top, junction, bulks=()):
    """Return the NWell islands of a flat cell with their nets and capacitance. An island whose net has no
    label takes the one PMOS bulk net of bulks that no labelled island has."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    # Take the drawn layers
    # Layout.layer adds an empty layer for one the GDS lacks, where find_layer would give None.
    def polygons(name):
        return extractor.make_polygon_layer(layout.layer(*LAYERS[name]), name)

    def texts(name):
        return extractor.make_text_layer(layout.layer(*LAYERS[name]), name)

    activ = polygons("Activ")
    poly = polygons("GatPoly")
    cont = polygons("Cont")
    metal1 = polygons("Metal1")
    via1 = polygons("Via1")
    metal2 = polygons("Metal2")
    implant = polygons("pSD")
    nwell = polygons("NWell")
    metal1_text = texts("Metal1.text")
    metal2_text = texts("Metal2.text")

    # Cut the channels out of Activ and find the N+ ties
    diffusion = activ - poly
    tie = (diffusion & nwell) - implant
    extractor.register(diffusion, "diffusion")
    extractor.register(tie, "tie")

    # Connect the stack
    for layer in (nwell, tie, diffusion, cont, metal1, via1, metal2):
        extractor.connect(layer)
    for lower, upper in ((nwell, tie), (tie, diffusion), (diffusion, cont), (cont, metal1),
                         (metal1, via1), (via1, metal2)):
        extractor.connect(lower, upper)
    extractor.connect(metal1, metal1_text)
    extractor.connect(metal2, metal2_text)
    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise IslandError(f"extraction gave no circuit {top.name}")

    # Collect each net's wells and labels
    unit = layout.dbu
    islands = []
    unlabelled = []
    for net in circuit.each_net():
        wells = extractor.shapes_of_net(net, nwell, True).merged()
        if wells.is_empty():
            continue
        labels = set()
        for layer in (metal1_text, metal2_text):
            shapes = db.Shapes()
            extractor.shapes_of_net(net, layer, True, shapes)
            labels.update(shape.text_string for shape in shapes.each() if shape.is_text())
        for well in wells.each():
            box = well.bbox()
            where = f"NWell island at ({box.left * unit:.3f}, {box.bottom * unit:.3f}) um of {top.name}"
            if "VDD" in labels:
                # A VDD well holds PMOS with their bulk on VDD; a load island never does
                if "VDD" in bulks:
                    continue
                raise IslandError(f"{where} is on the VDD net ({', '.join(sorted(labels))})")
            if not labels:
                unlabelled.append((where, well, box))
                continue
            if len(labels) > 1:
                raise IslandError(f"{where} is on a net with labels {', '.join(sorted(labels))}")
            name = next(iter(labels))
            if name in RAILS:
                raise IslandError(f"{where} is on the {name} net")
            islands.append((box.bottom, box.left, measure(name, well, box, unit, junction)))

    # Name an unlabelled island from the bulk of its load
    left = sorted(set(bulks) - set(RAILS) - {island.net for _, _, island in islands})
    for where, well, box in unlabelled:
        if len(unlabelled) != 1 or len(left) != 1:
            raise IslandError(f"{where} is on a net without a label, and the netlist's PMOS bulks leave "
                              f"{', '.join(left) or 'no net'} for {len(unlabelled)} such islands")
        islands.append((box.bottom, box.left, measure(left[0], well, box, unit, junction)))
    return [island for _, _, island in sorted(islands, key=lambda entry: entry[:2])]


def measure(name, well, box, unit, junction):
    area = well.area() * unit * unit
    perimeter = well.perimeter() * unit
    return Island(net=name, width=box.width() * unit, height=box.height() * unit, area=area,
                  perimeter=perimeter, capacitance=junction.area * area + junction.perimeter * perimeter)


def pmos_bulks(text, cell, path="netlist"):
    """Bulk nets of the cell's PMOS devices"""
    lines = text.splitlines()
    start, end = find_subcircuit(lines, cell, path)
    bulks = set()
    for card in _join_cards("\n".join(lines[start + 1:end])):
        words = card.split()
        if words[0][0].upper() in "XM" and any(word.lower() == "sg13_lv_pmos" for word in words):
            nodes = _nodes(card)
            if len(nodes) >= 4:
                bulks.add(nodes[3])
    return sorted(bulks)


def _nodes(card):
    """Net names a SPICE card connects"""
    words = card.split()
    kind = words[0][0].upper()
    positional = [word for word in words[1:] if "=" not in word]
    if kind == "X":
        return positional[:-1]
    if kind in "CRLDVIE":
        return positional[:2]
    if kind == "M":
        return positional[:4]
    return positional


def find_subcircuit(lines, cell, path):
    """Return (start, end) line indices of the cell's .subckt and .ends"""
    start = end = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if start is not None and end is None:
                raise IslandError(f"{path}: .subckt at line {index + 1} is nested in {cell}")
            if len(words) > 1 and words[1] == cell:
                if start is not None:
                    raise IslandError(f"{path}: subcircuit {cell} is defined twice")
                start = index
        elif keyword == ".ends" and start is not None and end is None:
            end = index
    if start is None:
        raise IslandError(f"{path}: no subcircuit {cell}")
    if end is None:
        raise IslandError(f"{path}: subcircuit {cell} has no .ends")
    return start, end


def annotate(text, cell, islands, path="netlist"):
    """Return the netlist text with one capacitor per island before the cell's .ends"""
    lines = text.splitlines(keepends=True)
    start, end = find_subcircuit(lines, cell, path)

    # Gather the subcircuit's nets and element names
    cards = _join_cards("".join(lines[start:end]))
    nets = set(cards[0].split()[2:])
    names = set()
    for card in cards[1:]:
        if card.startswith("."):
            continue
        names.add(card.split()[0].lower())
        nets.update(_nodes(card))
    nets = {net for net in nets if "=" not in net}
    for net in [GROUND] + [island.net for island in islands]:
        if net not in nets:
            raise IslandError(f"{path}: net {net} is not in subcircuit {cell}")

    # Name the capacitors
    counts = {}
    for island in islands:
        counts[island.net] = counts.get(island.net, 0) + 1
    seen = {}
    added = [f"* NWell island junction capacitance to substrate, added by {GENERATOR}\n"]
    for island in islands:
        seen[island.net] = seen.get(island.net, 0) + 1
        name = f"Cisland_{island.net}"
        if counts[island.net] > 1:
            name += f"_{seen[island.net]}"
        if name.lower() in names:
            raise IslandError(f"{path}: subcircuit {cell} already holds {name}")
        names.add(name.lower())
        added.append(f"{name} {island.net} {GROUND} {island.capacitance * 1e-15:.5g}\n")

    # Keep the line before .ends terminated
    if start < end and not lines[end - 1].endswith("\n"):
        lines[end - 1] += "\n"
    return "".join(lines[:end] + added + lines[end:])


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise IslandError(f"extracted netlist {path} not found")
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise IslandError(f"cannot read extracted netlist {path}: {error}") from error


def write_atomically(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def process(cell, gds_folder, extracted_folder, junction):
    """Return the islands of a cell and its annotated netlist text"""
    layout, top = read_layout(Path(gds_folder) / f"{cell}.gds", cell)
    netlist = Path(extracted_folder) / f"{cell}.spice"
    text = read_netlist(netlist)
    islands = find_islands(layout, top, junction, pmos_bulks(text, cell, netlist))
    if not islands:
        raise IslandError(f"{cell} has no NWell island")
    return islands, annotate(text, cell, islands, netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m itsal.scl.islands",
        description="Add the NWell island capacitance to the extracted netlists of source-coupled cells.")
    parser.add_argument("cells", nargs="+", help="cell names")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"), help="folder of CELL.gds")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"),
                        help="folder of the extracted CELL.spice")
    parser.add_argument("-o", "--output", default=str(ROOT / "build" / "extracted_scl"),
                        help="folder to write CELL.spice to")
    parser.add_argument("--models", help="kit diode models (default: diodes.lib of the kit)")
    args = parser.parse_args(argv)

    # Annotate every cell before writing any
    try:
        junction = junction_terms(args.models)
        print(f"{GENERATOR}: {junction.area:.5g} fF/um2 and {junction.perimeter:.5g} fF/um "
              f"from {junction.source}")
        results = {}
        for cell in args.cells:
            islands, text = process(cell, args.gds, args.extracted, junction)
            for island in islands:
                print(f"{cell} {island.net}: {island.width:.3f} x {island.height:.3f} um, "
                      f"{island.area:.4f} um2, {island.perimeter:.3f} um, {island.capacitance:.3f} fF")
            results[cell] = text
        for cell, text in results.items():
            write_atomically(Path(args.output) / f"{cell}.spice", text)
            print(f"{GENERATOR}: wrote {Path(args.output) / f'{cell}.spice'}")
    except (IslandError, OSError) as error:
        print(f"{GENERATOR}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
