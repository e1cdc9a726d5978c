"""Second opinions on characterised figures"""

import json
import re
import subprocess
from pathlib import Path

import pytest

from itsal.char.run import spiceinit

ROOT = Path(__file__).resolve().parents[1]
CHAR = ROOT / "build" / "char" / "typ_0p80V_25C"
EXTRACTED = ROOT / "build" / "extracted"
MODELS = Path("libs.tech") / "ngspice" / "models" / "sg13g2_moslv_parm.lib"
EPSILON_OX = 3.9 * 8.854e-12


def result(cell):
    path = CHAR / f"{cell}.json"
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
    supplies, others = 0.0, {}
    for line in (EXTRACTED / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if not words or not words[0].startswith("Cw") or net not in words[1:3]:
            continue
        other = words[2] if words[1] == net else words[1]
        if other in ("VDD", "VSS"):
            supplies += float(words[3])
        else:
            others[other] = others.get(other, 0.0) + float(words[3])
    return supplies * 1e15, {name: value * 1e15 for name, value in others.items()}


def test_inverter_capacitance_against_hand_calculation():
    # Gate charge over the swing: each device is on over VDD - Vt of the swing, at Cox W L
    vdd, threshold = 0.80, 0.35
    oxide = model_length("toxo")
    overlap = model_length("lov")
    cox = EPSILON_OX / oxide * 1e3          # fF/um2
    length, widths = 0.13, (0.50, 0.80)
    intrinsic = cox * length * sum(widths) * (1 - threshold / vdd)

    # Gate-source overlap sees the swing once, gate-drain overlap twice (Miller)
    overlaps = 3 * cox * overlap * 1e6 * sum(widths)

    # Wiring to the supplies once, to the output twice
    supplies, others = wire_caps("itsal_inv_1", "A")
    wiring = supplies + 2 * others.get("Y", 0.0)
    estimate = intrinsic + overlaps + wiring
    simulated = result("itsal_inv_1")["inputs"]["A"]["capacitance"]
    print(f"Cox {cox:.2f} fF/um2, gate {intrinsic:.3f}, overlap {overlaps:.3f}, wiring {wiring:.3f}, "
          f"estimate {estimate:.3f} fF, characterised {simulated:.3f} fF")
    # The estimate takes the overlap at full Cox and ignores depletion, so it sits above the simulation
    assert 0.6 * estimate <= simulated <= 1.25 * estimate


def run_edges(tmp_path, side):
    text = (ROOT / "tests" / "cases" / "energy" / "mux2_a0_edges.sp").read_text()
    text = text.replace("NETLIST", str(EXTRACTED / "itsal_mux2_sd_1.spice"))
    text = text.replace("CELL", "itsal_mux2_sd_1").replace("SIDE_A1", str(0.8 * side))
    folder = tmp_path / f"a1_{side}"
    folder.mkdir()
    spiceinit(folder)
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**__import__("os").environ, "PDK": "ihp-sg13g2"}, timeout=600)
    assert done.returncode == 0, done.stderr[-500:]
    values = dict(re.findall(r"^(\w+)\s*=\s*([-0-9.e+]+)", done.stdout, re.MULTILINE))
    for name in ("qrise", "qfall", "ilow", "ihigh", "drise", "dfall"):
        assert name in values, f"measure {name} failed"
    return {name: float(value) for name, value in values.items()}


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
