"""Source-coupled bench decks on the schematics"""

import os
import re
import subprocess
from pathlib import Path

from itsal.char.run import spiceinit
from itsal.scl.loads import SclError, parse

ROOT = Path(__file__).resolve().parents[2]
SCHEMATICS = ("itsal_mux2scl_sd_1", "itsal_mux2scl_db_1", "itsal_bufscl_1", "itsal_sclbias_1")
MODEL = {"tt": "mos_tt", "ss": "mos_ss"}


def subcircuit(cdl):
    """Turn CDL text into a subcircuit whose kit devices are subcircuit calls."""
    lines = []
    for line in cdl.splitlines():
        if line.startswith("M"):
            line = "X" + line
            line = re.sub(r"\bW=", "w=", line)
            line = re.sub(r"\bL=", "l=", line)
        lines.append(line)
    return "\n".join(lines)


def schematic(cell):
    """A cell's CDL as a subcircuit whose kit devices are subcircuit calls."""
    return subcircuit((ROOT / "cells" / cell / f"{cell}.cdl").read_text())


def compose(bench_text, process, vdd, temp, params, cells=None):
    """Put the models, the condition and the cells after the deck's title line. cells maps a cell name to
    subcircuit text that stands in for its schematic."""
    title, newline, body = bench_text.partition("\n")
    if not title.startswith("*") or not newline:
        raise SclError("the deck must begin with a title line")
    cells = cells or {}
    unknown = set(cells) - set(SCHEMATICS)
    if unknown:
        raise SclError(f"no schematic to replace for {', '.join(sorted(unknown))}")
    header = [f".lib cornerMOSlv.lib {MODEL[process]}", f".lib cornerMOShv.lib {MODEL[process]}",
              f".temp {temp}", f".param vdd={vdd}"]
    header += [f".param {name}={value}" for name, value in params.items()]
    header += [cells.get(cell) or schematic(cell) for cell in SCHEMATICS]
    return "\n".join([title, *header, body])


def run(text, folder, names):
    """Run one deck in its own folder on one thread and return the named figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                          text=True, timeout=600)
    log = done.stdout + done.stderr
    if done.returncode != 0:
        raise SclError(f"{folder}: ngspice exit code {done.returncode}")
    return parse(log, names, str(folder))


def bench(name, process, vdd, temp, params, folder, names):
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    return run(compose(text, process, vdd, temp, params), folder, names)
