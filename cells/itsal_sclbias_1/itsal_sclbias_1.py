"""itsal_sclbias_1 layout"""

from itsal.layout import sclbias

SITES = sclbias.SITES
ROWS = 2
EDGES = ("break", "break")
FAMILY = "scl"
FUNCTIONS = {}


def build():
    return sclbias.build("itsal_sclbias_1")


if __name__ == "__main__":
    import sys
    build().save(sys.argv[1])
