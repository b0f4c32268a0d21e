"""cssal_mux2_1: Y = S ? B : A.

The network strip, with a short Cx strip (Y | CX | NY) beyond each end:

    X | B_N | N1 | S | NY | S_N | N2 | A_N | X | B | N1_N | S | NY_N | S_N | N2_N | A | X

The left half is the right half turned end for end, so the centre mirror maps
S onto S_N, A onto B_N and A_N onto B. Each select net joins one outer and one
inner gate, so the two joins are equally long and must cross once. S_N crosses
over S on Metal1, and S carries the same Metal1 and contacts on its own side.
The stubs and tails on both nets level their coupling to VPC and to the Y and
Y_N sides. Their lengths were set with the rails deck and the energy bench, and
they keep the two nets equal on every layer.

The outer data pads (A, B_N) have nothing under them, so they couple to the
n-well (VPC) and to the output rail of their side, where the inner pads sit
over the S run. A CX poly stub below each outer pad shields it. The CX line
is driven from its own source, so this coupling costs the power clock
nothing. The stub stays off Metal1, because CX Metal1 there becomes a pin
shape beside the data pad and slowed the block's detailed router.
"""

from . import latch
from .devices import input_pin, line_contact, m1, m1_contact, poly, poly_contact, strip, via1
from .network import EVAL_Y, NETWORK_Y, PIN_Y, foot
from .template import T

SITES = 15
PORTS = "A A_N B B_N S S_N Y Y_N VPC DISCHG EVAL CX VSS"

# columns from the centre (um)
INNER_GATE = 0.535       # A_N left, B right
INNER_SELECT = 0.895     # S_N left, S right
NY_X = 1.15
OUTER_SELECT = 1.405     # S left, S_N right
OUTER_GATE = 1.765       # B_N left, A right
X_END = 2.02
NY_CX = 2.53
CX_GATE = 2.785
Y_X = 3.04
CX_PAD_X = 2.485
EVAL_PAD_X = 3.20
EVAL_X = 3.39

# pin pads, moved off their gates to clear the next gate or pad
INNER_PIN_X = 0.495
SELECT_PIN_X = 1.36
OUTER_PIN_X = 1.84

# select joins (um)
UPPER_Y = 5.13           # inner gates, as high as a contact pad fits under the pins
LOWER_Y = 4.735          # outer gates, one contact pad below the upper track
S_RISE_X = 0.40          # S steps up, left of the centre
S_N_END_X = 0.06         # S_N back on poly, right of the centre
S_STUB_X = 0.48
S_STUB_BOTTOM = 4.215    # over the n-well, for VPC coupling
S_N_STUB_TOP = 5.50
S_TAIL_Y = 5.225
S_N_TAIL_Y = 4.775

# rows (um)
X_RUN_Y = 6.25           # Metal2 run joining the three X contacts
NY_RUN_Y = 6.66          # Metal1 from NY to its Cx strip
CX_JOG_Y = 4.80
CX_SHIELD_Y = 5.20       # poly under the outer pads
CX_SHIELD_END = 1.80


def draw(canvas, width):
    c = width / 2
    phase = T["phase_y"]
    latch.draw(canvas, c, c - Y_X, c + Y_X)

    # network strip and the two Cx strips
    gates = [(c + side * d, 0.5) for side in (-1, 1)
             for d in (INNER_GATE, INNER_SELECT, OUTER_SELECT, OUTER_GATE)]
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

        # CX poly shield under the outer data pad
        poly(canvas, gate, CX_SHIELD_Y, c + side * CX_SHIELD_END, CX_SHIELD_Y)

        # EVAL contact over the Cx strip, riser outside Y
        pad = c + side * EVAL_PAD_X
        riser = c + side * EVAL_X
        poly_contact(canvas, pad, EVAL_Y)
        m1_contact(canvas, pad, EVAL_Y, along="x")
        m1(canvas, pad, EVAL_Y, riser, EVAL_Y)
        m1(canvas, riser, phase["EVAL"], riser, EVAL_Y)
        via1(canvas, riser, phase["EVAL"])
    poly(canvas, c - EVAL_PAD_X, EVAL_Y, c + EVAL_PAD_X, EVAL_Y)

    # data pins on their own gates
    for side, names in ((-1, ("A_N", "B_N")), (1, ("B", "A"))):
        for net, gate, pin in zip(names, (INNER_GATE, OUTER_GATE), (INNER_PIN_X, OUTER_PIN_X)):
            poly(canvas, c + side * gate, NETWORK_Y - 0.18, c + side * gate, PIN_Y)
            input_pin(canvas, net, c + side * pin, PIN_Y)

    # select pins on the outer gates, which run on down to the lower track
    for side, net in ((-1, "S"), (1, "S_N")):
        gate = c + side * OUTER_SELECT
        poly(canvas, gate, NETWORK_Y - 0.18, gate, LOWER_Y)
        input_pin(canvas, net, c + side * SELECT_PIN_X, PIN_Y)

    # select pin tails
    m1(canvas, c - OUTER_SELECT, S_TAIL_Y, c - OUTER_SELECT, PIN_Y)
    m1(canvas, c + OUTER_SELECT, S_N_TAIL_Y, c + OUTER_SELECT, PIN_Y)

    # inner select gates down to the upper track
    for side in (-1, 1):
        gate = c + side * INNER_SELECT
        poly(canvas, gate, NETWORK_Y - 0.18, gate, UPPER_Y)

    # S: lower track, up, then Metal1 to its inner gate
    poly(canvas, c - OUTER_SELECT, LOWER_Y, c - S_RISE_X, LOWER_Y)
    poly(canvas, c - S_RISE_X, LOWER_Y, c - S_RISE_X, UPPER_Y)
    for x in (c - S_RISE_X, c + INNER_SELECT):
        poly_contact(canvas, x, UPPER_Y)
        m1_contact(canvas, x, UPPER_Y, along="x")
    m1(canvas, c - S_RISE_X, UPPER_Y, c + INNER_SELECT, UPPER_Y)
    m1(canvas, c + S_STUB_X, UPPER_Y, c + S_STUB_X, S_STUB_BOTTOM)

    # S is a pin on its run as well, so the router can reach it in the gap
    # between the A_N and B pads. In rows whose Metal3 tracks leave one Via2
    # place between the X run and the CX line, the pads alone crowd that
    # track, and the detailed router iterated long on the select pins.
    canvas.box("Metal1.pin", c - S_RISE_X, UPPER_Y - 0.08, c + INNER_SELECT, UPPER_Y + 0.08)
    canvas.label("Metal1.text", "S", c, UPPER_Y)

    # S_N: Metal1 from its inner gate down across S to the lower track
    poly(canvas, c + S_N_END_X, LOWER_Y, c + OUTER_SELECT, LOWER_Y)
    for x, y in ((c - INNER_SELECT, UPPER_Y), (c + S_N_END_X, LOWER_Y)):
        poly_contact(canvas, x, y)
        m1_contact(canvas, x, y, along="x")
    m1(canvas, c - INNER_SELECT, S_N_STUB_TOP, c - INNER_SELECT, LOWER_Y)
    m1(canvas, c - INNER_SELECT, LOWER_Y, c + S_N_END_X, LOWER_Y)
