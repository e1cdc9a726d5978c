"""Island capacitance against a transient"""

import math
import re
from pathlib import Path

import pytest

from itsal.scl import deck, islands
from itsal.scl.loads import SclError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted_scl" / "itsal_bufscl_1.spice"
CAPACITOR = re.compile(r"^Cisland_(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)

# One itsal_bufscl_1 on its extracted netlist, biased by the bias cell's schematic, A stepped at 100 ns
BENCH = """* island delay
.param vsw=0.2
VDD vdd 0 {vdd}
IREF pg 0 {iref}
XMP0 pg pg vdd vdd sg13_lv_pmos w=2u l=2u
XMP1 ip pg vdd vdd sg13_lv_pmos w=2u l=2u
CPG pg vdd 50f
VREF vref 0 {vdd - vsw}
XBIAS ip vref vbn vbp vdd 0 itsal_sclbias_1
CSN vbn 0 2p
CSP vbp 0 2p
.nodeset v(vbn)=0.2 v(vbp)={vdd/2} v(ip)={vdd - vsw}
VA a 0 PULSE({vdd} {vdd - vsw} 100n 100p 100p 1 2)
VAN an 0 PULSE({vdd - vsw} {vdd} 100n 100p 100p 1 2)
VSSP vssd 0 0
XDUT a an y yn vbn vbp vdd vssd itsal_bufscl_1
.control
optran 1 1 1 1u 2m 0
option abstol=1e-15
tran 0.1n 600n
meas tran yhigh find v(y) at=95n
meas tran ylow find v(y) at=590n
meas tran iss find i(vssp) at=590n
let middle = (yhigh + ylow) / 2
set middle = "$&middle"
meas tran fall when v(y)=$middle fall=1
let edge = fall - 100n
echo y_high = $&yhigh
echo y_low = $&ylow
echo tail = $&iss
echo delay = $&edge
.endc
.end
"""


def without_islands(text):
    """The netlist with its island capacitors taken out"""
    kept = CAPACITOR.sub("", text)
    if kept == text:
        raise SclError("the netlist holds no island capacitor")
    return kept


def run(folder, netlist):
    text = deck.compose(BENCH, "tt", 0.8, 125, {"iref": "100n"}, cells={"itsal_bufscl_1": netlist})
    return deck.run(text, folder, ["y_high", "y_low", "tail", "delay"])


def test_without_islands_drops_every_capacitor():
    text = "* x\n.subckt c A Y Y_N VSS\nX0 Y A VSS VSS n\nCisland_Y Y VSS 6.9e-15\nCisland_Y_N Y_N VSS 6.9e-15\n.ends c\n"
    kept = without_islands(text)
    print(kept)
    assert "Cisland" not in kept and "X0 Y A VSS VSS n" in kept
    with pytest.raises(SclError, match="no island capacitor"):
        without_islands(kept)


def test_island_delay_against_first_order_figure(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make extract first"
    text = NETLIST.read_text()
    found = {net: float(value) for net, net2, ground, value in CAPACITOR.findall(text) if net == net2}
    print(f"island capacitors: {found}")
    assert set(found) == {"Y", "Y_N"}

    with_island = run(tmp_path / "with", text)
    without = run(tmp_path / "without", without_islands(text))
    swing = with_island["y_high"] - with_island["y_low"]
    resistance = swing / with_island["tail"]
    # First-order figure: the load as a resistor of swing / I_SS, both from the run with the island
    first_order = math.log(2) * resistance * found["Y"]
    simulated = with_island["delay"] - without["delay"]
    print(f"tt 125 C 100 nA: swing {swing * 1000:.1f} mV, I_SS {with_island['tail'] * 1e9:.2f} nA, "
          f"load {resistance / 1e6:.3f} MOhm")
    print(f"falling Y delay {with_island['delay'] * 1e9:.2f} ns with the island, "
          f"{without['delay'] * 1e9:.2f} ns without: {simulated * 1e9:.2f} ns, "
          f"first order ln2 R C = {first_order * 1e9:.2f} ns")
    # The bulk-drain load conducts less than a resistor at small V_SD, so the fall runs slower
    # than the resistor's figure; the bound still catches a missing capacitor or a factor of 2
    assert simulated == pytest.approx(first_order, rel=0.30)
