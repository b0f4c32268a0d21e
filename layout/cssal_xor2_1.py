"""cssal_xor2_1: Y = A ^ B, with the six-device XOR network.

The network strip is a mirror image about the centre line, with the CX pass
devices in short strips at both ends:

    Y | CX | NY'   N1_N | A_N | NY | A | N1 | B | X | B_N | N1_N | A | NY_N | A_N | N1   NY_N' | CX | Y_N

Each A_N device joins a rail of one half to the branch node of the other, so
N1 and N1_N cross the cell. The wiring is drawn as a mirror image except at
the centre, where N1 steps over on the contact row and N1_N one level up.
Every other piece of the two nets has a mirrored twin, the dummy riser of N1
and the dummy stub of N1_N included, so the two nets carry the same metal.
"""

from . import latch
from .devices import input_pin, m1, m1_contact, poly, poly_contact, strip, via1
from .network import NETWORK_Y, PIN_Y, cx_gates, eval_risers, foot
from .template import T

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

# N1 and N1_N: runs on the contact row, the centre crossing one level up
STEP_X = 0.455           # Metal2 step between the crossing and the runs
LOW_Y = 6.13             # N1 crossing, both runs and their end vias, clear of pin vias below
HIGH_Y = 6.55            # N1_N crossing

# Both branch risers run up beside the NY and NY_N risers, and the crossing
# Metal1 reaches past the branch contacts. This couples N1 to NY as much as
# the strip end couples it to NY_N. Set with the rails deck.
BRANCH_PAST = 0.17
BRANCH_W = 0.26
INNER_TOP = 7.03

# NY and NY_N hops over the strip ends, above everything else
HOP_Y = 7.0
HOP_INNER_X = 1.155

# A and A_N: Metal1 drops from the pins to a GatPoly bar each, between the
# n-well and the pins, A on the lower bar and A_N on the upper one. The drops,
# bulges and contacts are the same for both nets. The bar lengths and the thick
# middle of the A bar give the two nets equal GatPoly area and perimeter (rails
# deck).
A_BAR_Y = 4.82
A_N_BAR_Y = 5.215
A_BAR_X = 1.78
A_N_BAR_X = 2.03
A_THICK_X = 0.70
A_THICK_TOP = 4.97

# Poly near the n-well edge couples to VPC, and only the lower bar would see
# it, so a CX poly screen runs between the two. It steps down under the A
# contacts. CX moves the same way in every vector, so its own coupling to the
# n-well does not show in the NED.
SCREEN_Y = 4.51
SCREEN_GAP = (0.665, 1.425)
SCREEN_DIP_Y = 4.425
SCREEN_DIP = (0.55, 1.54)

# Metal1 on the CX pads stands between the outer A_N drops and Y or Y_N.
# Without it A_N couples about 25 aF more than A to each rail.
CX_PAD_TOP = 5.75
PAD_BOTTOM = PIN_Y - 0.21


def crossing(canvas, c, side, level):
    """One net's half of the centre crossing: Metal1 from the branch contact
    to the centre line, a via, and Metal2 out to the step."""
    branch = c + side * (BRANCH_X + BRANCH_PAST)
    m1(canvas, branch, level, c, level)
    # Metal1 endcaps along the crossing, so that the two crossing vias stack
    # 0.42 um apart with the lower one clear of the pins
    via1(canvas, c, level, metal1_along="x")
    step = c - side * STEP_X
    canvas.box("Metal2", min(c, step) - 0.10, level - 0.10, max(c, step) + 0.10, level + 0.10)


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

    # NY and NY_N hops
    for side in (-1, 1):
        for d in (RAIL_X, SPUR_X):
            x = c + side * d
            m1_contact(canvas, x, contact_y)
            m1(canvas, x, contact_y, x, HOP_Y)
            via1(canvas, x, HOP_Y)
        inner, outer = c + side * HOP_INNER_X, c + side * (SPUR_X + 0.145)
        canvas.box("Metal2", inner, HOP_Y - 0.10, outer, HOP_Y + 0.10)

    # N1 and N1_N: each branch contact rises to HIGH_Y (the N1 riser is a dummy)
    for side in (-1, 1):
        x = c + side * BRANCH_X
        m1_contact(canvas, x, contact_y)
        m1(canvas, x, contact_y, x, INNER_TOP, width=BRANCH_W)

    # centre crossing: N1 low from the left, N1_N high from the right
    crossing(canvas, c, -1, LOW_Y)
    crossing(canvas, c, 1, HIGH_Y)

    # steps between the levels (the N1 step is a dummy)
    for side in (-1, 1):
        step = c + side * STEP_X
        canvas.box("Metal2", step - 0.10, LOW_Y - 0.10, step + 0.10, HIGH_Y + 0.10)

    # runs out to the strip ends, vias over the end contacts
    for side in (-1, 1):
        step, end = c + side * STEP_X, c + side * END_X
        canvas.box("Metal2", min(step - 0.10 * side, end + 0.145 * side), LOW_Y - 0.10,
                   max(step - 0.10 * side, end + 0.145 * side), LOW_Y + 0.10)
        # the Metal1 under the via stops 0.18 um above the A_N pin pad and
        # reaches up for the Metal1 minimum area
        via1(canvas, end, LOW_Y)
        canvas.box("Metal1", end - 0.105, contact_y - 0.13, end + 0.105, contact_y + 0.30)

    # EVAL out to both edges, CX gates down onto their line
    eval_risers(canvas, c, EVAL_X)
    cx_gates(canvas, c, CX_X, CX_PAD_X)

    # input pins on their own gates
    for side in (-1, 1):
        for net, d in ((("B", "B_N")[side > 0], B_X), ("A", A_X), ("A_N", A_N_X)):
            gate = c + side * d
            poly(canvas, gate, NETWORK_Y - 0.18, gate, PIN_Y)
            input_pin(canvas, net, gate, PIN_Y)

    # A and A_N drops, each with a bulge at both bars and a contact at its own
    for d, bar_y in ((A_X, A_BAR_Y), (A_N_X, A_N_BAR_Y)):
        for side in (-1, 1):
            x = c + side * d
            m1(canvas, x, PAD_BOTTOM, x, A_BAR_Y)
            m1_contact(canvas, x, A_BAR_Y, along="x")
            m1_contact(canvas, x, A_N_BAR_Y)
            poly_contact(canvas, x, bar_y)

    # A_N contacts on their own gate poly, widened down from the pin so that
    # it leaves no notch under the pin pad
    for side in (-1, 1):
        x = c + side * A_N_X
        canvas.box("GatPoly", x - 0.15, A_N_BAR_Y - 0.15, x + 0.15, PIN_Y)

    # bars
    poly(canvas, c - A_BAR_X, A_BAR_Y, c + A_BAR_X, A_BAR_Y)
    canvas.box("GatPoly", c - A_THICK_X, A_BAR_Y - 0.065, c + A_THICK_X, A_THICK_TOP)
    poly(canvas, c - A_N_BAR_X, A_N_BAR_Y, c + A_N_BAR_X, A_N_BAR_Y)

    # CX pads up beside the A_N drops
    for side in (-1, 1):
        x = c + side * CX_PAD_X
        canvas.box("Metal1", x - 0.105, T["phase_y"]["CX"], x + 0.105, CX_PAD_TOP)

    # CX screen between the n-well and the A bar
    inner, outer = SCREEN_GAP
    poly(canvas, c - inner, SCREEN_Y, c + inner, SCREEN_Y)
    for side in (-1, 1):
        poly(canvas, c + side * outer, SCREEN_Y, c + side * CX_PAD_X, SCREEN_Y)
        left, right = SCREEN_DIP
        poly(canvas, c + side * left, SCREEN_DIP_Y, c + side * right, SCREEN_DIP_Y)
