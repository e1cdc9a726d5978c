"""Comparison table of the MUX2 variants"""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

from itsal.char.setup import corners
from itsal.views.liberty import ViewError
from itsal.views.verilog import interpolate, operating_slew

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "block" / "every_cell.v"
SLEW = 0.1    # ns, static input pins
LOAD = 10.0   # fF
ROWS = [
    ("itsal_mux2_sd_1", "static CMOS, shared diffusion"),
    ("itsal_mux2_db_1", "static CMOS, diffusion break"),
    ("itsal_mux2tg_sd_1", "transmission gate, shared diffusion"),
    ("itsal_mux2tg_db_1", "transmission gate, diffusion break"),
    ("itsal_mux2scl_sd_1", "source-coupled, shared diffusion"),
    ("itsal_mux2scl_db_1", "source-coupled, diffusion break"),
    ("sg13g2_mux2_1", "kit cell, for reference"),
]
SCL_ROWS = {"itsal_mux2scl_sd_1", "itsal_mux2scl_db_1"}

# Source-coupled cells in the block netlist
SCL_GATES = ("itsal_mux2scl_", "itsal_bufscl_")
SCL_BIAS = "itsal_sclbias_"
INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\(", re.MULTILINE)


class TableError(Exception):
    pass


def scl_part(data):
    """The source-coupled object of a result, with every arc's pin a data or a control pin."""
    where = f"{data['cell']} at {data['corner']['name']}"
    scl = data.get("scl")
    if data.get("family") != "scl" or not isinstance(scl, dict):
        raise TableError(f"{where} is no source-coupled result with its scl object")
    try:
        if not scl["operating_slew"] > 0:
            raise TableError(f"{where}: operating slew {scl['operating_slew']} ns is not positive")
        pins = set(scl["data_pins"]) | set(scl["control_pins"])
        for arc in data["arcs"]:
            if arc["related"] not in pins:
                raise TableError(f"{where}: arc from {arc['related']}, which is no data or control pin")
        for key in ("iss", "fixture_current"):
            values = scl[key]
            if not values or len(values) != len(data["leakage"]) or not all(value > 0 for value in values):
                raise TableError(f"{where}: scl {key} holds no positive current for every leakage state")
    except (KeyError, TypeError) as error:
        raise TableError(f"{where}: the scl object is garbled ({error!r})") from error
    return scl


def figures(data):
    """Worst delay, mean energy per output transition and mean leakage at the table's point.

    Arcs from source-coupled data pins are read at the family's operating slew.
    """
    if not data["arcs"]:
        raise TableError(f"{data['cell']} has no arcs")
    if data.get("family") == "scl":
        scl_part(data)
    delays, energies = [], []
    try:
        for arc in data["arcs"]:
            slew = operating_slew(data, arc["related"])
            for table in ("cell_rise", "cell_fall"):
                delays.append(interpolate(arc["index_1"], arc["index_2"], arc[table], slew, LOAD))
            for table in ("rise_energy", "fall_energy"):
                energies.append(interpolate(arc["index_1"], arc["index_2"], arc[table], slew, LOAD))
    except ViewError as error:
        raise TableError(f"{data['cell']} at {data['corner']['name']}: {error}") from error
    return max(delays), sum(energies) / len(energies), data["cell_leakage"]


def scl_gates(netlist):
    """{cell: instances} of the source-coupled gates in a netlist with a single bias cell."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise TableError(f"cannot read the block netlist {netlist}: {error}") from error

    # Comments out, then instances by their cell
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", "", text)
    counts = {}
    for cell, _ in INSTANCE.findall(text):
        if cell.startswith(SCL_GATES + (SCL_BIAS,)):
            counts[cell] = counts.get(cell, 0) + 1

    bias = sum(count for cell, count in counts.items() if cell.startswith(SCL_BIAS))
    gates = {cell: count for cell, count in counts.items() if cell.startswith(SCL_GATES)}
    if bias != 1:
        raise TableError(f"{netlist} holds {bias} bias cells {SCL_BIAS}*, not one")
    if not gates:
        raise TableError(f"{netlist} holds no source-coupled gate")
    return gates


def load(char, corner, cell):
    path = Path(char) / corner / f"{cell}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from error


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def write(char, out, block=None, rows=ROWS, netlist=NETLIST):
    names = [corner.name for corner in corners()]
    results = {}
    for cell, _ in rows:
        for name in names:
            data = load(char, name, cell)
            if cell in SCL_ROWS:
                scl_part(data)
            elif data.get("family") == "scl":
                raise TableError(f"{cell} at {name} is a source-coupled result in a static row")
            results[(cell, name)] = data
    scl_cells = [cell for cell, _ in rows if cell in SCL_ROWS]

    lines = [
        ".. Generated by itsal.study.table from the characterisation and block results. Do not edit.",
        "",
        "MUX2 comparison",
        "===============",
        "",
        f"Each figure is read from the characterisation results of ``make liberty`` "
        f"(``itsal.char``) on the netlists that ``signoff extract`` writes. Delays of the static rows and "
        f"the kit's cell are the worst arc at {SLEW:g} ns input slew and {LOAD:g} fF load, interpolated "
        f"in the tables. Energy is the mean internal energy per output transition over all arcs at the "
        f"same point, without the load's CV². Leakage is the mean static power over all input states. The kit's "
        f"``sg13g2_mux2_1`` is extracted and characterised the same way at the library's own "
        f"corners, which are not the kit's.",
        "",
    ]
    if scl_cells:
        lines += scl_text(results, scl_cells, names)
    lines += [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - cell",
        "     - variant",
        "     - area (µm²)",
    ]
    for name in names:
        lines += [f"     - delay {name} (ns)", f"     - energy {name} (fJ)", f"     - leakage {name} (nW)"]
    for cell, variant in rows:
        row = [cell, variant, f"{results[(cell, names[0])]['area']:.2f}"]
        for name in names:
            delay, energy, leakage = figures(results[(cell, name)])
            row += [f"{delay:.3f}", f"{energy:.2f}", f"{leakage:.3g}"]
        lines.append(f"   * - ``{row[0]}``")
        lines += [f"     - {value}" for value in row[1:]]
    if scl_cells:
        lines += current_section(results, scl_cells, names, netlist)
    lines += ["", "The ngspice runs behind each row are listed below.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - cell"]
    lines += [f"     - runs {name}" for name in names]
    for cell, _ in rows:
        lines.append(f"   * - ``{cell}``")
        lines += [f"     - {results[(cell, name)]['runs']}" for name in names]
    lines += block_section(block) if block else ["", "Route violations, wirelength and pin access "
                                                  "join this table with the study blocks.", ""]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))


def scl_text(results, cells, names):
    """The slews of the source-coupled rows per corner, and what their energy and leakage hold."""
    slews = []
    for name in names:
        found = {results[(cell, name)]["scl"]["operating_slew"] for cell in cells}
        if len(found) != 1:
            raise TableError(f"the source-coupled rows have different operating slews at {name}")
        slews.append(f"{found.pop():g} ns at ``{name}``")
    controls = sorted({pin for cell in cells for pin in results[(cell, names[0])]["scl"]["control_pins"]})
    return [
        f"The source-coupled rows come from the same run on the netlists with one capacitor per NWell island "
        f"that ``make extract`` writes, each cell with the bias fixture of its entry in ``signoff/itsal.toml``. "
        f"They read each arc at its own input slew and {LOAD:g} fF. Arcs from their data "
        f"pins are read at the family's operating slew, the output slew of a loaded ``itsal_bufscl_1`` "
        f"stage, which is {words(slews)}. Arcs from their control pins "
        f"{words([f'``{pin}``' for pin in controls])} are read at {SLEW:g} ns at every corner. Their energies "
        f"follow the sign-off tool's definition, VDD's charge beyond its standing current less C·VDD²/2 for "
        f"each switching output, with each output carrying an equal share. Their tail current is constant, "
        f"so these energies are close to −C·VDD²/2 and negative. Their leakage is the static power of the "
        f"cell together with its bias fixture from every source.",
        "",
    ]


def current_section(results, cells, names, netlist):
    """Tail current and the bias cell's share per source-coupled gate of the block."""
    gates = scl_gates(netlist)
    count = sum(gates.values())
    served = words([f"{number} ``{cell}``" for cell, number in sorted(gates.items())])
    try:
        shown = Path(netlist).resolve().relative_to(ROOT)
    except ValueError:
        shown = Path(netlist)
    lines = [
        "",
        "Source-coupled currents",
        "-----------------------",
        "",
        f"I_SS is the mean tail current of a source-coupled row over its input states, from the same "
        f"characterisation run. The bias cell's current is the mean VDD current of the ``itsal_sclbias_1`` "
        f"in the row's fixture, IREF not counted. Its share is that current divided by the {count} "
        f"source-coupled gates that one bias cell serves in ``{shown}`` ({served}).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - cell",
    ]
    for name in names:
        lines += [f"     - I_SS {name} (nA)", f"     - bias cell {name} (nA)",
                  f"     - bias share {name} (nA)"]
    for cell in cells:
        lines.append(f"   * - ``{cell}``")
        for name in names:
            scl = results[(cell, name)]["scl"]
            iss = sum(scl["iss"]) / len(scl["iss"]) * 1e9
            bias = sum(scl["fixture_current"]) / len(scl["fixture_current"]) * 1e9
            lines += [f"     - {iss:.4g}", f"     - {bias:.4g}", f"     - {bias / count:.4g}"]
    return lines


def block_section(block):
    block = Path(block)
    try:
        figures = json.loads((block / "summary.json").read_text())
        with (block / "pin_access.csv").open() as handle:
            access = list(csv.DictReader(handle))
    except (OSError, json.JSONDecodeError) as error:
        raise TableError(f"cannot read the block results in {block}: {error}") from error
    if not access:
        raise TableError(f"{block / 'pin_access.csv'} holds no pin")
    lines = [
        "",
        "Block of every cell",
        "-------------------",
        "",
        f"The block ``every_cell`` (``block/every_cell.v``) was placed and routed by ``make block`` "
        f"(``flow/block.tcl`` on OpenROAD) in the run that wrote this file. It holds "
        f"{figures['written_instances']} written instances and {figures['placed_instances']} in all, "
        f"with taps, end cells and fill.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - detailed-route violations",
        "     - routed wirelength (µm)",
        "     - wirelength summed from the DEF segments (µm)",
        "     - flow time (s)",
        f"   * - {figures['violations']}",
        f"     - {figures['wirelength_router_um']}",
        f"     - {figures['wirelength_def_um']}",
        f"     - {figures['flow_seconds']:g}",
        "",
        "Access points per signal pin come from OpenROAD's ``pin_access`` on each cell placed alone "
        "(``flow/pin_access.tcl``), counted on the template's Via1 rows.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - cell",
        "     - pins",
        "     - least access points",
        "     - mean access points",
    ]
    cells = {}
    for row in access:
        cells.setdefault(row["cell"], []).append(int(row["openroad_access_rows"]))
    for cell, counts in sorted(cells.items()):
        lines += [f"   * - ``{cell}``", f"     - {len(counts)}", f"     - {min(counts)}",
                  f"     - {sum(counts) / len(counts):.1f}"]
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsal.study.table")
    parser.add_argument("--char", default="build/char")
    parser.add_argument("--block", help="results of make block and make access")
    parser.add_argument("-o", "--out", default="doc/study/table.rst")
    args = parser.parse_args(argv)
    try:
        write(args.char, args.out, args.block)
    except TableError as error:
        print(f"itsal.study.table: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
