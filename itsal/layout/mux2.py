"""Static CMOS MUX2 layout"""

from itsal import template as t
from itsal.layout.draw import (CONT, CONT_ACTIV, CONT_GATE, CONT_M1_END, CONT_POLY, GATE_END, VIA,
                               VIA_M1_END, VIA_M1_SIDE, Drawer)

SITES = {"sd": 9, "db": 10}
FUNCTIONS = {"Y": "(!S & A0) | (S & A1)"}
WN = 0.50
WP = 0.74
GATE = 0.13
POLY_SPACE = 0.18      # Gat.b

# Core columns, left edges in um, the same in both styles
COLUMNS = {
    "left_source": 1.335, "left_split": 1.605, "A0": 1.915, "net6": 2.155, "A1": 2.425,
    "right_split": 2.735, "right_source": 2.975, "link": 3.145, "near_output": 3.245,
    "Y": 3.52, "far_output": 3.79,
}

# Contact rows in the bands
SOURCE_N = 0.37
SOURCE_P = (2.91, 3.25)
DRAIN_N = 0.45
DRAIN_P = (2.83, 3.17)

# Metal1 runs across the cell, (bottom, top)
SB_RUN = (2.44, 2.60)
LOW_ARM = (0.76, 0.92)
HIGH_ARM = (2.85, 3.01)

# Pad rows, contact bottoms
PAD_ROW = 1.82
S_PAD = 1.425

# Via1 enclosure half sizes for the pin access sites
ACCESS_SIDE = VIA / 2 + VIA_M1_SIDE
ACCESS_END = VIA / 2 + VIA_M1_END


def track(index):
    return t.PIN_VIA_X0 + index * t.PIN_VIA_PITCH


def site_span(low, high, half):
    """Pin span that covers the access sites from row low to row high."""
    return t.PIN_VIA_Y[low] - half, t.PIN_VIA_Y[high] + half


def source(cell, x, upper=SOURCE_P):
    """Contact one supply source in both bands and strap it to the rails."""
    cell.cont(x, SOURCE_N)
    cell.box("Metal1", x, 0.0, x + CONT, SOURCE_N + CONT + CONT_M1_END)
    for y in upper:
        cell.cont(x, y)
    cell.box("Metal1", x, upper[0] - CONT_M1_END, x + CONT, t.ROW_HEIGHT)


def drain(cell, x):
    """Contact one drain in both bands and join the contacts on Metal1."""
    for y in (DRAIN_N, *DRAIN_P):
        cell.cont(x, y)
    cell.box("Metal1", x, DRAIN_N - CONT_M1_END, x + CONT, DRAIN_P[-1] + CONT + CONT_M1_END)


def build(name, style):
    cell = Drawer(name, SITES[style])
    width = cell.width
    cell.frame()
    column = COLUMNS
    gate_bottom, gate_top = t.N_BAND[0] - GATE_END, t.P_BAND[1] + GATE_END
    half = CONT / 2

    # Place the select inverter
    # Only this inverter moves with the style: the core columns stay put, so the pins stay on
    # the Via1 tracks, and the sd style spends the room it gains at the edge on the break.
    if style == "sd":
        gate = t.SHARED_GATE
    else:
        gate = t.BREAK_ACTIV + CONT_ACTIV + CONT + CONT_GATE
    outer = gate - CONT_GATE - CONT
    inner = gate + GATE + CONT_GATE
    left = 0.0 if style == "sd" else outer - CONT_ACTIV
    for band, device_width in (("n", WN), ("p", WP)):
        cell.activ(left, inner + CONT + CONT_ACTIV, band, device_width)
    source(cell, outer)
    cell.gate(gate, gate_bottom, gate_top)
    drain(cell, inner)

    # Place the core diffusion
    if style == "sd":
        right = width
        last = width - t.SHARED_CONT[1]
    else:
        last = column["far_output"] + GATE + CONT_GATE
        right = last + CONT + CONT_ACTIV
    for band, device_width in (("n", WN), ("p", WP)):
        cell.activ(column["left_source"] - CONT_ACTIV, right, band, device_width)
    source(cell, column["left_source"])
    source(cell, column["right_source"], upper=SOURCE_P[1:])
    source(cell, last)

    # Draw data gates and pins
    pins = site_span(1, 2, ACCESS_SIDE)
    for net in ("A0", "A1"):
        cell.gate(column[net], gate_bottom, gate_top)
        cell.poly_contact(column[net] + CONT_POLY + half, PAD_ROW + half, metal=False)
    cell.pin("A0", column["A0"] + CONT_POLY, pins[0], track(4) + ACCESS_END, pins[1])
    cell.pin("A1", column["A1"] + CONT_POLY, pins[0], track(5) + ACCESS_END, pins[1])

    # Take S under the Sb drain
    split = column["left_split"]
    contact = split - CONT_POLY - CONT
    bar = S_PAD + half - GATE / 2
    cell.box("GatPoly", gate + GATE, bar, split, bar + GATE)
    cell.poly_contact(contact + half, S_PAD + half, metal=False)
    cell.gate(split, S_PAD - CONT_POLY, gate_top)

    # Hop Sb on poly
    # Sb reaches the lower split gate on poly, so the S run can pass over it.
    cell.gate(split, gate_bottom, 1.00)
    hop = gate + GATE + POLY_SPACE + CONT_POLY
    cell.poly_contact(hop + half, 1.02, horizontal=False)
    cell.box("GatPoly", hop + CONT + CONT_POLY, 0.87, split + GATE, 1.00)

    # Run S as its pin
    # The run covers the Via1 sites at y = 1.26, so the data pins above it keep clear.
    run = site_span(0, 0, ACCESS_SIDE)
    cell.box("Metal1", contact - CONT_M1_END, run[0], contact + CONT + CONT_M1_END, S_PAD + CONT)
    split = column["right_split"]
    landing = split + CONT_POLY
    cell.pin("S", contact - CONT_M1_END, run[0], landing + CONT, run[1])
    cell.gate(split, gate_bottom, t.PIN_VIA_Y[0] - half - CONT_POLY)
    cell.poly_contact(landing + half, t.PIN_VIA_Y[0], horizontal=False)

    # Run Sb over the core
    cell.box("Metal1", inner, SB_RUN[0], landing + CONT, SB_RUN[1])
    cell.gate(split, SB_RUN[0] - CONT_POLY, gate_top)
    cell.poly_contact(landing + half, SB_RUN[0] + half, horizontal=False)

    # Collect net6 and link the arms
    # Both arms pass the right source, which keeps only its upper P contact.
    x = column["net6"]
    link = column["link"]
    cell.cont(x, 0.57)
    cell.box("Metal1", x, 0.52, x + CONT, LOW_ARM[1])
    cell.box("Metal1", x, LOW_ARM[0], link + CONT, LOW_ARM[1])
    cell.cont(x, HIGH_ARM[0])
    cell.box("Metal1", x - CONT_M1_END, HIGH_ARM[0], link + CONT, HIGH_ARM[1])
    cell.box("Metal1", link, LOW_ARM[0], link + CONT, HIGH_ARM[1])
    cell.poly_contact(link + half, PAD_ROW + half, metal=False)

    # Join the output gates under Y
    cell.gate(column["near_output"], gate_bottom, gate_top)
    cell.gate(column["far_output"], gate_bottom, gate_top)
    cell.box("GatPoly", column["near_output"], PAD_ROW, column["far_output"] + GATE, PAD_ROW + GATE)

    # Join the output drains into Y
    drain(cell, column["Y"])
    y_pin = site_span(0, 3, ACCESS_END)
    cell.pin("Y", track(7) - ACCESS_SIDE, y_pin[0], track(7) + ACCESS_SIDE, y_pin[1])
    return cell
