"""Pending figures held to the report"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from itsal.scl import held

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests/cases/held")


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    # Name included files from the project root, as signoff does
    monkeypatch.chdir(ROOT)


def run(report, pending=CASES / "pending", config=CASES / "itsal.toml"):
    code = held.main(["--report", str(CASES / report), "--pending", str(pending), "--config", str(config)])
    print(f"{report} with {pending}: exit {code}")
    return code


def verdicts(output):
    return {line.split()[0]: line for line in output.splitlines() if line.startswith("itsal:")}


# Judge stated figures
def test_report_at_the_stated_figures_holds(capsys):
    assert run("report.json") == 0
    rows = verdicts(capsys.readouterr().out)
    assert rows["itsal:spec:scl_swing_min/schematic"].endswith("held")
    assert rows["itsal:spec:scl_iss_high/schematic"].endswith("held")
    assert rows["itsal:goals:spec.scl_stage_delay"].endswith("held")
    assert rows["itsal:spec:scl_swing_min"].endswith("not covered")
    assert rows["itsal:drc:itsal_*scl_*"].endswith("not covered")


@pytest.mark.parametrize("report, key, code", [
    ("min_past.json", "itsal:spec:scl_swing_min/schematic", 1),
    ("min_inside.json", "itsal:spec:scl_swing_min/schematic", 0),
    ("max_past.json", "itsal:spec:scl_iss_high/schematic", 1),
    ("max_inside.json", "itsal:spec:scl_iss_high/schematic", 0),
])
def test_rounding_limit_in_both_senses(capsys, report, key, code):
    assert run(report) == code
    line = verdicts(capsys.readouterr().out)[key]
    assert ("FAIL" in line) == bool(code)


def test_better_figures_pass_and_ask_for_an_update(capsys):
    assert run("better.json") == 0
    rows = verdicts(capsys.readouterr().out)
    assert all(rows[key].endswith("better: update the row") for key in
               ["itsal:spec:scl_swing_min/schematic", "itsal:spec:scl_iss_high/schematic", "itsal:goals:spec.scl_stage_delay"])


def test_goal_reads_the_layout_figure_first(capsys):
    assert run("layout.json") == 1
    line = verdicts(capsys.readouterr().out)["itsal:goals:spec.scl_stage_delay"]
    assert "reported 60.0" in line and "FAIL" in line


def test_spec_row_that_states_a_figure_reads_the_layout_figure(capsys):
    assert run("layout.json", CASES / "layout.pending") == 1
    line = verdicts(capsys.readouterr().out)["itsal:spec:scl_swing_min"]
    assert "reported 130.0" in line and "FAIL" in line


# Catch a regression under a pending row
def test_fallen_headroom_in_the_real_run_fails(capsys):
    assert run("real_headroom_fallen.json", "signoff/pending", "signoff/itsal.toml") == 1
    rows = verdicts(capsys.readouterr().out)
    assert "reported 0.88" in rows["itsal:goals:spec.scl_headroom_data"]
    assert "FAIL" in rows["itsal:goals:spec.scl_headroom_data"]
    assert "FAIL" in rows["itsal:spec:scl_headroom_data"]
    assert rows["itsal:spec:scl_replica_error_high"].endswith("held")


# Fail on missing and garbled inputs
@pytest.mark.parametrize("report", ["none.json", "garbled.json", "no_figures.json"])
def test_unreadable_report_fails(capsys, report):
    assert run(report) == 1
    assert "held: FAIL: report" in capsys.readouterr().out


@pytest.mark.parametrize("pending, config", [("none", "itsal.toml"), ("pending", "none.toml")])
def test_missing_pending_or_config_fails(pending, config):
    assert run("report.json", CASES / pending, CASES / config) == 1


@pytest.mark.parametrize("report, pending, key, says", [
    ("no_row_figure.json", "pending", "itsal:spec:scl_iss_high/schematic", "no number for spec.scl_iss_high.schematic"),
    ("report.json", "no_figure.pending", "itsal:spec:scl_iss_high/schematic", "against <bound>"),
    ("report.json", "bound_neither.pending", "itsal:spec:scl_swing_min/schematic", "neither the row's min nor its max"),
    ("report.json", "bound_neither.pending", "itsal:spec:scl_iss_high/schematic", "neither the row's min nor its max"),
    ("report.json", "goal_unsaid.pending", "itsal:goals:spec.scl_stage_delay", "on the schematic"),
    ("report.json", "no_spec.pending", "itsal:spec:scl_swing_max/schematic", "no spec scl_swing_max"),
])
def test_garbled_row_fails(capsys, report, pending, key, says):
    assert run(report, CASES / pending) == 1
    line = verdicts(capsys.readouterr().out)[key]
    assert "FAIL" in line and says in line


# Check the project's own rows
def test_project_pending_holds_on_the_real_run():
    command = [sys.executable, "-m", "itsal.scl.held", "--report", str(CASES / "real.json"),
               "--pending", "signoff/pending", "--config", "signoff/itsal.toml"]
    result = subprocess.run(command, capture_output=True, text=True, env=os.environ | {"PYTHONPATH": str(ROOT)})
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "FAIL" not in result.stdout
    assert "held: 0 covered" not in result.stdout
