"""itsal_mux2_sd_1 layout"""

from itsal.layout import mux2

SITES = mux2.SITES["sd"]
FUNCTIONS = mux2.FUNCTIONS
EDGES = ("shared", "shared")


def build():
    return mux2.build("itsal_mux2_sd_1", "sd")


if __name__ == "__main__":
    import sys
    build().save(sys.argv[1])
