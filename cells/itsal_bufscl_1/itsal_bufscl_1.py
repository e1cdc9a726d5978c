"""itsal_bufscl_1 layout"""

from itsal.layout import scl

SITES = scl.SITES["sd"]
ROWS = 2
EDGES = ("shared", "shared")
FAMILY = "scl"
FUNCTIONS = {"Y": "A", "Y_N": "!A"}


def build():
    return scl.build("itsal_bufscl_1", "buf", "sd")


if __name__ == "__main__":
    import sys
    build().save(sys.argv[1])
