"""Bias cell candidates table"""

import pytest

from itsal.scl import bias_candidates as candidates
from itsal.scl.bias_candidates import Job
from itsal.scl.loads import SclError


def test_every_committed_candidate_reads_as_the_bias_cell():
    files = sorted(candidates.CANDIDATES.glob("*.cdl"))
    print([path.name for path in files])
    assert [path.stem.rpartition("_")[2] for path in files] == ["v1", "v2", "v3", "v5", "v6", "v7", "v8", "v9"]
    for path in files:
        text = candidates.cell_text(path)
        subckt = [line for line in text.splitlines() if line.startswith(".SUBCKT")]
        assert subckt == [".SUBCKT itsal_sclbias_1 IREF VREF VBN VBP VDD VSS"]
        assert "XMDI IREF VDD NI VSS sg13_lv_nmos w=3.00u" in text


def test_candidate_without_a_subcircuit_fails(tmp_path):
    path = tmp_path / "broken.cdl"
    path.write_text("* no subcircuit here\nM1 a b c d sg13_lv_nmos W=1u L=1u\n")
    with pytest.raises(SclError, match="no subcircuit"):
        candidates.cell_text(path)


def test_missing_candidate_fails(tmp_path):
    with pytest.raises(OSError):
        candidates.cell_text(tmp_path / "none.cdl")


def test_terms_for_absent_inner_nets_are_dropped():
    nodes = candidates.cell_nodes(".SUBCKT itsal_sclbias_1 IREF VREF VBN VBP VDD VSS\nXM1 NI VDD TI VSS n\n.ENDS")
    bench = ".ic v(iin)=1 v(xbias.ni)=1 v(xbias.sg)=1\n.nodeset v(xbias.sg)=0.8\nR1 a b 1"
    kept = candidates.keep_terms(bench, nodes).splitlines()
    print(kept)
    assert kept == [".ic v(iin)=1 v(xbias.ni)=1", "", "R1 a b 1"]


def test_terms_with_spaced_expressions_stay_whole():
    nodes = {"ni"}
    kept = candidates.keep_terms(".nodeset v(xbias.ni)={vdd - 0.4} v(xbias.sg)={vdd - 0.35}", nodes)
    assert kept == ".nodeset v(xbias.ni)={vdd - 0.4}"


def test_unparsed_terms_fail():
    with pytest.raises(SclError, match="unparsed"):
        candidates.keep_terms(".ic v(a)=1 garbage", set())


LIMITS = candidates.bounds()


def test_bounds_come_from_the_specification_rows():
    print(LIMITS)
    assert LIMITS["pm_vbn"] == (60, None) and LIMITS["bias_current"] == (None, 2)
    assert LIMITS["rep_err_min"] == (-35, None) and LIMITS["rep_err_max"] == (None, 40)
    assert set(LIMITS) == {figure for _, figures, _ in candidates.BENCHES for figure in figures}


def test_figure_without_a_row_fails(tmp_path):
    config = tmp_path / "itsal.toml"
    config.write_text('[[spec]]\nname = "scl_pm_vbn"\nfigure = "scl_loop.pm_vbn"\nmin = 60\n')
    with pytest.raises(SclError, match="0 bounds for scl_loop.pm_vbp"):
        candidates.bounds(config)


def test_garbled_config_fails(tmp_path):
    config = tmp_path / "itsal.toml"
    config.write_text("[[spec]\n")
    with pytest.raises(SclError, match="config"):
        candidates.bounds(config)


@pytest.mark.parametrize("values", [[61.0, 75.0], [75.0, 61.0]])
def test_worst_margin_is_the_least_in_either_order(values):
    assert candidates.worst(LIMITS, "pm_vbn", values) == 61.0


@pytest.mark.parametrize("values", [[9.0, 120.0], [120.0, 9.0]])
def test_worst_settling_is_the_greatest_in_either_order(values):
    assert candidates.worst(LIMITS, "settle_vbn", values) == 120.0


def test_values_just_past_each_bound_are_outside():
    assert candidates.outside(LIMITS, "pm_vbp", 59.9) and not candidates.outside(LIMITS, "pm_vbp", 60.0)
    assert candidates.outside(LIMITS, "bias_current", 2.01) and not candidates.outside(LIMITS, "bias_current", 2.0)


def test_a_failed_run_counts_against_its_candidate():
    good = {figure: 1.0 for figure in ("pm_vbn", "pm_vbp", "settle_vbn", "settle_vbp")}
    results = {Job("a", "scl_loop", "tt", 0.8, -40, "100n", "0"): good,
               Job("a", "scl_loop", "tt", 0.8, 125, "100n", "0"): "Transient op failed"}
    row = candidates.summary(results, ["a"], LIMITS)[0]
    print(row)
    assert row[1] == "1 of 2"
    assert row[2] == "1.000 *"
    assert row[-1] == "Transient op failed"
    assert "none" in row


def test_candidate_with_no_results_fails():
    with pytest.raises(SclError, match="no results"):
        candidates.summary({}, ["a"], LIMITS)


def test_candidate_stands_in_for_the_bias_cell_once():
    cell = candidates.cell_text(candidates.CANDIDATES / "sclbias_candidate_v1.cdl")
    text = candidates.compose(Job("v1", "scl_gate", "tt", 0.8, -40, "100n", ""), {"v1": cell})
    assert text.count(".SUBCKT itsal_sclbias_1 ") == 1
    assert "XCN" not in text and "CN IREF ZN 1p" in text
    assert "XMS3 D3 VBN" not in text
    assert ".param iref=100n" in text and text.count(".param cline=") == 1


def test_replacing_a_cell_that_has_no_schematic_fails():
    from itsal.scl import deck
    with pytest.raises(SclError, match="no schematic to replace for nokit_cell"):
        deck.compose("* title\nR1 a 0 1\n", "tt", 0.8, 25, {}, {"nokit_cell": ".SUBCKT nokit_cell a\n.ENDS"})
