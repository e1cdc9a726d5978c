"""Static CMOS MUX2 layout"""

from itsal.layout.draw import Drawer

SITES = 11
FUNCTIONS = {"Y": "(!S & A0) | (S & A1)"}
WN = 0.50
WP = 0.74

# Gate columns, left edges in um; every gate is 0.13 long
GATES = {
    "g1": 0.55, "g2": 1.06, "c3": 1.57, "g4": 2.49,
    "g5": 3.05, "c6": 3.36, "g7": 4.00, "g8": 4.51,
}
# Supply source columns (contact left edge) inside the cell
SOURCE_INNER = {"E1": 1.30, "E2": 3.60}
# Contact columns of the diffusion-break style at the outer sources
BREAK_SOURCE = {"E0": 0.28, "E3": 4.75}
# Shared style: contact column 0.09 from each edge
SHARED_SOURCE = {"E0": 0.09, "E3": 5.03}


def build(name, style):
    cell = Drawer(name, SITES)
    width = cell.width
    cell.frame()

    # Place one continuous diffusion per band
    if style == "sd":
        left, right = 0.0, width
        outer = SHARED_SOURCE
    else:
        left, right = 0.21, 4.98
        outer = BREAK_SOURCE
    cell.activ(left, right, "n", WN)
    cell.activ(left, right, "p", WP)

    # Strap the supply sources to the rails
    sources = [outer["E0"], SOURCE_INNER["E1"], outer["E3"]]
    for x in sources:
        cell.cont(x, 0.37)
        cell.box("Metal1", x, 0.0, x + 0.16, 0.58)
        cell.cont(x, 2.91)
        cell.cont(x, 3.25)
        cell.box("Metal1", x, 2.86, x + 0.16, 3.78)
    # E2 keeps only its upper P contact, so the net6 run passes below it
    x = SOURCE_INNER["E2"]
    cell.cont(x, 0.37)
    cell.box("Metal1", x, 0.0, x + 0.16, 0.58)
    cell.cont(x, 3.25)
    cell.box("Metal1", x, 3.20, x + 0.16, 3.78)

    # Draw the full-height gates
    for key in ("g1", "g2", "g4", "g5", "g7", "g8"):
        cell.gate(GATES[key], 0.12, 3.66)

    # Tie the select gates together and contact them under the S pin
    cell.box("GatPoly", GATES["g1"], 2.035, GATES["c3"] + 0.13, 2.165)
    cell.poly_contact(1.68, 2.10, metal=False)
    cell.gate(GATES["c3"], 2.035, 3.66)
    cell.pin("S", 1.575, 1.535, 1.785, 2.675)

    # Carry S over the crossing on Metal2
    cell.box("Via1", 1.585, 2.425, 1.775, 2.615)
    cell.box("Metal2", 1.535, 2.42, 2.55, 2.62)
    cell.box("Metal2", 2.35, 1.035, 2.55, 2.62)
    cell.box("Via1", 2.355, 1.085, 2.545, 1.275)
    cell.box("Metal1", 2.305, 1.075, 2.595, 1.285)

    # Return S on Metal1 to the lower c6 gate
    cell.box("Metal1", 2.305, 1.10, 3.64, 1.26)
    cell.gate(GATES["c6"], 0.12, 1.10)
    cell.box("GatPoly", 3.36, 1.03, 3.66, 1.33)
    cell.cont(3.43, 1.10)

    # Route Sb from the inverter drain to the lower c3 and upper c6 gates
    x = 0.79
    cell.cont(x, 0.45)
    cell.cont(x, 2.83)
    cell.cont(x, 3.17)
    cell.box("Metal1", x, 0.40, x + 0.16, 3.38)
    cell.gate(GATES["c3"], 0.12, 0.94)
    cell.box("GatPoly", 1.485, 0.87, 1.785, 1.17)
    cell.cont(1.555, 0.94)
    cell.box("Metal1", x, 0.94, 2.125, 1.10)
    cell.box("Metal1", 1.965, 0.94, 2.125, 2.60)
    cell.box("Metal1", 1.965, 2.44, 3.64, 2.60)
    cell.gate(GATES["c6"], 2.60, 3.66)
    cell.box("GatPoly", 3.36, 2.37, 3.66, 2.67)
    cell.cont(3.43, 2.44)

    # Contact the data gates under their pins
    cell.box("GatPoly", 2.49, 1.53, 2.79, 1.83)
    cell.cont(2.56, 1.60)
    cell.pin("A0", 2.535, 1.535, 2.745, 2.245)
    cell.box("GatPoly", 2.995, 1.53, 3.295, 1.83)
    cell.cont(3.065, 1.60)
    cell.pin("A1", 3.015, 1.535, 3.225, 2.245)

    # Collect net6 in both bands and take it to the output gates
    x = 2.78
    cell.cont(x, 0.57)
    cell.cont(x, 2.81)
    cell.box("Metal1", x - 0.05, 0.52, x + 0.16, 0.92)
    cell.box("Metal1", x - 0.05, 0.76, 3.98, 0.92)
    cell.box("Metal1", x - 0.05, 2.81, 3.98, 2.97)
    cell.box("Metal1", 3.82, 0.76, 3.98, 2.97)
    cell.box("GatPoly", 3.75, 1.615, 4.64, 1.745)
    cell.box("GatPoly", 3.75, 1.53, 4.05, 1.83)
    cell.cont(3.82, 1.60)

    # Join the output drains into Y
    x = 4.24
    cell.cont(x, 0.45)
    cell.cont(x, 2.83)
    cell.cont(x, 3.17)
    cell.box("Metal1", x, 0.40, x + 0.16, 3.38)
    cell.pin("Y", 4.24, 1.535, 4.665, 2.245)
    return cell
