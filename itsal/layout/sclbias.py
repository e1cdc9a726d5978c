"""Replica bias cell layout"""

from itsal import template as t
from itsal.layout import route as routing
from itsal.layout import scl
from itsal.layout.draw import CONT, CONT_ACTIV, CONT_GATE, CONT_M1_END, CONT_POLY, GATE_END, VIA

SECTION_SITES = 70          # a gate's conducting path with break edges, as itsal_mux2scl_db_1
TIE_SITES = 2
STYLE = "db"


def vdd_gate(cell, contact_x):
    """Take a poly contact at the input row up to the VDD rail on Metal1"""
    cell.cont(contact_x, scl.INPUT_CONT)
    cell.box("Metal1", contact_x, scl.INPUT_CONT - CONT_M1_END, contact_x + CONT, t.ROW_HEIGHT)
    cell.box("GatPoly", contact_x - CONT_POLY, scl.INPUT_BAR[0], contact_x + CONT + CONT_POLY,
             scl.INPUT_CONT + CONT + CONT_POLY)


def data_device(cell):
    """One data device of three fingers with its gate on VDD; return its first drain column's x."""
    columns = [round(scl.STRIP + CONT_ACTIV, 3)]
    gates = []
    for _ in range(scl.DATA_FINGERS):
        gates.append(round(columns[-1] + CONT + CONT_GATE, 3))
        columns.append(round(columns[-1] + scl.COLUMN_PITCH, 3))
    bottom, top = scl.CORE_ACTIV
    right = round(columns[-1] + CONT + CONT_ACTIV, 3)
    cell.box("Activ", scl.STRIP, bottom, right, top)
    for x in gates:
        cell.gate(x, scl.INPUT_BAR[0], top + GATE_END)
    contact = round(scl.STRIP - scl.POLY_CONT_ACTIV - CONT, 3)
    cell.box("GatPoly", contact - CONT_POLY, scl.INPUT_BAR[0], gates[-1] + scl.GATE, scl.INPUT_BAR[1])
    vdd_gate(cell, contact)

    # Contact the columns: sources down to the source bar, drains up to the top track
    for index, x in enumerate(columns):
        cell.column(x, bottom, top)
        if index % 2:
            cell.via(round(x + CONT / 2, 3), sum(scl.SOURCE_BAR) / 2)
        else:
            cell.box("Metal1", x, top - CONT_ACTIV, x + CONT, scl.TOP_TRACK[1])
    cell.box("Metal2", scl.switch_drain() + CONT / 2 - VIA / 2 - scl.VIA_M2_END, scl.SOURCE_BAR[0],
             columns[-1] + CONT / 2 + VIA / 2 + scl.VIA_M2_END, scl.SOURCE_BAR[1])
    return columns[0]


def path(cell, net):
    """A gate's conducting path: both tail halves, the switch and one data device on VDD, and the
    replica's load island when net is REP; the data device's drain is on net."""
    for index in range(2):
        cell.flipped = bool(index)
        ends = [scl.tail(cell, STYLE, side) for side in ("left", "right")]
        cell.box("Metal2", min(ends[0], scl.SWITCH_SOURCE + CONT / 2) - VIA / 2 - scl.VIA_M2_END, scl.TAIL_BAR[0],
                 ends[1] + VIA / 2 + scl.VIA_M2_END, scl.TAIL_BAR[1])
        if index:
            scl.tail_riser(cell)
            continue
        scl.switch(cell, "VDD")
        start = data_device(cell)
        cell.box("Metal1", start, scl.TOP_TRACK[0], scl.OUTPUT_LINK + CONT, scl.TOP_TRACK[1])
        side = VIA / 2 + 0.01
        low = scl.OUTPUT_ROW - side
        cell.box("Metal1", scl.OUTPUT_LINK, low, scl.OUTPUT_LINK + scl.VIA_METAL, scl.TOP_TRACK[1])
        if net == "REP":
            drain = scl.load(cell)
            cell.box("Metal1", scl.OUTPUT_LINK, low, drain + CONT, scl.OUTPUT_ROW + side)
        else:
            end = VIA / 2 + CONT_M1_END
            cell.pin(net, scl.site(scl.OUTPUT_SITE) - end, low, scl.site(scl.OUTPUT_SITE + 1) + end,
                     scl.OUTPUT_ROW + side)

    # Cross the middle rail with the tail node on poly
    cell.flipped = False
    low = scl.CROSSING_CONT - CONT_POLY
    cell.box("GatPoly", scl.TAIL_CROSSING - CONT_POLY, low, scl.TAIL_CROSSING + CONT + CONT_POLY,
             round(t.DOUBLE_HEIGHT - low, 3))


def substrate_tie(cell, x):
    """Substrate ties to VSS in both N bands, as the tap cell's, for LU.b inside the cell"""
    for flipped in (False, True):
        cell.flipped = flipped
        cell.box("Activ", x + 0.21, 0.30, x + 0.75, 0.70)
        cell.box("pSD", x + 0.18, 0.27, x + 0.78, 0.73)
        cell.cont(x + 0.40, 0.42)
        cell.box("Metal1", x + 0.40, 0.0, x + 0.56, 0.63)
    cell.flipped = False


PAD = CONT + 2 * CONT_ACTIV          # least Activ that holds a contact
PAD_GATE = 0.07                      # Gat.d, from a dogbone pad to its gate
THICK_ACTIV = 0.27                   # TGO.a and TGO.b
THICK_GATE = 0.34                    # TGO.c
CHAIN_BOTTOM = round(0.86 / 2 + THICK_GATE + 0.075, 3)   # TGO.e, then the dogbone pad below the Activ
STRAP_LENGTH = 0.57                  # a contact column's Metal1, long enough for M1.d
RAIL_CLEAR = t.RAIL_WIDTH / 2 + 0.18  # M1.b from a rail
PSD_SPACE = 0.31                     # pSD.b
CONTACT_METAL = 0.19                 # growth of a gate contact's Metal1 for M1.d


class Strip:
    """Fingers of one Activ strip from x, columns on the given nets; the gates are drawn, not contacted"""

    def __init__(self, cell, router, x, bottom, width, length, nets, pmos=False, thick=False, contacts=None):
        self.cell, self.router = cell, router
        self.bottom, self.top = bottom, round(bottom + width, 3)
        self.length = length
        dogbone = width < PAD - 1e-9
        if dogbone:
            middle = (self.bottom + self.top) / 2
            self.pad = (round(middle - PAD / 2, 3), round(middle + PAD / 2, 3))
            to_gate = PAD - CONT_ACTIV + PAD_GATE
        else:
            self.pad = (self.bottom, self.top)
            to_gate = CONT + CONT_GATE

        # Place the columns and gates from the left
        self.columns, self.gates = [round(x + CONT_ACTIV, 3)], []
        for _ in nets[1:]:
            gate = round(self.columns[-1] + to_gate, 3)
            self.gates.append(gate)
            self.columns.append(round(gate + length + (to_gate - CONT), 3))
        self.left, self.right = round(x, 3), round(self.columns[-1] + CONT + CONT_ACTIV, 3)
        self.nets = nets

        # Draw the diffusion, its pads and the gates
        cell.box("Activ", self.left, self.bottom, self.right, self.top)
        if dogbone:
            for column in self.columns:
                cell.box("Activ", column - CONT_ACTIV, self.pad[0], column + CONT + CONT_ACTIV, self.pad[1])
        for gate in self.gates:
            cell.box("GatPoly", gate, self.bottom - GATE_END, gate + length, self.top + GATE_END)
        if pmos:
            cell.box("pSD", self.left - 0.18, self.pad[0] - 0.30, self.right + 0.18, self.pad[1] + 0.30)
        if thick:
            cell.box("ThickGateOx", self.left - THICK_ACTIV, self.pad[0] - THICK_GATE,
                     self.right + THICK_ACTIV, self.pad[1] + THICK_GATE)

        # Contact every column and strap it
        low, high = contacts or (self.pad[0] + CONT_ACTIV, self.pad[1] - CONT_ACTIV)
        self.span = []
        for column, net in zip(self.columns, nets):
            first, last = cell.cont_column(column, low, high)
            bottom_metal, top_metal = first - CONT_M1_END, last + CONT_M1_END
            grow = max(0.0, STRAP_LENGTH - (top_metal - bottom_metal)) / 2
            bottom_metal, top_metal = bottom_metal - grow, top_metal + grow
            # Keep a grown strap M1.b clear of the rails
            if bottom_metal < RAIL_CLEAR:
                top_metal += RAIL_CLEAR - bottom_metal
                bottom_metal = RAIL_CLEAR
            if top_metal > t.ROW_HEIGHT - RAIL_CLEAR and bottom_metal > RAIL_CLEAR + grow:
                bottom_metal -= top_metal - (t.ROW_HEIGHT - RAIL_CLEAR)
                top_metal = t.ROW_HEIGHT - RAIL_CLEAR
            self.span.append((round(bottom_metal, 3), round(top_metal, 3)))
            self.metal(net, column, bottom_metal, column + CONT, top_metal)

    def metal(self, net, x1, y1, x2, y2):
        """Metal1 of a net, recorded for the router"""
        self.cell.box("Metal1", x1, y1, x2, y2)
        if net:
            owned(self.cell, self.router, net, "Metal1", x1, y1, x2, y2)

    def centre(self, index):
        return round(self.gates[index] + self.length / 2, 3)


def owned(cell, router, net, layer, x1, y1, x2, y2):
    router.own(net, layer, x1 + cell.x0, cell.y(y1), x2 + cell.x0, cell.y(y2))


def terminal(cell, router, net, x, y):
    router.terminal(net, x + cell.x0, cell.y(y))


def gate_contacts(strip, indices, side):
    """Poly pads on the gates of a strip, above or below it, joined by a poly bar with one contact on the
    first; return the pads' x and their y."""
    cell = strip.cell
    y = strip.pad[1] + scl.POLY_CONT_ACTIV if side == "above" else strip.pad[0] - scl.POLY_CONT_ACTIV - CONT
    xs = []
    for index in indices:
        centre = strip.centre(index)
        x = round(centre - CONT / 2, 3)
        xs.append(x)
        if len(xs) == 1:
            cell.cont(x, y)
        cell.box("GatPoly", x - CONT_POLY, y - CONT_POLY, x + CONT + CONT_POLY, y + CONT + CONT_POLY)
        edge = strip.top + GATE_END if side == "above" else strip.bottom - GATE_END
        cell.box("GatPoly", strip.gates[index], min(edge, y + CONT / 2), strip.gates[index] + strip.length,
                 max(edge, y + CONT / 2))
    if len(indices) > 1:
        cell.box("GatPoly", xs[0] - CONT_POLY, y - CONT_POLY, xs[-1] + CONT + CONT_POLY, y + CONT + CONT_POLY)
    return xs, y


def contact_metal(strip, net, x, y):
    """Metal1 over a poly contact at (x, y), recorded for the net, grown away from the strip for M1.d"""
    if y > strip.top:
        low, high = y, y + CONT + CONTACT_METAL
    else:
        low, high = y - CONTACT_METAL, y + CONT
    strip.metal(net, x - CONT_M1_END, low, x + CONT + CONT_M1_END, high)


def to_rail(strip, index, rail):
    """Strap a column to the bottom (0) or the middle rail"""
    x = strip.columns[index]
    low, high = strip.span[index]
    if rail == 0:
        strip.cell.box("Metal1", x, 0.0, x + CONT, high)
    else:
        strip.cell.box("Metal1", x, low, x + CONT, rail)


def vbn_gates(strip):
    """Each gate to the VBN track through a contact above the diffusion, as in the tails"""
    cell = strip.cell
    contact = round(strip.top + scl.POLY_CONT_ACTIV, 3)
    vbn = t.BIAS_TRACKS["VBN"]
    for index in range(len(strip.gates)):
        centre = strip.centre(index)
        cell.box("GatPoly", centre - scl.PAD / 2, strip.top, centre + scl.PAD / 2, contact + CONT + CONT_POLY)
        cell.cont(centre - CONT / 2, contact)
        cell.via(centre, vbn)
        cell.box("Metal1", centre - scl.VIA_METAL / 2, vbn, centre + scl.VIA_METAL / 2, contact + CONT + CONT_M1_END)


def track_via(strip, net, x, y):
    """Via1 onto a bias track, its Metal1 landing recorded for the net"""
    strip.cell.via(x, y)
    side, end = scl.VIA_METAL / 2, VIA / 2 + CONT_M1_END
    owned(strip.cell, strip.router, net, "Metal1", x - side, y - end, x + side, y + end)


def column_terminal(strip, index, end="top"):
    """The router's terminal on a column strap"""
    low, high = strip.span[index]
    x = strip.columns[index] + CONT / 2
    y = high - 0.10 if end == "top" else low + 0.10
    terminal(strip.cell, strip.router, strip.nets[index], x, y)


P_ACTIV = (2.30, 3.30)       # PMOS rows, W 1.0
NWELL_TIE_ROOM = 0.31 + 0.54 + 0.40   # NW.c, the tie's Activ, and room for the PMOS pSD
GAP = 0.30                   # between strips of one row
WIDE_GAP = 0.60              # between sub-circuits


CROSSING_ROOM = 1.40         # a gap in a PMOS row for one poly crossing


CLEAR = 0.50                 # least x between two terminals of different nets, one above the other


def terminal_xs(x, width, length, nets, gate_net):
    """(x, net) of the terminals that a PMOS strip from x would have: its non-VDD columns and its gate contact"""
    to_gate = PAD - CONT_ACTIV + PAD_GATE if width < PAD - 1e-9 else CONT + CONT_GATE
    columns = [x + CONT_ACTIV]
    for _ in nets[1:]:
        gate = columns[-1] + to_gate
        columns.append(gate + length + (to_gate - CONT))
    found = [(column + CONT / 2, net) for column, net in zip(columns, nets) if net != "VDD"]
    found.append((columns[0] + to_gate + length / 2, gate_net))
    right = columns[-1] + CONT + CONT_ACTIV
    return found, right


def free_x(x, fixed, wanted, limit=3.0):
    """The least x from the given one at which the wanted terminals, offset by x, keep CLEAR from the fixed
    terminals of other nets"""
    step = 0.005
    for count in range(int(limit / step)):
        shift = round(x + count * step, 3)
        if all(abs(offset + shift - other) >= CLEAR or net == other_net
               for offset, net in wanted for other, other_net in fixed):
            return shift
    raise routing.RouteError(f"no place within {limit} um of x {x} keeps the terminals {wanted} clear")


def pmos_row(cell, router, x, devices, gaps=None, fixed=()):
    """PMOS strips of one row from x, sources on the middle rail, gates contacted below; a None device leaves a
    gap for a crossing, whose x goes to gaps. Each strip moves right until its terminals keep clear of the
    fixed terminals (x, net) of the row below. Return the right end."""
    for device in devices:
        if device is None:
            start = free_x(x - GAP + 0.40, fixed, [(CONT / 2, None)])
            gaps.append(start)
            x = start + CONT + 0.40 + GAP
            continue
        if device == "tie":
            well_tie(cell, x - GAP + 0.40)
            x += 0.54 + 0.80
            continue
        nets, length, width, gate_net = device
        found, _ = terminal_xs(0.0, width, length, nets, gate_net)
        previous = x - GAP
        x = free_x(x, fixed, found)
        # Merge the pSD of neighbours, or keep pSD.b between them
        if 2 * 0.18 < x - previous < 2 * 0.18 + PSD_SPACE:
            x = free_x(previous + 2 * 0.18 + PSD_SPACE, fixed, found)
        bottom = P_ACTIV[1] - width if width >= PAD else P_ACTIV[1] - PAD + (PAD - width) / 2
        strip = Strip(cell, router, round(x, 3), round(bottom, 3), width, length, nets, pmos=True)
        xs, y = gate_contacts(strip, list(range(len(nets) - 1)), "below")
        contact_metal(strip, gate_net, xs[0], y)
        terminal(cell, router, gate_net, xs[0] + CONT / 2, y + CONT / 2)
        for index, net in enumerate(nets):
            if net == "VDD":
                to_rail(strip, index, t.ROW_HEIGHT)
            elif net == "VBP":
                centre = strip.columns[index] + CONT / 2
                track_via(strip, "VBP", centre, t.BIAS_TRACKS["VBP"])
                strip.metal("VBP", centre - scl.VIA_METAL / 2, strip.span[index][0], centre + scl.VIA_METAL / 2,
                            t.BIAS_TRACKS["VBP"])
            else:
                column_terminal(strip, index, "bottom")
        x = strip.right + GAP
    return round(x - GAP, 3)


def well_tie(cell, x):
    """An NWell tie to the middle rail, as the tap cell's"""
    cell.box("Activ", x, 3.08, x + 0.54, 3.48)
    cell.cont(x + 0.19, 3.20)
    cell.box("Metal1", x + 0.19, 3.15, x + 0.35, t.ROW_HEIGHT)


def pair(cell, router, x, bottom, width, length, nets, gates):
    """An NMOS strip of the N band with each gate contacted above it"""
    strip = Strip(cell, router, round(x, 3), bottom, width, length, nets)
    for index, net in enumerate(gates):
        if net is None:
            continue
        xs, y = gate_contacts(strip, [index], "above")
        contact_metal(strip, net, xs[0], y)
        terminal(cell, router, net, xs[0] + CONT / 2, y + CONT / 2)
    for index, net in enumerate(nets):
        if net not in ("VSS", None):
            column_terminal(strip, index)
    return strip


def chain(cell, router, x, nets):
    """Three thick-oxide start-up devices in series, gates joined and contacted for VDD"""
    # Keep half of TGO.e from the VSS edge, where a flipped copy brings its own chain
    strip = Strip(cell, router, round(x, 3), CHAIN_BOTTOM, 0.15, 10.0, nets, thick=True)
    xs, y = gate_contacts(strip, [0, 1, 2], "above")
    contact_metal(strip, "VDD", xs[0], y)
    terminal(cell, router, "VDD", xs[0] + CONT / 2, y + CONT / 2)
    for index, net in enumerate(nets):
        if net == "VSS":
            to_rail(strip, index, 0)
        elif net in ("SG", "SL2"):
            column_terminal(strip, index)
    return strip


def cmos(cell, router):
    """The CMOS section: the amplifiers and their PMOS below the middle rail, the VBN-gated fingers and the
    start-up above it, and the thick-oxide chain in both halves; return (crossing x, width used)"""
    # Lower half: VBP amplifier, IREF termination, integrator and quarter mirror over their PMOS
    cell.flipped = False
    left = 0.30
    start = left + NWELL_TIE_ROOM
    amplifier = Strip(cell, router, start, 0.975, 0.15, 8.0, ["DP1", "SP", "VBP"])
    for index, net in enumerate(("REP", "VREF")):
        xs, y = gate_contacts(amplifier, [index], "above")
        contact_metal(amplifier, net, xs[0], y)
        terminal(cell, router, net, xs[0] + CONT / 2, y + CONT / 2)
    column_terminal(amplifier, 0)
    column_terminal(amplifier, 1)
    x = amplifier.columns[2] + CONT / 2
    amplifier.metal("VBP", x - scl.VIA_METAL / 2, amplifier.span[2][0], x + scl.VIA_METAL / 2, t.BIAS_TRACKS["VBP"])
    track_via(amplifier, "VBP", x, t.BIAS_TRACKS["VBP"])
    mar = pair(cell, router, amplifier.right + WIDE_GAP, 1.00, 0.30, 4.0, ["IREF", "SR", "DR2"], ["IREF", "VREF"])
    man = pair(cell, router, mar.right + WIDE_GAP, 1.00, 0.30, 4.0, ["DN1", "SN", "DN2"], ["IREF", "VREF"])
    mirror = Strip(cell, router, round(man.right + WIDE_GAP, 3), 0.80, 0.50, 1.0, ["NM", "VSS", "VBN"],
                   contacts=(0.87, 1.23))
    xs, y = gate_contacts(mirror, [0, 1], "above")
    contact_metal(mirror, "NM", xs[0], y)
    terminal(cell, router, "NM", xs[0] + CONT / 2, y + CONT / 2)
    to_rail(mirror, 1, 0)
    column_terminal(mirror, 0)
    column_terminal(mirror, 2)
    x = mirror.columns[2] + CONT / 2
    track_via(mirror, "VBN", x, t.BIAS_TRACKS["VBN"])
    mirror.metal("VBN", x - scl.VIA_METAL / 2, t.BIAS_TRACKS["VBN"], x + scl.VIA_METAL / 2, mirror.span[2][1])
    gaps = []
    fixed = [(x - cell.x0, net) for net, points in router.terminals.items() for x, y in points if y < 1.9]
    lower_pmos = pmos_row(cell, router, start, [
        (["DP1", "VDD", "VBP", "VDD", "DP1"], 4.0, 1.0, "DP1"),
        None,
        (["DR2", "VDD", "IREF"], 2.0, 1.0, "DR2"),
        None,
        "tie",
        (["DN1", "VDD", "DN1"], 1.0, 1.0, "DN1"),
        (["VDD", "VBN"], 1.0, 0.50, "DN1"),
        None,
        (["DN2", "VDD", "DN2"], 1.0, 1.0, "DN2"),
        (["VDD", "NM"], 1.0, 0.50, "DN2"),
    ], gaps, fixed)
    lower_well = (left, round(lower_pmos + NWELL_TIE_ROOM, 3))

    # Upper half: VBN-gated fingers of MANT, MAPT and MART, then MS3
    cell.flipped = True
    tails = Strip(cell, router, 0.21, 0.30, 1.0, 6.0, ["VSS", "SN", "VSS", "SP", "VSS", "SR"], contacts=(0.45, 1.23))
    vbn_gates(tails)
    for index in range(len(tails.gates)):
        centre = tails.centre(index)
        owned(cell, router, "VBN", "Metal1", centre - scl.VIA_METAL / 2, t.BIAS_TRACKS["VBN"] - 0.145,
              centre + scl.VIA_METAL / 2, tails.top + scl.POLY_CONT_ACTIV + CONT + CONT_M1_END)
    terminal(cell, router, "VBN", tails.centre(len(tails.gates) - 1), tails.top + scl.POLY_CONT_ACTIV + CONT / 2)
    for index in (0, 2, 4):
        to_rail(tails, index, 0)
    for index in (1, 3, 5):
        column_terminal(tails, index)
    ms3 = Strip(cell, router, tails.right + 0.21, 0.30, 0.50, 6.0, ["VSS", "D3"], contacts=(0.45, 0.73))
    vbn_gates(ms3)
    to_rail(ms3, 0, 0)
    column_terminal(ms3, 1)

    # Crossings between the two PMOS blocks, then the tie and the start-up chain in both halves
    crossings = round(lower_well[1] + 0.60, 3)
    names = ["SP", "SR", "SN", "SL2"]
    places = gaps + [crossings]
    tie = round(max(ms3.right, mirror.right) + 0.21, 3)
    chain_start = round(tie + 0.54 + 0.21 + 2 * THICK_ACTIV, 3)
    cell.flipped = False
    lower_chain = chain(cell, router, chain_start, ["SL2", "SL3", "SL4", "VSS"])
    cell.flipped = True
    upper_chain = chain(cell, router, chain_start, ["SG", "SL0", "SL1", "SL2"])
    upper_start = round(crossings + 1.2, 3)
    upper_pmos = pmos_row(cell, router, upper_start + NWELL_TIE_ROOM, [
        (["VDD", "D3"], 1.0, 0.50, "D3"),
        (["VDD", "SG"] * 4 + ["VDD"], 1.0, 1.0, "D3"),
        (["VDD", "VBN"], 1.0, 0.15, "SG"),
    ])
    upper_well = (upper_start, round(upper_pmos + NWELL_TIE_ROOM, 3))
    cell.flipped = False

    # Wells, each with a tie to the middle rail at both ends
    for flipped, (x1, x2) in ((False, lower_well), (True, upper_well)):
        cell.flipped = flipped
        cell.box("NWell", x1, t.NWELL_BOTTOM, x2, t.ROW_HEIGHT + t.NWELL_OVERHANG)
        for x in (x1 + 0.31, x2 - 0.31 - 0.54):
            well_tie(cell, x)
    cell.flipped = False
    return {"crossings": places, "names": names, "vref": amplifier.centre(0) + 2.0,
            "tie": tie, "right": round(max(lower_chain.right, upper_chain.right, upper_well[1]) + 0.21, 3),
            "vdd": (round(upper_well[0] - 0.9, 3), round(upper_well[1] + 0.9, 3))}


def crossing(cell, router, net, x):
    """Join a net's lower and upper routing over the middle rail on poly"""
    low = scl.CROSSING_CONT
    high = round(t.DOUBLE_HEIGHT - low - CONT, 3)
    for y in (low, high):
        cell.cont(x, y)
        cell.box("Metal1", x - CONT_M1_END, y, x + CONT + CONT_M1_END, y + CONT)
        owned(cell, router, net, "Metal1", x - CONT_M1_END, y, x + CONT + CONT_M1_END, y + CONT)
        terminal(cell, router, net, x + CONT / 2, y + CONT / 2)
    cell.box("GatPoly", x - CONT_POLY, low - CONT_POLY, x + CONT + CONT_POLY, high + CONT + CONT_POLY)


def own_output(cell, router, net, start):
    """Record a path section's output track and link for the router, and put a terminal on the link"""
    side = VIA / 2 + 0.01
    owned(cell, router, net, "Metal1", start, scl.TOP_TRACK[0], scl.OUTPUT_LINK + CONT, scl.TOP_TRACK[1])
    owned(cell, router, net, "Metal1", scl.OUTPUT_LINK, scl.OUTPUT_ROW - side, scl.OUTPUT_LINK + scl.VIA_METAL,
          scl.TOP_TRACK[1])
    end = VIA / 2 + CONT_M1_END
    owned(cell, router, net, "Metal1", scl.site(scl.OUTPUT_SITE) - end, scl.OUTPUT_ROW - side,
          scl.site(scl.OUTPUT_SITE + 1) + end, scl.OUTPUT_ROW + side)
    # Take the router off the link, so that its via stack keeps clear of the pin's Via1 sites
    terminal(cell, router, net, 9.0, sum(scl.TOP_TRACK) / 2)


def build(name):
    """Draw the cell; the routing order that first routes every net wins, from a fixed list of orders"""
    import random
    failures = []
    for seed in range(ORDERS):
        try:
            return draw(name, random.Random(seed) if seed else None)
        except routing.RouteError as error:
            failures.append(str(error))
    raise routing.RouteError(f"{name}: no routing order of {ORDERS} routes every net; first failure: {failures[0]}")


ORDERS = 40


CMOS_SITES = 160
SITES = 2 * SECTION_SITES + 2 * TIE_SITES + CMOS_SITES


def draw(name, shuffle):
    cell = scl.Cell(name, SITES)
    full = cell.width
    scl.frame(cell)
    router = routing.Router(cell)
    section = t.cell_width(SECTION_SITES)
    tie = t.cell_width(TIE_SITES)
    cmos_width = t.cell_width(CMOS_SITES)

    # Draw the replica path, the CMOS section and the reference path, with ties between them
    replica, middle, reference = 0.0, section + tie, section + 2 * tie + cmos_width
    cell.section(replica, section)
    path(cell, "REP")
    own_output(cell, router, "REP", scl.STRIP + CONT_ACTIV)
    cell.section(reference, section)
    path(cell, "IREF")
    own_output(cell, router, "IREF", scl.STRIP + CONT_ACTIV)
    for x0 in (section, reference - tie):
        cell.section(x0, tie)
        substrate_tie(cell, 0.0)
    cell.section(middle, cmos_width)
    found = cmos(cell, router)
    if found["right"] > cmos_width:
        raise ValueError(f"{name}: the CMOS section needs {found['right']} um, more than {cmos_width}")
    substrate_tie(cell, found["tie"] - 0.21)
    for net, x in zip(found["names"], found["crossings"]):
        crossing(cell, router, net, x)

    # Bring VDD to the start-up chain's gates from the middle rail, in each half
    owned(cell, router, "VDD", "Metal1", 0.0, t.ROW_HEIGHT - t.RAIL_WIDTH / 2, cmos_width,
          t.ROW_HEIGHT + t.RAIL_WIDTH / 2)
    terminal(cell, router, "VDD", found["crossings"][-1] + 0.9, t.ROW_HEIGHT - 0.12)
    terminal(cell, router, "VDD", found["vdd"][1], t.ROW_HEIGHT + 0.12)

    # Put the VREF pin over the lower start-up chain
    side, end = VIA / 2 + 0.01, VIA / 2 + CONT_M1_END
    pin_site = int(round((middle + found["vref"] - t.PIN_VIA_X0) / t.PIN_VIA_PITCH))
    pin = (scl.site(pin_site) - middle - end, scl.PIN_ROW - side, scl.site(pin_site + 1) - middle + end,
           scl.PIN_ROW + side)
    cell.pin("VREF", *pin)
    owned(cell, router, "VREF", "Metal1", *pin)
    terminal(cell, router, "VREF", scl.site(pin_site) - middle + 0.24, scl.PIN_ROW)
    cell.section(0.0, full)

    # Route every net on the Metal3 and Metal2 tracks of its half
    levels = [round(0.97 + 0.205 * step, 3) for step in range(9)]
    lower_tracks = [("Metal3", y) for y in levels] + [("Metal2", y) for y in levels[::2]]
    upper_tracks = [(layer, round(t.DOUBLE_HEIGHT - y, 3)) for layer, y in lower_tracks]
    split = {}
    for net, points in router.terminals.items():
        for x, y in points:
            split.setdefault((net, y > t.ROW_HEIGHT), []).append((x, y))
    order = sorted(split.items(), key=lambda item: (-(max(p[0] for p in item[1]) - min(p[0] for p in item[1])), item[0]))
    if shuffle:
        shuffle.shuffle(order)
    for (net, up), points in order:
        if len(points) < 2:
            raise routing.RouteError(f"net {net} has one terminal in the {'upper' if up else 'lower'} half")
        router.terminals = {net: points}
        router.route(net, upper_tracks if up else lower_tracks)
    routing.close_notches(router)
    return cell
