"""Source-coupled sizing study"""

import re
from pathlib import Path

import pytest

from itsal.scl import sizing
from itsal.scl.loads import SclError
from itsal.scl.sizing import Device, Job, Sizing

ROOT = Path(__file__).resolve().parents[1]
CHOSEN = next(candidate for candidate in sizing.CANDIDATES if candidate.name == sizing.CHOSEN)
DEVICE = re.compile(r"^M(\S+) \S+ \S+ \S+ \S+ (sg13_lv_\w+) W=([\d.]+)u L=([\d.]+)u(?: ng=(\d+))?$")


def cdl_devices(cell):
    devices = {}
    for line in (ROOT / "cells" / cell / f"{cell}.cdl").read_text().splitlines():
        match = DEVICE.match(line)
        if match:
            name, model, width, length, fingers = match.groups()
            devices[name] = (model, Device(float(width), float(length), int(fingers or 1)))
    return devices


def bench_params(bench):
    text = (ROOT / "benches" / "ideal" / f"{bench}.sp").read_text()
    return dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)$", text, re.MULTILINE))


# Chosen sizing in the cells and benches
@pytest.mark.parametrize("cell", ["itsal_mux2scl_sd_1", "itsal_mux2scl_db_1"])
def test_multiplexer_schematic_holds_the_chosen_sizing(cell):
    devices = cdl_devices(cell)
    print(f"{cell}: {len(devices)} devices against {CHOSEN.name}")
    assert set(devices) == {"T0", "T1", "S1", "S0", "A1", "A1N", "A0", "A0N", "LY", "LYN"}
    for name, expected in [("T0", CHOSEN.tail), ("T1", CHOSEN.tail), ("S1", CHOSEN.switch),
                           ("S0", CHOSEN.switch), ("A1", CHOSEN.data), ("A0N", CHOSEN.data),
                           ("LY", CHOSEN.load), ("LYN", CHOSEN.load)]:
        assert devices[name][1] == expected, name


def test_buffer_schematic_holds_the_chosen_sizing():
    devices = cdl_devices("itsal_bufscl_1")
    assert devices["T0"][1] == devices["T1"][1] == CHOSEN.tail
    assert devices["S"][1] == CHOSEN.switch
    assert devices["A"][1] == devices["AN"][1] == CHOSEN.data
    assert devices["LY"][1] == devices["LYN"][1] == CHOSEN.load


@pytest.mark.parametrize("bench", ["scl_gate", "scl_chain", "scl_steer"])
def test_bench_diode_follows_the_tail(bench):
    params = bench_params(bench)
    print(f"{bench}: {params}")
    assert params["tailw"] == f"{CHOSEN.tail.w:g}u"
    assert params["taill"] == f"{CHOSEN.tail.l:g}u"
    assert params["tailng"] == str(CHOSEN.tail.ng)
    if "slo" in params:
        assert params["slo"] == "0"


def test_steering_offset_follows_the_data_pair():
    params = bench_params("scl_steer")
    assert float(params["dataw"]) == CHOSEN.data.w
    assert float(params["datal"]) == CHOSEN.data.l


def test_chosen_candidate_uses_the_specification_range():
    text = (ROOT / "signoff" / "itsal.toml").read_text()
    ranges = set(re.findall(r'iref = \[("[^"]+", "[^"]+")\]', text))
    print(f"IREF ends in the rows: {ranges}")
    assert ranges == {f'"{CHOSEN.iref[0]}", "{CHOSEN.iref[1]}"'}


# Deck composition
def test_override_replaces_one_line():
    text = "* title\n.param slo=0\n.param tailw=4u\nR1 a b 1k\n"
    result = sizing.override(text, {"slo": "0.52", "tailw": "8u"})
    assert ".param slo=0.52" in result and ".param tailw=8u" in result
    assert ".param slo=0\n" not in result


@pytest.mark.parametrize("text", ["* title\nR1 a b 1k\n", "* title\n.param slo=0\n.param slo=1\n"])
def test_override_refuses_a_missing_or_repeated_line(text):
    with pytest.raises(SclError):
        sizing.override(text, {"slo": "0.52"})


def test_two_level_candidate_takes_the_select_at_the_data_swing():
    two = next(candidate for candidate in sizing.CANDIDATES if candidate.two_level)
    text = sizing.compose("scl_gate", two, "ss", 0.72, -40, "100n", 3)
    assert ".param slo=0.52" in text
    assert ".lib cornerMOSlv.lib mos_ss_mismatch" in text and ".option seed=3" in text
    nominal = sizing.compose("scl_steer", CHOSEN, "tt", 0.8, 125, "1u", 0)
    assert ".lib cornerMOSlv.lib mos_tt\n" in nominal


# Worst figures and misses
def fake_results(candidate, gate, chain, steer):
    results = {}
    for index, figures in enumerate(gate):
        results[Job(candidate, "scl_gate", "tt", 0.8, 125, candidate.iref[index % 2], index + 1)] = figures
    for index, figures in enumerate(chain):
        results[Job(candidate, "scl_chain", "tt", 0.8, 125, candidate.iref[index % 2], index + 1)] = figures
    for index, figures in enumerate(steer):
        results[Job(candidate, "scl_steer", "tt", 0.8, 125, candidate.iref[index % 2], 0)] = figures
    return results


def gate_figures(swing_min=200.0, swing_max=210.0, tail=5.0, data=4.0, low=0.95, high=1.05):
    return {"swing_min": swing_min, "swing_max": swing_max, "vds_tail": tail, "vds_data": data,
            "iss_ratio_min": low, "iss_ratio_max": high}


def chain_figures(low=190.0, high=210.0, delay=20.0, energy=3.0):
    return {"chain_swing_min": low, "chain_swing_max": high, "stage_delay": delay, "stage_energy": energy}


def steer_figures(steer=150.0):
    return {"steer": steer, "steer_nominal": 120.0, "slope_data": 1.2, "offset_mv": 30.0}


@pytest.mark.parametrize("order", [(170.0, 164.9), (164.9, 170.0)])
def test_least_swing_is_taken_in_either_order(order):
    gate = [gate_figures(swing_min=value) for value in order]
    found = sizing.summary(fake_results(CHOSEN, gate, [chain_figures()] * 2, [steer_figures()] * 2), CHOSEN)
    assert found["swing_min"] == 164.9
    assert found["misses"] == ["swing"]


@pytest.mark.parametrize("order", [(30.0, 45.0), (45.0, 30.0)])
def test_slower_delay_is_taken_at_each_end(order):
    chain = [chain_figures(delay=value) for value in order]
    found = sizing.summary(fake_results(CHOSEN, [gate_figures()] * 2, chain, [steer_figures()] * 2), CHOSEN)
    assert (found["delay_low"], found["delay_high"]) == order


def test_each_bound_just_inside_passes():
    gate = [gate_figures(swing_min=165.0, swing_max=240.0, tail=3.0, data=3.0)] * 2
    chain = [chain_figures(low=165.0, high=240.0, delay=100.0, energy=10.0)] * 2
    found = sizing.summary(fake_results(CHOSEN, gate, chain, [steer_figures(165.0)] * 2), CHOSEN)
    assert found["misses"] == []


@pytest.mark.parametrize("gate, chain, steer, miss", [
    (gate_figures(swing_max=240.1), chain_figures(), steer_figures(), "swing"),
    (gate_figures(), chain_figures(low=164.9), steer_figures(), "chain"),
    (gate_figures(), chain_figures(high=240.1), steer_figures(), "chain"),
    (gate_figures(tail=2.99), chain_figures(), steer_figures(), "tail"),
    (gate_figures(data=2.99), chain_figures(), steer_figures(), "data"),
    (gate_figures(), chain_figures(), steer_figures(165.1), "steering"),
    (gate_figures(), chain_figures(delay=100.1), steer_figures(), "delay"),
    (gate_figures(), chain_figures(energy=10.01), steer_figures(), "energy"),
])
def test_each_bound_just_past_is_a_miss(gate, chain, steer, miss):
    found = sizing.summary(fake_results(CHOSEN, [gate] * 2, [chain] * 2, [steer] * 2), CHOSEN)
    assert found["misses"] == [miss]


def test_missing_bench_results_fail():
    with pytest.raises(SclError):
        sizing.summary(fake_results(CHOSEN, [gate_figures()] * 2, [chain_figures()] * 2, []), CHOSEN)


def test_run_count_of_one_candidate():
    jobs = sizing.plan([CHOSEN], samples=30)
    benches = {bench: sum(job.bench == bench for job in jobs) for bench in ("scl_gate", "scl_chain", "scl_steer")}
    print(f"one candidate: {benches}")
    assert benches == {"scl_gate": 240, "scl_chain": 240, "scl_steer": 4}


def test_one_gate_run_on_the_chosen_sizing(tmp_path):
    """One nominal run of the composed deck: the replica holds the swing near its target."""
    job = Job(CHOSEN, "scl_gate", "tt", 0.8, 25, CHOSEN.iref[0], 0)
    found = sizing.simulate(job, tmp_path)
    print(f"tt, 25 C, {CHOSEN.iref[0]}A, nominal: {found}")
    assert 190 < found["swing_min"] <= found["swing_max"] < 210


@pytest.mark.parametrize("order", [(2.0, 10.5), (10.5, 2.0)])
def test_greatest_energy_is_taken_in_either_order(order):
    chain = [chain_figures(energy=value) for value in order]
    found = sizing.summary(fake_results(CHOSEN, [gate_figures()] * 2, chain, [steer_figures()] * 2), CHOSEN)
    assert found["energy"] == 10.5
    assert found["misses"] == ["energy"]
