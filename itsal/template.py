"""Row template"""

# Site and row, in um, y from the cell's bottom (VSS) edge
SITE_NAME = "itsal_site"
SITE_WIDTH = 0.48
ROW_HEIGHT = 3.78

# Source-coupled cells span two rows: VSS at 0, VDD at ROW_HEIGHT, VSS at the top
DOUBLE_HEIGHT = round(2 * ROW_HEIGHT, 3)
DOUBLE_SITE_NAME = "itsal_site_double"

# Routing tracks: (direction, pitch, offset)
TRACKS = {
    "Metal1": ("HORIZONTAL", 0.42, 0.0),
    "Metal2": ("VERTICAL", 0.48, 0.24),
    "Metal3": ("HORIZONTAL", 0.42, 0.0),
    "Metal4": ("VERTICAL", 0.48, 0.24),
    "Metal5": ("HORIZONTAL", 0.42, 0.0),
}

# Supply rails on Metal1, centred on the bottom (VSS) and top (VDD) edges
RAIL_LAYER = "Metal1"
RAIL_WIDTH = 0.44

# Bias tracks on Metal2, full width in source-coupled and bias cells
BIAS_TRACKS = {"VBN": 0.56, "VBP": 3.22}
BIAS_WIDTH = 0.20
# Metal2 keep-out bands around the bias tracks for every other cell
BIAS_KEEPOUT = {"VBN": (0.25, 0.87), "VBP": (2.91, 3.53)}

# Wells and implants
NWELL_BOTTOM = 1.89
NWELL_OVERHANG = 0.31      # beyond the top edge and both side edges
PSD_BOTTOM = 1.89
PSD_OVERHANG = 0.18        # beyond the top edge and both side edges

# Device bands
N_BAND = (0.30, 1.58)
P_BAND = (2.20, 3.48)

# Pin access: Via1 sites x = 0.24 + 0.48 k at these y
PIN_VIA_X0 = 0.24
PIN_VIA_PITCH = 0.48
PIN_VIA_Y = (1.26, 1.68, 2.10, 2.52)
PIN_MIN_SITES = 2

# Side edges
BREAK_ACTIV = 0.21         # Activ to a break edge
BREAK_OTHER = 0.09         # GatPoly, Cont and non-rail Metal1 to a break edge
SHARED_N_STRIP = (0.30, 0.60)
SHARED_P_STRIP = (3.18, 3.48)
SHARED_CONT = (0.09, 0.25)  # Cont column distance from a shared edge
SHARED_GATE = 0.36          # first gate from a shared edge
SHARED_CLEAR = 0.55         # only rails, wells, implants and the edge device within this
SHARED_STRAP = 0.30         # reach of the source strap from a shared edge
OVERLAP = 0.34              # mirrored shared-edge overlap in the study arrays

# Taps
TAP_DISTANCE = 18.0        # tapcell -distance, under the 20 um of LU.a and LU.b


def cell_width(sites):
    return round(sites * SITE_WIDTH, 3)
