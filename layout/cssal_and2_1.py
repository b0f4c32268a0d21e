"""cssal_and2_1: Y = A & B, with the equal-depth balanced AND network.

The network is one row of two diffusion strips under the upper VSS rail:

    Y | CX | NY | B_N | N4 | EVAL | X | B | N1 | A_N | NY | A | N3
    N1 | A | NY_N | A_N | N3 | VSS | NY_N | CX | Y_N

MN8 stands on X and reaches the rail. NY, N1, N3 and NY_N each appear twice
and are joined by Metal2 runs above the strips.
"""

from . import latch
from .devices import input_pin, line_contact, m1, m1_contact, poly, poly_contact, strip, via1
from .network import EVAL_Y, NETWORK_Y, PIN_Y, foot
from .template import T

SITES = 15
PORTS = "A A_N B B_N Y Y_N VPC DISCHG EVAL CX VSS"

# rows (um)
N1_RUN_Y = 6.60           # Metal2 levels of N1 and N3
N3_RUN_Y = 7.01
RISER_TOP = 7.155         # every N1 and N3 riser ends here
N1_RUN_PAST = (0.60, 1.20)  # N1 run beyond its left and right vias
A_N_RUN_Y = EVAL_Y        # A_N gates joined above the strips
TIE_Y = 7.17              # dummy gate contact to VSS
RAIL_RUN_Y = 6.13         # NY and NY_N vias, just above the contacts
CX_JOG_Y = 4.80

LEFT = 0.46               # Activ edge of the first strip
PITCH = 0.255             # gate to contact
PLAIN = 0.36              # gate to gate over N4
FOOT_REGION = 1.07        # gate to gate over X, room for MN8

# from the centre of the output stage (um)
EVAL_X = 3.35             # EVAL risers, clear of Y and Y_N
EVAL_PAD_X = 3.31         # their poly contacts, pulled in for flipped neighbours
EVAL_STUB_X = 2.58

# NY and NY_N runs on the contact row, equal in length
RAIL_RUN = 2.74
NY_N_RUN_LEFT = 3.925


# left to right: each gate or contact and its distance from the one before
ROW = (
    ("Y", LEFT + 0.15), ("MN3", PITCH), ("NY_1", PITCH), ("MN10", PITCH),
    ("MN11", PLAIN), ("MN6", FOOT_REGION), ("N1_1", PITCH), ("MN9", PITCH),
    ("NY_2", PITCH), ("MN13", PITCH), ("N3_1", PITCH),
    ("N1_2", 0.15 + 0.21 + 0.15), ("MN5", PITCH), ("NY_N_1", PITCH),
    ("MN12", PITCH), ("N3_2", PITCH), ("MN14", PITCH), ("NY_N_2", PITCH),
    ("MN4", PITCH), ("Y_N", PITCH),
)


def columns():
    """x of every gate and contact, by name."""
    x = {}
    at = 0.0
    for name, step in ROW:
        at += step
        x[name] = round(at, 3)
    x["X"] = round(x["MN11"] + FOOT_REGION / 2, 3)
    return x


def metal2_run(canvas, left, right, y):
    canvas.box("Metal2", left, y - 0.10, right, y + 0.10)


def draw(canvas, width):
    x = columns()
    c = round((x["Y"] + x["Y_N"]) / 2, 3)
    phase = T["phase_y"]
    latch.draw(canvas, c, x["Y"], x["Y_N"])

    # the two strips
    first = ["MN3", "MN10", "MN11", "MN6", "MN9", "MN13"]
    second = ["MN5", "MN12", "MN14", "MN4"]
    contacts = ["Y", "NY_1", "N1_1", "NY_2", "N3_1"]
    cy = strip(canvas, NETWORK_Y, [(x[g], 0.5) for g in first], [x[n] for n in contacts])
    cy.update(strip(canvas, NETWORK_Y, [(x[g], 0.5) for g in second],
                    [x[n] for n in ("N1_2", "NY_N_1", "N3_2", "NY_N_2", "Y_N")]))
    contact_y = cy[x["Y"]]

    # MN8 on X, up to the VSS rail
    foot(canvas, x["X"])

    # EVAL: MN11 joins MN8's gate, and a riser at each side drops to the line
    poly(canvas, x["MN11"], NETWORK_Y + 0.5, x["MN11"], EVAL_Y)
    poly(canvas, c - EVAL_PAD_X, EVAL_Y, x["X"], EVAL_Y)
    poly(canvas, c + EVAL_STUB_X, EVAL_Y, c + EVAL_PAD_X, EVAL_Y)
    for side in (-1, 1):
        riser = c + side * EVAL_X
        pad = c + side * EVAL_PAD_X
        poly_contact(canvas, pad, EVAL_Y)
        m1_contact(canvas, pad, EVAL_Y, along="x")
        m1(canvas, pad, EVAL_Y, riser, EVAL_Y)
        m1(canvas, riser, phase["EVAL"], riser, EVAL_Y)
        via1(canvas, riser, phase["EVAL"])

    # Y and Y_N down to the output stage
    for net in ("Y", "Y_N"):
        m1_contact(canvas, x[net], contact_y)
        m1(canvas, x[net], latch.JOG_Y, x[net], contact_y)

    # NY and NY_N: a via over each contact and runs of equal length. The Metal1
    # under each via is 0.21 wide and stops 0.18 above the input pin pads, which
    # also gives it the Metal1 minimum area.
    for net in ("NY_1", "NY_2", "NY_N_1", "NY_N_2"):
        canvas.box("Metal1", x[net] - 0.105, contact_y - 0.14, x[net] + 0.105, contact_y + 0.29)
        via1(canvas, x[net], RAIL_RUN_Y)
    ny_left = x["NY_1"] - 0.145
    metal2_run(canvas, ny_left, ny_left + RAIL_RUN, RAIL_RUN_Y)
    metal2_run(canvas, NY_N_RUN_LEFT, NY_N_RUN_LEFT + RAIL_RUN, RAIL_RUN_Y)

    # N1 and N3 on the two upper levels, every riser up to the same height.
    # The N1 run reaches past its vias so that it screens the N3 run from the
    # NY and NY_N runs. The lengths past the vias were set with the rails deck
    # and the energy bench.
    for net, level, (left, right) in (("N1", N1_RUN_Y, N1_RUN_PAST), ("N3", N3_RUN_Y, (0.0, 0.0))):
        ends = [x[f"{net}_1"], x[f"{net}_2"]]
        for end in ends:
            m1_contact(canvas, end, contact_y)
            m1(canvas, end, contact_y, end, RISER_TOP - 0.08)
            via1(canvas, end, level)
        metal2_run(canvas, ends[0] - 0.145 - left, ends[1] + 0.145 + right, level)

    # CX gates down to their line, stepped away from Y and Y_N
    for gate, pad in (("MN3", x["MN3"] + 0.30), ("MN4", x["MN4"] - 0.30)):
        poly(canvas, x[gate], NETWORK_Y - 0.18, x[gate], CX_JOG_Y)
        poly(canvas, x[gate], CX_JOG_Y, pad, CX_JOG_Y)
        poly(canvas, pad, CX_JOG_Y, pad, phase["CX"])
        line_contact(canvas, pad, phase["CX"])

    # A: MN13 and MN5 joined under the gap between the strips. Poly any lower
    # couples to the n-well, which is VPC.
    a_bridge = PIN_Y + 0.005
    a_x = (x["MN13"] + x["MN5"]) / 2
    for gate in ("MN13", "MN5"):
        poly(canvas, x[gate], NETWORK_Y - 0.18, x[gate], a_bridge)
    poly(canvas, x["MN13"], a_bridge, x["MN5"], a_bridge)
    input_pin(canvas, "A", a_x, PIN_Y)

    # A_N: MN9 and MN12 joined above the strips, the pin under MN12
    for gate in ("MN9", "MN12"):
        poly(canvas, x[gate], NETWORK_Y + 0.5, x[gate], A_N_RUN_Y)
    poly(canvas, x["MN9"], A_N_RUN_Y, x["MN12"], A_N_RUN_Y)
    poly(canvas, x["MN12"], NETWORK_Y - 0.18, x["MN12"], PIN_Y)
    input_pin(canvas, "A_N", x["MN12"], PIN_Y)

    # B and B_N below their gates, B_N stepped clear of MN11
    for gate, net, shift in (("MN6", "B", 0.0), ("MN10", "B_N", -0.04)):
        poly(canvas, x[gate], NETWORK_Y - 0.18, x[gate], PIN_Y)
        input_pin(canvas, net, x[gate] + shift, PIN_Y)

    # dummy MN14: gate up to the VSS rail, stepped clear of the N3 riser
    tie_x = x["MN14"] + 0.12
    poly(canvas, x["MN14"], NETWORK_Y + 0.5, x["MN14"], TIE_Y)
    poly(canvas, tie_x, TIE_Y, x["MN14"], TIE_Y)
    poly_contact(canvas, tie_x, TIE_Y)
    canvas.box("Metal1", tie_x - 0.08, TIE_Y - 0.13, tie_x + 0.08, T["site_height"])
