"""Source-coupled cell layout"""

import math

from itsal import template as t
from itsal.layout.draw import (ACTIV_SPACE, CONT, CONT_ACTIV, CONT_GATE, CONT_M1_END, CONT_POLY, GATE_END, METAL_AREA,
                               METAL_SPACE, POLY_CONT_ACTIV, PSD_GATE, PSD_P, VIA, VIA_M2_END, VIA_METAL, WELL_N, WELL_P,
                               WELL_SPACE, WELL_TIE, Drawer)

# Sizes of the chosen gate
TAIL_LENGTH = 6.0
TAIL_FINGER = 1.0
TAIL_FINGERS = 2            # per N band, so four per tail half
DATA_FINGERS = 3
SWITCH_WIDTH = 0.50
LOAD_LENGTH = 2.0
LOAD_FINGER = 1.0
LOAD_FINGERS = 2
GATE = 0.13

# Pitches
PAD = CONT + 2 * CONT_POLY              # poly pad around a contact
COLUMN_PITCH = CONT + 2 * CONT_GATE + GATE

# Rows of the lower half, (bottom, top)
TAIL_ACTIV = (t.N_BAND[0], round(t.N_BAND[0] + TAIL_FINGER, 3))
CORE_ACTIV = (2.00, 3.00)
SWITCH_ACTIV = (2.00, round(2.00 + SWITCH_WIDTH, 3))
TAIL_BAR = (0.87, 1.07)                 # Metal2, clear of VBN by M2.b
SOURCE_BAR = (2.05, 2.25)               # Metal2, the pair sources
FAR_BAR = (2.46, 2.66)                  # Metal2, drains of the far output
TOP_TRACK = (3.14, 3.30)                # Metal1, the near output, M1.e (0.22) below the VDD rail
PIN_ROW = t.PIN_VIA_Y[1]
OUTPUT_ROW = t.PIN_VIA_Y[2]
INPUT_BAR = (1.66, 1.79)                # GatPoly joining a device's fingers, Gat.b above the tail gates
INPUT_CONT = 1.73                       # input contact bottom, beside the strip
CROSSING_CONT = 2.93                    # TAIL crossing contact bottom
FAR_CONT = 2.74                         # far crossing contact bottom

# Core columns in um from the left edge, the same in both styles so that the pins stay on the Via1 sites.
# The input poly keeps Gat.b to the tail gates' contact pads, so the core sits between them.
SWITCH_SOURCE = 1.55
TAIL_CROSSING = 1.05
SELECT_SITE = 1             # select on sites 1 and 2, left of the switch
STRIP = 4.50                # data strip's Activ left edge
FAR_SITE = 8                # far input on sites 8 and 9, left of the strip
NEAR_SITE = 16              # near input on sites 16 and 17, right of the strip
FAR_CROSSING = (8.20, 8.80)             # contact left edges, lower and upper far outputs
OUTPUT_SITE = 27
OUTPUT_LINK = 13.095

# Island, from the floorplan
ISLAND_Y = (round(t.N_BAND[0] + SWITCH_WIDTH + WELL_N, 3), round(t.ROW_HEIGHT - WELL_SPACE / 2, 3))

SITES = {"sd": 69, "db": 70}

# Nets of each half: the switch gate, the input whose drain is on the other half's output (far),
# the input whose drain is on this half's output (near), and this half's output
HALVES = {
    "mux2": ({"switch": "S", "far": "A1", "near": "A1_N", "output": "Y"},
             {"switch": "S_N", "far": "A0_N", "near": "A0", "output": "Y_N"}),
    "buf": ({"switch": "VDD", "far": "A", "near": "A_N", "output": "Y"},
            {"switch": None, "far": None, "near": None, "output": "Y_N"}),
}


def site(index):
    return round(t.PIN_VIA_X0 + index * t.PIN_VIA_PITCH, 3)


class Cell(Drawer):
    """A double-height Drawer whose upper half is the lower half flipped about the middle rail"""

    def __init__(self, name, sites):
        super().__init__(name, sites)
        self.height = t.DOUBLE_HEIGHT
        self.flipped = False
        self.x0 = 0.0

    def section(self, x0, width):
        """Draw what follows as a cell of the given width starting at x0"""
        self.x0, self.width = x0, width

    def y(self, value):
        return round(self.height - value, 3) if self.flipped else value

    def box(self, layer, x1, y1, x2, y2):
        super().box(layer, x1 + self.x0, self.y(y1), x2 + self.x0, self.y(y2))

    def label(self, layer, net, x, y):
        super().label(layer, net, x + self.x0, self.y(y))

    def via(self, x, y):
        """Via1 centred at (x, y) with its Metal1 landing; the Metal2 is the bar or track above it"""
        half = VIA / 2
        self.box("Via1", x - half, y - half, x + half, y + half)
        side, end = VIA_METAL / 2, half + CONT_M1_END
        self.box("Metal1", x - side, y - end, x + side, y + end)

    def column(self, x, bottom, top):
        """Contacts over one source/drain column and the Metal1 over them"""
        low, high = self.cont_column(x, bottom + CONT_ACTIV, top - CONT_ACTIV)
        self.box("Metal1", x, low - CONT_M1_END, x + CONT, high + CONT_M1_END)
        return low, high


def frame(cell):
    width, height = cell.width, cell.height
    cell.box("prBoundary", 0, 0, width, height)
    half = t.RAIL_WIDTH / 2
    for net, y in (("VSS", 0.0), ("VDD", t.ROW_HEIGHT), ("VSS", height)):
        cell.pin(net, 0, y - half, width, y + half)
    for flipped in (False, True):
        cell.flipped = flipped
        for net, y in t.BIAS_TRACKS.items():
            cell.pin(net, 0, y - t.BIAS_WIDTH / 2, width, y + t.BIAS_WIDTH / 2, layer="Metal2")
    cell.flipped = False


def tail(cell, style, side):
    """One tail half's two fingers, sources on the VSS rail, gates on VBN; return the drain column's x."""
    start = 0.0 if style == "sd" else t.BREAK_ACTIV

    def at(x, size=0.0):
        return round(x, 3) if side == "left" else round(cell.width - x - size, 3)

    source = start + (t.SHARED_CONT[0] if style == "sd" else CONT_ACTIV)
    columns, gates = [source], []
    x = source + CONT + CONT_GATE
    for _ in range(TAIL_FINGERS):
        gates.append(round(x, 3))
        columns.append(round(x + TAIL_LENGTH + CONT_GATE, 3))
        x += TAIL_LENGTH + COLUMN_PITCH - GATE
    end = columns[-1] + CONT + CONT_ACTIV
    bottom, top = TAIL_ACTIV
    cell.box("Activ", at(start), bottom, at(end), top)

    # Strap sources to the rail and lift the drain onto the tail bar
    clear = t.RAIL_WIDTH / 2 + METAL_SPACE + CONT_M1_END
    drain = None
    for index, column in enumerate(columns):
        left = at(column, CONT)
        if index % 2 == 0:
            low, high = cell.cont_column(left, bottom + CONT_ACTIV, top - CONT_ACTIV)
            cell.box("Metal1", left, 0.0, left + CONT, high + CONT_M1_END)
        else:
            low, high = cell.cont_column(left, max(bottom + CONT_ACTIV, clear), top - CONT_ACTIV)
            cell.box("Metal1", left, low - CONT_M1_END, left + CONT, high + CONT_M1_END)
            cell.via(left + CONT / 2, sum(TAIL_BAR) / 2)
            drain = left + CONT / 2

    # Take each gate to VBN through a contact above the diffusion
    contact = round(top + POLY_CONT_ACTIV, 3)
    vbn = t.BIAS_TRACKS["VBN"]
    for gate in gates:
        left = at(gate, TAIL_LENGTH)
        cell.box("GatPoly", left, bottom - GATE_END, left + TAIL_LENGTH, top + GATE_END)
        centre = round(left + TAIL_LENGTH / 2, 3)
        cell.box("GatPoly", centre - PAD / 2, contact - CONT_POLY, centre + PAD / 2, contact + CONT + CONT_POLY)
        cell.cont(centre - CONT / 2, contact)
        cell.via(centre, vbn)
        cell.box("Metal1", centre - VIA_METAL / 2, vbn, centre + VIA_METAL / 2, contact + CONT + CONT_M1_END)
    return round(drain, 3)


def island_left(cell):
    width = round(WELL_P + load_activ() + ACTIV_SPACE + CONT + 2 * CONT_ACTIV + WELL_TIE, 3)
    return round((cell.width - width) / 2, 3), width


def load_activ():
    end = CONT_ACTIV + CONT + CONT_GATE
    return round(2 * end + LOAD_FINGERS * LOAD_LENGTH + (LOAD_FINGERS - 1) * (COLUMN_PITCH - GATE), 3)


def load(cell):
    """The bulk-drain PMOS load in its island, with its N+ tie; return the left drain column's x."""
    x1, width = island_left(cell)
    y1, y2 = ISLAND_Y
    cell.box("NWell", x1, y1, x1 + width, y2)

    # Draw the diffusion and its pSD
    left = round(x1 + WELL_P, 3)
    right = round(left + load_activ(), 3)
    bottom, top = round(y1 + WELL_P, 3), round(y1 + WELL_P + LOAD_FINGER, 3)
    cell.box("Activ", left, bottom, right, top)
    cell.box("pSD", left - PSD_P, bottom - PSD_GATE, right + PSD_P, top + PSD_GATE)

    # Contact the columns; drains on the outside, the source in the middle
    columns, gates = [round(left + CONT_ACTIV, 3)], []
    x = left + CONT_ACTIV + CONT + CONT_GATE
    for _ in range(LOAD_FINGERS):
        gates.append(round(x, 3))
        columns.append(round(x + LOAD_LENGTH + CONT_GATE, 3))
        x += LOAD_LENGTH + COLUMN_PITCH - GATE
    tie = round(right + ACTIV_SPACE, 3)
    cell.box("Activ", tie, bottom, tie + CONT + 2 * CONT_ACTIV, top)
    drains = columns[0::2] + [tie + CONT_ACTIV]
    low = high = None
    for x in columns + [tie + CONT_ACTIV]:
        low, high = cell.cont_column(x, bottom + CONT_ACTIV, top - CONT_ACTIV)

    # Join the drains and the tie under the diffusion
    bus = (round(low - CONT_M1_END - METAL_SPACE - CONT, 3), round(low - CONT_M1_END - METAL_SPACE, 3))
    for x in drains:
        cell.box("Metal1", x, bus[0], x + CONT, high + CONT_M1_END)
    cell.box("Metal1", drains[0], bus[0], drains[-1] + CONT, bus[1])

    # Strap the source to the VDD rail
    for x in columns[1::2]:
        cell.box("Metal1", x, low - CONT_M1_END, x + CONT, t.ROW_HEIGHT)

    # Join the gates above the diffusion and take them to VBP
    contact = round(top + POLY_CONT_ACTIV, 3)
    for x in gates:
        cell.box("GatPoly", x, bottom - GATE_END, x + LOAD_LENGTH, contact + CONT + CONT_POLY)
    cell.box("GatPoly", gates[0], contact - CONT_POLY, gates[-1] + LOAD_LENGTH, contact + CONT + CONT_POLY)
    centre = round(gates[0] + LOAD_LENGTH / 2, 3)
    cell.cont(centre - CONT / 2, contact)
    vbp = t.BIAS_TRACKS["VBP"]
    cell.via(centre, vbp)
    cell.box("Metal1", centre - VIA_METAL / 2, contact - CONT_M1_END, centre + VIA_METAL / 2, vbp)
    return drains[0]


def input_pin(cell, net, index, contact):
    """Metal1 pin over the Via1 sites index and index + 1 of the pin row, and the poly contact at x = contact."""
    side, end = VIA / 2 + 0.01, VIA / 2 + CONT_M1_END
    cell.pin(net, site(index) - end, PIN_ROW - side, site(index + 1) + end, PIN_ROW + side)
    cell.cont(contact, INPUT_CONT)
    cell.box("Metal1", contact - CONT_M1_END, PIN_ROW, contact + CONT + CONT_M1_END, INPUT_CONT + CONT)
    cell.box("GatPoly", contact - CONT_POLY, INPUT_BAR[0], contact + CONT + CONT_POLY, INPUT_CONT + CONT + CONT_POLY)


def tail_riser(cell):
    """TAIL from the tail bar up the switch source column and over to the crossing contact"""
    source = SWITCH_SOURCE
    cell.via(source + CONT / 2, sum(TAIL_BAR) / 2)
    cell.box("Metal1", source, sum(TAIL_BAR) / 2, source + CONT, CROSSING_CONT + CONT + CONT_M1_END)
    cell.box("Metal1", TAIL_CROSSING - CONT_M1_END, CROSSING_CONT - CONT_M1_END, source + CONT,
             CROSSING_CONT + CONT + CONT_M1_END)
    cell.cont(TAIL_CROSSING, CROSSING_CONT)


def switch_drain():
    return round(SWITCH_SOURCE + COLUMN_PITCH, 3)


def switch(cell, net):
    """The select switch, source on TAIL and drain on the pair sources, its gate on a pin or on VDD"""
    source, drain = SWITCH_SOURCE, switch_drain()
    gate = round(source + CONT + CONT_GATE, 3)
    bottom, top = SWITCH_ACTIV
    cell.box("Activ", source - CONT_ACTIV, bottom, drain + CONT + CONT_ACTIV, top)
    cell.cont(source, bottom + CONT_ACTIV)
    cell.cont(drain, bottom + CONT_ACTIV)
    tail_riser(cell)

    # Lift the drain onto the source bar, with Metal1 enough for M1.d
    centre = drain + CONT / 2
    cell.via(centre, sum(SOURCE_BAR) / 2)
    landing = bottom + CONT_ACTIV - CONT_M1_END
    length = math.ceil(METAL_AREA / VIA_METAL / 0.005) * 0.005
    cell.box("Metal1", centre - VIA_METAL / 2, landing, centre + VIA_METAL / 2, round(landing + length, 3))

    # Tie the buffer's gate to the VDD rail through a contact over the drain, just below the rail
    if net == "VDD":
        contact = round(t.ROW_HEIGHT - t.RAIL_WIDTH / 2 - CONT - 0.10, 3)
        cell.gate(gate, bottom - GATE_END, contact + CONT + CONT_POLY)
        cell.box("GatPoly", gate, contact - CONT_POLY, drain + CONT + CONT_POLY, contact + CONT + CONT_POLY)
        cell.cont(drain, contact)
        cell.box("Metal1", drain - CONT_M1_END, contact - CONT_M1_END, drain + CONT + CONT_M1_END, t.ROW_HEIGHT)
        return

    # Bring the select pin, left of the switch, to the gate under the Activ
    cell.gate(gate, INPUT_BAR[0], top + GATE_END)
    contact = round(source - 0.50, 3)
    input_pin(cell, net, SELECT_SITE, contact)
    cell.box("GatPoly", contact - CONT_POLY, INPUT_BAR[0], gate + GATE, INPUT_BAR[1])


def pair(cell, nets):
    """Both data devices in one strip with shared sources; return the columns by role."""
    columns = [round(STRIP + CONT_ACTIV, 3)]
    gates = []
    for _ in range(2 * DATA_FINGERS):
        gates.append(round(columns[-1] + CONT + CONT_GATE, 3))
        columns.append(round(columns[-1] + COLUMN_PITCH, 3))
    bottom, top = CORE_ACTIV
    right = round(columns[-1] + CONT + CONT_ACTIV, 3)
    cell.box("Activ", STRIP, bottom, right, top)

    # Draw the gates and join each device's fingers under the strip, out to its contact beside it
    for x in gates:
        cell.gate(x, INPUT_BAR[0], top + GATE_END)
    far, near = gates[:DATA_FINGERS], gates[DATA_FINGERS:]
    left_contact = round(STRIP - POLY_CONT_ACTIV - CONT, 3)
    right_contact = round(right + POLY_CONT_ACTIV, 3)
    cell.box("GatPoly", left_contact - CONT_POLY, INPUT_BAR[0], far[-1] + GATE, INPUT_BAR[1])
    cell.box("GatPoly", near[0], INPUT_BAR[0], right_contact + CONT + CONT_POLY, INPUT_BAR[1])
    input_pin(cell, nets["far"], FAR_SITE, left_contact)
    input_pin(cell, nets["near"], NEAR_SITE, right_contact)

    # Contact every column: sources to the source bar, far drains to the far bar, near drains up to the track
    for index, x in enumerate(columns):
        cell.column(x, bottom, top)
        centre = round(x + CONT / 2, 3)
        if index % 2:
            cell.via(centre, sum(SOURCE_BAR) / 2)
        elif index < DATA_FINGERS:
            cell.via(centre, sum(FAR_BAR) / 2)
        else:
            cell.box("Metal1", x, top - CONT_ACTIV, x + CONT, TOP_TRACK[1])
    centres = [round(x + CONT / 2, 3) for x in columns]
    return {"sources": centres[1::2], "far": centres[0:DATA_FINGERS:2], "near": columns[DATA_FINGERS + 1]}


def far_crossing(cell, x, start):
    """Far-output drains from the far bar over the middle rail on poly, into the other half's top track"""
    via = round(x + CONT / 2, 3)
    cell.box("Metal2", start - VIA / 2 - VIA_M2_END, FAR_BAR[0], via + VIA / 2 + VIA_M2_END, FAR_BAR[1])
    cell.via(via, sum(FAR_BAR) / 2)
    cell.box("Metal1", via - VIA_METAL / 2, sum(FAR_BAR) / 2, via + VIA_METAL / 2, FAR_CONT + CONT + CONT_M1_END)
    cell.cont(x, FAR_CONT)
    landing = round(t.DOUBLE_HEIGHT - TOP_TRACK[1], 3)
    cell.cont(x, landing)
    cell.box("GatPoly", x - CONT_POLY, FAR_CONT - CONT_POLY, x + CONT + CONT_POLY, landing + CONT + CONT_POLY)


def output(cell, net, start, drain):
    """Near-output track, its link down to the output pin and on to the load's drain column"""
    cell.box("Metal1", start, TOP_TRACK[0], OUTPUT_LINK + CONT, TOP_TRACK[1])
    side, end = VIA / 2 + 0.01, VIA / 2 + CONT_M1_END
    low, high = OUTPUT_ROW - side, OUTPUT_ROW + side
    cell.box("Metal1", OUTPUT_LINK, low, OUTPUT_LINK + VIA_METAL, TOP_TRACK[1])
    cell.pin(net, site(OUTPUT_SITE) - end, low, site(OUTPUT_SITE + 1) + end, high)
    cell.box("Metal1", site(OUTPUT_SITE + 1), low, drain + CONT, high)


def build(name, kind, style):
    if kind not in HALVES or style not in SITES:
        raise ValueError(f"{name}: unknown source-coupled cell {kind!r} in style {style!r}")
    cell = Cell(name, SITES[style])
    frame(cell)

    # Draw both halves; the upper half is the lower half flipped
    for index, nets in enumerate(HALVES[kind]):
        cell.flipped = bool(index)
        ends = [tail(cell, style, side) for side in ("left", "right")]
        cell.box("Metal2", min(ends[0], SWITCH_SOURCE + CONT / 2) - VIA / 2 - VIA_M2_END, TAIL_BAR[0],
                 ends[1] + VIA / 2 + VIA_M2_END, TAIL_BAR[1])
        drain = load(cell)
        if nets["switch"]:
            switch(cell, nets["switch"])
        else:
            tail_riser(cell)
        if nets["far"]:
            columns = pair(cell, nets)
            far_crossing(cell, FAR_CROSSING[index], columns["far"][0])
            cell.box("Metal2", switch_drain() + CONT / 2 - VIA / 2 - VIA_M2_END, SOURCE_BAR[0],
                     columns["sources"][-1] + VIA / 2 + VIA_M2_END, SOURCE_BAR[1])
            start = columns["near"]
        else:
            start = FAR_CROSSING[0] - CONT_M1_END
        output(cell, nets["output"], start, drain)

    # Cross the middle rail with TAIL on poly
    cell.flipped = False
    low = CROSSING_CONT - CONT_POLY
    cell.box("GatPoly", TAIL_CROSSING - CONT_POLY, low, TAIL_CROSSING + CONT + CONT_POLY,
             round(t.DOUBLE_HEIGHT - low, 3))
    return cell
