"""MUX2 comparison table tests"""

import json
import shutil
from pathlib import Path

import pytest

from itsal.study import table
from itsal.study.table import TableError

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "cases" / "char"
TYPICAL, SLOW = "typ_0p80V_25C", "slow_0p72V_m40C"
SCL_SD, SCL_DB = "itsal_mux2scl_sd_1", "itsal_mux2scl_db_1"
ROWS = [("itsal_mux2_sd_1", "static"), (SCL_SD, "source-coupled sd"), (SCL_DB, "source-coupled db")]
NETLIST = """// Two source-coupled gates and their bias
module small (a, y);
  itsal_sclbias_1 u_bias (.IREF(i), .VREF(r), .VBN(n), .VBP(p));
  itsal_bufscl_1 u_buf (.A(a), .A_N(a_n), .Y(q), .Y_N(q_n), .VBN(n), .VBP(p));
  itsal_mux2scl_sd_1 u_mux (.A0(q), .A0_N(q_n), .A1(b), .A1_N(b_n), .S(s), .S_N(s_n),
                            .Y(y), .Y_N(y_n), .VBN(n), .VBP(p));
  // itsal_mux2scl_db_1 u_old (.A0(q));
  /* itsal_bufscl_1 u_older (.A(a));
     itsal_sclbias_1 u_spare (.IREF(i)); */
  itsal_mux2_sd_1 u_static (.A0(a), .A1(b), .S(s), .Y(z));
endmodule
"""


def copy_fixtures(tmp_path):
    target = tmp_path / "char"
    shutil.copytree(FIXTURES, target)
    return target


def netlist_file(tmp_path, text=NETLIST):
    path = tmp_path / "block.v"
    path.write_text(text)
    return path


def write_table(tmp_path, char=FIXTURES, netlist=None, rows=ROWS):
    out = tmp_path / "table.rst"
    table.write(char, out, rows=rows, netlist=netlist or netlist_file(tmp_path))
    return out.read_text()


def cells_of(text, first_column):
    """{cell: [figures]} of the table whose header begins with first_column."""
    block = text.split(f"   * - {first_column}\n")[1]
    rows, current = {}, None
    for line in block.splitlines():
        if line.startswith("   * - ``"):
            current = line[9:-2]
            rows[current] = []
        elif line.startswith("     - ") and current:
            rows[current].append(line[7:])
        elif not line and current:
            break
    return rows


def edit_result(char, corner, cell, edit):
    path = Path(char) / corner / f"{cell}.json"
    data = json.loads(path.read_text())
    edit(data)
    path.write_text(json.dumps(data))


# Small source-coupled result
def flat(value):
    return [[value] * 4 for _ in range(4)]


def small_result(delays=(5.0,), operating=0.2):
    """Data arcs whose delay is 1 ns at 0.1 ns slew and the given value at the operating slew of 0.2 ns,
    and a control arc of 3 ns at 0.1 ns and 6 ns at 0.2 ns."""
    data_axis = [operating * factor for factor in (0.5, 1.0, 2.0, 4.0)]
    control_axis = [0.02, 0.1, 0.3, 0.7, 1.5]
    loads = [1.0, 3.0, 10.0, 40.0]
    arcs = []
    for number, delay in enumerate(delays):
        rise = [[1.0] * 4, [delay] * 4, [delay + 1] * 4, [delay + 2] * 4]
        energy = [[-9.0] * 4, [-1.0] * 4, [-9.0] * 4, [-9.0] * 4]
        arcs.append({"output": "Y", "related": f"A{number}", "sense": "positive_unate", "index_1": data_axis,
                     "index_2": loads, "cell_rise": rise, "cell_fall": flat(0.5), "rise_energy": energy,
                     "fall_energy": energy})
    control_rise = [[2.0] * 4, [3.0] * 4, [9.0] * 4, [9.0] * 4, [9.0] * 4]
    control_energy = [[-9.0] * 4, [-2.0] * 4, [-9.0] * 4, [-9.0] * 4, [-9.0] * 4]
    arcs.append({"output": "Y", "related": "S", "sense": "non_unate", "index_1": control_axis, "index_2": loads,
                 "cell_rise": control_rise, "cell_fall": [[0.5] * 4 for _ in range(5)],
                 "rise_energy": control_energy, "fall_energy": control_energy})
    data_pins = [name for number in range(len(delays)) for name in (f"A{number}", f"A{number}_N")]
    return {"cell": "small_scl", "family": "scl", "corner": {"name": TYPICAL, "vdd": 0.8}, "arcs": arcs,
            "leakage": [{"when": "!S", "power": 380.0}, {"when": "S", "power": 382.0}], "cell_leakage": 381.0,
            "scl": {"operating_slew": operating, "data_pins": data_pins, "control_pins": ["S", "S_N"],
                    "iss": [1e-7, 1e-7], "fixture_current": [1.8e-7, 1.8e-7]}}


def test_delay_is_read_at_each_pins_own_slew():
    delay, energy, leakage = table.figures(small_result())
    print(f"worst delay {delay:g} ns, mean energy {energy:g} fJ, leakage {leakage:g} nW")
    # Data arc at 0.2 ns gives 5, control arc at 0.1 ns gives 3; a wrong slew on either gives 3 or 6
    assert delay == pytest.approx(5.0)
    assert energy == pytest.approx((-1.0 - 1.0 - 2.0 - 2.0) / 4)
    assert leakage == 381.0


@pytest.mark.parametrize("delays", [(5.0, 7.0), (7.0, 5.0)])
def test_worst_arc_is_the_larger_in_either_order(delays):
    delay, _, _ = table.figures(small_result(delays))
    print(f"arcs {delays}: worst {delay:g} ns")
    assert delay == pytest.approx(7.0)


def test_worst_arc_may_be_the_control_pin():
    delay, _, _ = table.figures(small_result((2.0,)))
    print(f"data arc 2 ns, control arc 3 ns: worst {delay:g} ns")
    assert delay == pytest.approx(3.0)


def test_slew_off_the_axis_fails():
    data = small_result()
    data["scl"]["operating_slew"] = 0.81   # just past the data axis, which ends at 0.8 ns
    with pytest.raises(TableError, match="outside"):
        table.figures(data)
    print("an operating slew past the data axis fails")


def test_table_rows_of_the_source_coupled_muxes(tmp_path):
    text = write_table(tmp_path)
    rows = cells_of(text, "cell\n     - variant")
    print(rows)
    for number, corner in enumerate((TYPICAL, SLOW)):
        for cell in (SCL_SD, SCL_DB):
            data = json.loads((FIXTURES / corner / f"{cell}.json").read_text())
            delays, energies = [], []
            for arc in data["arcs"]:
                slew = data["scl"]["operating_slew"] if arc["related"] in data["scl"]["data_pins"] else 0.1
                row, column = arc["index_1"].index(slew), arc["index_2"].index(10.0)
                delays += [arc["cell_rise"][row][column], arc["cell_fall"][row][column]]
                energies += [arc["rise_energy"][row][column], arc["fall_energy"][row][column]]
            expected = [f"{max(delays):.3f}", f"{sum(energies) / len(energies):.2f}", f"{data['cell_leakage']:.3g}"]
            print(f"{cell} {corner}: {expected}")
            assert rows[cell][2 + 3 * number:5 + 3 * number] == expected
    assert "100 ns at ``typ_0p80V_25C`` and 85 ns at ``slow_0p72V_m40C``" in text
    assert "``S`` and ``S_N`` are read at 0.1 ns" in text
    assert "negative" in text and "bias fixture" in text


def bilinear(index_1, index_2, values, x, y):
    """Plain bilinear interpolation, written apart from the views' own."""
    i = max(k for k in range(len(index_1) - 1) if index_1[k] <= x)
    j = max(k for k in range(len(index_2) - 1) if index_2[k] <= y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + (1 - u) * v * values[i][j + 1]
            + u * (1 - v) * values[i + 1][j] + u * v * values[i + 1][j + 1])


def test_static_row_unchanged(tmp_path):
    rows = cells_of(write_table(tmp_path), "cell\n     - variant")
    for number, corner in enumerate((TYPICAL, SLOW)):
        data = json.loads((FIXTURES / corner / "itsal_mux2_sd_1.json").read_text())
        delays, energies = [], []
        for arc in data["arcs"]:
            for name in ("cell_rise", "cell_fall"):
                delays.append(bilinear(arc["index_1"], arc["index_2"], arc[name], 0.1, 10.0))
            for name in ("rise_energy", "fall_energy"):
                energies.append(bilinear(arc["index_1"], arc["index_2"], arc[name], 0.1, 10.0))
        expected = [f"{max(delays):.3f}", f"{sum(energies) / len(energies):.2f}", f"{data['cell_leakage']:.3g}"]
        print(f"itsal_mux2_sd_1 {corner}: {expected}")
        assert rows["itsal_mux2_sd_1"][2 + 3 * number:5 + 3 * number] == expected


@pytest.mark.parametrize("extra, gates", [("", 2), ("  itsal_mux2scl_db_1 u_more (.A0(q));\n", 3)])
def test_bias_share_divides_by_the_counted_gates(tmp_path, extra, gates):
    netlist = netlist_file(tmp_path, NETLIST.replace("endmodule", extra + "endmodule"))
    text = write_table(tmp_path, netlist=netlist)
    rows = cells_of(text, "cell\n     - I_SS typ_0p80V_25C (nA)")
    print(f"{gates} gates: {rows}")
    assert f"divided by the {gates} source-coupled gates" in text
    for number, corner in enumerate((TYPICAL, SLOW)):
        for cell in (SCL_SD, SCL_DB):
            scl = json.loads((FIXTURES / corner / f"{cell}.json").read_text())["scl"]
            iss = sum(scl["iss"]) / len(scl["iss"]) * 1e9
            bias = sum(scl["fixture_current"]) / len(scl["fixture_current"]) * 1e9
            assert rows[cell][3 * number:3 * number + 3] == [f"{iss:.4g}", f"{bias:.4g}", f"{bias / gates:.4g}"]


def test_project_block_counts_its_gates():
    gates = table.scl_gates(table.NETLIST)
    print(f"block/every_cell.v: {gates}")
    assert sum(gates.values()) >= 1
    assert all(cell.startswith(("itsal_mux2scl_", "itsal_bufscl_")) for cell in gates)


@pytest.mark.parametrize("old, new, says", [
    ("  itsal_sclbias_1 u_bias", "  itsal_sclbias_1 u_bias2 (.IREF(i));\n  itsal_sclbias_1 u_bias", "2 bias cells"),
    ("  itsal_sclbias_1 u_bias", "  // itsal_sclbias_1 u_bias", "0 bias cells"),
    ("  itsal_bufscl_1 u_buf", "  // itsal_bufscl_1 u_buf", None),
])
def test_netlist_without_one_bias_cell_or_a_gate_fails(tmp_path, old, new, says):
    text = NETLIST.replace(old, new)
    if says is None:
        text = text.replace("  itsal_mux2scl_sd_1 u_mux", "  // itsal_mux2scl_sd_1 u_mux")
        says = "no source-coupled gate"
    with pytest.raises(TableError, match=says):
        table.scl_gates(netlist_file(tmp_path, text))
    print(f"fails with {says}")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read the block netlist"):
        write_table(tmp_path, netlist=tmp_path / "none.v")


def test_missing_scl_result_fails(tmp_path):
    char = copy_fixtures(tmp_path)
    (char / SLOW / f"{SCL_DB}.json").unlink()
    with pytest.raises(TableError, match=f"cannot read .*{SLOW}/{SCL_DB}.json"):
        write_table(tmp_path, char)
    print("a missing source-coupled result fails")


def test_main_reports_a_missing_result(tmp_path, capsys):
    assert table.main(["--char", str(tmp_path / "none"), "-o", str(tmp_path / "x.rst")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert error.startswith("itsal.study.table: error: cannot read")
    assert not (tmp_path / "x.rst").exists()


def test_garbled_scl_result_fails(tmp_path):
    char = copy_fixtures(tmp_path)
    (char / TYPICAL / f"{SCL_SD}.json").write_text('{"cell": "itsal_mux2scl_sd_1", "scl": ')
    with pytest.raises(TableError, match="cannot read"):
        write_table(tmp_path, char)


CHANGES = {
    "no_scl_object": (lambda data: data.pop("scl"), "scl object"),
    "static_family": (lambda data: data.pop("family"), "scl object"),
    "zero_slew": (lambda data: data["scl"].__setitem__("operating_slew", 0.0), "not positive"),
    "short_iss": (lambda data: data["scl"]["iss"].pop(), "iss"),
    "zero_bias": (lambda data: data["scl"]["fixture_current"].__setitem__(0, 0.0), "fixture_current"),
    "no_control_pins": (lambda data: data["scl"].pop("control_pins"), "control_pins"),
    "arc_from_bias": (lambda data: data["arcs"][0].__setitem__("related", "VBN"), "no data or control pin"),
}


@pytest.mark.parametrize("change", sorted(CHANGES))
def test_bad_scl_result_fails(tmp_path, change):
    edit, says = CHANGES[change]
    char = copy_fixtures(tmp_path)
    edit_result(char, SLOW, SCL_SD, edit)
    with pytest.raises(TableError, match=says) as caught:
        write_table(tmp_path, char)
    print(f"{change}: {caught.value}")


def test_scl_result_in_a_static_row_fails(tmp_path):
    char = copy_fixtures(tmp_path)
    edit_result(char, TYPICAL, "itsal_mux2_sd_1", lambda data: data.__setitem__("family", "scl"))
    with pytest.raises(TableError, match="static row"):
        write_table(tmp_path, char)
    print("a source-coupled result in a static row fails")


def test_unequal_operating_slews_fail(tmp_path):
    char = copy_fixtures(tmp_path)
    edit_result(char, SLOW, SCL_DB, lambda data: data["scl"].__setitem__("operating_slew", 90.0))
    with pytest.raises(TableError, match="different operating slews"):
        write_table(tmp_path, char)
    print("source-coupled rows with different operating slews fail")
