"""SG13G2 layers and the layout rules the generators draw to (values in um)."""

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}

# layout rules of the kit's rule document, by rule name
RULES = {
    "Act.a": 0.15,   # Activ width
    "Act.b": 0.21,   # Activ space
    "Act.c": 0.23,   # drain/source extension
    "Gat.a": 0.13,
    "Gat.b": 0.18,
    "Gat.c": 0.18,   # endcap over Activ
    "Gat.d": 0.07,   # GatPoly space to Activ
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,   # Activ enclosure of Cont
    "Cnt.d": 0.07,   # GatPoly enclosure of Cont
    "Cnt.e": 0.14,   # Cont on GatPoly to Activ
    "Cnt.f": 0.11,   # Cont on Activ to GatPoly
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c1": 0.05,   # endcap enclosure of Cont
    "M1.d": 0.09,    # area, um2
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c1": 0.05,   # Metal1 endcap enclosure of Via1
    "M2.a": 0.20,
    "M2.b": 0.21,
    "M2.c1": 0.05,
    "M2.d": 0.144,
    "NW.c": 0.31,    # NWell enclosure of P+Activ
    "NW.d": 0.31,    # NWell space to N+Activ
    "NW.e": 0.24,    # NWell enclosure of NWell tie
    "pSD.c": 0.18,   # pSD enclosure of P+Activ in NWell
    "pSD.c1": 0.03,  # pSD enclosure of P+Activ in PWell
    "pSD.d": 0.18,   # pSD space to N+Activ in PWell
    "pSD.d1": 0.03,  # pSD space to N+Activ in NWell
    "pSD.i": 0.30,   # pSD enclosure of PFET gate
    "pSD.j": 0.30,   # pSD space to NFET gate
}

DBU = 0.001


def nm(value):
    """um to database units, on the 5 nm grid."""
    units = round(value / DBU)
    if units % 5:
        raise ValueError(f"{value} um is off the 5 nm grid")
    return units


class Canvas:
    """A cell being drawn, with boxes given in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*pair) for key, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(
            db.Box(nm(left), nm(bottom), nm(right), nm(top)))

    def centered(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, nm(x), nm(y)))

    def shapes(self, layer):
        return self.cell.shapes(self.index[layer])
