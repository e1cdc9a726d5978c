"""itsal_inv_1 layout"""

from itsal.layout import Drawer

SITES = 3
EDGES = ("shared", "break")
FUNCTIONS = {"Y": "!A"}
WN = 0.50
WP = 0.80


def build():
    cell = Drawer("itsal_inv_1", SITES)
    cell.frame()

    # Place diffusion, source on the shared left edge
    cell.activ(0.0, 0.83, "n", WN)
    cell.activ(0.0, 0.83, "p", WP)

    # Strap sources to the rails
    cell.cont(0.09, 0.37)
    cell.box("Metal1", 0.09, 0.0, 0.25, 0.58)
    cell.cont_column(0.09, 3.48 - 0.07 - 0.50, 3.41, from_top=True)
    cell.box("Metal1", 0.09, 2.86, 0.25, 3.78)

    # Draw the gate and its contact
    cell.gate(0.36, 0.12, 3.66)
    cell.box("GatPoly", 0.36, 1.825, 1.35, 2.025)
    cell.poly_contact(1.20, 1.95, metal=False)
    cell.pin("A", 1.095, 1.535, 1.305, 2.245)

    # Join the drains into Y
    cell.cont(0.60, 0.45)
    cell.cont(0.60, 2.83)
    cell.cont(0.60, 3.17)
    cell.pin("Y", 0.60, 0.40, 0.84, 3.38)
    return cell


if __name__ == "__main__":
    import sys
    build().save(sys.argv[1])
