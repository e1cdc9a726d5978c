"""Bias cell candidates table"""

import pytest

from itsal.scl import bias_candidates as candidates
from itsal.scl.bias_candidates import Job
from itsal.scl.loads import SclError


def test_every_committed_candidate_reads_as_the_bias_cell():
    files = sorted(candidates.CANDIDATES.glob("*.cdl"))
    print([path.name for path in files])
    assert len(files) == 7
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


@pytest.mark.parametrize("values", [[61.0, 75.0], [75.0, 61.0]])
def test_worst_margin_is_the_least_in_either_order(values):
    assert candidates.worst("pm_vbn", values) == 61.0


@pytest.mark.parametrize("values", [[9.0, 120.0], [120.0, 9.0]])
def test_worst_settling_is_the_greatest_in_either_order(values):
    assert candidates.worst("settle_vbn", values) == 120.0


def test_values_just_past_each_bound_are_outside():
    assert candidates.outside("pm_vbp", 59.9) and not candidates.outside("pm_vbp", 60.0)
    assert candidates.outside("bias_current", 2.01) and not candidates.outside("bias_current", 2.0)


def test_a_failed_run_counts_against_its_candidate():
    good = {figure: 1.0 for figure in ("pm_vbn", "pm_vbp", "settle_vbn", "settle_vbp")}
    results = {Job("a", "scl_loop", "tt", 0.8, -40, "100n", "0"): good,
               Job("a", "scl_loop", "tt", 0.8, 125, "100n", "0"): "Transient op failed"}
    row = candidates.summary(results, ["a"])[0]
    print(row)
    assert row[1] == "1 of 2"
    assert row[2] == "1.000 *"
    assert row[-1] == "Transient op failed"
    assert "none" in row


def test_candidate_with_no_results_fails():
    with pytest.raises(SclError, match="no results"):
        candidates.summary({}, ["a"])
