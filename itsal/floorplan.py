"""Source-coupled floorplan sketches"""

import argparse
import json
import math
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from itsal import drc
from itsal import template as t
from itsal.layout.draw import (ACTIV_SPACE, CONT, CONT_ACTIV, CONT_GATE, CONT_M1_END, CONT_POLY, GATE_END, METAL_AREA,
                               METAL_SPACE, POLY_CONT_ACTIV, PSD_GATE, PSD_P, VIA, VIA_M1_END, VIA_METAL, WELL_N, WELL_P,
                               WELL_SPACE, WELL_TIE, Drawer, dbu)

ROOT = Path(__file__).resolve().parent.parent
KINDS = ("single", "double")
CHOSEN = "double"

# Kit rules that set the floorplan, in um, beside those of the drawer
ACTIV_MIN = 0.15         # Act.a
POLY_ACTIV = 0.07        # Gat.d
ACTIV_AREA = 0.122       # Act.d
TIE_REACH = 18.0         # under the 20 um of LU.a

PAD = CONT + 2 * CONT_ACTIV            # least Activ that holds a contact
STRAP = 0.24                           # Metal1 over a lone contact, wide enough for M1.d
GRID = 0.005


def up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 3)


def down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


# Defaults are the chosen sizing of itsal.scl.sizing, which tests/test_floorplan.py holds them to.
@dataclass
class Sizes:
    load_width: float = 2.0
    load_length: float = 2.0
    load_fingers: int = 0          # 0 takes as few as the island allows
    tail_width: float = 4.0
    tail_length: float = 6.0
    tail_fingers: int = 4
    device_width: float = 0.50     # NMOS placeholders
    device_length: float = 0.13
    devices: int = 3               # placeholders per N band


@dataclass
class Plan:
    kind: str
    height: float
    island_y: tuple                # lower island, (bottom, top)
    finger_max: float
    fingers: int
    finger: float
    load_activ: float              # Activ length of one load
    ties: int
    island_width: float
    tail_activ: float              # Activ length of one tail half in one band
    tail_finger: float
    side: float                    # least island distance from a side edge
    sites: int
    width: float
    islands: list = field(default_factory=list)   # (x1, y1, x2, y2)
    nmos_band: tuple = ()          # placeholder Activ (bottom, top) in the lower half

    @property
    def island_height(self):
        return round(self.island_y[1] - self.island_y[0], 3)


def source_drain(finger):
    """Activ lengths of an end and of an inner source/drain, with dogbone pads on thin fingers."""
    if finger >= PAD:
        return CONT_ACTIV + CONT + CONT_GATE, CONT_GATE + CONT + CONT_GATE
    return PAD + POLY_ACTIV, PAD + 2 * POLY_ACTIV


def tie_width(finger):
    """Width of the N+ tie beside a load, wide enough for Act.d when it is only a contact high."""
    return max(PAD, up(ACTIV_AREA / max(finger, PAD)))


def plan(kind, sizes=None):
    sizes = sizes or Sizes()
    height = t.ROW_HEIGHT if kind == "single" else 2 * t.ROW_HEIGHT

    # Bound the lower island in y
    if kind == "single":
        # A flipped copy across VSS faces it, and the row above brings its NWell down to 3.47.
        island_y = (WELL_SPACE / 2, round(t.ROW_HEIGHT - t.NWELL_OVERHANG - WELL_SPACE, 3))
    elif kind == "double":
        # The island sits over NMOS kept to device_width above the band bottom.
        island_y = (round(t.N_BAND[0] + sizes.device_width + WELL_N, 3), t.ROW_HEIGHT - WELL_SPACE / 2)
    else:
        raise ValueError(f"unknown floorplan {kind!r}")
    finger_max = down(island_y[1] - island_y[0] - 2 * WELL_P)
    if finger_max < ACTIV_MIN:
        raise ValueError(f"{kind}: the island holds no P+ Activ")

    # Split the load into fingers
    fingers = sizes.load_fingers or math.ceil(sizes.load_width / finger_max - 1e-9)
    finger = max(up(sizes.load_width / fingers), ACTIV_MIN)
    if finger > finger_max:
        raise ValueError(f"{kind}: {fingers} fingers of {finger} do not fit an island finger of {finger_max}")
    end, inner = source_drain(finger)
    load_activ = round(2 * end + fingers * sizes.load_length + (fingers - 1) * inner, 3)
    ties = 2 if load_activ > TIE_REACH else 1
    tie_block = ACTIV_SPACE + tie_width(finger) + WELL_TIE
    island_width = round(load_activ + ties * tie_block + (2 - ties) * WELL_P, 3)

    # Lay the tail halves out from the shared edges
    per_band = sizes.tail_fingers if kind == "single" else sizes.tail_fingers // 2
    if kind == "double" and sizes.tail_fingers % 2:
        raise ValueError("double: the tail fingers split evenly over the two N bands")
    tail_finger = up(sizes.tail_width / sizes.tail_fingers)
    if t.N_BAND[0] + tail_finger > t.N_BAND[1]:
        raise ValueError(f"a tail finger of {tail_finger} does not fit the N band")
    inner = CONT_GATE + CONT + CONT_GATE
    tail_activ = round(t.SHARED_GATE + per_band * sizes.tail_length + (per_band - 1) * inner
                       + CONT_GATE + CONT + CONT_ACTIV, 3)

    # Keep the island clear of the side neighbours' wells and the tail halves
    rise = max(0.0, t.NWELL_BOTTOM - island_y[1])
    side = round(t.NWELL_OVERHANG + up(math.sqrt(max(0.0, WELL_SPACE ** 2 - rise ** 2))), 3)
    if island_y[0] < t.N_BAND[0] + tail_finger + WELL_N:
        side = max(side, round(tail_activ + WELL_N, 3))

    # Size the cell in whole sites and centre the islands
    count = 2 if kind == "single" else 1
    span = count * island_width + (count - 1) * WELL_SPACE
    sites = math.ceil((2 * side + span) / t.SITE_WIDTH - 1e-9)
    width = t.cell_width(sites)
    left = down((width - span) / 2)
    islands = []
    for index in range(count):
        x = round(left + index * (island_width + WELL_SPACE), 3)
        islands.append((x, island_y[0], round(x + island_width, 3), island_y[1]))
    if kind == "double":
        x = islands[0][0]
        islands.append((x, round(height - island_y[1], 3), round(x + island_width, 3), round(height - island_y[0], 3)))

    # Place the NMOS placeholders
    if kind == "single":
        top = t.ROW_HEIGHT - t.NWELL_OVERHANG - WELL_N
        nmos_band = (round(top - sizes.device_width, 3), round(top, 3))
    else:
        nmos_band = (t.N_BAND[0], round(t.N_BAND[0] + sizes.device_width, 3))
    return Plan(kind, height, island_y, finger_max, fingers, finger, load_activ, ties, island_width,
                tail_activ, tail_finger, side, sites, width, islands, nmos_band)


class Sketch(Drawer):
    """A Drawer that can draw a half of the cell flipped about the middle rail."""

    def __init__(self, name, sites, height):
        super().__init__(name, sites)
        self.height = height
        self.flipped = False

    def box(self, layer, x1, y1, x2, y2):
        if self.flipped:
            y1, y2 = self.height - y1, self.height - y2
        super().box(layer, x1, y1, x2, y2)

    def strap(self, x, y1, y2, width=CONT):
        """Metal1 over a contact column at x, grown down from y2 to the least Metal1 area."""
        centre = x + CONT / 2
        length = max(y2 - y1, up(METAL_AREA / width))
        self.box("Metal1", centre - width / 2, y2 - length, centre + width / 2, y2)

    def via(self, x, y):
        """Via1 centred at (x, y) with its Metal1 landing."""
        half = VIA / 2
        self.box("Via1", x - half, y - half, x + half, y + half)
        self.box("Metal1", x - VIA_METAL / 2, y - half - VIA_M1_END, x + VIA_METAL / 2, y + half + VIA_M1_END)


def draw_frame(cell, plan):
    width, height = plan.width, plan.height
    cell.box("prBoundary", 0, 0, width, height)
    half = t.RAIL_WIDTH / 2
    for row in range(int(round(height / t.ROW_HEIGHT)) + 1):
        rail = row * t.ROW_HEIGHT
        cell.box("Metal1", 0, rail - half, width, rail + half)

    # Run both bias tracks in every half
    halves = [False] if plan.kind == "single" else [False, True]
    for flipped in halves:
        cell.flipped = flipped
        for y in t.BIAS_TRACKS.values():
            cell.box("Metal2", 0, y - t.BIAS_WIDTH / 2, width, y + t.BIAS_WIDTH / 2)
    cell.flipped = False


def draw_tail(cell, plan, sizes, side):
    """One tail half's fingers in the N band, source on the shared edge."""
    per_band = sizes.tail_fingers if plan.kind == "single" else sizes.tail_fingers // 2
    bottom, top = t.N_BAND[0], round(t.N_BAND[0] + plan.tail_finger, 3)

    def at(x, size=0.0):
        return x if side == "left" else round(plan.width - x - size, 3)

    cell.box("Activ", at(0), bottom, at(plan.tail_activ), top)

    # Find the columns and gates from the edge inwards
    columns, gates = [t.SHARED_CONT[0]], []
    gate = t.SHARED_GATE
    for _ in range(per_band):
        gates.append(gate)
        columns.append(gate + sizes.tail_length + CONT_GATE)
        gate += sizes.tail_length + CONT_GATE + CONT + CONT_GATE

    # Strap the sources to VSS and the drains over their contacts, clear of the rail
    clear = t.RAIL_WIDTH / 2 + METAL_SPACE + CONT_M1_END
    for index, x in enumerate(columns):
        left = at(x, CONT)
        if index % 2 == 0:
            low, high = cell.cont_column(left, bottom + CONT_ACTIV, top - CONT_ACTIV)
            cell.box("Metal1", left, 0.0, left + CONT, high + CONT_M1_END)
        else:
            low, high = cell.cont_column(left, max(bottom + CONT_ACTIV, clear), top - CONT_ACTIV)
            cell.strap(left, low - CONT_M1_END, high + CONT_M1_END)

    # Take every gate to VBN through a contact above the diffusion
    contact = round(top + POLY_CONT_ACTIV, 3)
    vbn = t.BIAS_TRACKS["VBN"]
    for x in gates:
        left = at(x, sizes.tail_length)
        cell.box("GatPoly", left, bottom - GATE_END, left + sizes.tail_length, contact + CONT + CONT_POLY)
        centre = round(left + sizes.tail_length / 2, 3)
        cell.cont(centre - CONT / 2, contact)
        cell.via(centre, vbn)
        draw_riser(cell, centre, vbn, contact + CONT + CONT_M1_END)


def draw_load(cell, plan, sizes, island):
    """One bulk-drain PMOS load with its N+ tie in its own island."""
    x1, y1, x2, y2 = island
    finger = plan.finger
    end, inner = source_drain(finger)
    dogbone = finger < PAD

    # Draw the island and its diffusion, with contact pads on a thin finger
    cell.box("NWell", x1, y1, x2, y2)
    tie = tie_width(finger)
    left = round(x1 + (WELL_TIE + tie + ACTIV_SPACE if plan.ties == 2 else WELL_P), 3)
    right = round(left + plan.load_activ, 3)
    if dogbone:
        middle = (y1 + y2) / 2
        bottom, top = round(middle - finger / 2, 3), round(middle + finger / 2, 3)
        pad = (round(middle - PAD / 2, 3), round(middle + PAD / 2, 3))
    else:
        bottom, top = round(y1 + WELL_P, 3), round(y1 + WELL_P + finger, 3)
        pad = (bottom, top)
    cell.box("Activ", left, bottom, right, top)
    cell.box("pSD", left - PSD_P, bottom - PSD_GATE, right + PSD_P, top + PSD_GATE)

    # Contact the source/drain columns between the gates
    columns, gates = [round(left + CONT_ACTIV, 3)], []
    x = left + end
    for _ in range(plan.fingers):
        gates.append(round(x, 3))
        columns.append(round(x + sizes.load_length + (inner - CONT) / 2, 3))
        x += sizes.load_length + inner
    low = high = None
    for x in columns:
        if dogbone:
            cell.box("Activ", x - CONT_ACTIV, pad[0], x + CONT + CONT_ACTIV, pad[1])
        low, high = cell.cont_column(x, pad[0] + CONT_ACTIV, pad[1] - CONT_ACTIV)

    # Place the N+ ties beside the diffusion
    ties = [round(right + ACTIV_SPACE, 3)]
    if plan.ties == 2:
        ties.append(round(left - ACTIV_SPACE - tie, 3))
    ties = [round(x + (tie - PAD) / 2, 3) for x in ties]
    for x in ties:
        cell.box("Activ", x - (tie - PAD) / 2, pad[0], x + (tie + PAD) / 2, pad[1])
        cell.cont_column(x + CONT_ACTIV, pad[0] + CONT_ACTIV, pad[1] - CONT_ACTIV)

    # Join the drains and the ties below the diffusion, and the sources above it
    # The source bus stays off the VDD rail. The kit deck connects source and drain through P+ Activ,
    # channel included, so a source on VDD would put the island on the VDD net and hide NW.b1.
    drain_bus = (round(low - CONT_M1_END - METAL_SPACE - CONT, 3), round(low - CONT_M1_END - METAL_SPACE, 3))
    source_bus = (round(high + CONT_M1_END + METAL_SPACE, 3), round(high + CONT_M1_END + METAL_SPACE + CONT, 3))
    drains = columns[0::2] + [x + CONT_ACTIV for x in ties]
    sources = columns[1::2]
    for x in drains:
        cell.box("Metal1", x, drain_bus[0], x + CONT, high + CONT_M1_END)
    cell.box("Metal1", min(drains), drain_bus[0], max(drains) + CONT, drain_bus[1])
    for x in sources:
        cell.box("Metal1", x, low - CONT_M1_END, x + CONT, source_bus[1])
    cell.box("Metal1", sources[0], source_bus[0], sources[-1] + CONT, source_bus[1])

    # Draw the gates and join them above the pads
    contact = round(max(top + POLY_CONT_ACTIV, pad[1] + POLY_ACTIV + CONT_POLY), 3)
    bar = (contact - CONT_POLY, contact + CONT + CONT_POLY)
    for x in gates:
        cell.box("GatPoly", x, bottom - GATE_END, x + sizes.load_length, bar[1])
    cell.box("GatPoly", gates[0], bar[0], gates[-1] + sizes.load_length, bar[1])
    return {"gate": round(gates[0] + sizes.load_length / 2, 3), "contact": contact}


def draw_riser(cell, x, y1, y2):
    cell.box("Metal1", x - VIA_METAL / 2, y1, x + VIA_METAL / 2, y2)


def draw_placeholders(cell, plan, sizes, x_from, x_to, avoid=()):
    """A few NMOS devices of the switch and data-pair size in the NMOS band."""
    bottom, top = plan.nmos_band
    length = 2 * (CONT_ACTIV + CONT + CONT_GATE) + sizes.device_length
    pitch = length + 0.5
    placed = 0
    x = x_from
    while placed < sizes.devices and x + length <= x_to:
        if any(x - 0.4 < keep < x + length + 0.4 for keep in avoid):
            x = round(x + 0.24, 3)
            continue
        cell.box("Activ", x, bottom, x + length, top)
        gate = x + CONT_ACTIV + CONT + CONT_GATE
        cell.gate(gate, bottom - GATE_END, top + GATE_END, sizes.device_length)
        # Contact the top of each side so that the straps keep clear of the VSS rail
        contact = round(top - CONT_ACTIV - CONT, 3)
        for column in (x + CONT_ACTIV, gate + sizes.device_length + CONT_GATE):
            cell.cont(column, contact)
            cell.strap(column, contact - CONT_M1_END, contact + CONT + CONT_M1_END, STRAP)
        placed += 1
        x = round(x + pitch, 3)
    if placed < sizes.devices:
        raise ValueError(f"{plan.kind}: room for {placed} of {sizes.devices} placeholders")


def draw(kind, sizes=None, name=None):
    sizes = sizes or Sizes()
    layout = plan(kind, sizes)
    cell = Sketch(name or f"itsal_sketch_{kind}", layout.sites, layout.height)
    draw_frame(cell, layout)
    vbp = t.BIAS_TRACKS["VBP"]

    # Draw each half; the upper half of the double cell is the flipped lower half
    halves = [False] if kind == "single" else [False, True]
    for flipped in halves:
        cell.flipped = flipped
        for side in ("left", "right"):
            draw_tail(cell, layout, sizes, side)
        islands = layout.islands if kind == "single" else layout.islands[:1]
        keep = []
        for island in islands:
            load = draw_load(cell, layout, sizes, island)
            cell.poly_contact(load["gate"], load["contact"] + CONT / 2, metal=False)
            cell.via(load["gate"], vbp)
            draw_riser(cell, load["gate"], load["contact"] - CONT_M1_END, vbp)
            keep.append(load["gate"])
        if kind == "single":
            draw_placeholders(cell, layout, sizes, layout.islands[0][0], layout.width - layout.side, keep)
        else:
            start = layout.tail_activ + ACTIV_SPACE + 0.2
            draw_placeholders(cell, layout, sizes, start, layout.width - start)
    cell.flipped = False
    return cell, layout


# Static neighbours, (cell, mirrored in x) from left to right
LEFT = (("itsal_tap_1", False), ("itsal_inv_1", False))
MIDDLE = (("itsal_mux2_sd_1", False), ("itsal_tap_1", False), ("itsal_inv_1", True))
RIGHT = (("itsal_mux2_sd_1", False), ("itsal_tap_1", False))
FILLER = ("itsal_mux2_sd_1", "itsal_inv_1", "itsal_tap_1")
FILL = ("itsal_fill_4", "itsal_fill_2", "itsal_fill_1")
STATIC = sorted({name for name, _ in LEFT + MIDDLE + RIGHT} | set(FILLER) | set(FILL))


def filler(sites, widths):
    """Static cells that fill a row span of the given number of sites, with a tap in every cycle."""
    cells = []
    left = sites
    while True:
        fitted = False
        for name in FILLER:
            if widths[name] <= left:
                cells.append((name, False))
                left -= widths[name]
                fitted = True
        if not fitted:
            break
    for name in FILL:
        while widths[name] <= left:
            cells.append((name, False))
            left -= widths[name]
    return cells


def place(top, cell, x, row, width, mirrored=False):
    """Place a one-row cell in a row, N on even rows and FS on odd ones."""
    y = row * t.ROW_HEIGHT
    if row % 2:
        y += t.ROW_HEIGHT
        trans = db.Trans(db.Trans.R180, dbu(x + width), dbu(y)) if mirrored else db.Trans(db.Trans.M0, dbu(x), dbu(y))
    else:
        trans = db.Trans(db.Trans.M90, dbu(x + width), dbu(y)) if mirrored else db.Trans(db.Trans.R0, dbu(x), dbu(y))
    top.insert(db.CellInstArray(cell.cell_index(), trans))


def build_array(kind, sketch_gds, static_gds, out, sizes=None):
    """The sketch among flipped copies of itself and static rows, with static cells at both sides."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name in STATIC:
        path = Path(static_gds) / f"{name}.gds"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing: run python -m itsal.build layouts")
        layout.read(str(path))
    layout.read(str(sketch_gds))
    cells = {cell.name: cell for cell in layout.each_cell()}
    sketch = cells[f"itsal_sketch_{kind}"]
    drawn = plan(kind, sizes)
    span = 1 if kind == "single" else 2
    top = layout.create_cell(f"floorplan_{kind}")

    # Take each static cell's width from its boundary, not its overhanging wells
    boundary = layout.layer(189, 4)
    widths = {name: int(round(cells[name].dbbox_per_layer(boundary).width() / t.SITE_WIDTH)) for name in STATIC}

    def group(x, row, members):
        for name, mirrored in members:
            width = t.cell_width(widths[name])
            place(top, cells[name], x, row, width, mirrored)
            x += width
        return round(x, 3)

    def sketch_at(x, y, trans):
        top.insert(db.CellInstArray(sketch.cell_index(), db.Trans(trans, dbu(x), dbu(y))))

    # Fill every row: static cells, the sketch with its copies, static cells, the sketch among static rows
    for row in range(-span, 2 * span):
        x = group(0.0, row, LEFT)
        for column, after in (("copies", MIDDLE), ("static", RIGHT)):
            if row == 0:
                sketch_at(x, 0.0, db.Trans.R0)
            elif column == "copies" and row in (-span, span):
                sketch_at(x, 0.0 if row < 0 else 2 * span * t.ROW_HEIGHT, db.Trans.M0)
            elif column == "static" and not 0 <= row < span:
                group(x, row, filler(drawn.sites, widths))
            x = group(round(x + drawn.width, 3), row, after)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(out), options)
    return top.name


# Sketch DRC
def summary(drawn, reports):
    return {
        "largest_finger": drawn.finger_max,
        "island": [drawn.island_width, drawn.island_height],
        "island_y": list(drawn.island_y),
        "fingers": drawn.fingers,
        "finger": drawn.finger,
        "sites": drawn.sites,
        "width": drawn.width,
        "drc": {name: dict(sorted(report.counts.items())) for name, report in reports.items()},
        "errors": sum(report.errors for report in reports.values()),
    }


def check(build, kinds=KINDS):
    """Draw each floorplan's sketch and array, run the kit's DRC on the array and return the figures."""
    build = Path(build)
    results = {}
    for kind in kinds:
        folder = build / "floorplan" / kind
        folder.mkdir(parents=True, exist_ok=True)
        cell, drawn = draw(kind)
        sketch = folder / f"{cell.name}.gds"
        cell.save(sketch)
        array = folder / f"floorplan_{kind}.gds"
        top = build_array(kind, sketch, build / "gds", array)
        print(f"floorplan: {kind} array written to {array}", flush=True)
        results[kind] = summary(drawn, drc.run(array, top, folder / "drc"))
    (build / "floorplan" / "results.json").write_text(json.dumps(results, indent=2) + "\n")
    return results


def describe(kind, result):
    width, height = result["island"]
    bottom, top = result["island_y"]
    lines = [f"{kind}: island {width} x {height} um (y {bottom} to {top}), largest load finger {result['largest_finger']} um, "
             f"load {result['fingers']} x {result['finger']} um, {result['sites']} sites ({result['width']} um)"]
    for name, counts in result["drc"].items():
        found = ", ".join(f"{rule} {count}" for rule, count in counts.items()) or "clean"
        lines.append(f"  drc {name}: {sum(counts.values())} ({found})")
    return lines


# Double-height abstract for the placement trial
DOUBLE_SITE = t.DOUBLE_SITE_NAME
PREAMBLE = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def write_site_lef(path):
    lines = PREAMBLE + [f"SITE {DOUBLE_SITE}", "  CLASS CORE ;", "  SYMMETRY X Y ;",
                        f"  SIZE {t.SITE_WIDTH} BY {number(t.DOUBLE_HEIGHT)} ;", f"END {DOUBLE_SITE}", "", "END LIBRARY"]
    Path(path).write_text("\n".join(lines) + "\n")


def write_lef(cell, drawn, path):
    """LEF of the double-height sketch: rails and bias tracks as pins, the rest of Metal1 as obstruction."""
    width, half = drawn.width, t.RAIL_WIDTH / 2
    rails = {"VSS": [0.0, drawn.height], "VDD": [t.ROW_HEIGHT]}
    tracks = {net: [y, drawn.height - y] for net, y in t.BIAS_TRACKS.items()}
    lines = PREAMBLE + [f"MACRO {cell.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
                        f"  SIZE {number(width)} BY {number(drawn.height)} ;", "  SYMMETRY X Y ;",
                        f"  SITE {DOUBLE_SITE} ;"]
    pins = [(net, "INOUT", "POWER" if net == "VDD" else "GROUND", "Metal1", ys, half) for net, ys in rails.items()]
    pins += [(net, "INPUT", "SIGNAL", "Metal2", ys, t.BIAS_WIDTH / 2) for net, ys in tracks.items()]
    for net, direction, use, layer, ys, reach in pins:
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", f"      LAYER {layer} ;"]
        lines += [f"        RECT 0 {number(y - reach)} {number(width)} {number(y + reach)} ;" for y in ys]
        lines += ["    END", f"  END {net}"]

    # Obstruct every Metal1 shape that is not a rail
    rail_height = dbu(t.RAIL_WIDTH)
    shapes = cell.cell.shapes(cell.index["Metal1"])
    boxes = sorted({(box.left, box.bottom, box.right, box.top) for box in (shape.bbox() for shape in shapes.each())
                    if box.height() != rail_height})
    lines += ["  OBS", "    LAYER Metal1 ;"]
    lines += ["      RECT " + " ".join(number(value / 1000) for value in box) + " ;" for box in boxes]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY"]
    Path(path).write_text("\n".join(lines) + "\n")


# Double-height placement
def write_netlist(path, sketch):
    lines = ["module double_height ();"]
    lines += [f"  {sketch} u_double{index} ();" for index in range(3)]
    lines += ["  itsal_inv_1 u_inv0 ();", "  itsal_inv_1 u_inv1 ();", "  itsal_mux2_sd_1 u_mux0 ();",
              "  itsal_tap_1 u_tap0 ();", "  itsal_tap_1 u_tap1 ();", "endmodule"]
    Path(path).write_text("\n".join(lines) + "\n")


def read_placement(text):
    """Rows, placed cells and the check_placement verdict from the trial's log."""
    rows, placed, passed = [], [], False
    for line in text.splitlines():
        words = line.split()
        if line.startswith("row: ") and len(words) == 5:
            rows.append((words[1], words[2], float(words[3]), words[4]))
        elif line.startswith("placed: ") and len(words) == 6:
            placed.append((words[1], words[2], float(words[3]), float(words[4]), words[5]))
        elif line.strip() == "check_placement: pass":
            passed = True
    return rows, placed, passed


def double_height_problems(rows, placed, sketch):
    """Every double-height cell must sit on an N row and the FS row above it: VSS, VDD, VSS."""
    single = {round(y, 3): orient for _, site, y, orient in rows if site == t.SITE_NAME}
    top = max(single) + t.ROW_HEIGHT if single else 0.0
    problems = []
    doubles = [entry for entry in placed if entry[1] == sketch]
    if len(doubles) < 2:
        problems.append(f"{len(doubles)} double-height cells placed, not two or more")
    for name, _, x, y, orient in doubles:
        y = round(y, 3)
        above = round(y + t.ROW_HEIGHT, 3)
        end = round(y + 2 * t.ROW_HEIGHT, 3)
        if single.get(y) != "R0" or single.get(above) != "MX":
            problems.append(f"{name} at y {y} is not on an N row with an FS row above it")
        if end != round(top, 3) and single.get(end) != "R0":
            problems.append(f"{name} ends at y {end}, not on a VSS rail")
        if abs(x / t.SITE_WIDTH - round(x / t.SITE_WIDTH)) > 1e-6:
            problems.append(f"{name} at x {x} is off the site grid")
    return problems


def place_double(build):
    """Write the double-height abstract, run the OpenROAD trial and return its log's figures."""
    from itsal.block.platform import PlatformError, kit_platform
    build = Path(build)
    folder = build / "floorplan" / "placement"
    folder.mkdir(parents=True, exist_ok=True)
    lef = build / "lef"
    for name in ("itsal_site", "itsal_inv_1", "itsal_mux2_sd_1", "itsal_tap_1"):
        if not (lef / f"{name}.lef").is_file():
            raise FileNotFoundError(f"{lef / name}.lef is missing: run python -m itsal.build lef")
    try:
        tech = kit_platform() / "lef" / "sg13g2_tech.lef"
    except PlatformError as error:
        raise FileNotFoundError(str(error)) from error
    if not tech.is_file():
        raise FileNotFoundError(f"the kit's ORFS platform has no {tech}")

    # Write the abstracts and the netlist
    cell, drawn = draw("double")
    write_lef(cell, drawn, folder / f"{cell.name}.lef")
    write_site_lef(folder / f"{DOUBLE_SITE}.lef")
    write_netlist(folder / "double_height.v", cell.name)

    # Run the trial
    print(f"placement: openroad on {folder}", flush=True)
    env = dict(os.environ, FLOORPLAN_DIR=str(folder.resolve()), LEF_DIR=str(lef.resolve()), TECH_LEF=str(tech))
    argv = ["openroad", "-exit", "-no_init", str(ROOT / "flow" / "double_height.tcl")]
    try:
        done = subprocess.run(argv, capture_output=True, text=True, env=env, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise RuntimeError(f"openroad did not run: {error}") from error
    log = folder / "openroad.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"openroad stopped with exit {done.returncode}; see {log}")
    rows, placed, passed = read_placement(done.stdout)
    return {"rows": rows, "placed": placed, "passed": passed,
            "problems": double_height_problems(rows, placed, cell.name), "sketch": cell.name}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m itsal.floorplan")
    parser.add_argument("step", choices=["drc", "place"])
    parser.add_argument("--build", default=str(ROOT / "build"))
    args = parser.parse_args(argv)
    try:
        if args.step == "drc":
            results = check(args.build)
            for kind in KINDS:
                print("\n".join(describe(kind, results[kind])))
            for kind in KINDS:
                verdict = "clean" if results[kind]["errors"] == 0 else f"{results[kind]['errors']} errors"
                role = "chosen" if kind == CHOSEN else "rejected"
                print(f"floorplan {kind} ({role}): {verdict}")
            return 0 if results[CHOSEN]["errors"] == 0 else 1

        trial = place_double(args.build)
        for name, master, x, y, orient in trial["placed"]:
            if master == trial["sketch"]:
                print(f"{name} at ({x}, {y}) {orient}: VSS {y}, VDD {round(y + t.ROW_HEIGHT, 2)}, "
                      f"VSS {round(y + 2 * t.ROW_HEIGHT, 2)}")
        print(f"check_placement: {'pass' if trial['passed'] else 'not passed'}")
        for problem in trial["problems"]:
            print(f"problem: {problem}")
        return 0 if trial["passed"] and not trial["problems"] else 1
    except (drc.DrcError, FileNotFoundError, RuntimeError, ValueError) as error:
        print(f"itsal.floorplan: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
