"""Cell datasheets"""

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

from itsal.lef import LefError, read_ports
from itsal.views.liberty import ViewError, corner_names
from itsal.views.verilog import LOAD, SLEW, interpolate, operating_slew

DIRECTIONS = {"I": "input", "O": "output", "B": "supply"}
ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "itsal.toml"
SPEC_SUMMARY = "doc/study/scl_spec.rst"

# Source-coupled family
COMPLEMENT = "_N"
SCL_KEYS = ("operating_slew", "data_pins", "control_pins", "bias_pins", "input_levels", "output_levels",
            "swing_max", "iss", "fixture_current", "output_at_rest")
WINDOW_ROWS = ("scl_swing_min", "scl_swing_max")
AMPERES = {"p": "pA", "n": "nA", "u": "µA", "m": "mA"}


def load(char_dir, corner, cell):
    path = Path(char_dir) / corner / f"{cell}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ViewError(f"cannot read {path}: {error}") from error


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for number, row in enumerate([header] + rows):
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return lines + [""]


def figure(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ViewError(f"{where} is {value!r}, not a number")
    return float(value)


def figures(values, count, where):
    if not isinstance(values, list) or len(values) != count:
        raise ViewError(f"{where} holds no list of {count} values")
    return [figure(value, f"{where}[{index}]") for index, value in enumerate(values)]


def scl_part(result):
    """The source-coupled object of a result, checked against the result's pins and leakage states."""
    cell, corner = result["cell"], result["corner"]["name"]
    where = f"{cell} at {corner}"
    scl = result.get("scl")
    if not isinstance(scl, dict):
        raise ViewError(f"{where} is a source-coupled result without its scl object")
    missing = [key for key in SCL_KEYS if key not in scl]
    if missing:
        raise ViewError(f"{where}: the scl object has no {', '.join(missing)}")
    for key, kind in (("data_pins", list), ("control_pins", list), ("bias_pins", list), ("input_levels", dict),
                      ("output_levels", dict), ("output_at_rest", dict)):
        if not isinstance(scl[key], kind):
            raise ViewError(f"{where}: scl {key} is no {kind.__name__}")
    if figure(scl["operating_slew"], f"{where} operating_slew") <= 0:
        raise ViewError(f"{where}: operating slew {scl['operating_slew']} ns is not positive")
    pins = list(scl["data_pins"]) + list(scl["control_pins"])
    if sorted(pins) != sorted(result["inputs"]):
        raise ViewError(f"{where}: data and control pins {pins} are not the inputs {sorted(result['inputs'])}")
    for arc in result["arcs"]:
        if arc["related"] not in pins:
            raise ViewError(f"{where}: arc from {arc['related']}, which is no data or control pin")
    states = len(result["leakage"])
    for key in ("iss", "fixture_current"):
        if min(figures(scl[key], states, f"{where} {key}") or [0]) <= 0:
            raise ViewError(f"{where}: scl {key} holds no positive current for every leakage state")
    for output in result["outputs"]:
        figures(scl["output_at_rest"].get(output), states, f"{where} output_at_rest {output}")
        figures(scl["output_levels"].get(output), 2, f"{where} output_levels {output}")
    for pin in scl["data_pins"]:
        figures(scl["input_levels"].get(pin), 2, f"{where} input_levels {pin}")
    figure(scl["swing_max"], f"{where} swing_max")
    return scl


def output_pairs(result):
    pairs = [(output, output + COMPLEMENT) for output in result["outputs"]
             if output + COMPLEMENT in result["outputs"]]
    if not pairs:
        raise ViewError(f"{result['cell']} has no output with its complement")
    return pairs


def one_pair(levels, pins, where):
    """The single [low, high] pair that every pin shares."""
    found = {tuple(levels[pin]) for pin in pins}
    if len(found) != 1:
        raise ViewError(f"{where} are not one pair for every pin")
    return found.pop()


def window(result):
    """Least and greatest swing of the family's window in mV at the result's corner."""
    scl = result["scl"]
    vdd = result["corner"]["vdd"]
    low, _ = one_pair(scl["output_levels"], result["outputs"], f"{result['cell']} output levels")
    return 1000 * (vdd - low), 1000 * scl["swing_max"]


def amperes(text):
    """A current of the configuration (100n, 1u) in words."""
    text = str(text)
    try:
        return f"{float(text[:-1]):g} {AMPERES[text[-1]]}"
    except (KeyError, ValueError, IndexError) as error:
        raise ViewError(f"IREF {text!r} is no current with a p, n, u or m suffix") from error


def window_rows(config, least, greatest):
    """The conditions of the sign-off rows that check the window; they must state the same window."""
    try:
        spec = tomllib.loads(Path(config).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ViewError(f"cannot read {config}: {error}") from error
    rows = []
    for name in WINDOW_ROWS:
        found = [row for row in spec if row.get("name") == name]
        if len(found) != 1:
            raise ViewError(f"{config} has {len(found)} [[spec]] rows {name}, not one")
        rows.append(found[0])
    low, high = rows
    if low.get("unit") != "mV" or high.get("unit") != "mV":
        raise ViewError(f"{config}: {' and '.join(WINDOW_ROWS)} are not in mV")
    if not math.isclose(figure(low.get("min"), f"{config} {WINDOW_ROWS[0]} min"), least, abs_tol=1e-6):
        raise ViewError(f"{config}: {WINDOW_ROWS[0]} min {low.get('min')} mV is not the datasheet's least "
                        f"swing {least:g} mV")
    if not math.isclose(figure(high.get("max"), f"{config} {WINDOW_ROWS[1]} max"), greatest, abs_tol=1e-6):
        raise ViewError(f"{config}: {WINDOW_ROWS[1]} max {high.get('max')} mV is not the datasheet's greatest "
                        f"swing {greatest:g} mV")
    conditions = [(row.get("corners"), row.get("at", {}).get("temp"), row.get("at", {}).get("iref"),
                   row.get("samples")) for row in rows]
    if conditions[0] != conditions[1]:
        raise ViewError(f"{config}: {' and '.join(WINDOW_ROWS)} run at different conditions")
    corners, temps, irefs, samples = conditions[0]
    if not corners or not temps or not irefs or not samples:
        raise ViewError(f"{config}: {WINDOW_ROWS[0]} lacks its corners, temperatures, IREF ends or samples")
    return corners, temps, irefs, samples


def words(items):
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def scl_section(cell, results, config):
    """Tail current, bias current, leakage and swing at rest per corner, and the window's sign-off rows."""
    lines = ["Source-coupled operation", "------------------------", "",
             f"``{cell}`` is characterised with the fixture of its entry in ``signoff/itsal.toml``, an "
             f"``itsal_sclbias_1`` bias cell fed with IREF from a PMOS mirror. The tables give the tail current "
             f"I_SS, the bias cell's own VDD current without IREF, the leakage with the fixture and the swing "
             f"of each output pair at rest. Their first rows give the least and greatest value over the input "
             f"states of the leakage table. The last row gives the least and greatest swing the family's window "
             f"allows.", ""]
    windows = set()
    for result in results:
        scl = result["scl"]
        least, greatest = window(result)
        windows.add((round(least, 6), round(greatest, 6)))
        rows = [
            ["tail current I_SS (nA)"] + [f"{f(scl['iss']) * 1e9:.4g}" for f in (min, max)],
            ["bias cell current, IREF not counted (nA)"]
            + [f"{f(scl['fixture_current']) * 1e9:.4g}" for f in (min, max)],
            ["leakage with fixture (nW)"] + [f"{f(item['power'] for item in result['leakage']):.4g}"
                                             for f in (min, max)],
        ]
        for output, complement in output_pairs(result):
            swings = [abs(level - opposite) * 1000 for level, opposite in
                      zip(scl["output_at_rest"][output], scl["output_at_rest"][complement])]
            rows.append([f"swing at rest, ``{output}`` against ``{complement}`` (mV)",
                         f"{min(swings):.1f}", f"{max(swings):.1f}"])
        rows.append(["swing window (mV)", f"{least:.0f}", f"{greatest:.0f}"])
        name = result["corner"]["name"]
        lines += [name, "~" * len(name), ""]
        lines += table(["figure", "least", "greatest"], rows)
    if len(windows) != 1:
        raise ViewError(f"{cell}: the swing window differs between corners")
    least, greatest = windows.pop()
    corners, temps, irefs, samples = window_rows(config, least, greatest)
    temperatures = words(f"{temp:g}".replace("-", "−") for temp in temps)
    lines += [f"The swing in these tables is the nominal one of the characterisation run. The window of "
              f"{least:.0f} to {greatest:.0f} mV over the corners {words(f'``{c}``' for c in corners)}, at "
              f"{temperatures} °C, at both IREF ends ({words(amperes(iref) for iref in irefs)}) "
              f"and over {samples} mismatch samples is checked by the specification rows "
              f"``{WINDOW_ROWS[0]}`` and ``{WINDOW_ROWS[1]}`` of ``signoff run signoff/itsal.toml``, the run "
              f"that measures them. Their figures are in ``{SPEC_SUMMARY}``.", ""]
    return lines


def page(cell, results, ports, config=CONFIG):
    first = results[0]
    scl = first.get("family") == "scl"
    for result in results:
        if (result.get("family") == "scl") != scl:
            raise ViewError(f"{cell}: the corners disagree on the cell's family")
        if scl:
            scl_part(result)
    functions = ", ".join(f"{name} = {entry['function']}" for name, entry in first["outputs"].items())
    lines = [f".. Generated by itsal.views.datasheet from the characterisation results. Do not edit.", "",
             cell, "=" * len(cell), ""]
    if functions:
        lines.append(f"``{cell}`` computes {functions} (Liberty syntax).")
    else:
        lines.append(f"``{cell}`` holds no logic. It serves the row as a physical cell.")
    lines += ["", f"Its area is {first['area']:.2f} µm².", ""]
    for result in results:
        corner = result["corner"]["name"]
        netlist = result["netlist"] or "no netlist, the cell has no device"
        if scl:
            lines.append(f"Figures at ``{corner}`` come from the characterisation run ``make liberty`` on the "
                         f"netlist with one capacitor per NWell island that ``make extract`` writes "
                         f"(``{netlist}``), with {result['runs']} ngspice runs.")
        else:
            lines.append(f"Figures at ``{corner}`` come from the characterisation run ``make liberty`` on the "
                         f"netlist that ``signoff extract`` writes (``{netlist}``), with {result['runs']} "
                         f"ngspice runs.")
        lines.append("")

    # Pins
    rows = []
    for port, direction in ports:
        capacitances = []
        for result in results:
            entry = result["inputs"].get(port)
            capacitances.append(f"{entry['capacitance']:.3f}" if entry else "")
        levels = [level_of(first, port)] if scl else []
        rows.append([f"``{port}``", DIRECTIONS.get(direction, direction)] + levels + capacitances)
    lines += ["Pins", "----", ""]
    lines += table(["pin", "direction"] + (["levels"] if scl else [])
                   + [f"capacitance {r['corner']['name']} (fF)" for r in results], rows)
    if scl:
        lines += pin_levels_text(results)

    # Timing and energy at one point
    if first["arcs"]:
        lines += ["Timing", "------", ""]
        if scl:
            lines += timing_text(results)
        else:
            lines += [f"Delays, output slews and internal energies are read from the tables at {SLEW:g} ns "
                      f"input slew and {LOAD:g} fF load. Each is the slowest side state of its arc.", ""]
        for result in results:
            rows = []
            for arc in result["arcs"]:
                slew = operating_slew(result, arc["related"])
                values = [interpolate(arc["index_1"], arc["index_2"], arc[name], slew, LOAD)
                          for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                       "rise_energy", "fall_energy")]
                rows.append([f"``{arc['related']}`` to ``{arc['output']}``", arc["sense"]]
                            + ([f"{slew:g}"] if scl else []) + [f"{value:.3f}" for value in values])
            lines += [result["corner"]["name"], "~" * len(result["corner"]["name"]), ""]
            lines += table(["arc", "sense"] + (["input slew (ns)"] if scl else [])
                           + ["rise (ns)", "fall (ns)", "rise slew (ns)", "fall slew (ns)",
                              "rise energy (fJ)", "fall energy (fJ)"], rows)

    # Leakage
    lines += ["Leakage", "-------", ""]
    if scl:
        lines += ["Leakage of a source-coupled cell is the static power of the cell together with its bias "
                  "fixture, drawn from every source. It comes to about VDD·(I_SS + bias cell current + 2·IREF), "
                  "since the fixture's PMOS mirror draws IREF from VDD on both of its sides.", ""]
    rows = []
    states = [item["when"] for item in first["leakage"]]
    for number, state in enumerate(states):
        rows.append([f"``{state}``" if state else "any"]
                    + [f"{result['leakage'][number]['power']:.4g}" for result in results])
    rows.append(["mean"] + [f"{result['cell_leakage']:.4g}" for result in results])
    lines += table(["state"] + [f"{r['corner']['name']} (nW)" for r in results], rows)

    # Source-coupled operation
    if scl:
        lines += scl_section(cell, results, config)
    return lines


def level_of(result, port):
    scl = result["scl"]
    if port in scl["data_pins"] or port in result["outputs"]:
        return "reduced swing"
    if port in scl["control_pins"]:
        return "rail"
    if port in scl["bias_pins"]:
        return "bias"
    return ""


def pin_levels_text(results):
    first = results[0]["scl"]
    data, controls = first["data_pins"], first["control_pins"]
    spans = []
    for result in results:
        low, high = one_pair(result["scl"]["input_levels"], data, f"{result['cell']} input levels")
        spans.append(f"between {low:g} and {high:g} V at ``{result['corner']['name']}``")
    lines = [f"The data pins {words(f'``{pin}``' for pin in data)} and the outputs carry the reduced swing. "
             f"The characterisation drives the data pins {words(spans)}."]
    if controls:
        lines[-1] += (f" The control pins {words(f'``{pin}``' for pin in controls)} swing from rail to rail.")
    lines[-1] += f" {words(f'``{pin}``' for pin in first['bias_pins'])} take their bias from an ``itsal_sclbias_1`` cell."
    return lines + [""]


def timing_text(results):
    data = results[0]["scl"]["data_pins"]
    controls = results[0]["scl"]["control_pins"]
    slews = words(f"{result['scl']['operating_slew']:g} ns at ``{result['corner']['name']}``" for result in results)
    lines = [f"Delays, output slews and energies are read from the tables at {LOAD:g} fF load, each arc at its "
             f"own input slew, which its table row shows. Arcs from the data pins {words(f'``{p}``' for p in data)} "
             f"are read at the family's operating slew, the output slew of a loaded ``itsal_bufscl_1`` stage, "
             f"which is {slews}."]
    if controls:
        lines[-1] += (f" Arcs from the control pins {words(f'``{p}``' for p in controls)} are read at "
                      f"{SLEW:g} ns on the static slew axis.")
    lines[-1] += " Each figure is the slowest side state of its arc."
    lines += ["",
              "The energies follow the sign-off tool's definition. Each is VDD times the charge VDD delivers "
              "beyond its standing current, less C·VDD²/2 for each output that switches, and each output "
              "carries an equal share of the cell's energy. The tail current is constant, so the supply "
              "delivers almost no charge beyond I_SS and every entry is close to −C·VDD²/2 and negative.", ""]
    return lines


def write_datasheet(cell, char_dir, corners, cdl_path, out_path, config=CONFIG):
    results = [load(char_dir, corner, cell) for corner in corners]
    for result in results[1:]:
        if [item["when"] for item in result["leakage"]] != [item["when"] for item in results[0]["leakage"]]:
            raise ViewError(f"{cell}: leakage states differ between corners")
    try:
        ports = read_ports(cdl_path, cell)
    except LefError as error:
        raise ViewError(str(error)) from error
    text = "\n".join(page(cell, results, ports, config))
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsal.views.datasheet")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--char", required=True)
    parser.add_argument("-o", "--output", required=True, help="folder for <cell>.rst")
    args = parser.parse_args(argv)
    try:
        corners = corner_names()
        for cell in args.cells:
            write_datasheet(cell, args.char, corners, ROOT / "cells" / cell / f"{cell}.cdl",
                            Path(args.output) / f"{cell}.rst")
            print(f"datasheet {cell}", flush=True)
    except ViewError as error:
        print(f"itsal.views.datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
