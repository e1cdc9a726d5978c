"""itsal_tap_1 layout"""

from itsal.layout import Drawer

SITES = 2
EDGES = ("break", "break")
FUNCTIONS = {}


def build():
    cell = Drawer("itsal_tap_1", SITES)
    cell.frame(psd=False)

    # Open pSD over the NWell tie
    cell.box("pSD", -0.18, 1.89, 1.14, 3.05)
    cell.box("pSD", -0.18, 3.51, 1.14, 3.96)
    cell.box("pSD", -0.18, 3.05, 0.18, 3.51)
    cell.box("pSD", 0.78, 3.05, 1.14, 3.51)

    # Draw the NWell tie to VDD
    cell.box("Activ", 0.21, 3.08, 0.75, 3.48)
    cell.cont(0.40, 3.20)
    cell.box("Metal1", 0.40, 3.15, 0.56, 3.78)

    # Draw the substrate tie to VSS under its own pSD patch
    cell.box("Activ", 0.21, 0.30, 0.75, 0.70)
    cell.box("pSD", 0.18, 0.27, 0.78, 0.73)
    cell.cont(0.40, 0.42)
    cell.box("Metal1", 0.40, 0.0, 0.56, 0.63)
    return cell


if __name__ == "__main__":
    import sys
    build().save(sys.argv[1])
