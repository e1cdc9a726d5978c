"""itsal_mux2tg_db_1 layout"""

from itsal.layout import mux2tg

SITES = mux2tg.SITES["db"]
FUNCTIONS = mux2tg.FUNCTIONS
EDGES = ("break", "break")


def build():
    return mux2tg.build("itsal_mux2tg_db_1", "db")


if __name__ == "__main__":
    import sys
    build().save(sys.argv[1])
