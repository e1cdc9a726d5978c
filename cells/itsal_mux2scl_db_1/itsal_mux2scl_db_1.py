"""itsal_mux2scl_db_1 layout"""

from itsal.layout import scl

SITES = scl.SITES["db"]
ROWS = 2
EDGES = ("break", "break")
FAMILY = "scl"
FUNCTIONS = {"Y": "(!S & A0) | (S & A1)", "Y_N": "!((!S & A0) | (S & A1))"}


def build():
    return scl.build("itsal_mux2scl_db_1", "mux2", "db")


if __name__ == "__main__":
    import sys
    build().save(sys.argv[1])
