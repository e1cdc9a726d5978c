"""Routed block figures"""

import argparse
import json
import re
import sys
from pathlib import Path

# Masters that the flow may add to the written netlist
ADDED = {"itsal_tap_1", "itsal_fill_1", "itsal_fill_2", "itsal_fill_4"}


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def section(text, name, path):
    match = re.search(rf"^\s*{name}\s+(\d+)\s*;(.*?)^\s*END\s+{name}\b", text, re.S | re.M)
    if not match:
        raise ReportError(f"{path}: no {name} section")
    return int(match.group(1)), match.group(2)


def components(def_path):
    """Instances of a DEF, as name to master."""
    count, body = section(read(def_path), "COMPONENTS", def_path)
    found = {}
    for statement in body.split(";"):
        statement = statement.strip()
        if not statement:
            continue
        match = re.match(r"-\s+(\S+)\s+(\S+)", statement)
        if not match:
            raise ReportError(f"{def_path}: unreadable component {statement[:60]!r}")
        found[match.group(1).replace("\\", "")] = match.group(2)
    if len(found) != count:
        raise ReportError(f"{def_path}: COMPONENTS says {count}, found {len(found)}")
    return found


def written(verilog_path):
    """Cell instances of a structural Verilog module, as name to master."""
    text = re.sub(r"//[^\n]*", "", read(verilog_path))
    found = {}
    for match in re.finditer(r"^\s*(\w+)\s+(\w+)\s*\(", text, re.M):
        master, name = match.groups()
        if master in ("module", "input", "output", "inout", "wire"):
            continue
        found[name] = master
    if not found:
        raise ReportError(f"{verilog_path}: no cell instance")
    return found


def instance_problems(placed, netlist):
    """Written instances that are missing or changed, and added ones that are not taps or fill."""
    problems = []
    for name, master in sorted(netlist.items()):
        if name not in placed:
            problems.append(f"{name} ({master}) is missing")
        elif placed[name] != master:
            problems.append(f"{name} is {placed[name]}, written as {master}")
    for name, master in sorted(placed.items()):
        if name not in netlist and master not in ADDED:
            problems.append(f"{name} ({master}) was added by the flow")
    return problems


def access_differences(openroad, klayout, listed):
    """Pins counted differently and not listed, listed pins that now agree, and pins only one side has."""
    one_side = sorted(set(openroad) ^ set(klayout))
    both = sorted(set(openroad) & set(klayout))
    unlisted = [key for key in both if openroad[key] != klayout[key] and key not in listed]
    agreeing = [key for key in both if openroad[key] == klayout[key] and key in listed]
    return unlisted, agreeing, one_side


def wirelength(def_path):
    """Routed length of the regular nets in um, summed from the path segments."""
    text = read(def_path)
    units = re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)", text)
    if not units:
        raise ReportError(f"{def_path}: no UNITS DISTANCE MICRONS")
    _, body = section(text, "NETS", def_path)
    total = 0
    for path in re.split(r"\+\s*ROUTED|\bNEW\b", body)[1:]:
        path = path.split("RECT")[0].split("+")[0].split(";")[0]
        points = re.findall(r"\(\s*(\S+)\s+(\S+)(?:\s+\S+)?\s*\)", path)
        previous = None
        for x_text, y_text in points:
            if previous is None:
                if "*" in (x_text, y_text):
                    raise ReportError(f"{def_path}: a path starts with '*'")
                point = (int(x_text), int(y_text))
            else:
                point = (previous[0] if x_text == "*" else int(x_text),
                         previous[1] if y_text == "*" else int(y_text))
                total += abs(point[0] - previous[0]) + abs(point[1] - previous[1])
            previous = point
    return total / int(units.group(1))


def router_figures(log_path):
    """Violations and wirelength that the detailed router printed last."""
    text = read(log_path)
    violations = re.findall(r"Number of violations = (\d+)", text)
    lengths = re.findall(r"^Total wire length = (\d+) um", text, re.M)
    if not violations or not lengths:
        raise ReportError(f"{log_path}: the detailed router printed no result")
    return int(violations[-1]), int(lengths[-1])


def violation_count(report_path):
    return len(re.findall(r"^\s*violation type:", read(report_path), re.M))


def summary(results, verilog):
    placed = components(results / "6_final.def")
    netlist = written(verilog)
    problems = instance_problems(placed, netlist)
    violations, router_length = router_figures(results / "flow.log")
    listed = violation_count(results / "route_drc.rpt")
    if listed != violations:
        raise ReportError(f"the router printed {violations} violations and listed {listed}")
    return {
        "written_instances": len(netlist),
        "placed_instances": len(placed),
        "added": {master: sum(1 for name, kind in placed.items() if name not in netlist and kind == master)
                  for master in sorted(ADDED)},
        "instance_problems": problems,
        "violations": violations,
        "wirelength_router_um": router_length,
        "wirelength_def_um": round(wirelength(results / "6_final.def"), 2),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsal.block.report")
    parser.add_argument("results", type=Path)
    parser.add_argument("--verilog", type=Path, required=True)
    parser.add_argument("--seconds", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        figures = summary(args.results, args.verilog)
    except ReportError as error:
        print(f"itsal.block.report: {error}", file=sys.stderr)
        return 1
    figures["flow_seconds"] = args.seconds
    (args.results / "summary.json").write_text(json.dumps(figures, indent=2) + "\n")
    for key, value in figures.items():
        print(f"block: {key} = {value}", flush=True)
    if figures["instance_problems"]:
        print("itsal.block.report: the routed block differs from the written netlist", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
