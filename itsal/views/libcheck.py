"""Liberty check against the characterisation results"""

import argparse
import json
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

from itsal.build import cell_names

DIGITS = 6
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ENERGY_TABLES = (("rise_power", "rise_energy"), ("fall_power", "fall_energy"))
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
SUPPLIES = {"VDD": "primary_power", "VSS": "primary_ground"}
COUNTS = (
    "cells", "pins", "arcs", "delay tables", "delay entries", "energy tables", "energy entries",
    "axis values", "capacitances", "leakage values", "other figures",
)

# Attributes and groups each group may hold, as the writer emits them
TABLE = ({"index_1", "index_2", "values"}, set())
TEMPLATE = ({"variable_1", "variable_2", "index_1", "index_2"}, set())
GROUPS = {
    "library": (
        {
            "technology", "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
            "capacitive_load_unit", "pulling_resistance_unit", "input_threshold_pct_rise",
            "output_threshold_pct_rise", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
            "input_threshold_pct_fall", "output_threshold_pct_fall", "slew_lower_threshold_pct_fall",
            "slew_upper_threshold_pct_fall", "slew_derate_from_library", "nom_process", "nom_voltage",
            "nom_temperature", "default_operating_conditions", "voltage_map",
        },
        {"operating_conditions", "lu_table_template", "power_lut_template", "cell", "input_voltage", "output_voltage"},
    ),
    "input_voltage": ({"vil", "vih", "vimin", "vimax"}, set()),
    "output_voltage": ({"vol", "voh", "vomin", "vomax"}, set()),
    "operating_conditions": ({"process", "voltage", "temperature"}, set()),
    "lu_table_template": TEMPLATE,
    "power_lut_template": TEMPLATE,
    "cell": ({"area", "dont_touch", "dont_use", "cell_leakage_power"}, {"leakage_power", "pg_pin", "pin"}),
    "leakage_power": ({"when", "value"}, set()),
    "pg_pin": ({"pg_type", "voltage_name"}, set()),
    "pin": (
        {"direction", "function", "related_power_pin", "related_ground_pin", "max_capacitance", *CAPACITANCES,
         "input_voltage", "output_voltage"},
        {"timing", "internal_power"},
    ),
    "timing": ({"related_pin", "timing_sense", "timing_type"}, set(DELAY_TABLES)),
    "internal_power": ({"related_pin"}, {"rise_power", "fall_power"}),
    **{name: TABLE for name in DELAY_TABLES},
    **{name: TABLE for name, _ in ENERGY_TABLES},
}
# Level groups of source-coupled data pins and of control pins driven at the rails
SCL_LEVELS = "scl_swing"
RAIL_LEVELS = "rail"
COMPLEX = {"technology", "capacitive_load_unit", "voltage_map", "index_1", "index_2"}
REPEATED = {"voltage_map"}

# Units and thresholds the characteriser measures in: ns, V, fF, nW, fJ, delay at 50 %, slew 20 to 80 %
DEFINITIONS = {
    "time_unit": '"1ns"',
    "voltage_unit": '"1V"',
    "leakage_power_unit": '"1nW"',
    "capacitive_load_unit": "1,ff",
    "input_threshold_pct_rise": "50",
    "output_threshold_pct_rise": "50",
    "input_threshold_pct_fall": "50",
    "output_threshold_pct_fall": "50",
    "slew_lower_threshold_pct_rise": "20",
    "slew_upper_threshold_pct_rise": "80",
    "slew_lower_threshold_pct_fall": "20",
    "slew_upper_threshold_pct_fall": "80",
    "slew_derate_from_library": "1",
}
VARIABLES = {
    "lu_table_template": ("input_net_transition", "total_output_net_capacitance"),
    "power_lut_template": ("input_transition_time", "total_output_net_capacitance"),
}

COMMENT = re.compile(r"/\*.*\*/")
OPEN = re.compile(r"([A-Za-z_]\w*)\s*\(([^()]*)\)\s*\{")
SIMPLE = re.compile(r'([A-Za-z_]\w*)\s*:\s*("[^"]*"|[^";\s][^";]*?)\s*;')
COMPLEX_LINE = re.compile(r"([A-Za-z_]\w*)\s*\(([^();]+)\)\s*;")
VALUES = re.compile(r"values\s*\(\s*\\")
ROW = re.compile(r'"([^"]*)"\s*(,?)\s*\\')
END_VALUES = re.compile(r"\)\s*;")
CLOSE = re.compile(r"\}")
QUOTED = re.compile(r'"([^"]*)"')
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")

Attribute = namedtuple("Attribute", "value line")


class CheckError(Exception):
    pass


class Group:
    def __init__(self, kind, argument, line):
        self.kind = kind
        self.argument = argument
        self.line = line
        self.attributes = {}
        self.groups = []

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


# Liberty reader

def _numbers(text, where):
    values = []
    for item in text.split(","):
        item = item.strip()
        if not NUMBER.fullmatch(item):
            raise CheckError(f"{where}: '{item}' is not a number")
        values.append(float(item))
    return values


def _quoted_numbers(text, where):
    match = QUOTED.fullmatch(text.strip())
    if match is None:
        raise CheckError(f"{where}: expected a quoted list of numbers, found {text.strip()}")
    return _numbers(match[1], where)


def _add(group, name, value, form, where, line):
    if name not in GROUPS[group.kind][0]:
        raise CheckError(f"{where}: {group.kind} group may not hold attribute {name}")
    if (form == "complex") != (name in COMPLEX):
        raise CheckError(f"{where}: {name} is written as a {form} attribute")
    if name in ("index_1", "index_2"):
        value = _quoted_numbers(value, where)
    attribute = Attribute(value, line)
    if name in REPEATED:
        group.attributes.setdefault(name, []).append(attribute)
    elif name in group.attributes:
        raise CheckError(f"{where}: {group.kind} ({group.argument}) has a second {name}")
    else:
        group.attributes[name] = attribute


def read_liberty(path):
    """Read a library as the Liberty writer emits it; any other line is an error."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError as error:
        raise CheckError(f"Liberty file {path} not found") from error
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read Liberty file {path}: {error}") from error

    library = None
    stack = []
    rows = None
    values_line = 0
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        body = line.strip()

        # Read the rows of an open values block
        if rows is not None:
            match = ROW.fullmatch(body)
            if match:
                if rows and not rows[-1][1]:
                    raise CheckError(f"{where}: row after a row without a comma")
                rows.append((_numbers(match[1], where), match[2] == ","))
                continue
            if END_VALUES.fullmatch(body):
                if not rows:
                    raise CheckError(f"{where}: values block without a row")
                if rows[-1][1]:
                    raise CheckError(f"{where}: last row ends with a comma")
                _add(stack[-1], "values", [row for row, _ in rows], "simple", where, values_line)
                rows = None
                continue
            raise CheckError(f"{where}: unparsed line in a values block: {body!r}")

        # Read the header and the library group
        if not stack:
            if library is None and COMMENT.fullmatch(body):
                continue
            match = OPEN.fullmatch(body)
            if library is None and match and match[1] == "library":
                library = Group("library", match[2].strip(), number)
                stack.append(library)
                continue
            raise CheckError(f"{where}: unparsed line outside the library group: {body!r}")

        # Read groups and attributes
        group = stack[-1]
        if CLOSE.fullmatch(body):
            stack.pop()
            continue
        match = OPEN.fullmatch(body)
        if match:
            kind = match[1]
            if kind not in GROUPS[group.kind][1]:
                raise CheckError(f"{where}: {group.kind} group may not hold a {kind} group")
            child = Group(kind, match[2].strip(), number)
            group.groups.append(child)
            stack.append(child)
            continue
        if VALUES.fullmatch(body):
            if "values" not in GROUPS[group.kind][0]:
                raise CheckError(f"{where}: {group.kind} group may not hold values")
            rows = []
            values_line = number
            continue
        match = SIMPLE.fullmatch(body)
        if match:
            _add(group, match[1], match[2], "simple", where, number)
            continue
        match = COMPLEX_LINE.fullmatch(body)
        if match:
            _add(group, match[1], match[2], "complex", where, number)
            continue
        raise CheckError(f"{where}: unparsed line: {body!r}")

    if rows is not None or stack:
        raise CheckError(f"{path}: ends inside a {stack[-1].kind if stack else 'values'} group")
    if library is None:
        raise CheckError(f"{path}: no library group")
    return library


# Characterisation results

def read_result(path):
    """Read one characterisation result as it stands, without the writer's reader."""
    path = Path(path)
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError as error:
        raise CheckError(f"characterisation result {path} not found") from error
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"cannot read characterisation result {path}: {error}") from error
    if not isinstance(data, dict):
        raise CheckError(f"{path} is not an object")
    return data


def _field(data, key, where, kind=None):
    if not isinstance(data, dict) or key not in data:
        raise CheckError(f"{where} has no '{key}'")
    value = data[key]
    if kind is not None and not isinstance(value, kind):
        raise CheckError(f"{where} '{key}' is not a {kind.__name__}")
    return value


def _figure(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{where} is {json.dumps(value)}, not a finite number")
    return float(value)


def _figures(values, where):
    if not isinstance(values, list):
        raise CheckError(f"{where} is not a list")
    return [_figure(value, f"{where}[{n}]") for n, value in enumerate(values)]


def _grid(rows, where):
    if not isinstance(rows, list):
        raise CheckError(f"{where} is not a list of rows")
    return [_figures(row, f"{where}[{n}]") for n, row in enumerate(rows)]


def tolerance(value):
    """Return half a unit in the sixth significant digit of a value, the most the writer's rounding moves it."""
    if value == 0:
        return 0.0
    size = abs(value)
    exponent = math.floor(math.log10(size))
    if 10.0 ** exponent > size:
        exponent -= 1
    elif 10.0 ** (exponent + 1) <= size:
        exponent += 1

    # A part in 1e9 on top covers the binary form of both numbers, nothing more
    return 0.5 * 10.0 ** (exponent - DIGITS + 1) * (1 + 1e-9)


# Comparison

class Report:
    def __init__(self, library, corner):
        self.library = library
        self.corner = corner
        self.counts = dict.fromkeys(COUNTS, 0)
        self.problems = []

    def summary(self):
        counts = ", ".join(f"{self.counts[name]} {name}" for name in COUNTS)
        return f"{self.library} at {self.corner}: {counts}"


class _Check:
    def __init__(self, path, report, templates):
        self.path = path
        self.report = report
        self.templates = templates
        self.used = set()

    def problem(self, line, text):
        self.report.problems.append(f"{self.path}:{line}: {text}")

    def attribute(self, group, name, where):
        attribute = group.attributes.get(name)
        if attribute is None:
            self.problem(group.line, f"{where} has no {name}")
        return attribute

    def text(self, group, name, where, quoted=False):
        attribute = self.attribute(group, name, where)
        if attribute is None:
            return None
        if not quoted:
            return attribute.value
        match = QUOTED.fullmatch(attribute.value)
        if match is None:
            raise CheckError(f"{self.path}:{attribute.line}: {where} {name} is not quoted: {attribute.value}")
        return match[1]

    def expect(self, group, name, expected, where):
        found = self.text(group, name, where)
        if found is not None and found != expected:
            self.problem(group.attributes[name].line, f"{where} {name} is {found}, expected {expected}")

    def compare(self, found, expected, where, line, count):
        self.report.counts[count] += 1
        if abs(found - expected) > tolerance(expected):
            self.problem(line, f"{where} is {found:.7g} in the library, characterised {expected:.7g}")

    def reading(self, attribute, where):
        if not NUMBER.fullmatch(attribute.value):
            raise CheckError(f"{self.path}:{attribute.line}: {where} '{attribute.value}' is not a number")
        return float(attribute.value)

    def figure(self, group, name, expected, where, count):
        attribute = self.attribute(group, name, where)
        if attribute is not None:
            value = self.reading(attribute, f"{where} {name}")
            self.compare(value, expected, f"{where} {name}", attribute.line, count)

    def series(self, found, expected, where, line, count):
        if len(found) != len(expected):
            self.problem(line, f"{where} has {len(found)} values, characterised {len(expected)}")
        for position, (value, wanted) in enumerate(zip(found, expected)):
            self.compare(value, wanted, f"{where}[{position}]", line, count)

    def unique(self, groups, key, where, kind):
        found = {}
        for group in groups:
            name = key(group)
            if name in found:
                self.problem(group.line, f"{where} has a second {kind} {name}")
            else:
                found[name] = group
        return found

    def table(self, parent, name, template_kind, axes, expected, where, count):
        groups = parent.children(name)
        if not groups:
            self.problem(parent.line, f"{where} has no {name} table")
            return
        if len(groups) > 1:
            self.problem(groups[1].line, f"{where} has a second {name} table")
        group = groups[0]
        where = f"{where} {name}"
        self.report.counts[f"{count} tables"] += 1

        # Compare the template's axes and the table's own
        template = self.templates.get((template_kind, group.argument))
        if template is None:
            self.problem(group.line, f"{where} refers to {group.argument}, not a {template_kind}")
        else:
            self.used.add((template_kind, group.argument))
        for axis, wanted in zip(("index_1", "index_2"), axes):
            if template is not None and axis in template.attributes:
                found = template.attributes[axis]
                self.series(found.value, wanted, f"{where} template {group.argument} {axis}", found.line,
                            "axis values")
            attribute = self.attribute(group, axis, where)
            if attribute is not None:
                self.series(attribute.value, wanted, f"{where} {axis}", attribute.line, "axis values")

        # Compare every entry
        values = self.attribute(group, "values", where)
        if values is None:
            return
        rows = values.value
        if len(rows) != len(expected):
            self.problem(values.line, f"{where} has {len(rows)} rows, characterised {len(expected)}")
        for row_number, (row, wanted) in enumerate(zip(rows, expected)):
            line = values.line + 1 + row_number
            if len(row) != len(wanted):
                self.problem(line, f"{where} row {row_number} has {len(row)} values, characterised {len(wanted)}")
            for column, (value, target) in enumerate(zip(row, wanted)):
                self.compare(value, target, f"{where}[{row_number}][{column}]", line, f"{count} entries")

    def related(self, group, kind, arcs, where):
        found = {}
        for member in group.children(kind):
            related = self.text(member, "related_pin", f"{where} {kind} group", quoted=True)
            if related is None:
                continue
            if related in found:
                self.problem(member.line, f"{where} has a second {kind} group from {related}")
            elif related not in arcs:
                self.problem(member.line, f"{where} has a {kind} group from {related}, not a characterised arc")
            else:
                found[related] = member
        return found

    def output(self, pin, group, attributes, arcs, where):
        self.expect(group, "direction", "output", where)
        function = _field(attributes, "function", f"characterised output {pin}", str)
        found = self.text(group, "function", where, quoted=True)
        if found is not None and found != function.strip():
            self.problem(group.attributes["function"].line,
                         f"{where} function is \"{found}\", characterised \"{function.strip()}\"")
        for name in CAPACITANCES:
            if name in group.attributes:
                self.problem(group.attributes[name].line, f"{where} is an output but has {name}")

        # Compare the load limit, the smallest last load of the pin's arcs
        if arcs:
            limit = min(arc["index_2"][-1] for arc in arcs.values())
            self.figure(group, "max_capacitance", limit, where, "other figures")
        elif "max_capacitance" in group.attributes:
            self.problem(group.attributes["max_capacitance"].line, f"{where} has no arc but a max_capacitance")

        # Compare every arc and its tables
        timings = self.related(group, "timing", arcs, where)
        powers = self.related(group, "internal_power", arcs, where)
        for related, arc in arcs.items():
            label = f"{where} arc {related}"
            timing = timings.get(related)
            power = powers.get(related)
            self.report.counts["arcs"] += 1
            if timing is None:
                self.problem(group.line, f"{label} has no timing group")
            else:
                self.expect(timing, "timing_sense", arc["sense"], label)
                self.expect(timing, "timing_type", "combinational", label)
                for name in DELAY_TABLES:
                    self.table(timing, name, "lu_table_template", arc["axes"], arc[name], label, "delay")
            if power is None:
                self.problem(group.line, f"{label} has no internal_power group")
            else:
                for name, key in ENERGY_TABLES:
                    self.table(power, name, "power_lut_template", arc["axes"], arc[key], label, "energy")

    def cell(self, group, result, where):
        name = group.argument
        self.report.counts["cells"] += 1
        self.figure(group, "area", _figure(_field(result, "area", where), f"{where} area"), name, "other figures")

        # Compare leakage, in total and per state
        self.figure(group, "cell_leakage_power", _figure(_field(result, "cell_leakage", where),
                                                         f"{where} cell_leakage"), name, "leakage values")
        states = {}
        for number, entry in enumerate(_field(result, "leakage", where, list)):
            label = f"{where} leakage[{number}]"
            when = _field(entry, "when", label, str).strip()
            if when in states:
                raise CheckError(f"{label} repeats the state \"{when}\"")
            states[when] = _figure(_field(entry, "power", label), f"{label} power")
        found = self.unique(
            group.children("leakage_power"),
            lambda state: self.text(state, "when", name, quoted=True) if "when" in state.attributes else "",
            name, "leakage_power when",
        )
        for when, power in states.items():
            label = f"{name} leakage_power when \"{when}\"" if when else f"{name} leakage_power"
            if when not in found:
                self.problem(group.line, f"{label} is missing")
            else:
                self.figure(found[when], "value", power, label, "leakage values")
        for when in sorted(set(found) - set(states)):
            self.problem(found[when].line, f"{name} has leakage_power when \"{when}\", which is not characterised")

        # Check the supply pins
        supplies = self.unique(group.children("pg_pin"), lambda pin: pin.argument, name, "pg_pin")
        for supply, kind in SUPPLIES.items():
            if supply not in supplies:
                self.problem(group.line, f"{name} has no pg_pin {supply}")
            else:
                self.expect(supplies[supply], "pg_type", kind, f"{name} pg_pin {supply}")
        for supply in sorted(set(supplies) - set(SUPPLIES)):
            self.problem(supplies[supply].line, f"{name} has pg_pin {supply}, not a supply")

        # Gather the characterised pins and arcs
        inputs = _field(result, "inputs", where, dict)
        outputs = _field(result, "outputs", where, dict)
        arcs = {pin: {} for pin in outputs}
        for number, arc in enumerate(_field(result, "arcs", where, list)):
            label = f"{where} arc {number}"
            output = _field(arc, "output", label, str)
            related = _field(arc, "related", label, str)
            if output not in arcs:
                raise CheckError(f"{label} drives {output}, which is not a characterised output")
            if related in arcs[output]:
                raise CheckError(f"{where} has two arcs from {related} to {output}")
            axes = (_figures(_field(arc, "index_1", label), f"{label} index_1"),
                    _figures(_field(arc, "index_2", label), f"{label} index_2"))
            if not axes[1]:
                raise CheckError(f"{label} index_2 is empty")
            arcs[output][related] = {
                "sense": _field(arc, "sense", label, str),
                "axes": axes,
                "index_2": axes[1],
                **{key: _grid(_field(arc, key, label), f"{label} {key}") for key in DELAY_TABLES},
                **{key: _grid(_field(arc, key, label), f"{label} {key}") for _, key in ENERGY_TABLES},
            }

        # Compare every pin
        pins = self.unique(group.children("pin"), lambda pin: pin.argument, name, "pin")
        bias = bias_pins(result, where)
        for pin in [*inputs, *outputs, *bias]:
            if pin not in pins:
                self.problem(group.line, f"{name} has no pin {pin}")
        for pin in sorted(set(pins) - set(inputs) - set(outputs) - set(bias)):
            self.problem(pins[pin].line, f"{name} has pin {pin}, which is not characterised")
        for pin in bias:
            if pin in pins:
                self.expect(pins[pin], "direction", "input", f"{name} bias pin {pin}")
                extra = sorted(set(pins[pin].attributes) - {"direction", "related_power_pin", "related_ground_pin"})
                for key in extra:
                    self.problem(pins[pin].attributes[key].line, f"{name} bias pin {pin} has {key}")
                for child in pins[pin].groups:
                    self.problem(child.line, f"{name} bias pin {pin} has a {child.kind} group")
        levels = pin_levels(result, where)
        for pin, group in levels.items():
            if pin in pins:
                kind = "output_voltage" if pin in outputs else "input_voltage"
                self.expect(pins[pin], kind, group, f"{name} pin {pin}")
        for pin in sorted(set(pins) - set(levels)):
            for kind in ("input_voltage", "output_voltage"):
                if kind in pins[pin].attributes:
                    self.problem(pins[pin].attributes[kind].line, f"{name} pin {pin} has {kind}, but is a full-swing pin")
        for pin, caps in inputs.items():
            if pin not in pins:
                continue
            self.report.counts["pins"] += 1
            label = f"{name} pin {pin}"
            self.expect(pins[pin], "direction", "input", label)
            for kind in CAPACITANCES:
                expected = _figure(_field(caps, kind, f"{where} input {pin}"), f"{where} input {pin} {kind}")
                self.figure(pins[pin], kind, expected, label, "capacitances")
            for extra in ("function", "max_capacitance"):
                if extra in pins[pin].attributes:
                    self.problem(pins[pin].attributes[extra].line, f"{label} is an input but has {extra}")
            for extra in pins[pin].groups:
                self.problem(extra.line, f"{label} is an input but has a {extra.kind} group")
        for pin, attributes in outputs.items():
            if pin in pins:
                self.report.counts["pins"] += 1
                self.output(pin, pins[pin], attributes, arcs[pin], f"{name} pin {pin}")


def pin_levels(result, where):
    """{pin: its level group} of a source-coupled result; empty for full-swing cells."""
    if result.get("family") != "scl":
        return {}
    scl = _field(result, "scl", where, dict)
    found = {pin: SCL_LEVELS for pin in _field(scl, "data_pins", f"{where} scl", list)}
    found |= {pin: RAIL_LEVELS for pin in _field(scl, "control_pins", f"{where} scl", list)}
    found |= {pin: SCL_LEVELS for pin in _field(result, "outputs", where, dict)}
    return found


def bias_pins(result, where):
    """The bias pins of a source-coupled result; none for full-swing cells."""
    if result.get("family") != "scl":
        return []
    return _field(_field(result, "scl", where, dict), "bias_pins", f"{where} scl", list)


def level_groups(result, where):
    """{(group kind, name): {attribute: volts}} that a source-coupled result needs in its library."""
    scl = _field(result, "scl", where, dict)
    vdd = _figure(_field(_field(result, "corner", where, dict), "vdd", f"{where} corner"), f"{where} vdd")
    stated = {tuple(_figures(levels, f"{where} scl output_levels"))
              for levels in _field(scl, "output_levels", f"{where} scl", dict).values()}
    if len(stated) != 1:
        raise CheckError(f"{where} scl output_levels are not one pair for every output")
    low, high = stated.pop()
    swing_max = _figure(_field(scl, "swing_max", f"{where} scl"), f"{where} scl swing_max")
    return {
        ("input_voltage", SCL_LEVELS): {"vil": low, "vih": high, "vimin": 0.0, "vimax": vdd},
        ("output_voltage", SCL_LEVELS): {"vol": low, "voh": high, "vomin": vdd - swing_max, "vomax": vdd},
        ("input_voltage", RAIL_LEVELS): {"vil": 0.0, "vih": vdd, "vimin": 0.0, "vimax": vdd},
    }


def _levels(check, library, results):
    """Compare the library's level groups with every source-coupled result."""
    wanted = {}
    for where, result in results:
        if result.get("family") != "scl":
            continue
        for key, figures in level_groups(result, where).items():
            if key in wanted and wanted[key] != figures:
                check.problem(library.line, f"{where} needs other {key[0]} {key[1]} levels than another cell")
            wanted[key] = figures
    found = {}
    for kind in ("input_voltage", "output_voltage"):
        for group in library.children(kind):
            if (kind, group.argument) in found:
                check.problem(group.line, f"library has a second {kind} {group.argument}")
            found[(kind, group.argument)] = group
    for key in sorted(set(found) - set(wanted)):
        check.problem(found[key].line, f"library has {key[0]} {key[1]}, which no characterised cell uses")
    for key, figures in wanted.items():
        if key not in found:
            check.problem(library.line, f"library has no {key[0]} {key[1]}")
            continue
        for name, value in figures.items():
            check.figure(found[key], name, value, f"{key[0]} {key[1]}", "other figures")


def _definitions(check, library):
    for name, expected in DEFINITIONS.items():
        attribute = check.attribute(library, name, "library")
        if attribute is None:
            continue
        found = re.sub(r"\s+", "", attribute.value)
        if found != expected and not (NUMBER.fullmatch(found) and float(found) == float(expected)):
            check.problem(attribute.line, f"library {name} is {attribute.value}, the characteriser uses {expected}")


def _templates(check, library):
    templates = {}
    for kind, variables in VARIABLES.items():
        for group in library.children(kind):
            if (kind, group.argument) in templates:
                check.problem(group.line, f"second {kind} {group.argument}")
                continue
            templates[(kind, group.argument)] = group
            for name, expected in zip(("variable_1", "variable_2"), variables):
                check.expect(group, name, expected, f"{kind} {group.argument}")
            for axis in ("index_1", "index_2"):
                check.attribute(group, axis, f"{kind} {group.argument}")
    return templates


def _corner_figures(check, library, corner):
    """Return the library's supply and temperature figures as (name, value, line, quantity)."""
    figures = []
    for name, quantity in (("nom_voltage", "vdd"), ("nom_temperature", "temp")):
        attribute = check.attribute(library, name, "library")
        if attribute is not None:
            figures.append((f"library {name}", check.reading(attribute, f"library {name}"), attribute.line, quantity))

    # Read the operating conditions of the corner
    conditions = check.unique(library.children("operating_conditions"), lambda group: group.argument,
                              "library", "operating_conditions")
    for name in sorted(set(conditions) - {corner}):
        check.problem(conditions[name].line, f"library has operating_conditions {name}, not {corner}")
    if corner not in conditions:
        check.problem(library.line, f"library has no operating_conditions {corner}")
    else:
        for name, quantity in (("voltage", "vdd"), ("temperature", "temp")):
            attribute = check.attribute(conditions[corner], name, f"operating_conditions {corner}")
            if attribute is not None:
                where = f"operating_conditions {corner} {name}"
                figures.append((where, check.reading(attribute, where), attribute.line, quantity))

    # Read the supply voltages
    maps = {}
    for attribute in library.attributes.get("voltage_map", []):
        supply, _, value = attribute.value.partition(",")
        supply = supply.strip()
        if supply in maps:
            check.problem(attribute.line, f"library has a second voltage_map for {supply}")
            continue
        maps[supply] = attribute._replace(value=value.strip())
    for supply in sorted(set(maps) - set(SUPPLIES)):
        check.problem(maps[supply].line, f"library has a voltage_map for {supply}, not a supply")
    for supply, quantity in (("VDD", "vdd"), ("VSS", "zero")):
        if supply not in maps:
            check.problem(library.line, f"library has no voltage_map for {supply}")
        else:
            where = f"voltage_map {supply}"
            figures.append((where, check.reading(maps[supply], where), maps[supply].line, quantity))
    return figures


def check_library(char_dir, lib_path, corner, cells):
    """Compare every figure of a Liberty file with the characterisation results it was written from."""
    if not cells:
        raise CheckError("no cells to check")
    library = read_liberty(lib_path)
    report = Report(library.argument, corner)
    check = _Check(Path(lib_path), report, {})

    # Check the library's name, units and templates
    if library.argument != f"itsal_{corner}":
        check.problem(library.line, f"library is {library.argument}, not itsal_{corner}")
    default = check.text(library, "default_operating_conditions", "library")
    if default is not None and default != corner:
        check.problem(library.attributes["default_operating_conditions"].line,
                      f"library default_operating_conditions is {default}, not {corner}")
    _definitions(check, library)
    check.templates = _templates(check, library)
    figures = _corner_figures(check, library, corner)

    # Match the library's cells with the list
    groups = check.unique(library.children("cell"), lambda group: group.argument, "library", "cell")
    for name in sorted(set(cells) - set(groups)):
        check.problem(library.line, f"library has no cell {name}")
    for name in sorted(set(groups) - set(cells)):
        check.problem(groups[name].line, f"library holds cell {name}, which is not in the cell list")

    # Compare each cell with its result
    results = []
    for name in sorted(groups):
        path = Path(char_dir) / corner / f"{name}.json"
        result = read_result(path)
        results.append((str(path), result))
        if result.get("cell") != name:
            raise CheckError(f"{path} holds cell {result.get('cell')}, not {name}")
        found = _field(_field(result, "corner", str(path), dict), "name", f"{path} corner", str)
        if found != corner:
            raise CheckError(f"{path} was characterised at {found}, not {corner}")
        quantities = {
            "vdd": _figure(_field(result["corner"], "vdd", f"{path} corner"), f"{path} corner vdd"),
            "temp": _figure(_field(result["corner"], "temp", f"{path} corner"), f"{path} corner temp"),
            "zero": 0.0,
        }
        for where, value, line, quantity in figures:
            check.compare(value, quantities[quantity], f"{where} for {name}", line, "other figures")
        check.cell(groups[name], result, str(path))
    _levels(check, library, results)

    for key in sorted(set(check.templates) - check.used):
        check.problem(check.templates[key].line, f"{key[0]} {key[1]} is used by no table")
    return report


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m itsal.views.libcheck",
        description="Compare a Liberty library with the characterisation results it was written from.",
    )
    parser.add_argument("cells", nargs="*", metavar="CELL",
                        help="cells the library must hold (default: every cell with a generator under cells/)")
    parser.add_argument("--char", required=True, help="folder of the characterisation results")
    parser.add_argument("--lib", required=True, help="Liberty file to check")
    parser.add_argument("--corner", required=True, help="corner name of the library")
    args = parser.parse_args(argv)

    # Take the library's cell list
    cells = args.cells or cell_names()

    try:
        report = check_library(args.char, args.lib, args.corner, cells)
    except CheckError as error:
        print(f"itsal.views.libcheck: error: {error}", file=sys.stderr)
        return 1
    print(f"itsal.views.libcheck: {args.lib} against {Path(args.char) / args.corner}")
    print(f"itsal.views.libcheck: compared {report.summary()}")
    if report.problems:
        for problem in report.problems:
            print(f"itsal.views.libcheck: mismatch: {problem}")
        count = len(report.problems)
        noun = "mismatch" if count == 1 else "mismatches"
        print(f"itsal.views.libcheck: error: {count} {noun} in {args.lib}", file=sys.stderr)
        return 1
    print(f"itsal.views.libcheck: every figure equals its characterisation result to {DIGITS} significant digits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
