"""cssal_xor2_1: Y = A ^ B, with the six-device XOR network.

The network strip is a mirror image about the centre line, with the CX pass
devices in short strips at both ends:

    Y | CX | NY'   N1_N | A_N | NY | A | N1 | B | X | B_N | N1_N | A | NY_N | A_N | N1   NY_N' | CX | Y_N

Each A_N device joins a rail of one half to the branch node of the other, so
N1 and N1_N cross the cell. They do so on Metal2 at two levels, N1 (with the
NY hop) on the lower one and N1_N (with the NY_N hop) on the upper one; this
is the one place where the halves differ.
"""

from . import latch
from .devices import input_pin, m1, m1_contact, poly, poly_contact, strip, via1
from .network import NETWORK_Y, PIN_Y, cx_gates, eval_risers, foot

SITES = 15
PORTS = "A A_N B B_N Y Y_N VPC DISCHG EVAL CX VSS"

# columns from the centre, left half (um); the right half is the mirror image
B_X = 0.535
BRANCH_X = 0.79          # N1
A_X = 1.045
RAIL_X = 1.30            # NY
A_N_X = 1.555
END_X = 1.81             # N1_N at the strip end
SPUR_X = 2.32            # NY of the CX strip
CX_X = 2.575
CX_PAD_X = 2.425
OUT_X = 2.83             # Y
EVAL_X = 3.20

# rows (um)
A_BAR_Y = 5.13           # A gates joined on Metal1, below the other pins
A_N_LOOP_Y = 4.27        # A_N gates joined on GatPoly, below the n-well tap
RUN_Y = (6.55, 6.96)     # Metal2 levels, either side of the EVAL poly


def draw(canvas, width):
    c = width / 2
    latch.draw(canvas, c, c - OUT_X, c + OUT_X)

    # main strip, X in the middle under MN8
    gates = [(c + side * x, 0.5) for side in (-1, 1) for x in (B_X, A_X, A_N_X)]
    contacts = [c + side * x for side in (-1, 1) for x in (BRANCH_X, RAIL_X, END_X)]
    cy = strip(canvas, NETWORK_Y, gates, contacts)
    contact_y = cy[c - RAIL_X]
    foot(canvas, c)

    # CX strips at both ends
    for side in (-1, 1):
        strip(canvas, NETWORK_Y, [(c + side * CX_X, 0.5)], [c + side * SPUR_X, c + side * OUT_X])

    # Y and Y_N down to the output stage
    for side in (-1, 1):
        x = c + side * OUT_X
        m1_contact(canvas, x, contact_y)
        m1(canvas, x, latch.JOG_Y, x, contact_y)

    # Metal2 runs: NY hop and N1 low, their twins high
    runs = (
        (RUN_Y[0], -SPUR_X, -RAIL_X), (RUN_Y[0], -BRANCH_X, END_X),
        (RUN_Y[1], -END_X, BRANCH_X), (RUN_Y[1], RAIL_X, SPUR_X),
    )
    for level, left, right in runs:
        for end in (c + left, c + right):
            m1_contact(canvas, end, contact_y)
            m1(canvas, end, contact_y, end, level)
            via1(canvas, end, level)
        canvas.box("Metal2", c + left - 0.105, level - 0.10, c + right + 0.105, level + 0.10)

    # EVAL out to both edges, CX gates down onto their line
    eval_risers(canvas, c, EVAL_X)
    cx_gates(canvas, c, CX_X, CX_PAD_X)

    # B and B_N pins under their gates
    for side, net in ((-1, "B"), (1, "B_N")):
        gate = c + side * B_X
        poly(canvas, gate, NETWORK_Y - 0.18, gate, PIN_Y)
        input_pin(canvas, net, gate, PIN_Y)

    # A: both gates on one Metal1 bar, which is the pin
    for side in (-1, 1):
        gate = c + side * A_X
        poly(canvas, gate, NETWORK_Y - 0.18, gate, A_BAR_Y)
        poly_contact(canvas, gate, A_BAR_Y)
        m1_contact(canvas, gate, A_BAR_Y, along="x")
    m1(canvas, c - A_X, A_BAR_Y, c + A_X, A_BAR_Y)
    canvas.box("Metal1.pin", c - A_X - 0.08, A_BAR_Y - 0.08, c + A_X + 0.08, A_BAR_Y + 0.08)
    canvas.label("Metal1.text", "A", c, A_BAR_Y)

    # A_N: gates joined by a poly loop, a pin pad on each
    for side in (-1, 1):
        gate = c + side * A_N_X
        poly(canvas, gate, NETWORK_Y - 0.18, gate, A_N_LOOP_Y)
        input_pin(canvas, "A_N", gate, PIN_Y)
    poly(canvas, c - A_N_X, A_N_LOOP_Y, c + A_N_X, A_N_LOOP_Y)
