"""itsal_fill_4 layout"""

from itsal.layout import Drawer

SITES = 4
EDGES = ("break", "break")
FUNCTIONS = {}


def build():
    cell = Drawer("itsal_fill_4", SITES)
    cell.frame()
    return cell


if __name__ == "__main__":
    import sys
    build().save(sys.argv[1])
