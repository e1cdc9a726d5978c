"""Second opinions on the bias cell's figures: phase margin and replica error"""

import math
import re
from pathlib import Path

import pytest

from itsal.scl import deck

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN_EV = 8.617333e-5

# The fixture of the benches: the bias cell, IREF from a PMOS mirror at VDD,
# VREF at VDD - VSW and the stripes.
FIXTURE = """.param vsw=0.2
VDD vdd 0 {vdd}
IREF pg 0 {iref}
XMP0 pg pg vdd vdd sg13_lv_pmos w=2u l=2u
XMP1 iin pg vdd vdd sg13_lv_pmos w=2u l=2u
CPG pg vdd 50f
VDDB vddb 0 {vdd}
XBIAS iin vref vbn vbp vddb 0 itsal_sclbias_1
CSN vbn 0 {cline}
CSP vbp 0 {cline}
.nodeset v(vbn)=0.2 v(vbp)={vdd/2} v(iin)={vdd - vsw}
"""

# A small VREF step: the replica's output follows it through the VBP loop, so
# its overshoot gives the loop's damping.
STEP = FIXTURE + """VREF vref 0 PWL(0 {vdd - vsw} 2u {vdd - vsw} 2.01u {vdd - vsw + 1m})
VHI hi 0 {vdd}
VLO lo 0 {vdd - vsw}
XSD hi lo hi lo hi 0 y yn vbn vbp vdd 0 itsal_mux2scl_sd_1
XDB hi lo hi lo hi 0 dby dbyn vbn vbp vdd 0 itsal_mux2scl_db_1
XBUF hi lo bufy bufyn vbn vbp vdd 0 itsal_bufscl_1
.control
optran 1 1 1 1u 2m 0
option abstol=1e-15 reltol=1e-5
tran 2n 12u
let rep = v(xbias.rep)
meas tran before find rep at=1.9u
meas tran after find rep at=12u
meas tran peak max rep from=2u to=12u
let overshoot = (peak - after)/(after - before)
echo overshoot = $&overshoot
.endc
.end
"""


def probe_gate(cell_text):
    """The multiplexer's schematic with its tail gates on VBNT and its load gates on VBPL."""
    lines = []
    for line in cell_text.splitlines():
        if line.startswith(".SUBCKT"):
            line = line.replace("itsal_mux2scl_sd_1", "mux_shifted") + " VBNT VBPL"
        elif line.startswith("XMT"):
            line = re.sub(r" VBN ", " VBNT ", line)
        elif line.startswith("XML"):
            line = re.sub(r" VBP ", " VBPL ", line)
        lines.append(line)
    return "\n".join(lines)


# One multiplexer copy whose tail and load gates see VBN and VBP through small
# sources: a known threshold offset of the tail halves or of the loads.
SHIFTED = FIXTURE + """VREF vref 0 {vdd - vsw}
VHI hi 0 {vdd}
VLO lo 0 {vdd - vsw}
VSSR vssr 0 0
XREF hi lo hi lo hi 0 yr ynr vbn vbp vdd vssr vbn vbp mux_shifted
VTS vbnt vbn {dtail}
VLS vbpl vbp {dload}
VSSG vssg 0 0
XSH hi lo hi lo hi 0 y yn vbn vbp vdd vssg vbnt vbpl mux_shifted
.control
optran 1 1 1 1u 2m 0
option abstol=1e-15 reltol=1e-5
op
let iss = abs(i(vssg))
let iss_ref = abs(i(vssr))
echo low = $&v(yn)
echo low_ref = $&v(ynr)
echo iss = $&iss
echo iss_ref = $&iss_ref
echo vbn = $&v(vbn)
echo vbp = $&v(vbp)
echo tail = $&v(xref.tail)
.endc
.end
"""

# The tail pair alone at the gate's tail voltage, for its slope factor.
TAIL = """VG g 0 {vbn}
VD d 0 {tail}
XT0 d g 0 0 sg13_lv_nmos w=4u l=6u ng=4
XT1 d g 0 0 sg13_lv_nmos w=4u l=6u ng=4
.control
option abstol=1e-15 reltol=1e-5
op
let cur_low = -i(vd)
echo cur_low = $&cur_low
alter vg dc = {vbn_up}
op
let cur_high = -i(vd)
echo cur_high = $&cur_high
.endc
.end
"""

# One load alone, gate at VBP plus the offset: its drop at a given current.
LOAD = """VDD vdd 0 {vdd}
VG g 0 {gate}
VD d 0 {vdd}
XL d g vdd d sg13_lv_pmos w=2u l=2u ng=2
.control
option abstol=1e-15 reltol=1e-5
dc vd 0.72 0 -0.0002
let current = i(vd)
meas dc low find v(d) when current={current}
.endc
.end
"""


def load_curve(gate, current):
    return LOAD.replace("{gate}", f"{gate:.6g}").replace("{current}", f"{current:.6g}")


def run(text, process, vdd, temp, params, folder, names):
    body = deck.compose("* second opinion\n" + text, process, vdd, temp, params)
    return deck.run(body, folder, names)


def margin_from_overshoot(overshoot):
    """Phase margin of a two-pole loop whose closed-loop step overshoots by this share."""
    if overshoot <= 0:
        raise ValueError("no overshoot: the damping is one or more and the margin is not defined by it")
    log = math.log(overshoot)
    zeta = -log / math.sqrt(math.pi ** 2 + log ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def test_overshoot_margin_of_a_known_damping():
    # zeta 0.6 gives 9.48 % overshoot and 59.2 degrees; zeta 0.3 gives 37.2 % and 33.3 degrees
    assert margin_from_overshoot(0.0948) == pytest.approx(59.2, abs=0.2)
    assert margin_from_overshoot(0.372) == pytest.approx(33.3, abs=0.2)
    assert margin_from_overshoot(0.0948) > margin_from_overshoot(0.372)


def test_overshoot_margin_refuses_no_overshoot():
    with pytest.raises(ValueError):
        margin_from_overshoot(0.0)


def test_vbp_margin_from_ac_against_step_overshoot(tmp_path):
    # ss, -40 C, 1 uA and no stripe capacitance: the VBP loop's least margin
    condition = ("ss", 0.72, -40, {"iref": "1u", "cline": "0"})
    ac = deck.bench("scl_loop", *condition, tmp_path / "ac", ["pm_vbp", "fc_vbp"])
    step = run(STEP, *condition, tmp_path / "step", ["overshoot"])
    estimate = margin_from_overshoot(step["overshoot"])
    print(f"VBP loop at ss, -40 C, 1 uA, 0 pF: {ac['pm_vbp']:.1f} degrees from .ac at {ac['fc_vbp']:.0f} kHz; "
          f"{100 * step['overshoot']:.2f} % overshoot of a 1 mV VREF step, {estimate:.1f} degrees")
    assert ac["pm_vbp"] == pytest.approx(estimate, abs=10)


def shifted_gate(folder, dtail, dload):
    """One run with a plain copy of the multiplexer and a shifted one on the same bias."""
    gate = probe_gate(deck.schematic("itsal_mux2scl_sd_1"))
    body = SHIFTED.replace("{dtail}", f"{dtail:g}").replace("{dload}", f"{dload:g}")
    return run(gate + "\n" + body, "ss", 0.72, -40, {"iref": "1u", "cline": "2p"}, folder,
               ["low", "low_ref", "iss", "iss_ref", "vbn", "vbp", "tail"])


def test_probe_gate_moves_only_the_tail_and_load_gates():
    gate = probe_gate(deck.schematic("itsal_mux2scl_sd_1"))
    print(gate)
    tails = [line for line in gate.splitlines() if line.startswith("XMT")]
    loads = [line for line in gate.splitlines() if line.startswith("XML")]
    assert len(tails) == 2 and all(" VBNT " in line for line in tails)
    assert len(loads) == 2 and all(" VBPL " in line for line in loads)
    assert gate.count("VBNT") == 3 and gate.count("VBPL") == 3


def test_replica_error_from_a_tail_offset(tmp_path):
    # 2 mV on the tail halves' gates, about 2.5 sigma of the kit's lv NMOS
    # threshold mismatch (3.9 mV um) between two such tails of 48 um2 each
    shift = 0.002
    gates = shifted_gate(tmp_path / "gate", shift, 0.0)
    ut = BOLTZMANN_EV * (273.15 - 40)
    text = TAIL.replace("{vbn}", f"{gates['vbn']:.6g}").replace("{tail}", f"{gates['tail']:.6g}")
    text = text.replace("{vbn_up}", f"{gates['vbn'] + shift:.6g}")
    tail = run(text, "ss", 0.72, -40, {"iref": "1u"}, tmp_path / "tail", ["cur_low", "cur_high"])
    # the tail pair alone, stepped by the same 2 mV at the gate's tail voltage,
    # gives the current's rise; its slope factor is printed for reference
    rise = tail["cur_high"] / tail["cur_low"]
    slope = shift / (ut * math.log(rise))
    current = gates["iss_ref"] * rise
    load = run(load_curve(gates["vbp"], current), "ss", 0.72, -40, {"iref": "1u"}, tmp_path / "load", ["low"])
    plain = run(load_curve(gates["vbp"], gates["iss_ref"]), "ss", 0.72, -40, {"iref": "1u"}, tmp_path / "plain",
                ["low"])
    expected = 1000 * (load["low"] - plain["low"])
    simulated = 1000 * (gates["low"] - gates["low_ref"])
    print(f"tail offset {1000 * shift:.1f} mV: slope factor {slope:.3f}, I_SS {1e9 * gates['iss_ref']:.1f} to "
          f"{1e9 * current:.1f} nA from the tail pair alone ({1e9 * gates['iss']:.1f} in the gate); low output moves "
          f"{expected:.2f} mV by the load curve, {simulated:.2f} mV in the gate")
    assert simulated < 0
    assert simulated == pytest.approx(expected, rel=0.15, abs=0.3)


def test_replica_error_from_a_load_offset(tmp_path):
    # 5 mV on the loads' gates, about 1.8 sigma between two 2.00/2.00 loads if the
    # lv PMOS matches as the lv NMOS does (3.9 mV um); the test does not depend on it
    shift = 0.005
    gates = shifted_gate(tmp_path / "gate", 0.0, shift)
    load = run(load_curve(gates["vbp"] + shift, gates["iss_ref"]), "ss", 0.72, -40, {"iref": "1u"},
               tmp_path / "load", ["low"])
    plain = run(load_curve(gates["vbp"], gates["iss_ref"]), "ss", 0.72, -40, {"iref": "1u"}, tmp_path / "plain",
                ["low"])
    expected = 1000 * (load["low"] - plain["low"])
    simulated = 1000 * (gates["low"] - gates["low_ref"])
    print(f"load offset {1000 * shift:.1f} mV: low output moves {expected:.2f} mV by the load curve at "
          f"{1e9 * gates['iss_ref']:.1f} nA, {simulated:.2f} mV in the gate")
    assert simulated < 0
    assert simulated == pytest.approx(expected, rel=0.15, abs=0.3)
