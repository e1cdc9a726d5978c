"""Second opinions on characterised figures"""

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from itsal.char.run import ERROR_LINE, spiceinit
from itsal.views.verilog import interpolate

ROOT = Path(__file__).resolve().parents[1]
CHAR = ROOT / "build" / "char" / "typ_0p80V_25C"
SLOW = ROOT / "build" / "char" / "slow_0p72V_m40C"
EXTRACTED = ROOT / "build" / "extracted"
MODELS = Path("libs.tech") / "ngspice" / "models" / "sg13g2_moslv_parm.lib"
EPSILON_OX = 3.9 * 8.854e-12


def result(cell, folder=CHAR):
    path = folder / f"{cell}.json"
    assert path.is_file(), f"no characterisation result {path}; run make liberty first"
    return json.loads(path.read_text())


def model_length(name):
    """Read a length parameter of the lv NMOS model, with pre_layout = 0 as in the extracted netlists."""
    from itsal.kit import kit_root
    text = (kit_root() / MODELS).read_text()
    match = re.search(rf"\b{name}\s*=\s*'?([0-9.e+-]+)", text)
    assert match, f"{name} not found in the model file"
    value = float(match.group(1))
    if name == "lov":
        value -= 9e-9
    return value


def wire_caps(cell, net):
    """Sum the extracted wiring capacitance of a net, split into supply and other nets."""
    netlist = EXTRACTED / f"{cell}.spice"
    assert netlist.is_file(), f"no extracted netlist {netlist}; run make extract first"
    supplies, others = 0.0, {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("Cw") or net not in words[1:3]:
            continue
        other = words[2] if words[1] == net else words[1]
        if other in ("VDD", "VSS"):
            supplies += float(words[3])
        else:
            others[other] = others.get(other, 0.0) + float(words[3])
    return supplies * 1e15, {name: value * 1e15 for name, value in others.items()}


def gate_charges(widths, vdd=0.80, threshold=0.35):
    """Cox in fF/um2, then the gate and overlap charges over the swing in fF, of devices at L 0.13 um."""
    # Gate charge over the swing: each device is on over VDD - Vt of the swing, at Cox W L
    cox = EPSILON_OX / model_length("toxo") * 1e3
    intrinsic = cox * 0.13 * sum(widths) * (1 - threshold / vdd)

    # Gate-source overlap sees the swing once, gate-drain overlap twice (Miller)
    overlaps = 3 * cox * model_length("lov") * 1e6 * sum(widths)
    return cox, intrinsic, overlaps


def inverter_estimate():
    cox, intrinsic, overlaps = gate_charges((0.50, 0.80))

    # Wiring to the supplies once, to the output twice
    supplies, others = wire_caps("itsal_inv_1", "A")
    return cox, intrinsic, overlaps, supplies + 2 * others.get("Y", 0.0)


def test_inverter_capacitance_against_hand_calculation():
    cox, intrinsic, overlaps, wiring = inverter_estimate()
    estimate = intrinsic + overlaps + wiring
    simulated = result("itsal_inv_1")["inputs"]["A"]["capacitance"]
    print(f"Cox {cox:.2f} fF/um2, gate {intrinsic:.3f}, overlap {overlaps:.3f}, wiring {wiring:.3f}, "
          f"estimate {estimate:.3f} fF, characterised {simulated:.3f} fF")
    # The estimate takes the overlap at full Cox and ignores depletion, so it sits above the simulation
    assert 0.6 * estimate <= simulated <= 1.25 * estimate


def test_tg_mux_capacitance_against_hand_calculation():
    cell = "itsal_mux2tg_sd_1"
    print(f"{cell} A0 input capacitance, typical corner")

    # Data inverter gate
    cox, intrinsic, overlaps = gate_charges((0.50, 0.74))

    # Wiring, twice to A0b and X
    supplies, others = wire_caps(cell, "A0")
    assert "a0b" in others, f"no extracted coupling from A0 to a0b in {cell}: {sorted(others)}"
    wiring = supplies + sum(others.values()) + others["a0b"] + others.get("x", 0.0)
    estimate = intrinsic + overlaps + wiring
    simulated = result(cell)["inputs"]["A0"]["capacitance"]
    print(f"Cox {cox:.2f} fF/um2, gate {intrinsic:.3f}, overlap {overlaps:.3f}, wiring {wiring:.3f}, "
          f"estimate {estimate:.3f} fF, characterised {simulated:.3f} fF ({simulated / estimate:.2f})")

    # Transmission gate channel, on A0b
    # With their gates at the rails MN3 and MP3 each conduct over VDD - Vt of the swing of A0b and
    # take Cox W L there. They have the data inverter's widths, so the term equals its gate charge.
    channel = intrinsic
    loaded = estimate + channel
    print(f"transmission gate channel {channel:.3f} fF; were it on A0 the estimate would be {loaded:.3f} fF "
          f"and the characterised value {simulated / loaded:.2f} of it, bound 0.60 to 1.25")

    # Devices scaled by the inverter
    # The hand figures for these devices sit above the simulator by the same factor in both cells and
    # the extracted wiring is exact, so the inverter's factor holds the estimate to 10 %.
    _, inverter_gate, inverter_overlaps, inverter_wiring = inverter_estimate()
    inverter = result("itsal_inv_1")["inputs"]["A"]["capacitance"]
    factor = (inverter - inverter_wiring) / (inverter_gate + inverter_overlaps)
    scaled = factor * (intrinsic + overlaps) + wiring
    scaled_loaded = scaled + factor * channel
    print(f"devices scaled by the inverter's {factor:.3f}: estimate {scaled:.3f} fF ({simulated / scaled:.3f}), "
          f"with the channel {scaled_loaded:.3f} fF ({simulated / scaled_loaded:.3f})")
    assert 0.6 * estimate <= simulated <= 1.25 * estimate
    assert simulated == pytest.approx(scaled, rel=0.10)
    assert simulated != pytest.approx(scaled_loaded, rel=0.10)


def simulate(folder, deck, cell, measures, **fields):
    """Run a deck from tests/cases on an extracted cell, its placeholders filled; return its measures."""
    netlist = EXTRACTED / f"{cell}.spice"
    assert netlist.is_file(), f"no extracted netlist {netlist}; run make extract first"
    text = (ROOT / "tests" / "cases" / deck).read_text()
    text = text.replace("NETLIST", str(netlist)).replace("CELL", cell)
    for name, value in fields.items():
        text = text.replace(name, str(value))
    folder.mkdir()
    spiceinit(folder)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "PDK": "ihp-sg13g2"}, timeout=600)
    problems = [line for line in (done.stdout + done.stderr).splitlines() if ERROR_LINE.search(line)]
    assert done.returncode == 0 and not problems, "; ".join(problems[:3]) or done.stderr[-500:]
    values = dict(re.findall(r"^(\w+)\s*=\s*([-0-9.e+]+)", done.stdout, re.MULTILINE))
    for name in measures:
        assert name in values, f"measure {name} failed"
    return {name: float(value) for name, value in values.items()}


def run_edges(tmp_path, side):
    return simulate(tmp_path / f"a1_{side}", "energy/mux2_a0_edges.sp", "itsal_mux2_sd_1",
                    ("qrise", "qfall", "ilow", "ihigh", "drise", "dfall"), SIDE_A1=0.8 * side)


def test_mux_energy_against_second_simulation(tmp_path):
    vdd, load, window = 0.8, 8e-15, 10e-9
    runs = {side: run_edges(tmp_path, side) for side in (0, 1)}

    # Compare with the side state that the table keeps, the slower one
    side = max(runs, key=lambda key: runs[key]["drise"])
    values = runs[side]
    rise = (-vdd * values["qrise"] + vdd * values["ihigh"] * window - load * vdd ** 2) * 1e15
    fall = (-vdd * values["qfall"] + vdd * values["ilow"] * window) * 1e15
    arc = next(arc for arc in result("itsal_mux2_sd_1")["arcs"] if arc["related"] == "A0")
    i, j = arc["index_1"].index(0.1), arc["index_2"].index(8.0)
    table_rise, table_fall = arc["rise_energy"][i][j], arc["fall_energy"][i][j]
    print(f"A1={side}: second run rise {rise:.4f} fall {fall:.4f} fJ; "
          f"table rise {table_rise:.4f} fall {table_fall:.4f} fJ")
    assert table_rise == pytest.approx(rise, rel=0.10)
    assert table_fall == pytest.approx(fall, rel=0.10, abs=0.05)


def test_tg_mux_delay_against_second_simulation(tmp_path):
    cell, loads = "itsal_mux2tg_sd_1", (8.0, 10.0)
    print(f"{cell} A0 to Y at 0.1 ns, S=0, slow corner")

    # Both A1 states at two loads
    runs = {}
    for load in loads:
        for side in (0, 1):
            values = simulate(tmp_path / f"load_{load:g}_a1_{side}", "delay/mux2tg_a0_edges.sp", cell,
                              ("drise", "dfall"), SIDE_A1=0.72 * side, LOAD=f"{load:g}f")
            runs[load, side] = values
            print(f"  {load:g} fF, A1={side}: rise {values['drise'] * 1e9:.4f} "
                  f"fall {values['dfall'] * 1e9:.4f} ns")

    # Table at the same points
    # The delay is close to linear in the load between the 8 and 18 fF grid points, so the table
    # read at 10 fF is off by a few ps; the 8 fF run checks a grid point without interpolation.
    arc = next(arc for arc in result(cell, SLOW)["arcs"] if arc["related"] == "A0")
    for load in loads:
        # Slower A1 state of each edge
        rise = max(runs[load, side]["drise"] for side in (0, 1)) * 1e9
        fall = max(runs[load, side]["dfall"] for side in (0, 1)) * 1e9
        table_rise = interpolate(arc["index_1"], arc["index_2"], arc["cell_rise"], 0.1, load)
        table_fall = interpolate(arc["index_1"], arc["index_2"], arc["cell_fall"], 0.1, load)
        print(f"{load:g} fF, slower A1: second run rise {rise:.4f} fall {fall:.4f} ns; "
              f"table rise {table_rise:.4f} fall {table_fall:.4f} ns")
        assert table_rise == pytest.approx(rise, rel=0.10)
        assert table_fall == pytest.approx(fall, rel=0.10)

        # Rise and fall lie within 3 % of each other, so a swap shows only in their difference.
        assert table_fall - table_rise == pytest.approx(fall - rise, rel=0.25)
