"""Source-coupled gate sizing"""

import argparse
import os
import re
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from itsal import floorplan
from itsal.scl.deck import run as run_deck
from itsal.scl.loads import SclError, number, paragraph, simple_table

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches" / "ideal"
OUTPUT = ROOT / "doc" / "study" / "scl_sizing.rst"

# conditions of the specification rows
CORNERS = (("tt", 0.80), ("ss", 0.72))
TEMPERATURES = (-40, 125)
SAMPLES = 30
VSW = 0.2

# bounds of the specification rows
SWING = (165.0, 240.0)
HEADROOM = 3.0
ISS = (0.85, 1.15)
STEER = 165.0
DELAY = 100.0
ENERGY = 10.0

GATE_FIGURES = ("swing_min", "swing_max", "vds_tail", "vds_data", "iss_ratio_min", "iss_ratio_max")
STEER_FIGURES = ("steer", "steer_nominal", "slope_data", "offset_mv")
CHAIN_FIGURES = ("chain_swing_min", "chain_swing_max", "stage_delay", "stage_energy")


@dataclass(frozen=True)
class Device:
    w: float
    l: float
    ng: int = 1

    @property
    def text(self):
        fingers = f" ng={self.ng}" if self.ng > 1 else ""
        return f"w={self.w:g}u l={self.l:g}u{fingers}"

    @property
    def label(self):
        fingers = f" ×{self.ng}" if self.ng > 1 else ""
        return f"{self.w:g}/{self.l:g}{fingers}"


@dataclass(frozen=True)
class Sizing:
    name: str
    switch: Device
    data: Device
    tail: Device
    load: Device
    iref: tuple = ("100n", "1u")
    two_level: bool = False

    @property
    def range_label(self):
        return f"{self.iref[0]}A to {self.iref[1]}A"


def multiplexer(name, sizing):
    return "\n".join([
        f".subckt {name} A0 A0_N A1 A1_N S S_N Y Y_N VBN VBP VDD VSS",
        f"XT0 TAIL VBN VSS VSS sg13_lv_nmos {sizing.tail.text}",
        f"XT1 TAIL VBN VSS VSS sg13_lv_nmos {sizing.tail.text}",
        f"XS1 N1 S TAIL VSS sg13_lv_nmos {sizing.switch.text}",
        f"XS0 N0 S_N TAIL VSS sg13_lv_nmos {sizing.switch.text}",
        f"XA1 Y_N A1 N1 VSS sg13_lv_nmos {sizing.data.text}",
        f"XA1N Y A1_N N1 VSS sg13_lv_nmos {sizing.data.text}",
        f"XA0 Y_N A0 N0 VSS sg13_lv_nmos {sizing.data.text}",
        f"XA0N Y A0_N N0 VSS sg13_lv_nmos {sizing.data.text}",
        f"XLY Y VBP VDD Y sg13_lv_pmos {sizing.load.text}",
        f"XLYN Y_N VBP VDD Y_N sg13_lv_pmos {sizing.load.text}",
        ".ends",
    ])


def buffer(sizing):
    return "\n".join([
        ".subckt itsal_bufscl_1 A A_N Y Y_N VBN VBP VDD VSS",
        f"XT0 TAIL VBN VSS VSS sg13_lv_nmos {sizing.tail.text}",
        f"XT1 TAIL VBN VSS VSS sg13_lv_nmos {sizing.tail.text}",
        f"XS N VDD TAIL VSS sg13_lv_nmos {sizing.switch.text}",
        f"XA Y_N A N VSS sg13_lv_nmos {sizing.data.text}",
        f"XAN Y A_N N VSS sg13_lv_nmos {sizing.data.text}",
        f"XLY Y VBP VDD Y sg13_lv_pmos {sizing.load.text}",
        f"XLYN Y_N VBP VDD Y_N sg13_lv_pmos {sizing.load.text}",
        ".ends",
    ])


def knobs(sizing, vdd):
    return {
        "slo": f"{vdd - VSW:g}" if sizing.two_level else "0",
        "tailw": f"{sizing.tail.w:g}u",
        "taill": f"{sizing.tail.l:g}u",
        "tailng": str(sizing.tail.ng),
        "dataw": f"{sizing.data.w:g}",
        "datal": f"{sizing.data.l:g}",
    }


def override(text, values):
    """Replace each named .param line of a bench, which must hold exactly one."""
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{name}\s*=")
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise SclError(f"the bench has {len(found)} .param lines for {name}, not one")
        lines[found[0]] = f".param {name}={value}"
    return "\n".join(lines)


def compose(bench, sizing, process, vdd, temp, iref, seed):
    text = (BENCHES / f"{bench}.sp").read_text()
    title, newline, body = text.partition("\n")
    if not title.startswith("*") or not newline:
        raise SclError(f"{bench}: the deck must begin with a title line")
    used = {name: value for name, value in knobs(sizing, vdd).items()
            if re.search(rf"^\.param\s+{name}\s*=", body, re.MULTILINE)}
    mismatch = "_mismatch" if seed else ""
    header = [f".lib cornerMOSlv.lib mos_{process}{mismatch}", f".option seed={seed or 1}",
              f".temp {temp}", f".param vdd={vdd}", f".param iref={iref}",
              multiplexer("itsal_mux2scl_sd_1", sizing), multiplexer("itsal_mux2scl_db_1", sizing),
              buffer(sizing)]
    return "\n".join([title, *header, override(body, used)])


@dataclass(frozen=True)
class Job:
    sizing: Sizing
    bench: str
    process: str
    vdd: float
    temp: int
    iref: str
    seed: int

    @property
    def figures(self):
        return {"scl_gate": GATE_FIGURES, "scl_steer": STEER_FIGURES, "scl_chain": CHAIN_FIGURES}[self.bench]


def plan(sizings, samples=SAMPLES):
    jobs = []
    for sizing in sizings:
        for process, vdd in CORNERS:
            for iref in sizing.iref:
                jobs.append(Job(sizing, "scl_steer", process, vdd, 125, iref, 0))
                for temp in TEMPERATURES:
                    for seed in range(1, samples + 1):
                        jobs.append(Job(sizing, "scl_gate", process, vdd, temp, iref, seed))
                        jobs.append(Job(sizing, "scl_chain", process, vdd, temp, iref, seed))
    return jobs


def simulate(job, folder):
    text = compose(job.bench, job.sizing, job.process, job.vdd, job.temp, job.iref, job.seed)
    return run_deck(text, folder, job.figures)


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def sweep(jobs, work, count=None):
    count = count or workers()
    results = {}
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = {job: pool.submit(simulate, job, Path(work) / f"{index:05d}") for index, job in enumerate(jobs)}
        for done, (job, future) in enumerate(futures.items(), start=1):
            results[job] = future.result()
            if done % 100 == 0 or done == len(jobs):
                print(f"[{done}/{len(jobs)}] {job.sizing.name}", flush=True)
    return results


def worst(results, sizing, bench, figure, pick, iref=None):
    values = [found[figure] for job, found in results.items()
              if job.sizing == sizing and job.bench == bench and (iref is None or job.iref == iref)]
    if not values:
        raise SclError(f"{sizing.name}: no {bench} results for {figure}")
    return pick(values)


def summary(results, sizing):
    """Reduce one candidate's runs to the rows' worst figures and the rows it misses."""
    figures = {
        "swing_min": worst(results, sizing, "scl_gate", "swing_min", min),
        "swing_max": worst(results, sizing, "scl_gate", "swing_max", max),
        "vds_tail": worst(results, sizing, "scl_gate", "vds_tail", min),
        "vds_data": worst(results, sizing, "scl_gate", "vds_data", min),
        "iss_min": worst(results, sizing, "scl_gate", "iss_ratio_min", min),
        "iss_max": worst(results, sizing, "scl_gate", "iss_ratio_max", max),
        "steer": worst(results, sizing, "scl_steer", "steer", max),
        "steer_nominal": worst(results, sizing, "scl_steer", "steer_nominal", max),
        "chain_min": worst(results, sizing, "scl_chain", "chain_swing_min", min),
        "chain_max": worst(results, sizing, "scl_chain", "chain_swing_max", max),
        "delay_low": worst(results, sizing, "scl_chain", "stage_delay", max, sizing.iref[0]),
        "delay_high": worst(results, sizing, "scl_chain", "stage_delay", max, sizing.iref[1]),
        "energy": worst(results, sizing, "scl_chain", "stage_energy", max),
    }
    misses = []
    if figures["swing_min"] < SWING[0] or figures["swing_max"] > SWING[1]:
        misses.append("swing")
    if figures["chain_min"] < SWING[0] or figures["chain_max"] > SWING[1]:
        misses.append("chain")
    if figures["vds_tail"] < HEADROOM:
        misses.append("tail")
    if figures["vds_data"] < HEADROOM:
        misses.append("data")
    if figures["steer"] > STEER:
        misses.append("steering")
    if max(figures["delay_low"], figures["delay_high"]) > DELAY:
        misses.append("delay")
    if figures["energy"] > ENERGY:
        misses.append("energy")
    figures["misses"] = misses
    return figures


def area(sizing):
    """Gate area of one multiplexer's devices in um², for the width estimate."""
    devices = [(sizing.tail, 2), (sizing.switch, 2), (sizing.data, 4), (sizing.load, 2)]
    return sum(device.w * device.l * count for device, count in devices)


def sites(sizing):
    """Width of the double-height floorplan sketch at this candidate's tail and load."""
    sizes = floorplan.Sizes(load_width=sizing.load.w, load_length=sizing.load.l, load_fingers=sizing.load.ng,
                            tail_width=sizing.tail.w, tail_length=sizing.tail.l, tail_fingers=sizing.tail.ng)
    try:
        return str(floorplan.plan("double", sizes).sites)
    except ValueError:
        return "does not fit"


def document(sizings, results, samples, runs, seconds, chosen):
    lines = [
        ".. Generated by python -m itsal.scl.sizing with the benches scl_gate, scl_steer and scl_chain of benches/ideal. Do not edit.",
        "",
        "Source-coupled sizing",
        "=====================",
        "",
    ]
    lines += paragraph(
        "Each candidate is a whole ``itsal_mux2scl_sd_1`` and ``itsal_bufscl_1`` in the project's own "
        "benches, with the ideal replica loop, at tt 0.80 V and ss 0.72 V, at −40 °C and 125 °C, at both "
        f"ends of its ``IREF`` range and with {samples} mismatch samples (seeds 1 to {samples}) at every "
        "condition. The steering span is taken at 125 °C on nominal devices with a fixed input offset of "
        "three standard deviations of the data pair's threshold mismatch, in both signs. Sizes are W/L in "
        "µm, the total width of each device, with the number of fingers after the cross. Headroom is the "
        "least V_DS in U_T, the swings are in mV and the stage delay is the slower edge in ns. The sites "
        "column is the width of the double-height floorplan sketch (``itsal.floorplan``) at the candidate's "
        "tail and load, before the data pairs and switches are placed.")
    lines += paragraph(
        f"The bounds are {SWING[0]:.0f} to {SWING[1]:.0f} mV for the gate and chain swings, {HEADROOM:g} U_T "
        f"for the tail and the conducting data device at the low output, at most {STEER:.0f} mV for the "
        f"steering span, {DELAY:.0f} ns for the stage delay, {ENERGY:.0f} fJ for the stage energy and 0.85 "
        "to 1.15 for I_SS over IREF. The I_SS rows wait for the bias cell, so they "
        "do not decide here. The two-level candidates drive their select pair at the data swing, so S "
        "sits at VDD − VSW when low.")
    header = ["candidate", "levels", "IREF", "switch", "data", "tail half", "load", "area (µm²)", "sites",
              "swing", "chain", "tail", "data V_DS", "steer", "steer, no offset", "I_SS/IREF",
              "delay", "energy (fJ)", "misses"]
    rows = []
    for sizing in sizings:
        found = summary(results, sizing)
        mark = " (chosen)" if sizing.name == chosen else ""
        rows.append([
            sizing.name + mark, "two" if sizing.two_level else "one", sizing.range_label,
            sizing.switch.label, sizing.data.label, sizing.tail.label, sizing.load.label,
            number(area(sizing), 1), sites(sizing),
            f"{number(found['swing_min'], 1)} to {number(found['swing_max'], 1)}",
            f"{number(found['chain_min'], 1)} to {number(found['chain_max'], 1)}",
            number(found["vds_tail"], 2), number(found["vds_data"], 2),
            number(found["steer"], 1), number(found["steer_nominal"], 1),
            f"{number(found['iss_min'], 3)} to {number(found['iss_max'], 3)}",
            f"{number(found['delay_low'], 1)}, {number(found['delay_high'], 1)}",
            number(found["energy"], 2),
            ", ".join(found["misses"]) or "none",
        ])
    lines += simple_table(header, rows)
    lines += [""]
    lines += paragraph(
        "The delay column gives the slower stage delay at the low and at the high end of the ``IREF`` range. "
        f"The sweep took {runs} ngspice runs and {seconds:.0f} s with {workers()} runs at a time.")
    return "\n".join(lines)


# candidates, the chosen one named in CHOSEN
SWITCH = Device(0.5, 0.13)
TAIL = Device(4.0, 4.0, 4)
LOAD = Device(2.0, 2.0, 2)
CANDIDATES = (
    Sizing("two-level, drawn before", Device(0.3, 0.13), Device(4.0, 0.13, 4), Device(2.0, 4.0, 2),
           Device(2.0, 4.0, 2), ("100n", "500n"), two_level=True),
    Sizing("two-level, select 1.0/0.5", Device(1.0, 0.5), Device(2.0, 0.13, 2), Device(2.0, 4.0, 2),
           Device(2.0, 2.0, 2), ("100n", "500n"), two_level=True),
    Sizing("trial", SWITCH, Device(0.5, 0.13), Device(2.0, 4.0, 2), LOAD),
    Sizing("data 0.5", SWITCH, Device(0.5, 0.13), TAIL, LOAD),
    Sizing("data 1.0", SWITCH, Device(1.0, 0.13), TAIL, LOAD),
    Sizing("data 2.0", SWITCH, Device(2.0, 0.13, 2), TAIL, LOAD),
    Sizing("data 3.0", SWITCH, Device(3.0, 0.13, 3), TAIL, LOAD),
    Sizing("data 2.0, 70n", SWITCH, Device(2.0, 0.13, 2), TAIL, LOAD, ("70n", "700n")),
    Sizing("data 2.0, tail 4/8", SWITCH, Device(2.0, 0.13, 2), Device(4.0, 8.0, 4), LOAD),
    Sizing("data 2.0, load 2/4", SWITCH, Device(2.0, 0.13, 2), TAIL, Device(2.0, 4.0, 4)),
    Sizing("data 2.0, switch 1.0", Device(1.0, 0.13), Device(2.0, 0.13, 2), TAIL, LOAD),
    Sizing("tail 4/8, data 0.5", SWITCH, Device(0.5, 0.13), Device(4.0, 8.0, 4), LOAD),
    Sizing("tail 4/8, data 2.5", SWITCH, Device(2.5, 0.13, 2), Device(4.0, 8.0, 4), LOAD),
    Sizing("tail 4/8, data 3.0", SWITCH, Device(3.0, 0.13, 3), Device(4.0, 8.0, 4), LOAD),
    Sizing("tail 4/6, data 3.0", SWITCH, Device(3.0, 0.13, 3), Device(4.0, 6.0, 4), LOAD),
    Sizing("tail 4/8, data 3.0, 150n", SWITCH, Device(3.0, 0.13, 3), Device(4.0, 8.0, 4), LOAD, ("150n", "1.5u")),
    Sizing("tail 4/8, data 3.0, load 4/2", SWITCH, Device(3.0, 0.13, 3), Device(4.0, 8.0, 4), Device(4.0, 2.0, 4)),
)
CHOSEN = "tail 4/6, data 3.0"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsal.scl.sizing")
    parser.add_argument("-o", "--output", default=str(OUTPUT))
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--only", nargs="*", help="candidate names to run")
    args = parser.parse_args(argv)
    sizings = [sizing for sizing in CANDIDATES if not args.only or sizing.name in args.only]
    jobs = plan(sizings, args.samples)
    print(f"{len(sizings)} candidates, {len(jobs)} ngspice runs, {workers()} at a time", flush=True)
    start = time.time()
    try:
        with tempfile.TemporaryDirectory(prefix="scl_sizing_") as work:
            results = sweep(jobs, work)
        seconds = time.time() - start
        for sizing in sizings:
            found = summary(results, sizing)
            print(f"{sizing.name}: " + ", ".join(f"{key} {value:.3g}" if isinstance(value, float) else f"{key} {value}"
                                                   for key, value in found.items()), flush=True)
        text = document(sizings, results, args.samples, len(jobs), seconds, CHOSEN)
    except SclError as error:
        print(f"itsal.scl.sizing: error: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    output.write_text(text + "\n")
    print(f"wrote {output} from {len(jobs)} ngspice runs in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
