"""Characterisation set-up: corners, cells and netlists"""

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from itsal import build
from itsal.char.logic import LogicError, parse, variables

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "itsal.limits.toml"
CONFIG = ROOT / "signoff" / "itsal.toml"
SUPPLIES = ("VDD", "VSS")

# Input slew (ns, 20-80 %) and load (fF) axes of the static tables
STATIC_SLEWS = (0.02, 0.1, 0.3, 0.7, 1.5)
STATIC_LOADS = (1.0, 3.0, 8.0, 18.0, 40.0)

# Kit cells characterised for the comparison table
REFERENCE = {
    "sg13g2_mux2_1": {"X": "(!S & A0) | (S & A1)"},
}


class CharError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Cell:
    name: str
    family: str
    netlist: Path
    ports: list
    functions: dict
    area: float
    inputs: list = field(default_factory=list)
    scl: object = None


def corners(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read corners from {path}: {error}") from error
    found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
             for c in data.get("corner", [])]
    if not found:
        raise CharError(f"{path} defines no corner")
    return found


def read_ports(netlist, cell):
    """Return the port list of the cell's subcircuit in an extracted netlist."""
    try:
        text = Path(netlist).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CharError(f"cannot read netlist {netlist}: {error}") from error
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CharError(f"{netlist}: no .subckt {cell}")
    if not re.search(r"^\.ends\b", text[match.end():], re.MULTILINE | re.IGNORECASE):
        raise CharError(f"{netlist}: .subckt {cell} has no .ends")
    ports = [word for word in match.group(1).split() if "=" not in word]
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise CharError(f"{netlist}: {cell} has no port {', '.join(missing)}")
    return ports


def lef_area(lef, cell):
    try:
        text = Path(lef).read_text()
    except OSError as error:
        raise CharError(f"cannot read LEF {lef}: {error}") from error
    macro = re.search(rf"MACRO\s+{re.escape(cell)}\b(.*?)END\s+{re.escape(cell)}\b", text, re.DOTALL)
    size = macro and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", macro.group(1))
    if not size:
        raise CharError(f"{lef}: no SIZE for {cell}")
    return round(float(size.group(1)) * float(size.group(2)), 4)


def kit_lef():
    from itsal.kit import kit_root
    return kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


def load_cell(name, extracted=ROOT / "build" / "extracted", lef_dir=ROOT / "build" / "lef", config=CONFIG):
    """Describe one cell from its generator (or the reference list) and its extracted netlist."""
    if name not in REFERENCE and getattr(build.load_generator(name), "FAMILY", "static") == "scl":
        from itsal.char import scl
        return scl.load_cell(name, lef_dir, config)
    if name in REFERENCE:
        functions, family, lef = REFERENCE[name], "reference", kit_lef()
    else:
        generator = build.load_generator(name)
        functions = getattr(generator, "FUNCTIONS", None)
        if functions is None:
            raise CharError(f"cells/{name}/{name}.py defines no FUNCTIONS")
        family, lef = getattr(generator, "FAMILY", "static"), Path(lef_dir) / f"{name}.lef"
    netlist = Path(extracted) / f"{name}.spice"
    if not functions:
        # A cell with no logic and no device (the tap) has nothing to simulate
        return Cell(name, "physical", netlist, list(SUPPLIES), {}, lef_area(lef, name), [])
    ports = read_ports(netlist, name)
    for output in functions:
        if output not in ports:
            raise CharError(f"{name}: output {output} is not a port of {netlist}")
    inputs = [port for port in ports if port not in functions and port not in SUPPLIES]
    try:
        for output, function in functions.items():
            unknown = variables(parse(function)) - set(inputs)
            if unknown:
                raise CharError(f"{name}: {output} = {function} uses {sorted(unknown)}, not inputs")
    except LogicError as error:
        raise CharError(f"{name}: {error}") from error
    return Cell(name, family, netlist, ports, dict(functions), lef_area(lef, name), inputs)


# Tables

def index_of(axis, value):
    for index, point in enumerate(axis):
        if abs(point - value) <= 1e-6 * max(1.0, abs(point)):
            return index
    raise CharError(f"value {value} is not on the axis {list(axis)}")


def grid(entry, direction, field, slews, loads):
    table = []
    for i in range(len(slews)):
        row = []
        for j in range(len(loads)):
            point = entry["points"].get((i, j), {})
            if direction not in point:
                raise CharError(f"missing {direction} result at slew {slews[i]} ns, load {loads[j]} fF")
            row.append(round(point[direction][field], 6))
        table.append(row)
    return table
