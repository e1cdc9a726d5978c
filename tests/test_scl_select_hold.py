"""Select delay of a held select"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from itsal.char import run
from itsal.char.deck import MARKER, Deck
from itsal.views import libcheck, liberty

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "itsal.toml"
LIMITS = ROOT / "signoff" / "itsal.limits.toml"
LIBRARIES = ROOT / "views" / "lib"
NETLISTS = ROOT / "build" / "extracted_scl"
CELL = "itsal_mux2scl_db_1"
BIAS = "itsal_sclbias_1"
PORTS = ["A0", "A0_N", "A1", "A1_N", "S", "S_N", "Y", "Y_N", "VBN", "VBP", "VDD", "VSS"]

# Edge of S from the operating point, times in ns
SLEW = 0.1
LOAD = 10.0
EDGE = 20.0
SETTLE = 600.0
STEP = 0.5
SWING = 0.2

# Data states and S edges that make each output fall
FALLS = {
    "Y": [({"A0": 1, "A1": 0}, "rise"), ({"A0": 0, "A1": 1}, "fall")],
    "Y_N": [({"A0": 0, "A1": 1}, "rise"), ({"A0": 1, "A1": 0}, "fall")],
}

# Least tail current before the edge (A), 0.85 of the fixture's IREF
LEAST_TAIL = 85e-9


def fixture():
    entries = [entry for entry in tomllib.loads(CONFIG.read_text())["cell"] if entry.get("name") == CELL]
    assert len(entries) == 1, f"{CONFIG} has {len(entries)} entries for {CELL}"
    return entries[0]["fixture"].strip()


def deck_text(corner, states, edge, output):
    vdd = corner["vdd"]
    before, after = (0, vdd) if edge == "rise" else (vdd, 0)
    ramp = SLEW / 0.6
    end = EDGE + ramp + SETTLE
    sources = []
    for pin, value in states.items():
        high, low = vdd, vdd - SWING
        sources.append(f"v{pin.lower()} {pin} 0 {high if value else low:g}")
        sources.append(f"v{pin.lower()}_n {pin}_N 0 {low if value else high:g}")
    nodes = ["vss_dut" if port == "VSS" else port for port in PORTS]
    lines = [
        f"* {CELL} S to {output} with S held since the operating point, {corner['name']}",
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".lib cornerMOShv.lib mos_{corner['process']}",
        f".include {NETLISTS / (BIAS + '.spice')}",
        f".include {NETLISTS / (CELL + '.spice')}",
        f".temp {corner['temp']:g}",
        f".param vdd={vdd:g}",
        f"vdd VDD 0 {vdd:g}",
        "vss VSS 0 0",
        fixture(),
        *sources,
        f"vs S 0 pwl(0 {before:g} {EDGE:g}n {before:g} {EDGE + ramp:.6g}n {after:g})",
        f"vs_n S_N 0 pwl(0 {after:g} {EDGE:g}n {after:g} {EDGE + ramp:.6g}n {before:g})",
        f"xdut {' '.join(nodes)} {CELL}",
        "vtail vss_dut VSS 0",
        f"cy Y 0 {LOAD:g}f",
        f"cyn Y_N 0 {LOAD:g}f",
        ".control",
        "set noaskquit",
        f"tran {STEP:g}n {end + 10 * STEP:.6g}n 0 {STEP:g}n",
        f"meas tran tail avg i(vtail) from={EDGE / 2:g}n to={EDGE:g}n",
    ]
    node = output.lower()
    lines += [
        f"meas tran before find v({node}) at={EDGE:g}n",
        f"meas tran after find v({node}) at={end:.6g}n",
        f"meas tran late find v({node}) at={end - SETTLE / 10:.6g}n",
        "let middle = (before + after) / 2",
        f"meas tran delay trig v(s) val={vdd / 2:g} {edge}=1 td={EDGE:g}n "
        f"targ v({node}) val=$&middle fall=1 td={EDGE:g}n",
    ]
    words = ["$&tail", "$&before", "$&after", "$&late", "$&delay"]
    lines += [f'echo "{MARKER} {" ".join(words)}"', ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(corner, states, edge, output, folder):
    ports = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", (NETLISTS / f"{CELL}.spice").read_text(),
                      re.MULTILINE | re.IGNORECASE).group(1).split()
    assert ports == PORTS
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    (folder / ".spiceinit").write_text((kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
                                       + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck_text(corner, states, edge, output))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    log = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(log)
    rows = run.parse_output(log, Deck(CELL, "", 1, "held", {}), folder, done.returncode)
    values = rows[0]
    assert len(values) == 5
    return values[0], dict(zip(("before", "after", "late", "delay"), values[1:]))


def committed_fall(corner_name, output):
    """cell_fall of S to output at (SLEW, LOAD) in the committed library, ns."""
    library = libcheck.read_liberty(LIBRARIES / f"itsal_{corner_name}.lib")
    cell = next(group for group in library.children("cell") if group.argument == CELL)
    pin = next(group for group in cell.children("pin") if group.argument == output)
    arcs = [group for group in pin.children("timing") if group.attributes["related_pin"].value.strip('"') == "S"]
    assert len(arcs) == 1, f"{CELL} {output} has {len(arcs)} arcs from S"
    table = next(group for group in arcs[0].children("cell_fall"))
    rows, columns = table.attributes["index_1"].value, table.attributes["index_2"].value
    return table.attributes["values"].value[rows.index(SLEW)][columns.index(LOAD)]


@pytest.mark.parametrize("corner_name", liberty.corner_names(LIMITS))
@pytest.mark.parametrize("output", ["Y", "Y_N"])
def test_select_fall_from_held_select(corner_name, output, tmp_path):
    corner = liberty.read_corner(corner_name, LIMITS)
    delays = []
    for number, (states, edge) in enumerate(FALLS[output]):
        folder = tmp_path / f"case{number}"
        folder.mkdir()
        tail, figures = simulate(corner, states, edge, output, folder)
        swing = figures["before"] - figures["after"]
        delay = figures["delay"] * 1e9
        print(f"{CELL} {corner_name}: A0={states['A0']} A1={states['A1']}, S held since the operating point "
              f"and {'rising' if edge == 'rise' else 'falling'}, I_SS {tail * 1e9:.2f} nA before the edge; "
              f"{output} from {figures['before']:.4f} to {figures['after']:.4f} V in {delay:.3f} ns")

        # Working bias and a settled, switched output
        assert tail > LEAST_TAIL, f"tail current {tail * 1e9:.2f} nA before the edge"
        assert swing > SWING / 2, f"{output} fell by {swing * 1e3:.1f} mV"
        assert abs(figures["after"] - figures["late"]) < 0.005 * swing
        delays.append(delay)

    # Committed table against the slower side state
    slowest = max(delays)
    table = committed_fall(corner_name, output)
    allowed = max(0.05 * slowest, 0.002)
    print(f"S to {output} fall at {SLEW:g} ns, {LOAD:g} fF: held select {slowest:.3f} ns, committed table "
          f"{table:.4f} ns ({(table / slowest - 1) * 100:+.2f} %), {allowed:.3f} ns allowed")
    assert abs(table - slowest) <= allowed
