"""Second opinions on the source-coupled characterisation"""

import bisect
import json
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "itsal.toml"
TYPICAL = ROOT / "build" / "char" / "typ_0p80V_25C"
NETLISTS = ROOT / "build" / "extracted_scl"
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Separate transient, times in ns
VDD = 0.8
LOW = 0.6
HIGH = 0.8
LOAD = 10.0    # fF on each output
QUIET = 200.0
HOLD = 1000.0
STEP = 0.5
SLEW_ROW = 1
LOAD_COLUMN = 2
COLUMNS = ["time", "v(a)", "v(a_n)", "v(y)", "v(y_n)", "i(vdd)", "v(vbn)", "v(vbp)"]


def fixture(name):
    entries = [entry for entry in tomllib.loads(CONFIG.read_text())["cell"] if entry.get("name") == name]
    assert len(entries) == 1, f"{CONFIG} has {len(entries)} entries for {name}"
    return entries[0]["fixture"]


def reference_current(text):
    """The one IREF source of a fixture, in A."""
    found = re.findall(r"^\s*IREF\s+\S+\s+\S+\s+([\d.]+)([fpnum]?)\s*$", text, re.MULTILINE | re.IGNORECASE)
    assert len(found) == 1, f"the fixture has {len(found)} IREF sources"
    number, suffix = found[0]
    return float(number) * SUFFIX.get(suffix.lower(), 1.0)


# Leakage shares
def test_leakage_from_tail_bias_and_mirror():
    data = json.loads((TYPICAL / "itsal_mux2scl_sd_1.json").read_text())
    vdd = data["corner"]["vdd"]
    iref = reference_current(fixture("itsal_mux2scl_sd_1"))
    tails, bias = data["scl"]["iss"], data["scl"]["fixture_current"]
    print(f"VDD {vdd} V, IREF {iref * 1e9:g} nA from the fixture text")
    assert vdd == 0.8
    assert len(data["leakage"]) == len(tails) == len(bias) == 8

    # The mirror's diode and its output leg each carry IREF from VDD.
    for state, tail, cell in zip(data["leakage"], tails, bias):
        expected = vdd * (tail + cell + 2 * iref) * 1e9
        share = vdd * tail * 1e9 / state["power"]
        print(f"{state['when']}: I_SS {tail * 1e9:.3f} nA, bias cell {cell * 1e9:.3f} nA, "
              f"2 x IREF {2 * iref * 1e9:g} nA; "
              f"{vdd} V x {(tail + cell + 2 * iref) * 1e9:.3f} nA = {expected:.2f} nW against {state['power']:.2f} nW "
              f"({(state['power'] / expected - 1) * 100:+.2f} %); I_SS x VDD {vdd * tail * 1e9:.2f} nW, "
              f"{share * 100:.1f} % of it")
        assert state["power"] == pytest.approx(expected, rel=0.03)
        assert 0.20 <= share <= 0.35
    average = sum(state["power"] for state in data["leakage"]) / len(data["leakage"])
    print(f"cell leakage {data['cell_leakage']:.2f} nW, mean of the states {average:.2f} nW")
    assert data["cell_leakage"] == pytest.approx(average, rel=1e-9)


# Separate transient
def ramp(start, ramp_time, first, second):
    return f"0 {first} {start:g}n {first} {start + ramp_time:g}n {second}"


def deck_text(slew):
    # 20-80 % is three fifths of a straight ramp.
    ramp_time = slew / 0.6
    rise = QUIET
    fall = rise + ramp_time + HOLD
    end = fall + ramp_time + HOLD
    a = f"pwl({ramp(rise, ramp_time, LOW, HIGH)} {fall:g}n {HIGH} {fall + ramp_time:g}n {LOW})"
    complement = f"pwl({ramp(rise, ramp_time, HIGH, LOW)} {fall:g}n {LOW} {fall + ramp_time:g}n {HIGH})"
    lines = [
        "* itsal_bufscl_1 A to Y at the operating slew, bias loop closed",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerMOShv.lib mos_tt",
        f".include {NETLISTS / 'itsal_sclbias_1.spice'}",
        f".include {NETLISTS / 'itsal_bufscl_1.spice'}",
        ".temp 25",
        f".param vdd={VDD}",
        f"VDD VDD 0 {VDD}",
        "VSS VSS 0 0",
        fixture("itsal_bufscl_1").strip(),
        f"VA A 0 {a}",
        f"VAN A_N 0 {complement}",
        "XBUF A A_N Y Y_N VBN VBP VDD VSS itsal_bufscl_1",
        f"CY Y 0 {LOAD:g}f",
        f"CYN Y_N 0 {LOAD:g}f",
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        # Past the last window
        f"tran {STEP:g}n {end + 10 * STEP:g}n 0 {STEP:g}n",
        "wrdata wave.txt " + " ".join(COLUMNS[1:]),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), (rise, fall, end)


def check_log(log):
    started = log.count("Note: Starting source stepping")
    completed = log.count("Note: Source stepping completed")
    for line in log.splitlines():
        if re.search(r"^\s*(error|fatal)\b|no such vector|could not find", line, re.IGNORECASE):
            raise AssertionError(f"ngspice: {line}")
        if "failed" in line and not ("gmin stepping failed" in line and started and completed == started):
            raise AssertionError(f"ngspice: {line}")


class Wave:
    def __init__(self, path):
        lines = path.read_text().splitlines()
        assert lines and lines[0].split() == COLUMNS, f"{path} starts with {lines[:1]}"
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
        assert all(len(row) == len(COLUMNS) for row in rows)
        self.time = [row[0] * 1e9 for row in rows]
        self.columns = {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}

    def at(self, name, time):
        values, index = self.columns[name], bisect.bisect_left(self.time, time)
        if self.time[index] == time:
            return values[index]
        share = (time - self.time[index - 1]) / (self.time[index] - self.time[index - 1])
        return values[index - 1] + share * (values[index] - values[index - 1])

    def crossing(self, name, level, after, rising):
        """First time past after that the named wave crosses level in the given direction, ns."""
        values = self.columns[name]
        for index in range(bisect.bisect_right(self.time, after), len(self.time)):
            before, now = values[index - 1], values[index]
            if (before < level <= now) if rising else (before > level >= now):
                share = (level - before) / (now - before)
                return self.time[index - 1] + share * (self.time[index] - self.time[index - 1])
        raise AssertionError(f"{name} never crosses {level} V after {after} ns")

    def integral(self, name, start, stop):
        """Trapezoid integral over [start, stop] ns, in value times seconds."""
        first, last = bisect.bisect_right(self.time, start), bisect.bisect_left(self.time, stop)
        points = [(start, self.at(name, start))]
        points += [(self.time[index], self.columns[name][index]) for index in range(first, last)]
        points.append((stop, self.at(name, stop)))
        return sum((b - a) * (u + v) / 2 for (a, u), (b, v) in zip(points, points[1:])) * 1e-9


@pytest.fixture(scope="module")
def buffer():
    return json.loads((TYPICAL / "itsal_bufscl_1.json").read_text())


@pytest.fixture(scope="module")
def transient(buffer, tmp_path_factory):
    slew = buffer["scl"]["operating_slew"]
    assert buffer["scl"]["input_levels"]["A"] == [LOW, HIGH]
    text, times = deck_text(slew)

    # Instance port order
    ports = re.search(r"^\.subckt\s+itsal_bufscl_1\s+(.*)$", (NETLISTS / "itsal_bufscl_1.spice").read_text(),
                      re.MULTILINE | re.IGNORECASE).group(1).split()
    assert ports == ["A", "A_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS"]

    # Run ngspice
    folder = tmp_path_factory.mktemp("bufscl")
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    (folder / ".spiceinit").write_text((kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
                                       + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    print(f"separate transient: ramp {LOW}-{HIGH} V, 20-80 % in {slew:g} ns, {LOAD:g} fF on Y and Y_N, "
          f"edges at {times[0]:g} and {times[1]:g} ns, end {times[2]:g} ns")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(log)
    assert done.returncode == 0, f"ngspice exit code {done.returncode}: {log[-2000:]}"
    check_log(log)
    wave = Wave(folder / "wave.txt")
    print(f"{len(wave.time)} time points; VBN {wave.at('v(vbn)', times[0]):.4f} V, "
          f"VBP {wave.at('v(vbp)', times[0]):.4f} V before the first edge")
    return wave, times, slew


def edges(times):
    """(A rising, window start, window end) of each edge."""
    rise, fall, end = times
    return [(True, rise, fall), (False, fall, end)]


@pytest.mark.parametrize("output", ["Y", "Y_N"])
def test_delay_against_separate_transient(buffer, transient, output):
    wave, times, slew = transient
    arc = next(arc for arc in buffer["arcs"] if arc["output"] == output and arc["related"] == "A")
    assert arc["index_1"][SLEW_ROW] == slew
    assert arc["index_2"][LOAD_COLUMN] == LOAD
    follows = output == "Y"
    name = f"v({output.lower()})"

    found = {}
    for rising, start, stop in edges(times):
        middle = wave.crossing("v(a)", (LOW + HIGH) / 2, start, rising)
        before, after = wave.at(name, start), wave.at(name, stop)
        residue = abs(after - wave.at(name, stop - HOLD / 10))

        # Settled within 0.5 %
        assert residue < 0.005 * abs(after - before)
        direction = "rise" if rising == follows else "fall"
        assert (after > before) == (direction == "rise")
        crossing = wave.crossing(name, (before + after) / 2, start, direction == "rise")
        found[direction] = crossing - middle
        print(f"A {'rises' if rising else 'falls'}: input 0.7 V at {middle:.3f} ns, {output} from {before:.5f} "
              f"to {after:.5f} V crosses {(before + after) / 2:.5f} V at {crossing:.3f} ns; residue "
              f"{residue * 1e3:.3f} mV")

    # Table entries
    table = {"rise": arc["cell_rise"][SLEW_ROW][LOAD_COLUMN], "fall": arc["cell_fall"][SLEW_ROW][LOAD_COLUMN]}
    for direction in ("rise", "fall"):
        print(f"A to {output} {direction}: separate transient {found[direction]:.3f} ns, "
              f"table {table[direction]:.4f} ns "
              f"({(found[direction] / table[direction] - 1) * 100:+.2f} %)")

    # Rise and fall bands of 3 % do not overlap, so a swap cannot pass.
    assert abs(table["rise"] - table["fall"]) > 0.03 * (table["rise"] + table["fall"])
    assert found["rise"] == pytest.approx(table["rise"], rel=0.03)
    assert found["fall"] == pytest.approx(table["fall"], rel=0.03)


def test_energy_against_supply_charge(buffer, transient):
    wave, times, slew = transient
    arcs = {arc["output"]: arc for arc in buffer["arcs"] if arc["related"] == "A"}
    assert set(arcs) == {"Y", "Y_N"}
    for arc in arcs.values():
        assert arc["index_1"][SLEW_ROW] == slew and arc["index_2"][LOAD_COLUMN] == LOAD

    # Outputs' term, 6.4 fJ
    outputs = 2 * LOAD * 1e-15 * VDD ** 2 / 2
    for rising, start, stop in edges(times):
        # ngspice gives the current into the source's positive node, so a supply that delivers reads negative.
        charge = wave.integral("i(vdd)", start, stop)
        standing = wave.integral("i(vdd)", start - 50.0, start) / 50e-9
        beyond = charge - standing * (stop - start) * 1e-9
        measured = (-VDD * beyond - outputs) * 1e15
        if rising:
            parts = {"Y rise": arcs["Y"]["rise_energy"], "Y_N fall": arcs["Y_N"]["fall_energy"]}
        else:
            parts = {"Y fall": arcs["Y"]["fall_energy"], "Y_N rise": arcs["Y_N"]["rise_energy"]}
        figures = {label: table[SLEW_ROW][LOAD_COLUMN] for label, table in parts.items()}
        table = sum(figures.values())
        print(f"A {'rises' if rising else 'falls'}: window {start:g}-{stop:g} ns, "
              f"supply charge {charge * 1e15:.3f} fC, standing {standing * 1e9:.3f} nA x {stop - start:g} ns "
              f"= {standing * (stop - start) * 1e-9 * 1e15:.3f} fC, "
              f"beyond {beyond * 1e15:.4f} fC, x {VDD} V = {-VDD * beyond * 1e15:.4f} fJ, less {outputs * 1e15:.2f} fJ "
              f"= {measured:.4f} fJ; table {figures} sum {table:.4f} fJ; allowed {0.1 + 0.1 * abs(table):.3f} fJ")
        assert measured < 0
        assert table < 0
        assert abs(measured - table) <= 0.1 + 0.1 * abs(table)
