"""Rows of the evaluation network under the upper VSS rail."""

from .devices import CONT, line_contact, m1, m1_contact, poly, poly_contact, rotated, via1
from .template import T

NETWORK_Y = 5.83         # network Activ bottom, W = 0.5
FOOT_TOP = 7.16          # MN8 Activ top, under the VSS rail
EVAL_Y = 6.755           # MN8 gate
PIN_Y = 5.61             # input gate contacts
FOOT_W = 0.8


def foot(canvas, x):
    """MN8 standing on the network's X node, its source on the upper rail."""
    rotated(canvas, x, NETWORK_Y + 0.5, FOOT_TOP, FOOT_W, EVAL_Y)
    top_contact = FOOT_TOP - 0.15
    for dx in (-0.20, 0.20):
        canvas.centered("Cont", x + dx, top_contact, CONT)
    canvas.box("Metal1", x - 0.28, top_contact - 0.13, x + 0.28, T["site_height"])


def eval_risers(canvas, c, offset):
    """EVAL poly from MN8 out to both sides, each end dropping to the EVAL line."""
    poly(canvas, c - offset, EVAL_Y, c + offset, EVAL_Y)
    for side in (-1, 1):
        x = c + side * offset
        poly_contact(canvas, x, EVAL_Y)
        m1_contact(canvas, x, EVAL_Y)
        m1(canvas, x, T["phase_y"]["EVAL"], x, EVAL_Y)
        via1(canvas, x, T["phase_y"]["EVAL"])


def cx_gates(canvas, c, gate_x, pad_x):
    """CX gates on both sides straight down onto the CX line."""
    for side in (-1, 1):
        gate = c + side * gate_x
        poly(canvas, gate, NETWORK_Y - 0.18, gate, T["phase_y"]["CX"])
        line_contact(canvas, c + side * pad_x, T["phase_y"]["CX"])
