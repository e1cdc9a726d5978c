"""itsal_tie_1 layout"""

from itsal.layout import Drawer

SITES = 4
EDGES = ("break", "break")
FUNCTIONS = {"HI": "1", "LO": "0"}
WN = 0.50
WP = 0.80


def build():
    cell = Drawer("itsal_tie_1", SITES)
    cell.frame()

    # Place diffusion
    cell.activ(0.21, 1.53, "n", WN)
    cell.activ(0.21, 1.02, "p", WP)

    # Strap the sources to the rails
    cell.cont(0.79, 0.37)
    cell.box("Metal1", 0.79, 0.0, 0.95, 0.58)
    cell.cont_column(0.28, 2.91, 3.41, from_top=True)
    cell.box("Metal1", 0.28, 2.86, 0.44, 3.78)

    # Diode-connect the NMOS that holds the PMOS gate low
    cell.gate(0.55, 0.12, 3.66)
    cell.cont(0.28, 0.47)
    cell.poly_contact(0.615, 1.02, metal=False)
    cell.box("Metal1", 0.28, 0.42, 0.44, 1.10)
    cell.box("Metal1", 0.28, 0.94, 0.745, 1.10)

    # Drive HI from the PMOS drain and into the LO pull-down gate
    cell.gate(1.06, 0.12, 1.56)
    cell.poly_contact(1.125, 1.41, metal=False)
    cell.cont(0.79, 2.83)
    cell.cont(0.79, 3.17)
    cell.box("Metal1", 0.79, 2.78, 0.95, 3.38)
    cell.box("Metal1", 0.79, 2.78, 1.305, 3.00)
    cell.box("Metal1", 1.00, 1.28, 1.305, 1.54)
    cell.pin("HI", 1.095, 1.28, 1.305, 3.00)

    # Bring LO up to its pin
    cell.cont(1.30, 0.47)
    cell.box("Metal1", 1.30, 0.42, 1.785, 0.90)
    cell.pin("LO", 1.575, 0.42, 1.785, 2.245)
    return cell


if __name__ == "__main__":
    import sys
    build().save(sys.argv[1])
