"""itsal_fill_1 layout"""

from itsal.layout import Drawer

SITES = 1
EDGES = ("break", "break")
FUNCTIONS = {}


def build():
    cell = Drawer("itsal_fill_1", SITES)
    cell.frame()
    return cell


if __name__ == "__main__":
    import sys
    build().save(sys.argv[1])
