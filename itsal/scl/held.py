"""Pending figures held to the report"""

import argparse
import json
import math
import re
import sys
import tomllib
from pathlib import Path

NUMBER = r"-?\d+(?:\.\d+)?"
# Match the stated figure, its unit and its bound
STATED = re.compile(rf"(?<![\d.])({NUMBER})(?:\s*([^\s\d.()-]\S*))?\s+against\s+({NUMBER})(?!\.?\d)")
SPEC_ITEM = re.compile(r"(scl_\w+?)(/schematic)?")


class HeldError(Exception):
    pass


def read_config(path, seen=()):
    path = Path(path)
    if path.resolve() in seen:
        raise HeldError(f"{path} includes itself")
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise HeldError(f"config {path}: {error}")
    specs = {row["name"]: row for row in config.get("spec", []) if "name" in row}
    goals = {row["figure"]: row for row in config.get("goal", []) if "figure" in row}

    # Read included files from the project root, as signoff does
    included = config.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        _, other_specs, other_goals = read_config(other, (*seen, path.resolve()))
        specs = other_specs | specs
        goals = other_goals | goals
    return config.get("name", ""), specs, goals


def read_pending(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HeldError(f"pending {path}: {error}")
    lines = [line.split(None, 1) + [""] for line in text.split("\n") if line.strip() and not line.lstrip().startswith("#")]
    return {line[0]: line[1].strip(" \t\r|#") for line in lines}


def read_figures(path):
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise HeldError(f"report {path}: {error}")
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise HeldError(f"report {path}: no figures")
    return report["figures"]


def coverage(key, reason, name, specs, goals, figures):
    """(configuration row, report figure) of a covered row, or None for a row this check leaves alone."""
    owner, check, item = (key.split(":", 2) + ["", ""])[:3]
    if owner != name:
        return None
    if check == "spec" and (match := SPEC_ITEM.fullmatch(item)):
        row, schematic = match.groups()
        if not schematic and not re.search(r"\d", reason):
            return None
        if row not in specs:
            raise HeldError(f"the configuration has no spec {row}")
        return specs[row], f"spec.{row}" + (".schematic" if schematic else "")
    if check == "goals" and item.startswith("spec.scl_"):
        if item not in goals:
            raise HeldError(f"the configuration has no goal on {item}")
        if item in figures:
            return goals[item], item
        if f"{item}.schematic" not in reason and "on the schematic" not in reason:
            raise HeldError(f"the report has no {item}, and the reason names neither {item}.schematic "
                            f"nor says 'on the schematic'")
        return goals[item], f"{item}.schematic"
    return None


def judge(reason, row, figure, figures):
    """(stated, reported, verdict, failed) of one covered row."""
    match = STATED.search(reason)
    if not match:
        raise HeldError("no '<figure> [unit] against <bound>' in the reason")
    stated, bound = float(match[1]), float(match[3])
    if "min" in row and math.isclose(bound, row["min"]):
        sense = 1
    elif "max" in row and math.isclose(bound, row["max"]):
        sense = -1
    else:
        raise HeldError(f"bound {match[3]} is neither the row's min nor its max")
    reported = figures.get(figure)
    if isinstance(reported, bool) or not isinstance(reported, (int, float)) or not math.isfinite(reported):
        raise HeldError(f"the report has no number for {figure}")

    # Allow half a unit of the last printed digit, and float noise on top
    decimals = len(match[1].partition(".")[2])
    rounding = 0.5 * 10 ** -decimals + 1e-9 * max(1.0, abs(stated))
    shortfall = sense * (stated - reported)
    if shortfall > rounding:
        return match[1], reported, f"FAIL: {shortfall:.4g} worse than stated", True
    if shortfall < -rounding:
        return match[1], reported, "better: update the row", False
    return match[1], reported, "held", False


def check(report, pending, config):
    name, specs, goals = read_config(config)
    rows = read_pending(pending)
    figures = read_figures(report)
    print(f"held: {len(rows)} pending rows against {report}")

    failed = covered = 0
    for key, reason in rows.items():
        try:
            found = coverage(key, reason, name, specs, goals, figures)
            if found is None:
                print(f"{key:<44} not covered")
                continue
            stated, reported, verdict, bad = judge(reason, *found, figures)
        except HeldError as error:
            stated, reported, verdict, bad = "-", "-", f"FAIL: {error}", True
        covered += 1
        failed += bad
        print(f"{key:<44} stated {stated:<8} reported {reported:<10} {verdict}")
    print(f"held: {covered} covered rows, {failed} failed")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", default="build/signoff/itsal/report.json")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--config", default="signoff/itsal.toml")
    args = parser.parse_args(argv)
    try:
        failed = check(args.report, args.pending, args.config)
    except HeldError as error:
        print(f"held: FAIL: {error}")
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
