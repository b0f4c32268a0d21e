"""cssal_buf_1: Y = A, with the network NY-A_N-X and NY_N-A-X."""

from . import latch
from .devices import input_pin, m1, m1_contact, poly, strip
from .network import NETWORK_Y, PIN_Y, cx_gates, eval_risers, foot

SITES = 8
PORTS = "A A_N Y Y_N VPC DISCHG EVAL CX VSS"

# network columns from the centre (um)
CX_GATE_X = 1.0
INPUT_GATE_X = 0.535
RAIL_X = 1.255           # Y and Y_N contacts of the network
PIN_X = 0.45
CX_PAD_X = 0.85
EVAL_X = 1.595


def draw(canvas, width):
    c = width / 2
    latch.draw(canvas, c, c - RAIL_X, c + RAIL_X)

    # network, mirror image about the centre; X has no contact
    gates = [(c + side * x, 0.5) for side in (-1, 1) for x in (CX_GATE_X, INPUT_GATE_X)]
    cy = strip(canvas, NETWORK_Y, gates, [c - RAIL_X, c + RAIL_X])
    rail_y = cy[c - RAIL_X]
    for side in (-1, 1):
        x = c + side * RAIL_X
        m1_contact(canvas, x, rail_y)
        m1(canvas, x, latch.JOG_Y, x, rail_y)

    # MN8 stands on X and reaches the upper VSS rail
    foot(canvas, c)

    # EVAL out to both edges, CX gates down onto their line
    eval_risers(canvas, c, EVAL_X)
    cx_gates(canvas, c, CX_GATE_X, CX_PAD_X)

    # A and A_N gate contacts are the input pins
    for side, net in ((-1, "A_N"), (1, "A")):
        gate = c + side * INPUT_GATE_X
        pad = c + side * PIN_X
        poly(canvas, gate, NETWORK_Y - 0.18, gate, PIN_Y)
        input_pin(canvas, net, pad, PIN_Y)
