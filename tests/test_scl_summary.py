"""Source-coupled specification table and bench budget"""

from pathlib import Path

import pytest

from itsal.scl import summary

ROOT = Path(__file__).resolve().parents[1]
BENCH_RUNS = 1000

CONFIG = """
[[corner]]
name = "typ"
[[corner]]
name = "slow"

[[spec]]
name = "scl_low"
figure = "gate.low"
min = 150
at = {temp = [-40, 125], iref = ["100n", "500n"]}
samples = 3

[[spec]]
name = "scl_high"
figure = "gate.high"
max = 240
at = {temp = [-40, 125], iref = ["100n", "500n"]}
samples = 3

[[spec]]
name = "scl_steer"
figure = "steer.span"
max = 165
at = {temp = [125]}
corners = ["slow"]

[[spec]]
name = "scl_delay"
figure = "chain.delay"
max = 100
samples = 5
"""


def values_file(folder, lines):
    path = folder / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def config_file(folder):
    path = folder / "itsal.toml"
    path.write_text(CONFIG)
    return path


def test_run_count_of_the_project():
    runs = summary.bench_runs(ROOT / "signoff" / "itsal.toml")
    print(f"bench runs per signoff run: {runs}, {sum(runs.values())} in all")
    assert {"scl_gate", "scl_steer", "scl_chain"} <= set(runs)
    assert sum(runs.values()) <= BENCH_RUNS


def test_rows_on_one_bench_share_their_runs(tmp_path):
    runs = summary.bench_runs(config_file(tmp_path))
    # Sampled rows without corners run at the typical corner only
    assert runs == {"gate": 1 * 4 * 3, "steer": 1, "chain": 5}


@pytest.mark.parametrize("order", [(149.9, 160.0), (160.0, 149.9)])
def test_least_value_marks_a_miss_in_either_order(tmp_path, order):
    lines = [f"scl_low,typ iref=100n temp=-40 sample {index + 1},{value},mV,schematic" for index, value in enumerate(order)]
    lines += ["scl_high,typ iref=100n temp=-40 sample 1,200,mV,schematic",
              "scl_steer,slow temp=125 sample 1,150,mV,schematic",
              "scl_delay,typ sample 1,50,ns,schematic"]
    body = summary.write_table(config_file(tmp_path), values_file(tmp_path, lines), "a test", tmp_path / "out.rst")
    low = [line for line in body if line[0] == "scl_low"]
    assert low[0][6] == "150" and low[0][7] == "160" and low[0][8].endswith("*")


def test_value_just_inside_is_not_marked(tmp_path):
    lines = ["scl_low,typ iref=100n temp=-40 sample 1,150.0,mV,schematic",
             "scl_high,typ iref=100n temp=-40 sample 1,240.0,mV,schematic",
             "scl_high,typ iref=100n temp=-40 sample 2,240.1,mV,schematic",
             "scl_steer,slow temp=125 sample 1,165,mV,schematic",
             "scl_delay,typ sample 1,100,ns,schematic"]
    body = summary.write_table(config_file(tmp_path), values_file(tmp_path, lines), "a test", tmp_path / "out.rst")
    marks = {line[0]: line[8].endswith("*") for line in body}
    assert marks == {"scl_low": False, "scl_high": True, "scl_steer": False, "scl_delay": False}


def test_garbled_value_fails(tmp_path):
    lines = ["scl_low,typ iref=100n temp=-40 sample 1,nothing,mV,schematic"]
    with pytest.raises(summary.SummaryError):
        summary.read_values(values_file(tmp_path, lines))


def test_missing_row_fails(tmp_path):
    lines = ["scl_low,typ iref=100n temp=-40 sample 1,160,mV,schematic"]
    with pytest.raises(summary.SummaryError):
        summary.write_table(config_file(tmp_path), values_file(tmp_path, lines), "a test", tmp_path / "out.rst")


def test_missing_values_file_fails(tmp_path):
    code = summary.main(["--config", str(config_file(tmp_path)), "--values", str(tmp_path / "none.csv"),
                         "--run", "a test", "-o", str(tmp_path / "out.rst")])
    assert code == 1
