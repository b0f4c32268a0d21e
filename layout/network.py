"""Rows of the evaluation network under the upper VSS rail."""

from .devices import CONT, rotated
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
