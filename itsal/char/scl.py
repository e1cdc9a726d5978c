"""Source-coupled family"""

import ast
import math
import operator
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from itsal import build
from itsal.char.deck import MARKER, RAMP_PER_SLEW, Deck
from itsal.char.logic import LogicError, arcs, parse, states, timing_sense, variables, when
from itsal.char.setup import CharError, Cell, ROOT, SUPPLIES, STATIC_SLEWS, grid, index_of, lef_area, read_ports

# Load axis (fF) of every source-coupled table, and the slew axis as multiples of the operating slew
LOADS = (1.0, 3.0, 10.0, 40.0)
SLEW_FACTORS = (0.5, 1.0, 2.0, 4.0)
OPERATING = 1

# Time plan of a deck, in ns
START = 20.0
SETTLE = 400.0
SETTLE_PER_FF = 20.0
MAX_STEP = 5.0

# An output must move by less than this share of its swing over the last tenth of its settling time,
# and the tail current by less than this share between the ends of a point's two edges
SETTLED = 0.005
SETTLED_TAIL = 0.01

# Loaded stage for the operating slew: an itsal_bufscl_1 driving another, with this wire on each net
STAGE = "itsal_bufscl_1"
STAGE_WIRE = 2.0       # fF
STAGE_INPUT_SLEW = 100.0  # ns, the ideal source of the first stage

COMPLEMENT = "_N"
SWING_MAX_ROW = "scl_swing_max"
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


@dataclass
class Family:
    pairs: dict
    data: list
    controls: list
    levels: dict
    outputs: dict
    fixture: str
    fixture_cells: dict
    bias: list
    extra: dict = field(default_factory=dict)


# Configuration

def read_config(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read {path}: {error}") from error


def cell_entry(config, name, path):
    found = [entry for entry in config.get("cell", []) if entry.get("name") == name]
    if len(found) != 1:
        raise CharError(f"{path} has {len(found)} [[cell]] entries for {name}, not one")
    return found[0]


def netlist_path(config, entry, name, path):
    """The netlist that signoff simulates for the cell: its extracted key, with [vars] expanded."""
    text = entry.get("extracted")
    if not isinstance(text, str) or not text:
        raise CharError(f"{path}: {name} has no extracted netlist")
    for key, value in config.get("vars", {}).items():
        text = text.replace(f"${key}", str(value))
    if "$" in text:
        raise CharError(f"{path}: {name} extracted = {entry['extracted']!r} names an unknown variable")
    return ROOT / text.format(cell=name)


def volts(text, vdd):
    """A level of the configuration: a number, or arithmetic on vdd."""
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id == "vdd":
            return vdd
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise ValueError
    try:
        return value(ast.parse(str(text), mode="eval"))
    except (SyntaxError, ValueError, ZeroDivisionError) as error:
        raise CharError(f"level {text!r} is no number or arithmetic on vdd") from error


def level_pair(entry, pin, name):
    pair = entry.get("levels", {}).get(pin)
    if pair is None:
        return None
    if not isinstance(pair, list) or len(pair) != 2:
        raise CharError(f"{name}: levels.{pin} is not [low, high]")
    return tuple(str(level) for level in pair)


def load_cell(name, lef_dir, config_path):
    """Describe a source-coupled cell from its generator, its [[cell]] entry and its netlist."""
    generator = build.load_generator(name)
    functions = getattr(generator, "FUNCTIONS", None)
    if not functions:
        raise CharError(f"cells/{name}/{name}.py defines no FUNCTIONS to characterise")
    config = read_config(config_path)
    entry = cell_entry(config, name, config_path)
    netlist = netlist_path(config, entry, name, config_path)
    ports = read_ports(netlist, name)
    bias = [pin for pin, level in entry.get("bias", {}).items() if level == "open"]
    missing = [pin for pin in bias if pin not in ports]
    if missing:
        raise CharError(f"{name}: bias pin {', '.join(missing)} is not a port of {netlist}")
    for output in functions:
        if output not in ports:
            raise CharError(f"{name}: output {output} is not a port of {netlist}")
    inputs = [port for port in ports if port not in functions and port not in SUPPLIES and port not in bias]

    # Pair every input with its complement
    primaries = [pin for pin in inputs if not pin.endswith(COMPLEMENT)]
    pairs = {pin: pin + COMPLEMENT for pin in primaries}
    unpaired = sorted(set(inputs) - set(pairs) - set(pairs.values()))
    absent = sorted(complement for complement in pairs.values() if complement not in inputs)
    if unpaired or absent:
        raise CharError(f"{name}: inputs {', '.join(unpaired + absent)} have no complement")

    # Data pins carry the family's swing, control pins the rails
    levels, data, controls = {}, [], []
    for pin, complement in pairs.items():
        found = [level_pair(entry, one, name) for one in (pin, complement)]
        if found[0] != found[1]:
            raise CharError(f"{name}: {pin} and {complement} have different levels")
        if found[0]:
            levels[pin] = levels[complement] = found[0]
            data.append(pin)
        else:
            controls.append(pin)
    outputs = {}
    for output in functions:
        outputs[output] = level_pair(entry, output, name)
        if outputs[output] is None:
            raise CharError(f"{name}: output {output} has no levels")
    try:
        for output, function in functions.items():
            unknown = variables(parse(function)) - set(primaries)
            if unknown:
                raise CharError(f"{name}: {output} = {function} reads {sorted(unknown)}, which are no primary inputs")
    except LogicError as error:
        raise CharError(f"{name}: {error}") from error

    # Fixture and the netlists of the library cells in it
    fixture = entry.get("fixture")
    if not isinstance(fixture, str) or not fixture.strip():
        raise CharError(f"{config_path}: {name} has no fixture")
    cells = {}
    for other in config.get("cell", []):
        if other.get("name") and re.search(rf"(?im)^\s*x\S*\s.*\s{re.escape(other['name'])}\s*$", fixture):
            cells[other["name"]] = netlist_path(config, other, other["name"], config_path)

    # Greatest swing of the window, for the lowest level an output may reach
    rows = [row for row in config.get("spec", []) if row.get("name") == SWING_MAX_ROW]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)) or rows[0].get("unit") != "mV":
        raise CharError(f"{config_path} has no single [[spec]] row {SWING_MAX_ROW} with a max in mV")
    family = Family(pairs, data, controls, levels, outputs, fixture, cells, bias,
                    extra={"swing_max": rows[0]["max"] / 1000})
    return Cell(name, "scl", netlist, ports, dict(functions), lef_area(Path(lef_dir) / f"{name}.lef", name),
                primaries, family)


# Deck text

def header(cell, corner, title):
    lines = [f"* {title}"]
    lines += [f".lib cornerMOS{kind}.lib mos_{corner.process}" for kind in ("lv", "hv")]
    for netlist in list(cell.scl.fixture_cells.values()) + [cell.netlist]:
        lines.append(f".include {Path(netlist).resolve()}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
              f"vdd VDD 0 {corner.vdd:g}", "vss VSS 0 0"]
    return lines


def fixture_lines(cell):
    """The configuration's fixture, with a probe on each fixture cell's VDD pin."""
    lines, probes = [], []
    for line in cell.scl.fixture.strip().splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] in cell.scl.fixture_cells:
            ports = read_ports(cell.scl.fixture_cells[words[-1]], words[-1])
            if len(words) != len(ports) + 2:
                raise CharError(f"{cell.name}: the fixture's {words[0]} has {len(words) - 2} nodes, {words[-1]} has {len(ports)} ports")
            node = words[1 + ports.index("VDD")]
            if node.upper() != "VDD":
                raise CharError(f"{cell.name}: the fixture's {words[0]} is not on VDD")
            probe = f"vprobe_{words[0].lower()}"
            words[1 + ports.index("VDD")] = f"vdd_{words[0].lower()}"
            lines.append(f"{probe} VDD vdd_{words[0].lower()} 0")
            probes.append(probe)
            line = " ".join(words)
        lines.append(line)
    if not probes:
        raise CharError(f"{cell.name}: the fixture holds no library cell")
    for pin in cell.scl.bias:
        if not driven(cell, pin):
            raise CharError(f"{cell.name}: the fixture leaves {pin} floating, since no fixture cell drives it from its own {pin} pin")
    return lines, probes


def driven(cell, pin):
    """Whether a library cell of the fixture has its own port of that name on the bias net."""
    for line in cell.scl.fixture.splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and words[-1] in cell.scl.fixture_cells:
            ports = read_ports(cell.scl.fixture_cells[words[-1]], words[-1])
            if pin in ports and words[1 + ports.index(pin)].upper() == pin.upper():
                return True
    return False


def dut_line(cell):
    """The cell, with its VSS pin through a probe for the tail current."""
    nodes = ["vss_dut" if port == "VSS" else port for port in cell.ports]
    return [f"xdut {' '.join(nodes)} {cell.name}", "vprobe_tail vss_dut VSS 0"]


def pin_levels(cell, pin, vdd):
    if pin in cell.scl.levels:
        return tuple(volts(level, vdd) for level in cell.scl.levels[pin])
    return 0.0, vdd


def held_sources(cell, state, vdd):
    """DC sources of each primary and its complement at a state."""
    lines = []
    for pin, value in state.items():
        low, high = pin_levels(cell, pin, vdd)
        complement = cell.scl.pairs[pin]
        lines.append(f"v{pin.lower()} {pin} 0 {high if value else low:.6g}")
        lines.append(f"v{complement.lower()} {complement} 0 {low if value else high:.6g}")
    return lines


def half(slew, load):
    """ns from an input edge's start to the next edge: its ramp, then the settling time of the load."""
    return RAMP_PER_SLEW * slew + SETTLE + SETTLE_PER_FF * load


def edges_of(slews, load):
    """(slew, rise start, fall start, end) for each slew of one deck, in ns."""
    found, time = [], START
    for slew in slews:
        step = half(slew, load)
        found.append((slew, time, time + step, time + 2 * step))
        time += 2 * step
    return found


def ramp_source(name, node, low, high, edges, rising_first):
    first, second = (low, high) if rising_first else (high, low)
    points = [(0.0, first)]
    for slew, rise, fall, _ in edges:
        ramp = RAMP_PER_SLEW * slew
        points += [(rise, first), (rise + ramp, second), (fall, second), (fall + ramp, first)]
    text = " ".join(f"{time:.6g}n {value:.6g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})"


def arc_deck(cell, corner, pin, side, senses, slews, load):
    """One transient at one load: the pin pair rises and falls once for each slew, with the side pairs held.

    senses gives each output's sense to the pin in this side state.
    """
    vdd = corner.vdd
    complement = cell.scl.pairs[pin]
    low, high = pin_levels(cell, pin, vdd)
    edges = edges_of(slews, load)
    lines = header(cell, corner, f"arc {cell.name} {pin} {when(side) or '-'} {load:g} fF {corner.name}")
    fixture, _ = fixture_lines(cell)
    lines += fixture
    lines.append(ramp_source(f"v{pin.lower()}", pin, low, high, edges, True))
    lines.append(ramp_source(f"v{complement.lower()}", complement, low, high, edges, False))
    lines += held_sources(cell, side, vdd)
    lines += dut_line(cell)
    for output in cell.functions:
        lines.append(f"cl{output.lower()} {output} 0 {load * 1e-15:.6g}")

    middle = (low + high) / 2
    end = edges[-1][3]
    # Run one step past the last measure, which ngspice cannot take at the very end
    lines += [".control", "set noaskquit", f"tran {MAX_STEP:g}n {end + MAX_STEP:.6g}n 0 {MAX_STEP:g}n"]
    for number, (slew, rise, fall, stop) in enumerate(edges):
        words = [f"{slew:g}", f"{load:g}"]
        for edge, (start, finish) in enumerate(((rise, fall), (fall, stop))):
            found, printed = edge_measures(cell, pin, senses, f"{number}_{edge}", edge, start, finish, middle, load)
            lines += found
            words += printed
        lines.append(f'echo "{MARKER} {" ".join(words)}"')
    lines += [".endc", ".end", ""]
    least = {output: least_swing(cell, vdd) for output in cell.functions}
    windows = {slew: ((rise, fall), (fall, stop)) for slew, rise, fall, stop in edges}
    meta = {"pin": pin, "complement": complement, "side": side, "senses": senses, "load": load,
            "slews": list(slews), "windows": windows, "held": False, "vdd": vdd, "swing": high - low,
            "least_swing": least}
    return Deck((cell.name, corner.name, "arc", pin, when(side), load), "\n".join(lines), len(slews), "arc", meta)


def edge_measures(cell, pin, senses, tag, edge, start, finish, middle, load):
    """Measures of one edge of the pin pair over [start, finish] ns, and the words that print them.

    Edge 0 is the pin rising, edge 1 the pin falling.
    """
    complement = cell.scl.pairs[pin]
    moving = "rise" if edge == 0 else "fall"
    settle = SETTLE + SETTLE_PER_FF * load
    lines = [
        f"meas tran q{tag} integ i(vdd) from={start:.6g}n to={finish:.6g}n",
        f"meas tran i{tag} avg i(vdd) from={finish - settle / 10:.6g}n to={finish:.6g}n",
        f"meas tran c{tag} integ i(v{pin.lower()}) from={start:.6g}n to={finish:.6g}n",
        f"meas tran n{tag} integ i(v{complement.lower()}) from={start:.6g}n to={finish:.6g}n",
        f"meas tran t{tag} avg i(vprobe_tail) from={finish - settle / 10:.6g}n to={finish:.6g}n",
    ]
    words = [f"$&q{tag}", f"$&i{tag}", f"$&c{tag}", f"$&n{tag}", f"$&t{tag}"]
    for output in cell.functions:
        key = f"{output.lower()}{tag}"
        direction = moving if senses[output] == "positive" else ("fall" if moving == "rise" else "rise")
        lines += [
            f"meas tran a{key} find v({output}) at={start:.6g}n",
            f"meas tran b{key} find v({output}) at={finish:.6g}n",
            f"meas tran e{key} find v({output}) at={finish - settle / 10:.6g}n",
            f"let m{key} = (a{key} + b{key}) / 2",
            f"let l{key} = a{key} + 0.2 * (b{key} - a{key})",
            f"let u{key} = a{key} + 0.8 * (b{key} - a{key})",
            f"meas tran d{key} trig v({pin}) val={middle:.6g} {moving}=1 td={start:.6g}n "
            f"targ v({output}) val=$&m{key} {direction}=1 td={start:.6g}n",
            f"meas tran s{key} trig v({output}) val=$&l{key} {direction}=1 td={start:.6g}n "
            f"targ v({output}) val=$&u{key} {direction}=1 td={start:.6g}n",
        ]
        words += [f"$&d{key}", f"$&s{key}", f"$&a{key}", f"$&b{key}", f"$&e{key}"]
    return lines, words


def pwl_vector(points):
    return "[ " + " ".join(f"{time * 1e-9:.9g} {value:.6g}" for time, value in points) + " ]"


def held_deck(cell, corner, pin, side, senses, slews, load):
    """One transient per slew and edge, each from its own operating point, with the side pairs held.

    A control edge must start from a level held since the operating point, because the common source
    of the data pair that a switch leaves off floats and creeps for microseconds, and the next edge is
    slower the longer it crept.
    """
    vdd = corner.vdd
    complement = cell.scl.pairs[pin]
    low, high = pin_levels(cell, pin, vdd)
    lines = header(cell, corner, f"held arc {cell.name} {pin} {when(side) or '-'} {load:g} fF {corner.name}")
    # Go straight to source stepping. Both gmin steppings fail at this fixture's operating points before
    # source stepping converges, and skipping them saves about a second on every edge.
    lines.append(".option gminsteps=0")
    fixture, _ = fixture_lines(cell)
    lines += fixture
    # PWL sources, which alter sets again for every edge
    lines.append(ramp_source(f"v{pin.lower()}", pin, low, high, edges_of(slews[:1], load), True))
    lines.append(ramp_source(f"v{complement.lower()}", complement, low, high, edges_of(slews[:1], load), False))
    lines += held_sources(cell, side, vdd)
    lines += dut_line(cell)
    for output in cell.functions:
        lines.append(f"cl{output.lower()} {output} 0 {load * 1e-15:.6g}")

    # Every edge starts at START from its own operating point
    middle = (low + high) / 2
    lines += [".control", "set noaskquit"]
    windows = {}
    for number, slew in enumerate(slews):
        finish = START + half(slew, load)
        windows[slew] = ((START, finish), (START, finish))
        ramp = RAMP_PER_SLEW * slew
        for edge in (0, 1):
            # Reset first, because an operating point that starts from the last transient's solution
            # can settle in the bias cell's starved state at the slow corner
            before, after = (low, high) if edge == 0 else (high, low)
            lines.append("reset")
            lines.append(f"alter @v{pin.lower()}[pwl] = {pwl_vector([(0, before), (START, before), (START + ramp, after)])}")
            lines.append(f"alter @v{complement.lower()}[pwl] = "
                         f"{pwl_vector([(0, after), (START, after), (START + ramp, before)])}")
            # Run one step past the last measure, which ngspice cannot take at the very end
            lines.append(f"tran {MAX_STEP:g}n {finish + MAX_STEP:.6g}n 0 {MAX_STEP:g}n")
            found, printed = edge_measures(cell, pin, senses, f"{number}_{edge}", edge, START, finish, middle, load)
            lines += found
            lines.append(f'echo "{MARKER} {slew:g} {load:g} {edge} {" ".join(printed)}"')
            lines.append("destroy all")
    lines += [".endc", ".end", ""]
    least = {output: least_swing(cell, vdd) for output in cell.functions}
    meta = {"pin": pin, "complement": complement, "side": side, "senses": senses, "load": load,
            "slews": list(slews), "windows": windows, "held": True, "vdd": vdd, "swing": high - low,
            "least_swing": least}
    return Deck((cell.name, corner.name, "held", pin, when(side), load), "\n".join(lines), 2 * len(slews), "arc", meta)


def leakage_deck(cell, corner, chosen):
    """One operating point per state: power from every source, tail current, fixture current, outputs."""
    vdd = corner.vdd
    lines = header(cell, corner, f"leakage {cell.name} {corner.name}")
    fixture, probes = fixture_lines(cell)
    lines += fixture
    lines += held_sources(cell, chosen[0], vdd)
    lines += dut_line(cell)
    sources = [f"v{pin.lower()}" for pin in cell.inputs] + [f"v{cell.scl.pairs[pin].lower()}" for pin in cell.inputs]
    lines += [".control", "set noaskquit"]
    for number, state in enumerate(chosen):
        for line in held_sources(cell, state, vdd):
            name, _, _, value = line.split()
            lines.append(f"alter {name} dc={value}")
        lines.append("op")
        inputs = " ".join(f"- v({name[1:]}) * i({name})" for name in sources)
        lines.append(f"let power = (-{vdd:g} * i(vdd) {inputs}) * 1e9")
        lines.append(f"let fixture = ({' + '.join(f'i({probe})' for probe in probes)})")
        outputs = " ".join(f"$&v({output})" for output in cell.functions)
        lines.append(f'echo "{MARKER} {number} $&power $&i(vprobe_tail) $&fixture {outputs}"')
    lines += [".endc", ".end", ""]
    return Deck((cell.name, corner.name, "leakage"), "\n".join(lines), len(chosen), "leakage", {"states": chosen})


def stage_deck(cell, corner):
    """Three buffers in a row with the fixture; prints the middle stage's output slews, in ns."""
    vdd = corner.vdd
    low, high = pin_levels(cell, "A", vdd)
    edges = edges_of([STAGE_INPUT_SLEW], STAGE_WIRE)
    lines = header(cell, corner, f"operating slew of a loaded {STAGE} {corner.name}")
    fixture, _ = fixture_lines(cell)
    lines += fixture
    lines.append(ramp_source("va", "in1", low, high, edges, True))
    lines.append(ramp_source("van", "in1n", low, high, edges, False))
    for stage in (1, 2, 3):
        lines.append(f"x{stage} in{stage} in{stage}n in{stage + 1} in{stage + 1}n VBN VBP VDD VSS {STAGE}")
        lines += [f"cw{stage} in{stage + 1} 0 {STAGE_WIRE * 1e-15:.6g}", f"cw{stage}n in{stage + 1}n 0 {STAGE_WIRE * 1e-15:.6g}"]
    _, rise, fall, stop = edges[0]
    lines += [".control", "set noaskquit", f"tran {MAX_STEP:g}n {stop + MAX_STEP:.6g}n 0 {MAX_STEP:g}n"]
    words = []
    for node in ("in3", "in3n"):
        for start, finish in ((rise, fall), (fall, stop)):
            key = f"{node}_{int(start)}"
            lines += [
                f"meas tran a{key} find v({node}) at={start:.6g}n",
                f"meas tran b{key} find v({node}) at={finish:.6g}n",
                f"let l{key} = a{key} + 0.2 * (b{key} - a{key})",
                f"let u{key} = a{key} + 0.8 * (b{key} - a{key})",
                f"let w{key} = abs(b{key} - a{key})",
                f"meas tran s{key} when v({node})=$&l{key} td={start:.6g}n",
                f"meas tran f{key} when v({node})=$&u{key} td={start:.6g}n",
                f"let z{key} = (f{key} - s{key}) * 1e9",
            ]
            words += [f"$&z{key}", f"$&w{key}"]
    lines += [f'echo "{MARKER} {" ".join(words)}"', ".endc", ".end", ""]
    return Deck((cell.name, corner.name, "stage"), "\n".join(lines), 1, "stage", {})


def least_swing(cell, vdd):
    """Half the stated window of the cell's outputs (V), which an output must move to count as switched."""
    found = set()
    for pair in cell.scl.outputs.values():
        low, high = (volts(level, vdd) for level in pair)
        found.add(0.5 * (high - low))
    if len(found) != 1:
        raise CharError(f"{cell.name}: its outputs state different windows")
    return found.pop()


def operating_slew(rows, least):
    """The slower edge of the loaded stage, rounded to two significant digits, in ns."""
    if len(rows) != 1 or len(rows[0]) != 8:
        raise CharError("the loaded stage gave no slews")
    slews, swings = rows[0][0::2], rows[0][1::2]
    if min(slews) <= 0 or min(swings) < least:
        raise CharError(f"the loaded stage did not switch (slews {slews} ns, swings {swings} V, "
                        f"at least {least:g} V needed)")
    slowest = max(slews)
    return round(slowest, 1 - int(math.floor(math.log10(slowest))))


def slew_axis(operating):
    return tuple(round(operating * factor, 6) for factor in SLEW_FACTORS)


# Plan and tables

def plan(cell, corner, slews):
    """Every deck of one cell at one corner, on the data slew axis given."""
    found = []
    for pin, sides in pin_sides(cell).items():
        for side, senses in sides:
            for load in LOADS:
                if pin in cell.scl.data:
                    found.append(arc_deck(cell, corner, pin, side, senses, slews, load))
                else:
                    found.append(held_deck(cell, corner, pin, side, senses, STATIC_SLEWS, load))
    found.append(leakage_deck(cell, corner, list(states(cell.inputs))))
    return found


def pin_sides(cell):
    """{pin: [(side state, {output: sense})]}; every output must switch in every side state that one does."""
    found = {}
    for output, function in cell.functions.items():
        for pin, sides in arcs(function, cell.inputs).items():
            for side, sense in sides:
                entry = found.setdefault(pin, {})
                entry.setdefault(tuple(side.items()), {})[output] = sense
    result = {}
    for pin, entry in found.items():
        result[pin] = []
        for side, senses in entry.items():
            if set(senses) != set(cell.functions):
                raise CharError(f"{cell.name}: {pin} toggles {', '.join(sorted(senses))} alone at {when(dict(side))}")
            result[pin].append((dict(side), senses))
    return result


def edge_values(row, meta, outputs):
    """[(supply figures, {output: figures})] of both edges of one echo line."""
    count = 2 + 2 * (5 + 5 * len(outputs))
    if len(row) != count:
        raise CharError(f"result line has {len(row)} values, not {count}")
    values = iter(row[2:])
    edges = []
    for _ in range(2):
        supply = [next(values) for _ in range(5)]
        per_output = {output: [next(values) for _ in range(5)] for output in outputs}
        edges.append((supply, per_output))
    return edges


def energy(charge, standing, duration, load, vdd, switching):
    """Energy of one edge in fJ: VDD's charge beyond its standing current, less C VDD^2 / 2 for each
    switching output, as signoff counts a reduced-swing output's load."""
    drawn = -vdd * (charge - standing * duration)
    return (drawn - switching * load * 1e-15 * vdd * vdd / 2) * 1e15


def point_values(row, meta, outputs):
    """Delays, slews and energies of both edges of one (slew, load) point, per output and direction,
    and the input charges."""
    vdd, load = meta["vdd"], meta["load"]
    slew = row[0]
    where = f"{meta['pin']} {when(meta['side']) or '-'} at {slew:g} ns, {load:g} fF"
    windows = next((found for axis, found in meta["windows"].items() if abs(axis - slew) <= 1e-9 * max(1.0, slew)), None)
    if windows is None or abs(row[1] - load) > 1e-9 * max(1.0, load):
        raise CharError(f"{where}: the result line names slew {row[0]:g} and load {row[1]:g}")
    edges = edge_values(row, meta, outputs)

    # The bias must hold the tail current, judged on the current and not on VBN
    tails = [supply[4] for supply, _ in edges]
    if min(tails) <= 0 or abs(tails[1] - tails[0]) > SETTLED_TAIL * max(tails):
        raise CharError(f"{where}: the tail current moved from {tails[0] * 1e9:.4g} to {tails[1] * 1e9:.4g} nA "
                        f"between the ends of the two edges ({SETTLED_TAIL:.0%} allowed)")
    found, charges = {}, {}
    for edge, ((charge, standing, pin_charge, complement_charge, _), per_output), (start, finish) in zip(
            (0, 1), edges, windows):
        joules = energy(charge, standing, (finish - start) * 1e-9, load, vdd, len(outputs))
        for output, (delay, transition, before, after, residue) in per_output.items():
            # Half the stated window only shows that the output switched; the window is the spec rows' to judge
            swing = abs(after - before)
            if swing < meta["least_swing"][output]:
                raise CharError(f"{where}: {output} moved by {swing * 1e3:.1f} mV, "
                                f"less than {meta['least_swing'][output] * 1e3:.1f} mV")
            if abs(after - residue) > SETTLED * swing:
                raise CharError(f"{where}: {output} has not settled ({abs(after - residue) * 1e3:.2f} mV "
                                f"over the last tenth of its settling time, {SETTLED * swing * 1e3:.2f} mV allowed)")
            if delay <= 0 or transition <= 0:
                raise CharError(f"{where}: non-positive delay {delay} or slew {transition} of {output}")
            direction = "rise" if after > before else "fall"
            if direction in found.get(output, {}):
                raise CharError(f"{where}: {output} makes two {direction} edges")
            found.setdefault(output, {})[direction] = (delay * 1e9, transition * 1e9, joules / len(outputs))

        # Charge into each input of the pair over its own swing, in fF
        moving = "rise" if edge == 0 else "fall"
        other = "fall" if edge == 0 else "rise"
        sign = -1 if edge == 0 else 1
        charges[(meta["pin"], moving)] = sign * pin_charge / meta["swing"] * 1e15
        charges[(meta["complement"], other)] = -sign * complement_charge / meta["swing"] * 1e15
    return found, charges


def joined_edges(rows, meta):
    """Join the two edge lines of each slew of a held deck into one line of both edges."""
    where = f"{meta['pin']} {when(meta['side']) or '-'} at {meta['load']:g} fF"
    if len(rows) != 2 * len(meta["slews"]):
        raise CharError(f"{where}: {len(rows)} edge lines, not {2 * len(meta['slews'])}")
    joined = []
    for rise, fall in zip(rows[0::2], rows[1::2]):
        if len(rise) != len(fall) or len(rise) < 3:
            raise CharError(f"{where}: edge lines of {len(rise)} and {len(fall)} values")
        if rise[:2] != fall[:2] or rise[2] != 0 or fall[2] != 1:
            raise CharError(f"{where}: edge lines {rise[:3]} and {fall[:3]} are not the two edges of one point")
        joined.append(rise[:2] + rise[3:] + fall[3:])
    return joined


def collect(cell, corner, results, slews):
    """The result dictionary of one source-coupled cell and corner."""
    outputs = list(cell.functions)
    tables, charges, runs = {}, {}, 0
    leakage, extra = [], {"iss": [], "fixture_current": [], "levels": {output: [] for output in outputs}}
    for deck, rows in results:
        runs += deck.runs
        if deck.kind == "leakage":
            for row in rows:
                if len(row) != 4 + len(outputs):
                    raise CharError(f"{cell.name}: leakage line has {len(row)} values, not {4 + len(outputs)}")
                state = deck.meta["states"][int(row[0])]
                leakage.append({"when": when(state), "power": row[1]})
                extra["iss"].append(row[2])
                extra["fixture_current"].append(row[3])
                for output, level in zip(outputs, row[4:]):
                    extra["levels"][output].append(level)
            continue
        meta = deck.meta
        axis = meta["slews"]
        if meta["held"]:
            rows = joined_edges(rows, meta)
        for row in rows:
            values, charge = point_values(row, meta, outputs)
            i = index_of(axis, row[0])
            j = index_of(LOADS, row[1])
            for output, edges in values.items():
                entry = tables.setdefault((output, meta["pin"]), {"senses": [], "sides": set(), "axis": axis, "points": {}})
                side = when(meta["side"])
                if side not in entry["sides"]:
                    entry["sides"].add(side)
                    entry["senses"].append(meta["senses"][output])
                point = entry["points"].setdefault((i, j), {})
                for direction, figures in edges.items():
                    # Keep the slowest side state at every point
                    if direction not in point or figures[0] > point[direction][0]:
                        point[direction] = figures
            if i == (OPERATING if meta["pin"] in cell.scl.data else STATIC_SLEWS.index(0.1)):
                for key, farads in charge.items():
                    charges.setdefault(key, []).append(farads)

    arcs_out = []
    for (output, pin), entry in sorted(tables.items()):
        axis = entry["axis"]
        arc = {"output": output, "related": pin, "sense": timing_sense(entry["senses"]),
               "side_states": sorted(entry["sides"]), "index_1": list(axis), "index_2": list(LOADS)}
        for direction in ("rise", "fall"):
            arc[f"cell_{direction}"] = grid(entry, direction, 0, axis, LOADS)
            arc[f"{direction}_transition"] = grid(entry, direction, 1, axis, LOADS)
            arc[f"{direction}_energy"] = grid(entry, direction, 2, axis, LOADS)
        arcs_out.append(arc)

    inputs = {}
    for pin in [name for primary in cell.inputs for name in (primary, cell.scl.pairs[primary])]:
        rise, fall = charges.get((pin, "rise")), charges.get((pin, "fall"))
        if not rise or not fall:
            raise CharError(f"{cell.name}: no capacitance run for input {pin}")
        inputs[pin] = {"capacitance": round((max(rise) + max(fall)) / 2, 5),
                       "rise_capacitance": round(max(rise), 5), "fall_capacitance": round(max(fall), 5)}
    if not leakage:
        raise CharError(f"{cell.name}: no leakage results")
    levels = {pin: [round(value, 6) for value in pin_levels(cell, pin, corner.vdd)] for pin in cell.scl.levels}
    stated = {output: [round(volts(level, corner.vdd), 6) for level in pair] for output, pair in cell.scl.outputs.items()}
    return {
        "cell": cell.name,
        "family": "scl",
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "area": cell.area,
        "netlist": str(Path(cell.netlist).resolve().relative_to(ROOT)),
        "runs": runs,
        "inputs": inputs,
        "outputs": {name: {"function": function} for name, function in cell.functions.items()},
        "arcs": arcs_out,
        "leakage": leakage,
        "cell_leakage": sum(item["power"] for item in leakage) / len(leakage),
        "scl": {
            "operating_slew": slews[OPERATING],
            "data_pins": [name for pin in cell.scl.data for name in (pin, cell.scl.pairs[pin])],
            "bias_pins": list(cell.scl.bias),
            "control_pins": [name for pin in cell.scl.controls for name in (pin, cell.scl.pairs[pin])],
            "input_levels": levels,
            "output_levels": stated,
            "swing_max": cell.scl.extra["swing_max"],
            "iss": [round(value, 12) for value in extra["iss"]],
            "fixture_current": [round(value, 12) for value in extra["fixture_current"]],
            "output_at_rest": {output: [round(value, 6) for value in found] for output, found in extra["levels"].items()},
        },
    }
