"""cssal_mux2_1: Y = S ? B : A, drawn as a mirror image about the centre line.

The network strip, with a short Cx strip (Y | CX | NY) beyond each end:

    X | A_N | N2 | S_N | NY | S | N1 | B_N | X | B | N1_N | S | NY_N | S_N | N2_N | A | X
"""

from . import latch
from .devices import input_pin, line_contact, m1, m1_contact, poly, poly_contact, strip, via1
from .network import EVAL_Y, NETWORK_Y, PIN_Y, foot
from .template import T

SITES = 15
PORTS = "A A_N B B_N S S_N Y Y_N VPC DISCHG EVAL CX VSS"

# left-half columns, distance from the centre (um)
B_GATE = 0.535
S_GATE = 0.895
NY_X = 1.15
S_N_GATE = 1.405
A_GATE = 1.765
X_END = 2.02
NY_CX = 2.53
CX_GATE = 2.785
Y_X = 3.04
CX_PAD_X = 2.485
EVAL_PAD_X = 3.20
EVAL_X = 3.39

# pin pads, moved off their gates to clear the next gate or pad
B_PIN_X = 0.495
S_N_PIN_X = 1.36
A_PIN_X = 1.84

# rows (um)
S_RUN_Y = 5.215          # S gates joined under the B and B_N pins
S_N_RUN_Y = 5.14         # Metal1 joining the S_N pins, as high as the pins allow
X_RUN_Y = 6.25           # Metal2 run joining the three X contacts
NY_RUN_Y = 6.66          # Metal1 from NY to its Cx strip
CX_JOG_Y = 4.80


def draw(canvas, width):
    c = width / 2
    phase = T["phase_y"]
    latch.draw(canvas, c, c - Y_X, c + Y_X)

    # network strip and the two Cx strips
    gates = [(c + side * d, 0.5) for side in (-1, 1)
             for d in (B_GATE, S_GATE, S_N_GATE, A_GATE)]
    contacts = [c] + [c + side * d for side in (-1, 1) for d in (NY_X, X_END)]
    cy = strip(canvas, NETWORK_Y, gates, contacts)
    for side in (-1, 1):
        cy.update(strip(canvas, NETWORK_Y, [(c + side * CX_GATE, 0.5)],
                        [c + side * NY_CX, c + side * Y_X]))
    contact_y = cy[c]

    # MN8 on the middle X, up to the VSS rail
    foot(canvas, c)

    # X: middle and end contacts joined on Metal2. The Metal1 under each via
    # is drawn 0.21 wide down over the contact to meet the Metal1 minimum area.
    for x in (c - X_END, c, c + X_END):
        canvas.box("Metal1", x - 0.105, contact_y - 0.13, x + 0.105, X_RUN_Y)
        via1(canvas, x, X_RUN_Y)
    canvas.box("Metal2", c - X_END - 0.105, X_RUN_Y - 0.10, c + X_END + 0.105, X_RUN_Y + 0.10)

    for side in (-1, 1):
        # NY over to the Cx strip, Y down to the output stage
        ends = [c + side * NY_X, c + side * NY_CX]
        for x in ends:
            m1_contact(canvas, x, contact_y)
            m1(canvas, x, contact_y, x, NY_RUN_Y)
        m1(canvas, ends[0], NY_RUN_Y, ends[1], NY_RUN_Y)
        rail = c + side * Y_X
        m1_contact(canvas, rail, contact_y)
        m1(canvas, rail, latch.JOG_Y, rail, contact_y)

        # CX gate down to its line, stepped in from Y
        gate = c + side * CX_GATE
        pad = c + side * CX_PAD_X
        poly(canvas, gate, NETWORK_Y - 0.18, gate, CX_JOG_Y)
        poly(canvas, gate, CX_JOG_Y, pad, CX_JOG_Y)
        poly(canvas, pad, CX_JOG_Y, pad, phase["CX"])
        line_contact(canvas, pad, phase["CX"])

        # EVAL contact over the Cx strip, riser outside Y
        pad = c + side * EVAL_PAD_X
        riser = c + side * EVAL_X
        poly_contact(canvas, pad, EVAL_Y)
        m1_contact(canvas, pad, EVAL_Y, along="x")
        m1(canvas, pad, EVAL_Y, riser, EVAL_Y)
        m1(canvas, riser, phase["EVAL"], riser, EVAL_Y)
        via1(canvas, riser, phase["EVAL"])
    poly(canvas, c - EVAL_PAD_X, EVAL_Y, c + EVAL_PAD_X, EVAL_Y)

    # A, A_N, B and B_N pins on their own gates
    for side, names in ((-1, ("A_N", "B_N")), (1, ("A", "B"))):
        for net, gate, pin in zip(names, (A_GATE, B_GATE), (A_PIN_X, B_PIN_X)):
            poly(canvas, c + side * gate, NETWORK_Y - 0.18, c + side * gate, PIN_Y)
            input_pin(canvas, net, c + side * pin, PIN_Y)

    # S: inner gates joined under the B pins, pin on the centre line
    for side in (-1, 1):
        poly(canvas, c + side * S_GATE, NETWORK_Y - 0.18, c + side * S_GATE, S_RUN_Y)
    poly(canvas, c - S_GATE, S_RUN_Y, c + S_GATE, S_RUN_Y)
    poly(canvas, c, S_RUN_Y, c, PIN_Y)
    input_pin(canvas, "S", c, PIN_Y)

    # S_N: a pin pad on each outer gate, joined on Metal1 across the S run,
    # as high as the pins allow to keep it away from the n-well (VPC) and the
    # output stage's Y and Y_N wiring
    for side in (-1, 1):
        pin = c + side * S_N_PIN_X
        poly(canvas, c + side * S_N_GATE, NETWORK_Y - 0.18, c + side * S_N_GATE, PIN_Y)
        input_pin(canvas, "S_N", pin, PIN_Y)
        m1(canvas, pin, S_N_RUN_Y, pin, PIN_Y)
    m1(canvas, c - S_N_PIN_X, S_N_RUN_Y, c + S_N_PIN_X, S_N_RUN_Y)
