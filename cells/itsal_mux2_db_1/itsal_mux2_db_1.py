"""itsal_mux2_db_1 layout"""

from itsal.layout import mux2

SITES = mux2.SITES["db"]
FUNCTIONS = mux2.FUNCTIONS
EDGES = ("break", "break")


def build():
    return mux2.build("itsal_mux2_db_1", "db")


if __name__ == "__main__":
    import sys
    build().save(sys.argv[1])
