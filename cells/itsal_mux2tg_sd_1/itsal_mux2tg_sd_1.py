"""itsal_mux2tg_sd_1 layout"""

from itsal.layout import mux2tg

SITES = mux2tg.SITES["sd"]
FUNCTIONS = mux2tg.FUNCTIONS
EDGES = ("shared", "shared")


def build():
    return mux2tg.build("itsal_mux2tg_sd_1", "sd")


if __name__ == "__main__":
    import sys
    build().save(sys.argv[1])
