"""itsal_fill_2 layout"""

from itsal.layout import Drawer

SITES = 2
EDGES = ("break", "break")
FUNCTIONS = {}


def build():
    cell = Drawer("itsal_fill_2", SITES)
    cell.frame()
    return cell


if __name__ == "__main__":
    import sys
    build().save(sys.argv[1])
