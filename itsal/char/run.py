"""Deck runner and result assembly"""

import json
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from itsal.char import deck as decks
from itsal.char import scl
from itsal.char.logic import arcs, states, timing_sense, when
from itsal.char.setup import CharError, STATIC_LOADS, STATIC_SLEWS, grid, index_of
from itsal.kit import kit_root

# A hung ngspice is a failure, never a pass; this is far beyond any deck's run time
TIMEOUT = 1800
GMIN_STEP = re.compile(r"^\s*Warning: (Dynamic|True) gmin stepping failed\s*$")
SOURCE_DONE = re.compile(r"^\s*Note: Source stepping completed\s*$", re.MULTILINE)
SOURCE_START = re.compile(r"^\s*Note: Starting source stepping\s*$", re.MULTILINE)
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|could not find|no such vector|failed", re.IGNORECASE)


def spiceinit(folder):
    source = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    text = source.read_text()
    (folder / ".spiceinit").write_text(text + "\nset num_threads=1\n")


def run_deck(deck, folder):
    """Run one deck in its own folder; return the marker lines as lists of floats."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "deck.sp").write_text(deck.text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise CharError("ngspice is not on the PATH")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise CharError(f"{folder}: ngspice timed out") from error
    log = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(log)
    return parse_output(log, deck, folder, done.returncode)


def parse_output(log, deck, folder, returncode=0):
    # A failed gmin step is harmless only where source stepping then completes every operating point
    started = len(SOURCE_START.findall(log))
    rescued = started > 0 and len(SOURCE_DONE.findall(log)) == started
    problems = [line for line in log.splitlines()
                if ERROR_LINE.search(line) and not (rescued and GMIN_STEP.match(line))]
    if returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit code {returncode}"
        raise CharError(f"{folder}: ngspice failed: {detail}")
    rows = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != decks.MARKER:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError as error:
            raise CharError(f"{folder}: unparsed result line {line!r}") from error
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise CharError(f"{folder}: result line holds nan or inf: {line!r}")
        rows.append(values)
    if len(rows) != deck.runs:
        raise CharError(f"{folder}: expected {deck.runs} results, found {len(rows)}")
    return rows


def workers():
    return max(1, os.cpu_count() or 1)


def plan(cell, corner, slews=None):
    """All decks of one cell at one corner; a source-coupled cell needs its data slew axis."""
    if cell.family == "physical":
        return []
    if cell.family == "scl":
        if not slews:
            raise CharError(f"{cell.name}: no slew axis for the source-coupled family")
        return scl.plan(cell, corner, slews)
    found = []
    for output, function in cell.functions.items():
        for pin, sides in arcs(function, cell.inputs).items():
            for side, sense in sides:
                found.append(decks.arc_deck(cell, corner, pin, output, side, sense,
                                            STATIC_SLEWS, STATIC_LOADS))
    found.append(decks.leakage_deck(cell, corner, list(states(cell.inputs))))
    return found


def arc_point(row, meta, load):
    """Convert one transient's measures to delays, slews, energies and input charges."""
    slew, load_farad, d1, d2, s1, s2, q1, q2, i1, i2, c1, c2 = row
    vdd, half = meta["vdd"], meta["half"] * 1e-9
    ns, fj = 1e9, 1e15
    first = meta["first"]
    load_energy = load * 1e-15 * vdd * vdd

    # Energy from VDD less the standing current and the load's CV2 where VDD charges it
    energy1 = -vdd * q1 + vdd * i1 * half - (load_energy if first == "rise" else 0.0)
    energy2 = -vdd * q2 + vdd * i2 * half - (load_energy if first == "fall" else 0.0)
    edges = {first: (d1 * ns, s1 * ns, energy1 * fj), ("fall" if first == "rise" else "rise"): (d2 * ns, s2 * ns, energy2 * fj)}
    for name, (delay, transition, _) in edges.items():
        if delay <= 0 or transition <= 0:
            raise CharError(f"non-positive {name} delay {delay} or slew {transition} at {slew} ns, {load} fF")
    # Charge into the input on its rising and falling ramp, over the swing, in fF
    charge = {"rise": -c1 / vdd * fj, "fall": c2 / vdd * fj}
    return edges, charge


def collect(cell, corner, results):
    """Build the result dictionary of one cell and corner from its decks' rows."""
    slews, loads = list(STATIC_SLEWS), list(STATIC_LOADS)
    tables = {}
    capacitance = {pin: {"rise": [], "fall": []} for pin in cell.inputs}
    leakage = []
    runs = 0
    for deck, rows in results:
        runs += deck.runs
        if deck.kind == "leakage":
            for number, power in rows:
                state = deck.meta["states"][int(number)]
                leakage.append({"when": when(state), "power": power})
            continue
        meta = deck.meta
        key = (meta["output"], meta["pin"])
        entry = tables.setdefault(key, {"senses": [], "sides": [], "points": {}})
        entry["senses"].append(meta["sense"])
        entry["sides"].append(" ".join(f"{name}={value}" for name, value in meta["side"].items()))
        seen = {(index_of(slews, row[0]), index_of(loads, row[1] * 1e15)) for row in rows}
        if len(seen) != len(rows) or len(seen) != len(slews) * len(loads):
            raise CharError(f"{cell.name} {meta['pin']}->{meta['output']} {when(meta['side'])}: "
                            f"missing or repeated table points ({len(seen)} of {len(slews) * len(loads)})")
        for row in rows:
            slew, load = row[0], row[1] * 1e15
            i, j = index_of(slews, slew), index_of(loads, load)
            edges, charge = arc_point(row, meta, loads[j])
            point = entry["points"].setdefault((i, j), {})
            for direction, values in edges.items():
                # Keep the slowest side state at every point
                if direction not in point or values[0] > point[direction][0]:
                    point[direction] = values
            if slews[i] == 0.1:
                for direction in ("rise", "fall"):
                    capacitance[meta["pin"]][direction].append(charge[direction])

    arcs_out = []
    for (output, pin), entry in sorted(tables.items()):
        arc = {"output": output, "related": pin, "sense": timing_sense(entry["senses"]),
               "side_states": entry["sides"], "index_1": slews, "index_2": loads}
        for direction, name in (("rise", "cell_rise"), ("fall", "cell_fall")):
            arc[name] = grid(entry, direction, 0, slews, loads)
            arc[f"{direction}_transition"] = grid(entry, direction, 1, slews, loads)
            arc[f"{direction}_energy"] = grid(entry, direction, 2, slews, loads)
        arcs_out.append(arc)

    inputs = {}
    for pin, charges in capacitance.items():
        if not charges["rise"] or not charges["fall"]:
            raise CharError(f"{cell.name}: no capacitance run for input {pin}")
        rise, fall = max(charges["rise"]), max(charges["fall"])
        inputs[pin] = {"capacitance": round((rise + fall) / 2, 5),
                       "rise_capacitance": round(rise, 5), "fall_capacitance": round(fall, 5)}
    if cell.family == "physical":
        leakage = [{"when": "", "power": 0.0}]
    if not leakage:
        raise CharError(f"{cell.name}: no leakage results")
    return {
        "cell": cell.name,
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
        "area": cell.area,
        "netlist": "" if cell.family == "physical" else f"build/extracted/{cell.netlist.name}",
        "runs": runs,
        "inputs": inputs,
        "outputs": {name: {"function": function} for name, function in cell.functions.items()},
        "arcs": arcs_out,
        "leakage": leakage,
        "cell_leakage": sum(item["power"] for item in leakage) / len(leakage),
    }


def operating_slews(cells, corners, work):
    """{corner: the source-coupled slew axis}, from a loaded stage at each corner."""
    if not any(cell.family == "scl" for cell in cells):
        return {}
    stage = next((cell for cell in cells if cell.name == scl.STAGE), None)
    if stage is None:
        from itsal.char.setup import load_cell
        stage = load_cell(scl.STAGE)
    decks_by_corner = {corner.name: scl.stage_deck(stage, corner) for corner in corners}
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = {name: pool.submit(run_deck, deck, Path(work) / name / "stage")
                   for name, deck in decks_by_corner.items()}
        found = {}
        for name, future in futures.items():
            corner = next(corner for corner in corners if corner.name == name)
            operating = scl.operating_slew(future.result(), scl.least_swing(stage, corner.vdd))
            found[name] = scl.slew_axis(operating)
            print(f"source-coupled operating slew {name}: {operating:g} ns, axis {list(found[name])}", flush=True)
    return found


def characterise(cells, corners, out, work):
    """Run every deck of the cells at the corners; write one JSON per cell and corner."""
    slews = operating_slews(cells, corners, work)
    jobs = []
    for corner in corners:
        for cell in cells:
            for number, deck in enumerate(plan(cell, corner, slews.get(corner.name))):
                jobs.append((cell, corner, deck, Path(work) / corner.name / cell.name / f"deck{number:03d}"))
    counts = {("scl", name): 1 for name in slews}
    for cell, corner, deck, _ in jobs:
        key = (cell.family, corner.name)
        counts[key] = counts.get(key, 0) + deck.runs
    for (family, corner), count in sorted(counts.items()):
        print(f"runs {family} {corner}: {count}", flush=True)

    with ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = [(cell, corner, deck, pool.submit(run_deck, deck, folder))
                   for cell, corner, deck, folder in jobs]
        grouped = {(cell.name, corner.name): (cell, corner, []) for corner in corners for cell in cells}
        for cell, corner, deck, future in futures:
            grouped.setdefault((cell.name, corner.name), (cell, corner, []))[2].append((deck, future.result()))

    written = []
    for (name, corner_name), (cell, corner, results) in grouped.items():
        if cell.family == "scl":
            data = scl.collect(cell, corner, results, slews[corner_name])
        else:
            data = collect(cell, corner, results)
        path = Path(out) / corner_name / f"{name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(data, indent=1) + "\n")
        print(f"wrote {path} ({data['runs']} runs)", flush=True)
        written.append(path)
    return counts, written
