import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import lef, tech

ROOT = Path(__file__).resolve().parents[1]

LAYERS = dict(tech.LAYERS, boundary=tech.LAYERS["prBoundary"])
SKIPPED = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "MACRO", "CLASS", "ORIGIN", "FOREIGN",
           "SYMMETRY", "SITE", "PORT"}


def parse(text):
    """Size, pins and obstructions of the one macro in a LEF text."""
    size, pins, obs = None, {}, []
    pin = shapes = layer = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.replace(";", " ").split()
        if not words or words[0] in SKIPPED:
            continue
        key, rest = words[0], words[1:]
        if key == "SIZE" and len(rest) == 3 and rest[1] == "BY":
            size = (float(rest[0]), float(rest[2]))
        elif key == "PIN" and len(rest) == 1:
            pin = pins[rest[0]] = {"rects": []}
            shapes, layer = pin["rects"], None
        elif key in ("DIRECTION", "USE", "SHAPE") and pin is not None:
            pin[key] = rest[0]
        elif key == "OBS":
            pin, shapes, layer = None, obs, None
        elif key == "LAYER" and shapes is not None:
            layer = rest[0]
        elif key == "RECT" and layer is not None and len(rest) == 4:
            shapes.append((layer, tuple(float(word) for word in rest)))
        elif key == "END":
            pin = shapes = layer = None
        else:
            raise AssertionError(f"LEF line {number} not understood: {line!r}")
    return size, pins, obs


class Toy:
    """A flat cell drawn in um, 4 sites wide."""

    def __init__(self, width=1.92, height=7.56):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("toy")
        self.box("boundary", 0, 0, width, height)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DText(text, x, y))

    def macro(self, ports):
        return lef.macro(self.layout, self.cell, ports)

    def eval_line(self):
        """An EVAL phase line with one Via1 on it."""
        self.box("Metal2", 0, 2.37, 1.92, 2.67)
        self.label("Metal2.text", "EVAL", 0.2, 2.52)
        self.box("Via1", 0.785, 2.425, 0.975, 2.615)


# toy cells

def test_two_pins_and_obstruction():
    toy = Toy()
    toy.box("Metal1", 0.5, 3.0, 0.66, 4.0)
    toy.label("Metal1.text", "A", 0.58, 3.5)
    toy.box("Metal2", 0, 4.05, 1.92, 4.35)
    toy.box("Metal2", 1.2, 4.35, 1.5, 5.0)
    toy.label("Metal2.text", "Y", 1.35, 4.7)
    toy.box("Metal1", 1.2, 2.0, 1.36, 2.5)
    toy.box("Metal2", 0.2, 6.0, 0.5, 6.5)
    # the rail overhangs the boundary, so SIZE must not follow the metal
    toy.box("Metal1", 0, -0.22, 1.92, 0.22)

    size, pins, obs = parse(toy.macro("A Y"))

    assert size == (1.92, 7.56)
    assert list(pins) == ["A", "Y"]
    assert pins["A"] == {"DIRECTION": "INPUT", "USE": "SIGNAL",
                         "rects": [("Metal1", (0.5, 3.0, 0.66, 4.0))]}
    assert pins["Y"] == {"DIRECTION": "OUTPUT", "USE": "SIGNAL",
                         "rects": [("Metal2", (0.0, 4.05, 1.92, 4.35)),
                                   ("Metal2", (1.2, 4.35, 1.5, 5.0))]}
    assert sorted(obs) == [("Metal1", (0.0, -0.22, 1.92, 0.22)),
                           ("Metal1", (1.2, 2.0, 1.36, 2.5)),
                           ("Metal2", (0.2, 6.0, 0.5, 6.5))]


@pytest.mark.parametrize("port, direction, use, shape", [
    ("A", "INPUT", "SIGNAL", None),
    ("A_N", "INPUT", "SIGNAL", None),
    ("Y", "OUTPUT", "SIGNAL", None),
    ("Y_N", "OUTPUT", "SIGNAL", None),
    ("DISCHG", "INPUT", "SIGNAL", "ABUTMENT"),
    ("EVAL", "INPUT", "SIGNAL", "ABUTMENT"),
    ("CX", "INPUT", "SIGNAL", "ABUTMENT"),
    ("VPC", "INOUT", "POWER", "ABUTMENT"),
    ("VSS", "INOUT", "GROUND", "ABUTMENT"),
])
def test_pin_kind(port, direction, use, shape):
    toy = Toy()
    toy.box("Metal1", 0.5, 3.0, 0.66, 4.0)
    toy.label("Metal1.text", port, 0.58, 3.5)

    _, pins, _ = parse(toy.macro(port))

    assert pins[port]["DIRECTION"] == direction
    assert pins[port]["USE"] == use
    assert pins[port].get("SHAPE") == shape


def test_net_carried_through_via1():
    toy = Toy()
    toy.eval_line()
    toy.box("Metal1", 0.74, 1.0, 1.02, 2.67)

    _, pins, obs = parse(toy.macro("EVAL"))

    assert pins["EVAL"]["rects"] == [("Metal1", (0.74, 1.0, 1.02, 2.67)),
                                     ("Metal2", (0.0, 2.37, 1.92, 2.67))]
    assert obs == []


def test_metal_only_abutting_a_via_is_not_joined():
    toy = Toy()
    toy.eval_line()
    toy.box("Metal1", 0.74, 1.0, 1.02, 2.425)

    _, pins, obs = parse(toy.macro("EVAL"))

    assert pins["EVAL"]["rects"] == [("Metal2", (0.0, 2.37, 1.92, 2.67))]
    assert obs == [("Metal1", (0.74, 1.0, 1.02, 2.425))]


# broken cells

def test_via1_joining_two_nets():
    toy = Toy()
    toy.eval_line()
    toy.box("Metal1", 0.74, 1.0, 1.02, 2.67)
    toy.label("Metal1.text", "A", 0.88, 1.5)
    with pytest.raises(lef.LefError, match="Via1 joins A, EVAL"):
        toy.macro("A EVAL")


def test_label_off_metal():
    toy = Toy()
    toy.box("Metal1", 0.5, 3.0, 0.66, 4.0)
    toy.label("Metal1.text", "A", 0.58, 3.5)
    toy.label("Metal2.text", "Y", 0.58, 3.5)
    with pytest.raises(lef.LefError, match="label Y is not on Metal2"):
        toy.macro("A Y")


def test_port_without_metal():
    toy = Toy()
    toy.box("Metal1", 0.5, 3.0, 0.66, 4.0)
    toy.label("Metal1.text", "A", 0.58, 3.5)
    with pytest.raises(lef.LefError, match="port Y has no labelled metal"):
        toy.macro("A Y")


# site

def test_site_size():
    sizes = re.findall(r"^\s*SIZE (\S+) BY (\S+) ;$", lef.site(), flags=re.M)
    assert [(float(w), float(h)) for w, h in sizes] == [(0.48, 7.56)]


# generated cell

def test_generated_buffer(tmp_path):
    path = [str(ROOT), os.environ.get("PYTHONPATH", "")]
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, path)))
    run = subprocess.run(
        [sys.executable, "-m", "layout.generate", "--lef", "lef", "--gds", "gds", "cssal_buf_1"],
        cwd=tmp_path, env=env, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    assert (tmp_path / "gds" / "cssal_buf_1.gds").is_file()

    (width, _), pins, _ = parse((tmp_path / "lef" / "cssal_buf_1.lef").read_text())

    assert list(pins) == "A A_N Y Y_N VPC DISCHG EVAL CX VSS".split()
    assert pins["VSS"]["USE"] == "GROUND"
    assert pins["VPC"]["USE"] == "POWER"
    for net in ("VSS", "VPC"):
        assert any(x1 <= 0 and x2 >= width for _, (x1, _, x2, _) in pins[net]["rects"]), net
    for net in ("DISCHG", "EVAL", "CX"):
        assert pins[net].get("SHAPE") == "ABUTMENT", net
