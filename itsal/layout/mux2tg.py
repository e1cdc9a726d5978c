"""Transmission-gate MUX2 layout"""

from itsal import template as t
from itsal.layout.draw import CONT, CONT_ACTIV, CONT_M1_END, CONT_POLY, GATE_END, Drawer
from itsal.layout.mux2 import DRAIN_N, DRAIN_P, GATE, WN, WP, drain, source

SITES = {"sd": 11, "db": 12}
FUNCTIONS = {"Y": "(!S & A0) | (S & A1)"}

# Left island (output inverter) and the X contact of the left gate, per style
LEFT = {
    "sd": {"edge_source": 0.09, "output_gate": 0.36, "Y": 0.60, "X": 1.11, "X_contact": 1.11},
    "db": {"edge_source": 0.28, "output_gate": 0.55, "Y": 0.79, "X": 1.30, "X_contact": 1.16},
}

# Core and right island columns, left edges in um, the same in both styles
COLUMNS = {
    "gate0": 1.57, "A0b": 1.81, "A0b_run": 1.715, "A0": 2.08, "source": 2.32, "A1": 2.685,
    "A1b": 2.925, "gate1": 3.195, "X": 3.435, "Sb": 4.52, "S": 4.79, "edge_source": 5.03,
}

# Poly runs across the channel, (bottom, top)
SB_LOW = (1.18, 1.31)
SB_MID = (1.35, 1.48)
X_RUN = (1.66, 1.79)
S_RUN = (1.97, 2.10)
S_LOW = (0.87, 1.00)
SB_HIGH = (2.44, 2.57)

# Pads for the split data gates and the select taps, (bottom, top)
GATE_PAD_N = (0.87, 1.17)
GATE_PAD_P = (2.37, 2.67)
SB_PAD_LOW = (1.18, 1.48)
SB_PAD_HIGH = (2.28, 2.58)
S_PAD = (1.80, 2.10)

# Pin x on the Via1 tracks
PIN_X = {"Y": 0.72, "A0": 2.16, "A1": 2.64, "S": 4.08}
PIN_HALF = 0.105
ACCESS_END = 0.145


def pad(cell, x1, x2, rows, contact_x):
    """Poly pad over rows with a contact at contact_x, centred in the rows."""
    cell.box("GatPoly", x1, rows[0], x2, rows[1])
    cell.cont(contact_x, (rows[0] + rows[1] - CONT) / 2)


def build(name, style):
    cell = Drawer(name, SITES[style])
    width = cell.width
    cell.frame()
    left, column = LEFT[style], COLUMNS
    gate_bottom, gate_top = t.N_BAND[0] - GATE_END, t.P_BAND[1] + GATE_END

    # Place diffusion, three islands per band
    islands = (
        (0.0 if style == "sd" else left["edge_source"] - CONT_ACTIV, left["Y"] + CONT + CONT_ACTIV),
        (left["X"] - CONT_ACTIV, column["X"] + CONT + CONT_ACTIV),
        (column["Sb"] - CONT_ACTIV,
         width if style == "sd" else column["edge_source"] + CONT + CONT_ACTIV),
    )
    for x1, x2 in islands:
        cell.activ(x1, x2, "n", WN)
        cell.activ(x1, x2, "p", WP)

    # Contact sources and drains
    for x in (left["edge_source"], column["source"], column["edge_source"]):
        source(cell, x)
    for x in (left["Y"], left["X"], column["A1b"], column["X"], column["Sb"]):
        drain(cell, x)

    # Run A0b left of its contacts, clear of the A0 pin
    # Only the upper P contact is kept, so its Metal1 stays clear of the pin's top corner.
    x = column["A0b"]
    for y in (DRAIN_N, DRAIN_P[1]):
        cell.cont(x, y)
        cell.box("Metal1", x, y - CONT_M1_END, x + CONT, y + CONT + CONT_M1_END)
    run = column["A0b_run"]
    cell.box("Metal1", run, DRAIN_N - CONT_M1_END, run + CONT, DRAIN_P[1] + CONT + CONT_M1_END)

    # Draw the inverter gates on both edge islands
    for x in (left["output_gate"], column["S"]):
        cell.gate(x, gate_bottom, gate_top)

    # Split the transmission gates
    x = column["gate0"]
    cell.gate(x, gate_bottom, SB_MID[1])
    cell.gate(x, S_RUN[0], gate_top)
    x = column["gate1"]
    cell.gate(x, gate_bottom, S_LOW[1])
    cell.gate(x, SB_HIGH[0], gate_top)

    # Split the data gates onto their pins
    for net in ("A0", "A1"):
        x = column[net]
        pin = PIN_X[net]
        x1, x2 = min(x, pin - CONT / 2 - CONT_POLY), max(x + GATE, pin + CONT / 2 + CONT_POLY)
        cell.gate(x, gate_bottom, GATE_PAD_N[1])
        cell.gate(x, GATE_PAD_P[0], gate_top)
        for rows in (GATE_PAD_N, GATE_PAD_P):
            pad(cell, x1, x2, rows, pin - CONT / 2)
        cell.pin(net, pin - PIN_HALF, GATE_PAD_N[0] + 0.02, pin + PIN_HALF,
                 t.PIN_VIA_Y[-1] + ACCESS_END)

    # Run X from both gate pairs to the output gate
    cell.box("GatPoly", left["output_gate"], X_RUN[0], column["X"] + CONT, X_RUN[1])
    x = left["X_contact"]
    pad(cell, x - CONT_POLY, x + CONT + CONT_POLY, (1.575, 1.875), x)
    if x != left["X"]:
        cell.box("Metal1", x, 1.595, left["X"] + CONT, 1.855)
    x = column["X"]
    pad(cell, x - CONT_POLY, x + CONT + CONT_POLY, (1.49, 1.79), x)

    # Tap Sb for the low gate of the left pair and the high gate of the right pair
    # The run drops under the A1b strap, where the right pair's low gate is short.
    sb_contact = column["Sb"] - 0.14
    pad_left, pad_right = sb_contact - CONT_POLY, sb_contact + CONT + CONT_POLY
    jog = 2.995
    cell.box("GatPoly", column["gate0"], SB_MID[0], jog + GATE, SB_MID[1])
    cell.box("GatPoly", jog, SB_LOW[0], jog + GATE, SB_MID[1])
    cell.box("GatPoly", jog, SB_LOW[0], pad_right, SB_LOW[1])
    cell.box("GatPoly", column["gate1"], SB_HIGH[0], pad_right, SB_HIGH[1])
    for rows in (SB_PAD_LOW, SB_PAD_HIGH):
        pad(cell, pad_left, pad_right, rows, sb_contact)
        middle = (rows[0] + rows[1]) / 2
        cell.box("Metal1", sb_contact, middle - CONT / 2 - CONT_M1_END,
                 column["Sb"] + CONT, middle + CONT / 2 + CONT_M1_END)

    # Tap S for the high gate of the left pair and the low gate of the right pair
    end = column["S"] + GATE
    cell.box("GatPoly", column["gate0"], S_RUN[0], end, S_RUN[1])
    cell.box("GatPoly", column["gate1"], S_LOW[0], end, S_LOW[1])
    x = PIN_X["S"]
    pad(cell, x - CONT / 2 - CONT_POLY, x + CONT / 2 + CONT_POLY, S_PAD, x - CONT / 2)
    cell.pin("S", x - PIN_HALF, t.PIN_VIA_Y[1] - ACCESS_END, x + PIN_HALF,
             t.PIN_VIA_Y[2] + ACCESS_END)

    # Widen the Y strap over its Via1 track
    x = PIN_X["Y"]
    cell.pin("Y", min(x - PIN_HALF, left["Y"]), t.PIN_VIA_Y[0] - ACCESS_END,
             max(x + PIN_HALF, left["Y"] + CONT), t.PIN_VIA_Y[-1] + ACCESS_END)
    return cell
