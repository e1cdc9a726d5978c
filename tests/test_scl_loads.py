"""Source-coupled load benches"""

import time

import pytest

from itsal.scl import loads
from itsal.scl.loads import Run, SclError

COLD, HOT = loads.CORNERS[:2]
LOADS = {load.name: load for load in loads.LOADS}
LOW, HIGH = loads.SWING_BAND

# Decisive conditions, 12 ngspice runs here and two in the ngspice error tests
DECISIVE = [
    ("plain", COLD, "100n", 0.95),
    ("plain", COLD, "100n", 1.05),
    ("clamp", COLD, "100n", 1.05),
    ("clamp", HOT, "100n", 1.05),
    ("triode", COLD, "20n", 1.05),
    ("triode", COLD, "500n", 1.0),
    ("symmetric_wide", COLD, "20n", 1.05),
    ("symmetric_wide", HOT, "20n", 1.0),
    ("bulkdrain", COLD, "100n", 0.95),
    ("bulkdrain", COLD, "100n", 1.05),
    ("bulkdrain", HOT, "100n", 0.95),
    ("bulkdrain", HOT, "100n", 1.05),
]


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    runs = [Run(LOADS[name], corner, current, scale) for name, corner, current, scale in DECISIVE]
    start = time.time()
    found = loads.sweep(runs, tmp_path_factory.mktemp("scl_loads"))
    print(f"{len(runs)} ngspice runs in {time.time() - start:.1f} s")
    return {(run.load.name, run.corner, run.current, run.scale): figures for run, figures in found.items()}


# Failing loads
def test_plain_swing_collapses_and_doubles(results):
    weak = results[("plain", COLD, "100n", 0.95)]["swing"]
    strong = results[("plain", COLD, "100n", 1.05)]["swing"]
    print(f"plain at -40 C, 100 nA: {weak:.1f} mV weak, {strong:.1f} mV strong")
    assert weak < LOW
    assert strong > 2 * loads.VSW * 1000


def test_clamp_bounds_neither_temperature(results):
    cold = results[("clamp", COLD, "100n", 1.05)]
    hot = results[("clamp", HOT, "100n", 1.05)]
    print(f"clamp, strong tail: {cold['swing']:.1f} mV at -40 C, {hot['swing']:.1f} mV at 125 C")
    assert cold["swing"] > HIGH
    assert hot["swing"] > HIGH
    assert cold["diode_share"] < 0.1


def test_triode_load_is_a_source_at_the_low_end_and_saturates_the_loop_above(results):
    low = results[("triode", COLD, "20n", 1.05)]
    high = results[("triode", COLD, "500n", 1.0)]
    print(f"triode at -40 C: ratio {low['load_ratio']:.2f} at 20 nA, VBP {high['vbp']:.3f} V at 500 nA")
    assert low["load_ratio"] > 0.80
    assert low["swing"] > HIGH
    assert high["vbp"] < 0.01
    assert high["replica_error"] < -100


def test_symmetric_diode_spreads_and_limits_the_swing_hot(results):
    cold = results[("symmetric_wide", COLD, "20n", 1.05)]
    hot = results[("symmetric_wide", HOT, "20n", 1.0)]
    print(f"wide diode share {cold['diode_share']:.4f} at -40 C, {hot['diode_share']:.4f} at 125 C; "
          f"hot swing {hot['swing']:.1f} mV")
    assert cold["swing"] > HIGH
    assert cold["diode_share"] < 0.1
    assert hot["diode_share"] > 0.99
    assert hot["vbp"] > HOT.vdd - 0.001
    assert hot["swing"] < LOW


# Chosen load
@pytest.mark.parametrize("corner", [COLD, HOT], ids=["m40C", "125C"])
@pytest.mark.parametrize("scale", [0.95, 1.05])
def test_bulkdrain_swing_stays_in_band(results, corner, scale):
    figures = results[("bulkdrain", corner, "100n", scale)]
    print(f"bulkdrain at {corner.label}, x{scale}: {figures['swing']:.1f} mV")
    assert LOW <= figures["swing"] <= HIGH
    assert min(figures["vds_tail"], figures["vds_select"], figures["vds_data"]) > 3


# Runner
FIGURES = "\n".join(f"{name} = 1.0" for name in loads.FIGURES)
WHERE = "canned log"


def test_parse_reads_every_figure():
    found = loads.parse(FIGURES, loads.FIGURES, WHERE)
    assert found == {name: 1.0 for name in loads.FIGURES}


def test_garbled_figure_raises():
    garbled = FIGURES.replace("swing = 1.0", "swing = $&swing")
    with pytest.raises(SclError, match="unparsed value"):
        loads.parse(garbled, loads.FIGURES, WHERE)


def test_nan_figure_raises():
    with pytest.raises(SclError, match="vbp is nan"):
        loads.parse(FIGURES.replace("vbp = 1.0", "vbp = nan"), loads.FIGURES, WHERE)


def test_missing_figure_raises():
    missing = FIGURES.replace("vds_data = 1.0\n", "")
    with pytest.raises(SclError, match="missing vds_data"):
        loads.parse(missing, loads.FIGURES, WHERE)


def test_missing_diode_share_raises():
    clamp = Run(LOADS["clamp"], COLD, "100n", 1.0)
    with pytest.raises(SclError, match="missing diode_share"):
        loads.parse(FIGURES, clamp.figures, WHERE)


GMIN = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n" \
       "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\n"


def test_gmin_steps_rescued_by_source_stepping_pass():
    found = loads.parse(GMIN + "Note: Source stepping completed\n" + FIGURES, loads.FIGURES, WHERE)
    assert found["vbp"] == 1.0


def test_gmin_steps_without_source_stepping_raise():
    with pytest.raises(SclError, match="gmin stepping failed"):
        loads.parse(GMIN + FIGURES, loads.FIGURES, WHERE)


def test_failed_source_stepping_raises():
    with pytest.raises(SclError, match="source stepping failed"):
        loads.parse(GMIN + "Warning: source stepping failed\nNote: Source stepping completed\n" + FIGURES,
                    loads.FIGURES, WHERE)


def test_error_line_raises():
    with pytest.raises(SclError, match="ngspice failed"):
        loads.parse(FIGURES + "\nError: no such vector v(xdut.tail)", loads.FIGURES, WHERE)


def test_compose_puts_the_condition_after_the_title():
    run = Run(LOADS["plain"], HOT, "500n", 1.05)
    text = loads.compose("* title\nbody\n", run)
    assert text.splitlines() == ["* title", ".param vdd=0.72", ".param iref=500n", ".param vsw=0.2",
                                 ".param tailscale=1.05", ".lib cornerMOSlv.lib mos_ss", ".temp 125",
                                 "body"]


def broken_plain(tmp_path, old, new):
    bench = tmp_path / "bench"
    bench.mkdir()
    text = (loads.BENCHES / "plain.sp").read_text()
    assert old in text
    (bench / "plain.sp").write_text(text.replace(old, new))
    return bench


def test_ngspice_error_raises(tmp_path):
    bench = broken_plain(tmp_path, "sg13_lv_pmos", "sg13_lv_pmos_absent")
    with pytest.raises(SclError, match="ngspice") as error:
        loads.simulate(Run(LOADS["plain"], COLD, "100n", 1.0), tmp_path / "run", bench)
    print(error.value)


def test_control_error_with_clean_exit_raises(tmp_path):
    bench = broken_plain(tmp_path, "v(xdut.tail)/", "v(xdut.absent)/")
    with pytest.raises(SclError, match="ngspice failed") as error:
        loads.simulate(Run(LOADS["plain"], COLD, "100n", 1.0), tmp_path / "run", bench)
    print(error.value)


def test_empty_figure_raises():
    with pytest.raises(SclError, match="unparsed value"):
        loads.parse(FIGURES.replace("vds_tail = 1.0", "vds_tail ="), loads.FIGURES, WHERE)


def test_main_exits_non_zero_on_a_failed_run(monkeypatch, tmp_path, capsys):
    def fail(runs, work):
        raise SclError("plain ss 0.72 V -40 °C 100nA x1.00: ngspice failed: Error: singular matrix")

    monkeypatch.setattr(loads, "sweep", fail)
    output = tmp_path / "scl_loads.rst"
    assert loads.main(["-o", str(output)]) == 1
    assert "ngspice failed" in capsys.readouterr().err
    assert not output.exists()


OPTRAN = "Warning: source stepping failed\nNote: Transient op started\n"


def test_source_stepping_rescued_by_a_transient_op_passes():
    found = loads.parse(GMIN + OPTRAN + "Note: Transient op finished successfully\n" + FIGURES, loads.FIGURES, WHERE)
    print(found)
    assert set(found) == set(loads.FIGURES)


def test_source_stepping_failed_without_a_transient_op_raises():
    with pytest.raises(SclError, match="source stepping failed"):
        loads.parse(GMIN + "Warning: source stepping failed\n" + FIGURES, loads.FIGURES, WHERE)


def test_failed_transient_op_raises_even_after_one_that_finished():
    log = (GMIN + OPTRAN + "Note: Transient op finished successfully\n" + GMIN + OPTRAN
           + "Error: Transient op failed, timestep too small\n" + FIGURES)
    with pytest.raises(SclError, match="Transient op failed"):
        loads.parse(log, loads.FIGURES, WHERE)
