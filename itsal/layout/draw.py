"""Cell drawing on the row template"""

import klayout.db as db

from itsal import template as t

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "prBoundary": (189, 4),
}

CONT = 0.16
CONT_SPACE = 0.18
CONT_ACTIV = 0.07      # Cnt.c
CONT_POLY = 0.07       # Cnt.d
CONT_GATE = 0.11       # Cnt.f
CONT_M1_END = 0.05     # M1.c1
GATE_END = 0.18        # Gat.c
VIA = 0.19
VIA_M1_SIDE = 0.01     # V1.c
VIA_M1_END = 0.05      # V1.c1
VIA_METAL = VIA + 0.02 # Metal1 under a Via1, V1.c on both sides
VIA_M2_END = 0.05      # M2.c1
ACTIV_SPACE = 0.21     # Act.b
POLY_CONT_ACTIV = 0.14 # Cnt.e
METAL_SPACE = 0.18     # M1.b
METAL_AREA = 0.09      # M1.d
WELL_SPACE = 1.80      # NW.b1
WELL_P = 0.31          # NW.c
WELL_N = 0.31          # NW.d
WELL_TIE = 0.24        # NW.e
PSD_P = 0.18           # pSD.c
PSD_GATE = 0.30        # pSD.i


def dbu(value):
    return int(round(value * 1000))


class Drawer:
    """One cell of the library, drawn in um with y from the VSS edge."""

    def __init__(self, name, sites):
        self.name = name
        self.sites = sites
        self.width = t.cell_width(sites)
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(
            db.Box(dbu(left), dbu(bottom), dbu(right), dbu(top)))

    def label(self, layer, net, x, y):
        text = db.Text(net, db.Trans(dbu(x), dbu(y)))
        self.cell.shapes(self.index[layer + ".text"]).insert(text)

    def pin(self, net, x1, y1, x2, y2, layer="Metal1"):
        self.box(layer, x1, y1, x2, y2)
        self.box(layer + ".pin", x1, y1, x2, y2)
        self.label(layer, net, (x1 + x2) / 2, (y1 + y2) / 2)

    # Template furniture
    def frame(self, nwell=True, psd=True):
        width, height = self.width, t.ROW_HEIGHT
        self.box("prBoundary", 0, 0, width, height)
        half = t.RAIL_WIDTH / 2
        self.pin("VSS", 0, -half, width, half)
        self.pin("VDD", 0, height - half, width, height + half)
        if nwell:
            self.box("NWell", -t.NWELL_OVERHANG, t.NWELL_BOTTOM,
                     width + t.NWELL_OVERHANG, height + t.NWELL_OVERHANG)
        if psd:
            self.box("pSD", -t.PSD_OVERHANG, t.PSD_BOTTOM,
                     width + t.PSD_OVERHANG, height + t.PSD_OVERHANG)

    # Devices
    def activ(self, x1, x2, band, width):
        """Draw diffusion of one device row, aligned to the band's outer edge."""
        if band == "n":
            bottom = t.N_BAND[0]
            self.box("Activ", x1, bottom, x2, bottom + width)
        else:
            top = t.P_BAND[1]
            self.box("Activ", x1, top - width, x2, top)

    def gate(self, x, y1, y2, length=0.13):
        self.box("GatPoly", x, y1, x + length, y2)

    def cont(self, x, y):
        """Place a contact with its lower-left corner at (x, y)."""
        self.box("Cont", x, y, x + CONT, y + CONT)

    def cont_column(self, x, y1, y2, from_top=False):
        """Fill a column of contacts at x between y1 and y2; return the y span used."""
        count = int((y2 - y1 + CONT_SPACE + 1e-6) // (CONT + CONT_SPACE))
        if count < 1:
            raise ValueError(f"{self.name}: no room for a contact at x={x} y={y1}..{y2}")
        pitch = CONT + CONT_SPACE
        if from_top:
            positions = [y2 - CONT - k * pitch for k in range(count)]
        else:
            positions = [y1 + k * pitch for k in range(count)]
        for y in positions:
            self.cont(x, y)
        return min(positions), max(positions) + CONT

    def poly_contact(self, cx, cy, metal=True, horizontal=True):
        """Contact on a poly pad centred at (cx, cy), with its Metal1 landing."""
        half = CONT / 2
        pad = half + CONT_POLY
        self.box("GatPoly", cx - pad, cy - pad, cx + pad, cy + pad)
        self.cont(cx - half, cy - half)
        if metal:
            if horizontal:
                self.box("Metal1", cx - half - CONT_M1_END, cy - half, cx + half + CONT_M1_END, cy + half)
            else:
                self.box("Metal1", cx - half, cy - half - CONT_M1_END, cx + half, cy + half + CONT_M1_END)

    def save(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)
