"""Second opinions on the source-coupled bench figures"""

import math

import pytest

from itsal.scl import deck

BOLTZMANN_EV = 8.617333e-5

GATE = """* gate at one state
.param vsw=0.2
.param vtarget={vdd - vsw}
VDD vdd 0 {vdd}
IREF vdd vbn {iref}
XD0 vbn vbn 0 0 sg13_lv_nmos w=2u l=4u ng=2
XD1 vbn vbn 0 0 sg13_lv_nmos w=2u l=4u ng=2
VHI hi 0 {vdd}
VLO lo 0 {vdd - vsw}
XREP hi lo hi lo hi lo rep_y rep_yn vbn vbp vdd 0 itsal_mux2scl_sd_1
BLOOP vbp 0 V = vdd/2 + vdd/2*tanh(3000*(v(rep_yn) - vtarget))
VSSDUT vssdut 0 0
XDUT hi lo hi lo hi lo y yn vbn vbp vdd vssdut itsal_mux2scl_sd_1
.nodeset v(vbp)={vdd/2} v(rep_yn)={vdd - vsw}
.control
option abstol=1e-15
op
let drop = v(vdd) - v(yn)
let swing = v(y) - v(yn)
let iss = i(vssdut)
echo vbp = $&v(vbp)
echo vbn = $&v(vbn)
echo tail = $&v(xdut.tail)
echo drop = $&drop
echo swing = $&swing
echo iss = $&iss
.endc
.end
"""

LOAD = """* bulk-drain load alone
VDD vdd 0 {vdd}
VG g 0 {gate}
VD d 0 {vdd}
XL d g vdd d sg13_lv_pmos w=2u l=4u ng=2
.control
option abstol=1e-15
dc vd 0.72 0 -0.0005
let current = i(vd)
let vsd = v(vdd) - v(d)
meas dc drop find vsd when current={iss}
.endc
.end
"""

TAIL = """* one tail half alone
VB b 0 {vbn}
VD d 0 {tail}
XT d b 0 0 sg13_lv_nmos w=2u l=4u ng=2
VDIODE r 0 {vbn}
XR r b 0 0 sg13_lv_nmos w=2u l=4u ng=2
.control
option abstol=1e-15
op
let half = -i(vd)
let diode = -i(vdiode)
echo half = $&half
echo diode = $&diode
.endc
.end
"""

SELECT = """* select device alone
VG g 0 0.3
VD d 0 0.3
XS d g 0 0 sg13_lv_nmos w=0.30u l=0.13u
.control
option abstol=1e-15
dc vg 0 0.8 0.0005
let current = -i(vd)
meas dc low find v(g) when current={low}
meas dc high find v(g) when current={high}
.endc
.end
"""


@pytest.fixture(scope="module")
def gate(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gate")
    print("gate at ss, 0.72 V, -40 C, 100 nA")
    text = deck.compose(GATE, "ss", 0.72, -40, {"iref": "100n"})
    return deck.run(text, folder, ["vbp", "vbn", "tail", "drop", "swing", "iss"])


def test_swing_from_load_curve(gate, tmp_path):
    """The low output's drop is where the load's own I-V carries the gate's tail current."""
    text = deck.compose(LOAD.replace("{gate}", f"{gate['vbp']}").replace("{iss}", f"{gate['iss']}"),
                        "ss", 0.72, -40, {})
    load = deck.run(text, tmp_path, ["drop"])
    print(f"drop in the gate {gate['drop'] * 1e3:.1f} mV, from the load curve {load['drop'] * 1e3:.1f} mV, "
          f"swing {gate['swing'] * 1e3:.1f} mV")
    assert load["drop"] == pytest.approx(gate["drop"], rel=0.05)
    assert gate["swing"] == pytest.approx(load["drop"], rel=0.10)


def test_tail_current_by_mirror_ratio(gate, tmp_path):
    """Two tail halves against two diode halves: I_SS is IREF at equal V_DS, and follows the half's own curve."""
    text = deck.compose(TAIL.replace("{vbn}", f"{gate['vbn']}").replace("{tail}", f"{gate['tail']}"),
                        "ss", 0.72, -40, {})
    half = deck.run(text, tmp_path, ["half", "diode"])
    print(f"I_SS {gate['iss'] * 1e9:.2f} nA, two halves at the tail's V_DS {2 * half['half'] * 1e9:.2f} nA, "
          f"two halves at the diode's V_DS {2 * half['diode'] * 1e9:.2f} nA")
    assert 2 * half["diode"] == pytest.approx(100e-9, rel=0.01)
    assert gate["iss"] == pytest.approx(2 * half["half"], rel=0.03)


def test_slope_factor_from_drain_current(tmp_path):
    """The select pair's 5-95 % span matches the span of one device's drain-current sweep."""
    steer = deck.bench("scl_steer", "ss", 0.72, 125, {"iref": "100n"}, tmp_path / "steer",
                       ["steer_select", "steer_data", "steer", "slope_select", "slope_data"])
    text = deck.compose(SELECT.replace("{low}", "5e-9").replace("{high}", "95e-9"), "ss", 0.72, 125, {})
    device = deck.run(text, tmp_path / "device", ["low", "high"])
    thermal = BOLTZMANN_EV * (125 + 273.15)
    slope = (device["high"] - device["low"]) / (thermal * math.log(19))
    print(f"slope factor of the select pair {steer['slope_select']:.3f}, of one device's sweep {slope:.3f}")
    assert steer["slope_select"] == pytest.approx(slope, rel=0.10)
