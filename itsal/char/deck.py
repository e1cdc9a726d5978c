"""ngspice decks for arcs and leakage"""

from dataclasses import dataclass

from itsal.char.logic import when

# Slew is the 20-80 % time of a straight ramp, so the full ramp is slew / 0.6
RAMP_PER_SLEW = 1 / 0.6
START = 0.1       # ns before the first edge
SETTLE = 6.0      # ns after a ramp ends before the next edge
LEAK_WINDOW = 0.5  # ns at the end of each half used for the static current
MAX_STEP = 0.01   # ns
MARKER = "ITSAL"


@dataclass
class Deck:
    key: tuple
    text: str
    runs: int
    kind: str
    meta: dict


def header(cell, corner, title):
    return [
        f"* {title}",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".include {cell.netlist.resolve()}",
        f".temp {corner.temp:g}",
        f"vdd VDD 0 {corner.vdd:g}",
        "vss VSS 0 0",
    ]


def instance(cell):
    return f"xdut {' '.join(cell.ports)} {cell.name}"


def arc_deck(cell, corner, pin, output, side, sense, slews, loads):
    """One transient per (slew, load): the pin rises, then falls, with the side inputs held."""
    vdd = corner.vdd
    lines = header(cell, corner, f"arc {cell.name} {pin}->{output} {when(side) or '-'} {corner.name}")
    lines.append(f".param tramp=0.1n cload=1f tw={RAMP_PER_SLEW * max(slews) + SETTLE:g}n")
    lines.append(f"vin {pin} 0 pwl(0 0 {START}n 0 {{{START}n+tramp}} {vdd:g} "
                 f"{{{START}n+tw}} {vdd:g} {{{START}n+tw+tramp}} 0)")
    for name, value in side.items():
        lines.append(f"v{name.lower()} {name} 0 {vdd if value else 0:g}")
    for other in cell.functions:
        if other != output:
            lines.append(f"cl{other.lower()} {other} 0 1f")
    lines.append(instance(cell))
    lines.append(f"cl {output} 0 {{cload}}")

    # Edge directions of the output
    first, second = ("rise", "fall") if sense == "positive" else ("fall", "rise")
    half = RAMP_PER_SLEW * max(slews) + SETTLE
    t0, t1, t2 = START, START + half, START + 2 * half
    low, mid, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd

    lines += [".control", "set noaskquit"]
    for slew in slews:
        lines.append(f"alterparam tramp = {RAMP_PER_SLEW * slew * 1e-9:.9g}")
        lines.append(f"foreach load {' '.join(f'{c * 1e-15:.9g}' for c in loads)}")
        lines.append("  alterparam cload = $load")
        lines.append("  reset")
        lines.append(f"  tran 1p {t2:g}n 0 {MAX_STEP:g}n")
        lines.append(f"  meas tran d1 trig v({pin}) val={mid:g} rise=1 targ v({output}) val={mid:g} {first}=1")
        lines.append(f"  meas tran d2 trig v({pin}) val={mid:g} fall=1 targ v({output}) val={mid:g} {second}=1")
        for index, direction in ((1, first), (2, second)):
            start, end = (low, high) if direction == "rise" else (high, low)
            lines.append(f"  meas tran s{index} trig v({output}) val={start:g} {direction}=1 "
                         f"targ v({output}) val={end:g} {direction}=1")
        lines.append(f"  meas tran q1 integ i(vdd) from={t0:g}n to={t1:g}n")
        lines.append(f"  meas tran q2 integ i(vdd) from={t1:g}n to={t2:g}n")
        lines.append(f"  meas tran i1 avg i(vdd) from={t1 - LEAK_WINDOW:g}n to={t1:g}n")
        lines.append(f"  meas tran i2 avg i(vdd) from={t2 - LEAK_WINDOW:g}n to={t2:g}n")
        lines.append(f"  meas tran c1 integ i(vin) from={t0:g}n to={t1:g}n")
        lines.append(f"  meas tran c2 integ i(vin) from={t1:g}n to={t2:g}n")
        lines.append(f'  echo "{MARKER} {slew:g} $load $&d1 $&d2 $&s1 $&s2 $&q1 $&q2 $&i1 $&i2 $&c1 $&c2"')
        lines.append("end")
    lines += [".endc", ".end", ""]
    meta = {"pin": pin, "output": output, "side": side, "sense": sense, "first": first,
            "half": half, "vdd": vdd}
    return Deck((cell.name, corner.name, "arc", pin, output, when(side)), "\n".join(lines),
                len(slews) * len(loads), "arc", meta)


def leakage_deck(cell, corner, states):
    """One operating point per input state; prints the static power in nW."""
    lines = header(cell, corner, f"leakage {cell.name} {corner.name}")
    for pin in cell.inputs:
        lines.append(f"v{pin.lower()} {pin} 0 0")
    lines.append(instance(cell))
    lines += [".control", "set noaskquit"]
    for number, state in enumerate(states):
        for pin, value in state.items():
            lines.append(f"alter v{pin.lower()} dc={corner.vdd if value else 0:g}")
        lines.append("op")
        lines.append(f"let power = -{corner.vdd:g}*i(vdd)*1e9")
        lines.append(f'echo "{MARKER} {number} $&power"')
    lines += [".endc", ".end", ""]
    return Deck((cell.name, corner.name, "leakage"), "\n".join(lines), len(states), "leakage",
                {"states": states})
