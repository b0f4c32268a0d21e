"""Transistor strips, contacts and vias drawn on the kit's layers."""

from .tech import RULES

CONT = RULES["Cnt.a"]
VIA = RULES["V1.a"]
GATE_L = RULES["Gat.a"]
M1 = RULES["M1.a"]
CONTACT_ACTIV = CONT + 2 * RULES["Cnt.c"]     # Activ height that holds a contact


def strip(canvas, y0, gates, contacts, up=True, endcaps=None):
    """One Activ strip with vertical gates, positions given by hand.

    gates: (x, w) centres and widths; contacts: x centres of diffusion
    contacts. Activ grows up from y0 (or down, with up=False) and is as tall
    as the widest gate beside it, or tall enough for a contact. endcaps maps
    a gate index to extra poly (below, above). Returns the contact y per x.
    """
    gates = sorted(gates)
    xs = [x for x, _ in gates]

    def span(height):
        return (y0, y0 + height) if up else (y0 - height, y0)

    # diffusion regions between and beyond the gates
    edges = [None] + xs + [None]
    regions = []
    for left, right in zip(edges[:-1], edges[1:]):
        inside = [x for x in contacts
                  if (left is None or x > left) and (right is None or x < right)]
        lo = (left + GATE_L / 2) if left is not None else None
        hi = (right - GATE_L / 2) if right is not None else None
        if lo is None:
            lo = (min(inside) - CONT / 2 - RULES["Cnt.c"]) if inside else hi - RULES["Act.c"]
        if hi is None:
            hi = (max(inside) + CONT / 2 + RULES["Cnt.c"]) if inside else lo + RULES["Act.c"]
        widths = [w for x, w in gates if x in (left, right)]
        height = max(widths + ([CONTACT_ACTIV] if inside else []))
        band = max(min(widths or [CONTACT_ACTIV]), CONTACT_ACTIV)
        regions.append((lo, hi, height, band, inside))

    for lo, hi, height, _, _ in regions:
        low, high = span(height)
        canvas.box("Activ", lo, low, hi, high)

    for index, (x, w) in enumerate(gates):
        low, high = span(w)
        canvas.box("Activ", x - GATE_L / 2, low, x + GATE_L / 2, high)
        below, above = (endcaps or {}).get(index, (0.0, 0.0))
        canvas.box("GatPoly", x - GATE_L / 2, low - RULES["Gat.c"] - below,
                   x + GATE_L / 2, high + RULES["Gat.c"] + above)

    # contacts sit in the middle of the narrowest gate beside them
    placed = {}
    for _, _, _, band, inside in regions:
        low, high = span(band)
        for x in inside:
            cy = (low + high) / 2
            canvas.centered("Cont", x, cy, CONT)
            placed[x] = cy
    return placed


def rotated(canvas, x, y_low, y_high, w, gate_y, contacts=()):
    """Activ column of width w with a horizontal gate across it at gate_y."""
    canvas.box("Activ", x - w / 2, y_low, x + w / 2, y_high)
    canvas.box("GatPoly", x - w / 2 - RULES["Gat.c"], gate_y - GATE_L / 2,
               x + w / 2 + RULES["Gat.c"], gate_y + GATE_L / 2)
    for cy in contacts:
        canvas.centered("Cont", x, cy, CONT)


def poly_contact(canvas, x, y):
    """Cont on a GatPoly pad."""
    canvas.centered("GatPoly", x, y, CONT + 2 * RULES["Cnt.d"])
    canvas.centered("Cont", x, y, CONT)


def poly(canvas, x1, y1, x2, y2):
    """A GatPoly run, GATE_L wide, from one centre point to another."""
    half = GATE_L / 2
    canvas.box("GatPoly", min(x1, x2) - half, min(y1, y2) - half,
               max(x1, x2) + half, max(y1, y2) + half)


def m1(canvas, x1, y1, x2, y2, width=M1):
    """A Metal1 run between two centre points."""
    half = width / 2
    canvas.box("Metal1", min(x1, x2) - half, min(y1, y2) - half,
               max(x1, x2) + half, max(y1, y2) + half)


def m1_contact(canvas, x, y, along="y"):
    """Metal1 over a contact, with endcaps along x or y."""
    long = CONT + 2 * RULES["M1.c1"]
    if along == "x":
        canvas.centered("Metal1", x, y, long, M1)
    else:
        canvas.centered("Metal1", x, y, M1, long)


def input_pin(canvas, net, x, y):
    """Gate contact with a labelled Metal1 pin pad.

    The pad hangs 0.03 um low, to keep 0.18 um from the diffusion contacts
    of a strip 0.14 um above the gate contact.
    """
    poly_contact(canvas, x, y)
    for layer in ("Metal1", "Metal1.pin"):
        canvas.centered(layer, x, y - 0.03, 0.26, 0.36)
    canvas.label("Metal1.text", net, x, y)


def line_contact(canvas, x, y):
    """Gate contact straight under a phase line, with its Via1 on top."""
    poly_contact(canvas, x, y)
    via1(canvas, x, y)
    # taller than the via needs, for the Metal1 minimum area
    canvas.box("Metal1", x - 0.105, y - 0.225, x + 0.105, y + 0.225)


def via1(canvas, x, y, metal1_along="y"):
    """Via1 with its enclosures: Metal1 ends along y (or x), Metal2 along x."""
    canvas.centered("Via1", x, y, VIA)
    if metal1_along == "x":
        canvas.centered("Metal1", x, y, VIA + 2 * RULES["V1.c1"], VIA + 0.02)
    else:
        canvas.centered("Metal1", x, y, VIA + 0.02, VIA + 2 * RULES["V1.c1"])
    canvas.centered("Metal2", x, y, VIA + 2 * RULES["M2.c1"], VIA + 0.01)
