"""cssal_and2_1: Y = A & B, with the equal-depth balanced AND network.

The network is one row of two diffusion strips under the upper VSS rail:

    Y | CX | NY | B_N | N4 | EVAL | X | B | N1 | A_N | NY | A | N3
    N1 | A | NY_N | A_N | N3 | VSS | NY_N | CX | Y_N

MN8 stands on X and reaches the rail. NY, N1, N3 and NY_N each appear twice
and are joined by Metal2 runs above the strips, on two levels.
"""

from . import latch
from .devices import input_pin, line_contact, m1, m1_contact, poly, poly_contact, strip, via1
from .network import EVAL_Y, NETWORK_Y, PIN_Y, foot
from .template import T

SITES = 15
PORTS = "A A_N B B_N Y Y_N VPC DISCHG EVAL CX VSS"

# rows (um)
A_N_PIN_Y = 5.38
A_N_RUN_Y = 5.215
RUN_Y = (6.60, 7.01)      # Metal2 levels joining the two strips
TIE_Y = 7.12              # dummy gate contact to VSS
CX_JOG_Y = 4.80

LEFT = 0.46               # Activ edge of the first strip
PITCH = 0.255             # gate to contact
PLAIN = 0.36              # gate to gate over N4
FOOT_REGION = 1.07        # gate to gate over X, room for MN8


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


def draw(canvas, width):
    c = width / 2
    x = columns()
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

    # EVAL: MN11 joins MN8's gate, out to the left edge and down to its line
    eval_x = LEFT - 0.19
    poly(canvas, x["MN11"], NETWORK_Y + 0.5, x["MN11"], EVAL_Y)
    poly(canvas, eval_x, EVAL_Y, x["X"], EVAL_Y)
    poly_contact(canvas, eval_x, EVAL_Y)
    m1_contact(canvas, eval_x, EVAL_Y)
    m1(canvas, eval_x, phase["EVAL"], eval_x, EVAL_Y)
    via1(canvas, eval_x, phase["EVAL"])

    # Y and Y_N down to the output stage
    for net in ("Y", "Y_N"):
        m1_contact(canvas, x[net], contact_y)
        m1(canvas, x[net], latch.JOG_Y, x[net], contact_y)

    # internal nodes joined on Metal2, two levels
    levels = {"NY": RUN_Y[0], "N3": RUN_Y[0], "N1": RUN_Y[1], "NY_N": RUN_Y[1]}
    for net, level in levels.items():
        ends = [x[f"{net}_1"], x[f"{net}_2"]]
        for end in ends:
            m1_contact(canvas, end, contact_y)
            m1(canvas, end, contact_y, end, level)
            via1(canvas, end, level)
        canvas.box("Metal2", ends[0] - 0.105, level - 0.10, ends[1] + 0.105, level + 0.10)

    # CX gates down to their line, stepped away from Y and Y_N
    for gate, pad in (("MN3", x["MN3"] + 0.30), ("MN4", x["MN4"] - 0.30)):
        poly(canvas, x[gate], NETWORK_Y - 0.18, x[gate], CX_JOG_Y)
        poly(canvas, x[gate], CX_JOG_Y, pad, CX_JOG_Y)
        poly(canvas, pad, CX_JOG_Y, pad, phase["CX"])
        line_contact(canvas, pad, phase["CX"])

    # A: MN13 and MN5 joined under the gap between the strips
    a_bridge = PIN_Y + 0.005
    a_x = (x["MN13"] + x["MN5"]) / 2
    for gate in ("MN13", "MN5"):
        poly(canvas, x[gate], NETWORK_Y - 0.18, x[gate], a_bridge)
    poly(canvas, x["MN13"], a_bridge, x["MN5"], a_bridge)
    input_pin(canvas, "A", a_x, PIN_Y)

    # A_N: MN9 and MN12 joined below the A bridge
    for gate in ("MN9", "MN12"):
        poly(canvas, x[gate], NETWORK_Y - 0.18, x[gate], A_N_RUN_Y)
    poly(canvas, x["MN9"], A_N_RUN_Y, x["MN12"], A_N_RUN_Y)
    input_pin(canvas, "A_N", x["MN12"], A_N_PIN_Y)

    # B and B_N below their gates, B_N stepped clear of MN11
    for gate, net, shift in (("MN6", "B", 0.0), ("MN10", "B_N", -0.04)):
        poly(canvas, x[gate], NETWORK_Y - 0.18, x[gate], PIN_Y)
        input_pin(canvas, net, x[gate] + shift, PIN_Y)

    # dummy MN14: gate up to the VSS rail, stepped clear of the NY_N run
    tie_x = x["MN14"] - 0.12
    poly(canvas, x["MN14"], NETWORK_Y + 0.5, x["MN14"], TIE_Y)
    poly(canvas, tie_x, TIE_Y, x["MN14"], TIE_Y)
    poly_contact(canvas, tie_x, TIE_Y)
    canvas.box("Metal1", tie_x - 0.08, TIE_Y - 0.13, tie_x + 0.08, T["site_height"])
