"""Bias cell candidates on the bias benches"""

import argparse
import re
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from itsal.scl import deck
from itsal.scl.loads import SclError, number, paragraph, simple_table

ROOT = Path(__file__).resolve().parents[2]
CANDIDATES = ROOT / "benches" / "bias_candidates"
CHOSEN = ROOT / "cells" / "itsal_sclbias_1" / "itsal_sclbias_1.cdl"
OUTPUT = ROOT / "doc" / "study" / "scl_bias_candidates.rst"
CELL = "itsal_sclbias_1"

CORNERS = (("tt", 0.80), ("ss", 0.72))
TEMPERATURES = (-40, 125)
CURRENTS = ("100n", "1u")
STRIPES = ("0", "2p")

# bench, figures, whether it runs at both stripe capacitances
BENCHES = (
    ("scl_loop", ("pm_vbn", "pm_vbp", "settle_vbn", "settle_vbp"), True),
    ("scl_start", ("start_iss_dev", "start_time", "dc_hysteresis"), False),
    ("scl_gate", ("iss_ratio_min", "iss_ratio_max", "rep_err_min", "rep_err_max", "bias_current"), False),
)

CONFIG = ROOT / "signoff" / "itsal.toml"


@dataclass(frozen=True)
class Job:
    candidate: str
    bench: str
    process: str
    vdd: float
    temp: int
    iref: str
    cline: str


def cell_text(path):
    """A candidate's netlist as the bias cell, its devices as kit subcircuit calls."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.upper().startswith(".SUBCKT"):
            parts = line.split()
            parts[1] = CELL
            line = " ".join(parts)
        lines.append(line)
    if not any(line.upper().startswith(".SUBCKT " + CELL.upper()) for line in lines):
        raise SclError(f"{path}: no subcircuit")
    return deck.subcircuit("\n".join(lines))


def cell_nodes(text):
    """Every net of the subcircuit, lower case, for the bench's .ic and .nodeset terms."""
    nodes = set()
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0].startswith("*"):
            continue
        if parts[0].upper().startswith(".SUBCKT"):
            nodes.update(part.lower() for part in parts[2:])
        elif parts[0][0] in "XCR":
            count = 4 if parts[0].startswith("X") else 2
            nodes.update(part.lower() for part in parts[1:1 + count])
    return nodes


TERM = re.compile(r"v\([^)]*\)=(?:\{[^}]*\}|\S+)")


def keep_terms(bench_text, nodes):
    """Drop the .ic and .nodeset terms that name an inner net the candidate does not have."""
    out = []
    for line in bench_text.splitlines():
        if line.startswith((".ic ", ".nodeset ")):
            head = line.split()[0]
            terms = TERM.findall(line[len(head):])
            if " ".join(terms) != " ".join(line[len(head):].split()):
                raise SclError(f"unparsed terms in {line!r}")
            kept = [term for term in terms
                    if not (match := re.match(r"v\(xbias\.(\w+)\)", term)) or match.group(1) in nodes]
            line = " ".join([head, *kept]) if kept else ""
        out.append(line)
    return "\n".join(out)


def compose(job, candidates):
    cell = candidates[job.candidate]
    text = keep_terms((ROOT / "benches" / f"{job.bench}.sp").read_text(), cell_nodes(cell))
    params = {"iref": job.iref, **({"cline": job.cline} if job.cline else {})}
    return deck.compose(text, job.process, job.vdd, job.temp, params, {CELL: cell})


def plan(names):
    jobs = []
    for name in names:
        for bench, _, stripes in BENCHES:
            for process, vdd in CORNERS:
                for temp in TEMPERATURES:
                    for iref in CURRENTS:
                        for cline in (STRIPES if stripes else ("",)):
                            jobs.append(Job(name, bench, process, vdd, temp, iref, cline))
    return jobs


def figures_of(bench):
    return next(figures for name, figures, _ in BENCHES if name == bench)


def simulate(job, candidates, folder):
    where = Path(folder) / f"{job.candidate}_{job.bench}_{job.process}_{job.temp}_{job.iref}_{job.cline or 'fixed'}"
    try:
        return deck.run(compose(job, candidates), where, figures_of(job.bench))
    except SclError as error:
        return str(error).split(": ", 1)[-1][:120]


def bounds(config=CONFIG):
    """Each figure's (min, max) from the specification row that judges it; stretch rows do not count."""
    try:
        rows = tomllib.loads(Path(config).read_text()).get("spec", [])
    except (OSError, ValueError) as error:
        raise SclError(f"config {config}: {error}")
    found = {}
    for bench, figures, _ in BENCHES:
        for figure in figures:
            pairs = {(row.get("min"), row.get("max")) for row in rows
                     if row.get("figure") == f"{bench}.{figure}" and not row.get("stretch")}
            if len(pairs) != 1:
                raise SclError(f"{config}: {len(pairs)} bounds for {bench}.{figure}, not one")
            found[figure] = pairs.pop()
    return found


def outside(limits, figure, value):
    low, high = limits[figure]
    return (low is not None and value < low) or (high is not None and value > high)


def worst(limits, figure, values):
    """The value nearest to failing: the least against a minimum, the greatest against a maximum."""
    low, _ = limits[figure]
    return min(values) if low is not None else max(values)


def summary(results, names, limits):
    rows = []
    for name in names:
        found = {job: result for job, result in results.items() if job.candidate == name}
        if not found:
            raise SclError(f"{name}: no results")
        failed = [result for result in found.values() if isinstance(result, str)]
        row = [name, f"{len(found) - len(failed)} of {len(found)}"]
        for bench, figures, _ in BENCHES:
            for figure in figures:
                values = [result[figure] for job, result in found.items()
                          if job.bench == bench and not isinstance(result, str)]
                if not values:
                    row.append("none")
                    continue
                value = worst(limits, figure, values)
                row.append(number(value, 3 if abs(value) < 10 else 1) + (" *" if outside(limits, figure, value) else ""))
        row.append(failed[0] if failed else "")
        rows.append(row)
    return rows


def write(results, names, out, seconds, limits):
    header = ["candidate", "runs with values"] + [figure for _, figures, _ in BENCHES for figure in figures] + \
             ["first failed run"]
    lines = [".. Generated by python -m itsal.scl.bias_candidates. Do not edit.", ""]
    lines += paragraph(
        "Every rejected bias candidate in benches/bias_candidates and the chosen cell (chosen) run the bias "
        "benches scl_loop, scl_start and scl_gate in place of itsal_sclbias_1, at tt 0.80 V and ss 0.72 V, "
        "at -40 and 125 C, at 100 nA and 1 uA, and scl_loop at 0 and 2 pF of stripe, on nominal devices. "
        "Each cell is the value nearest to failing over the runs that gave one; an asterisk marks a value past "
        "the bound of the specification row that judges it (signoff/itsal.toml). A run that gave no value counts against the candidate, and the first "
        "such run's reason is shown.")
    lines += simple_table(header, summary(results, names, limits))
    lines += ["", f"{len(results)} ngspice runs, {seconds:.0f} s.", ""]
    Path(out).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("-j", "--jobs", type=int, default=8)
    parser.add_argument("-o", "--out", default=str(OUTPUT))
    args = parser.parse_args(argv)
    try:
        candidates = {path.stem.replace("sclbias_candidate_", ""): cell_text(path)
                      for path in sorted(CANDIDATES.glob("*.cdl"))}
        if not candidates:
            raise SclError(f"no candidates in {CANDIDATES}")
        candidates["chosen"] = cell_text(CHOSEN)
        limits = bounds()
        names = list(candidates)
        jobs = plan(names)
        start = time.time()
        with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(args.jobs) as pool:
            results = dict(zip(jobs, pool.map(lambda job: simulate(job, candidates, folder), jobs)))
        write(results, names, args.out, time.time() - start, limits)
    except (SclError, OSError) as error:
        print(f"bias_candidates: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}: {len(jobs)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
