"""Source-coupled load benches"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from itsal.char.run import GMIN_STEP, SOURCE_DONE, spiceinit
from itsal.kit import KitError

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "scl_loads"
OUTPUT = ROOT / "doc" / "study" / "scl_loads.rst"

# study conditions
VSW = 0.2
SCALES = (0.95, 1.0, 1.05)
CURRENTS = ("20n", "100n", "500n", "1u")
SWING_BAND = (165.0, 240.0)

# two runs at a time, one ngspice thread each
WORKERS = 2

# Treat a hung ngspice as a failure. Every deck here solves in well under a second.
TIMEOUT = 600

# figures every deck echoes
FIGURES = ("swing", "vds_tail", "vds_select", "vds_data", "vbp", "replica_error", "load_ratio",
           "current_ratio")
FIGURE_LINE = re.compile(r"^\s*([a-z_]+)\s*=\s*(.*?)\s*$")

# Look for error lines anywhere in the log, because a failed let in the control
# section still leaves ngspice with exit code 0.
FAILURE_LINE = re.compile(r"^\s*(error|fatal)\b|error:|could not find|no such vector|failed|aborted"
                          r"|singular|iteration limit|unknown (sub)?circuit", re.IGNORECASE)


class SclError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    model: str
    temperature: int
    vdd: float

    @property
    def label(self):
        return f"{self.model.removeprefix('mos_')} {self.vdd:.2f} V {self.temperature} °C"


@dataclass(frozen=True)
class Load:
    name: str
    devices: str
    diode: bool = False


@dataclass(frozen=True)
class Run:
    load: Load
    corner: Corner
    current: str
    scale: float

    @property
    def label(self):
        return f"{self.load.name} {self.corner.label} {self.current}A x{self.scale:.2f}"

    @property
    def figures(self):
        return FIGURES + (("diode_share",) if self.load.diode else ())


# corners and loads
CORNERS = (Corner("mos_ss", -40, 0.72), Corner("mos_ss", 125, 0.72), Corner("mos_tt", 25, 0.80))

LOADS = (
    Load("plain", "PMOS 2/4 on VBP, bulk VDD"),
    Load("clamp", "PMOS 2/4 on VBP and a PMOS diode 0.3/1.0, bulk VDD", diode=True),
    Load("triode", "PMOS 0.15/4 on VBP, bulk VDD"),
    Load("triode_long", "PMOS 0.15/20 on VBP, bulk VDD"),
    Load("symmetric", "PMOS 2/4 on VBP and an equal PMOS diode 2/4, bulk VDD", diode=True),
    Load("symmetric_wide", "PMOS 2/4 on VBP and a PMOS diode 20/0.20, bulk VDD", diode=True),
    Load("bulkdrain", "PMOS 2/4 on VBP, bulk on the drain (``itsal_mux2scl_sd_1``)"),
    Load("single_level", "bulk-drain PMOS 2/4, one pair level with switched tails"),
)


def plan(loads=LOADS, corners=CORNERS, currents=CURRENTS, scales=SCALES):
    return [Run(load, corner, current, scale)
            for load in loads for corner in corners for current in currents for scale in scales]


def compose(text, run):
    """Put the condition of one run after the deck's title line."""
    title, newline, body = text.partition("\n")
    if not title.startswith("*") or not newline:
        raise SclError(f"{run.load.name}: the deck must begin with a title line")
    settings = [
        f".param vdd={run.corner.vdd}",
        f".param iref={run.current}",
        f".param vsw={VSW}",
        f".param tailscale={run.scale}",
        f".lib cornerMOSlv.lib {run.corner.model}",
        f".temp {run.corner.temperature}",
    ]
    return "\n".join([title, *settings, body])


# ngspice reports a failed gmin step on its way to an operating point. Source
# stepping follows, and only its completion makes the point good; where it
# fails too, a transient from 0 V (optran) may still find the point, and only
# its successful end makes the point good.
SOURCE_STEP = re.compile(r"^\s*Warning: source stepping failed\s*$")
OPTRAN_DONE = re.compile(r"^\s*Note: Transient op finished successfully\s*$", re.MULTILINE)


def parse(log, names, where):
    """Read the echoed figures and refuse an ngspice error, a missing figure or an unparsed value."""
    by_transient = OPTRAN_DONE.search(log) is not None
    rescued = SOURCE_DONE.search(log) is not None or by_transient
    problems = [line.strip() for line in log.splitlines()
                if FAILURE_LINE.search(line) and not (rescued and GMIN_STEP.match(line))
                and not (by_transient and SOURCE_STEP.match(line))]
    if problems:
        raise SclError(f"{where}: ngspice failed: {'; '.join(problems[:3])}")
    found = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SclError(f"{where}: unparsed value {text!r} for {name}") from None
        if not math.isfinite(value):
            raise SclError(f"{where}: {name} is {text}")
        if name in found:
            raise SclError(f"{where}: {name} printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SclError(f"{where}: missing {', '.join(missing)}")
    return found


def simulate(run, folder, bench=BENCHES):
    deck = bench / f"{run.load.name}.sp"
    if not deck.is_file():
        raise SclError(f"no deck {deck}")
    if shutil.which("ngspice") is None:
        raise SclError("ngspice is not on the PATH")

    # prepare the run folder
    folder.mkdir(parents=True, exist_ok=True)
    try:
        spiceinit(folder)
    except KitError as error:
        raise SclError(str(error)) from error
    (folder / "deck.sp").write_text(compose(deck.read_text(), run))

    # run ngspice on one thread
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SclError(f"{run.label}: ngspice timed out after {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.out").write_text(log)
    if done.returncode != 0:
        lines = [line.strip() for line in log.splitlines() if FAILURE_LINE.search(line)]
        lines = lines or log.strip().splitlines()
        raise SclError(f"{run.label}: ngspice exit code {done.returncode}: {' | '.join(lines[-3:])}")
    return parse(log, run.figures, run.label)


def say(text):
    print(text, flush=True)


def sweep(runs, work, workers=WORKERS, report=say):
    """Run every condition, at most workers at a time, and stop at the first failure."""
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, run, Path(work) / f"{index:04d}") for index, run in enumerate(runs)]
        for count, (run, future) in enumerate(zip(runs, futures), start=1):
            try:
                results[run] = future.result()
            except SclError:
                for waiting in futures:
                    waiting.cancel()
                raise
            report(f"[{count}/{len(runs)}] {run.label}: swing {results[run]['swing']:.1f} mV")
    return results


def simple_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *(line(row) for row in rows), rule]


def number(value, digits):
    text = f"{value:.{digits}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def paragraph(text):
    return textwrap.wrap(text, width=100) + [""]


def inside(swing):
    return SWING_BAND[0] <= swing <= SWING_BAND[1]


def summary_rows(results):
    rows = []
    for load in LOADS:
        found = {run: figures for run, figures in results.items() if run.load == load}
        if not found:
            continue
        conditions = {(run.corner, run.current) for run in found}
        passed = sum(all(inside(figures["swing"]) for run, figures in found.items()
                         if (run.corner, run.current) == condition and run.scale != 1.0)
                     for condition in conditions)
        mismatched = [figures["swing"] for run, figures in found.items() if run.scale != 1.0]
        rows.append([load.name, f"{passed} of {len(conditions)}", number(min(mismatched), 1),
                     number(max(mismatched), 1),
                     *(number(min(figures[name] for figures in found.values()), 1)
                       for name in ("vds_tail", "vds_select", "vds_data"))])
    return rows


def detail_rows(results):
    rows = []
    for load in LOADS:
        for corner in CORNERS:
            for current in CURRENTS:
                group = {run.scale: figures for run, figures in results.items()
                         if (run.load, run.corner, run.current) == (load, corner, current)}
                if not group:
                    continue
                if set(group) != set(SCALES):
                    raise SclError(f"{load.name} {corner.label} {current}A: tail scales {sorted(group)}")
                nominal = group[1.0]
                share = number(100 * nominal["diode_share"], 1) if load.diode else ""
                rows.append([load.name, corner.label, f"{current}A",
                             *(number(group[scale]["swing"], 1) for scale in SCALES),
                             *(number(min(figures[name] for figures in group.values()), 1)
                               for name in ("vds_tail", "vds_select", "vds_data")),
                             number(nominal["vbp"], 3), number(nominal["load_ratio"], 2),
                             number(nominal["replica_error"], 1), share, number(nominal["current_ratio"], 2)])
    return rows


def cost(results):
    """Compare the single-level gate's current with the chosen gate's at the nominal tail."""
    ratios = {}
    for run, figures in results.items():
        if run.scale == 1.0:
            ratios.setdefault(run.load.name, []).append(figures["current_ratio"])
    if not {"bulkdrain", "single_level"} <= set(ratios):
        return []
    single, chosen = ratios["single_level"], ratios["bulkdrain"]
    return paragraph(
        "The single-level multiplexer gives each data pair its own tail. A steering pair on S and S_N "
        "sends a copy of ``IREF`` through a PMOS mirror into the gate of one tail, so the select needs "
        "no third bias net. The tail gates' diodes and the mirror cost current, and the gate draws "
        f"{min(single):.1f} to {max(single):.1f} times ``IREF``, where the chosen gate draws "
        f"{min(chosen):.2f} to {max(chosen):.2f} times.")


def document(results, runs, seconds):
    low, high = SWING_BAND
    lines = [
        ".. Generated by python -m itsal.scl.loads from the decks in benches/scl_loads. Do not edit.",
        "",
        "Source-coupled loads",
        "====================",
        "",
    ]
    lines += paragraph(
        "Each deck in ``benches/scl_loads`` holds two copies of one source-coupled multiplexer on a "
        "bias diode that takes ``IREF``. The replica has S and A1 high, and an ideal loop sets ``VBP`` "
        f"so that the replica's low output sits at VDD − VSW, with VSW = {VSW:.2f} V. The gate under "
        "test takes the same levels, and its two tail widths are scaled by 0.95, 1.00 and 1.05. Apart "
        "from the loads, every device is as in ``itsal_mux2scl_sd_1``. The single-level multiplexer "
        "has its own tails and select, which its deck lists.")
    lines += simple_table(["load", "devices on each output"], [[load.name, load.devices] for load in LOADS])
    lines += [""]
    lines += cost(results)
    lines += paragraph(
        f"The summary counts the conditions where the swing stays inside {low:.0f} to {high:.0f} mV with "
        "the tail 5 % weak and 5 % strong. Its swing range covers both tail errors, and each headroom "
        "is the lowest V_DS over all conditions, in units of U_T.")
    lines += simple_table(["load", "inside", "lowest swing (mV)", "highest swing (mV)", "tail (U_T)",
                           "select (U_T)", "data (U_T)"], summary_rows(results))
    lines += [""]
    lines += paragraph(
        "In the table below you read the swing in mV at each tail scale and the lowest V_DS of the "
        "tail, the conducting select device and the conducting data device over the three scales. At "
        "the nominal tail you also read ``VBP``, the current ratio of one load at 0.1 V and 0.2 V, the "
        "error of the replica's low output, the diode's share of the low output's current and the "
        "gate's current over ``IREF``. In the single-level rows, select is the device that steers the "
        "tail bias.")
    header = ["load", "corner", "IREF", "swing x0.95", "swing x1.00", "swing x1.05", "tail (U_T)",
              "select (U_T)", "data (U_T)", "VBP (V)", "I(0.1)/I(0.2)", "replica (mV)", "diode (%)",
              "I/IREF"]
    lines += simple_table(header, detail_rows(results))
    lines += [""]
    lines += paragraph(f"The sweep took {runs} ngspice runs and {seconds:.0f} s with {WORKERS} runs at a time.")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsal.scl.loads")
    parser.add_argument("-o", "--output", default=str(OUTPUT))
    args = parser.parse_args(argv)
    runs = plan()
    say(f"{len(runs)} ngspice runs, {WORKERS} at a time")
    start = time.time()
    try:
        with tempfile.TemporaryDirectory(prefix="scl_loads_") as work:
            results = sweep(runs, work)
    except SclError as error:
        print(f"itsal.scl.loads: error: {error}", file=sys.stderr)
        return 1
    seconds = time.time() - start
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(document(results, len(runs), seconds))
    say(f"wrote {output} from {len(runs)} ngspice runs in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
