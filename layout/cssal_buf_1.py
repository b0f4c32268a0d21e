"""cssal_buf_1: Y = A, with the network NY-A_N-X and NY_N-A-X."""

from . import latch
from .devices import m1, m1_contact, m1_pad, poly, poly_contact, rotated, strip, via1
from .template import T

SITES = 8
PORTS = "A A_N Y Y_N VPC DISCHG EVAL CX VSS"

# network rows, top down (um)
FOOT_TOP = 7.16          # MN8 Activ top, under the VSS rail
EVAL_Y = 6.755           # MN8 gate
NETWORK_Y = 5.83         # network Activ bottom
PIN_Y = 5.61             # A and A_N gate contacts

# network columns from the centre (um)
CX_GATE_X = 1.0
INPUT_GATE_X = 0.535
RAIL_X = 1.255           # Y and Y_N contacts of the network
FOOT_HALF = 0.40         # MN8 is 0.8 wide
PIN_X = 0.45
CX_PAD_X = 0.85
EVAL_X = 1.595


def draw(canvas, width):
    c = width / 2
    phase = T["phase_y"]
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
    top_contact = FOOT_TOP - 0.15
    rotated(canvas, c, NETWORK_Y + 0.5, FOOT_TOP, 2 * FOOT_HALF, EVAL_Y)
    for x in (c - 0.20, c + 0.20):
        canvas.centered("Cont", x, top_contact, 0.16)
    canvas.box("Metal1", c - 0.28, top_contact - 0.13, c + 0.28, T["site_height"])

    # EVAL out to both edges and down to its line
    poly(canvas, c - EVAL_X, EVAL_Y, c + EVAL_X, EVAL_Y)
    for side in (-1, 1):
        x = c + side * EVAL_X
        poly_contact(canvas, x, EVAL_Y)
        m1_contact(canvas, x, EVAL_Y)
        m1(canvas, x, phase["EVAL"], x, EVAL_Y)
        via1(canvas, x, phase["EVAL"])

    # CX gates straight down onto their line
    for side in (-1, 1):
        gate = c + side * CX_GATE_X
        pad = c + side * CX_PAD_X
        poly(canvas, gate, NETWORK_Y - 0.18, gate, phase["CX"])
        poly_contact(canvas, pad, phase["CX"])
        via1(canvas, pad, phase["CX"])
        canvas.box("Metal1", pad - 0.105, phase["CX"] - 0.225, pad + 0.105, phase["CX"] + 0.225)

    # A and A_N gate contacts are the input pins
    for side, net in ((-1, "A_N"), (1, "A")):
        gate = c + side * INPUT_GATE_X
        pad = c + side * PIN_X
        poly(canvas, gate, NETWORK_Y - 0.18, gate, PIN_Y)
        poly_contact(canvas, pad, PIN_Y)
        m1_pad(canvas, pad, PIN_Y)
        canvas.centered("Metal1.pin", pad, PIN_Y - 0.03, 0.26, 0.36)
        canvas.label("Metal1.text", net, pad, PIN_Y)

    # output pins on the rails below the phase lines
    for side, net in ((-1, "Y"), (1, "Y_N")):
        x = c + side * latch.RAIL_X
        canvas.box("Metal1.pin", x - 0.08, 0.57, x + 0.08, 1.40)
        canvas.label("Metal1.text", net, x, 1.0)
