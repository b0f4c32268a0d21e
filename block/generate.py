"""Structural netlist of the routed block, with every row cell of the library in a chain.

python3 block/generate.py OUTDIR writes OUTDIR/obrail_block.v and the template
numbers that the OpenROAD scripts need, OUTDIR/template.tcl.
"""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from layout.template import T  # noqa: E402
CONFIG = ROOT / "signoff" / "obrail.toml"
PHASE = ("DISCHG", "EVAL", "CX")
SUPPLIES = ("VPC", "VSS")


class BlockError(ValueError):
    pass


def row_cells(config: Path = CONFIG) -> list[str]:
    data = tomllib.loads(Path(config).read_text())
    cells = list(data["library"]["cells"])
    blocks = {entry["name"] for entry in data.get("cell", []) if entry.get("row") is False}
    return [cell for cell in cells if cell not in blocks]


def pins(cell: str, folder: Path = ROOT / "netlist") -> tuple[list[str], list[str]]:
    """Input and output rails of a cell, in the order of its schematic's .subckt line."""
    path = Path(folder) / f"{cell}.spice"
    text = path.read_text()
    header = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    info = re.search(r"^\*\.PININFO\s+(.*)$", text, re.M)
    if not header or not info:
        raise BlockError(f"{path}: no .subckt or .PININFO line for {cell}")
    kinds = dict(item.split(":") for item in info.group(1).split())
    order = header.group(1).split()
    inputs = [pin for pin in order if kinds.get(pin) == "I" and pin not in PHASE]
    outputs = [pin for pin in order if kinds.get(pin) == "O"]
    for pin in inputs + outputs:
        if not pin.endswith("_N") and f"{pin}_N" not in order:
            raise BlockError(f"{cell}: {pin} has no complement rail")
    return inputs, outputs


def netlist(cells: list[str], folder: Path = ROOT / "netlist") -> str:
    """Row r holds every cell once, turned by r places; each cell takes its first
    input pair from the cell before it and the others from the block's inputs."""
    if not cells:
        raise BlockError("the library has no row cell")
    rows = [cells[r:] + cells[:r] for r in range(len(cells))]
    widest = max(len([pin for pin in pins(cell, folder)[0] if not pin.endswith("_N")]) for cell in cells)
    primary = [f"I{index}" for index in range(1, widest)]

    lines = []
    wires: list[str] = []
    previous = ("I0", "I0_N")
    for row, order in enumerate(rows):
        for slot, cell in enumerate(order):
            inputs, outputs = pins(cell, folder)
            name = f"r{row}_{slot}_{cell}"
            true_inputs = [pin for pin in inputs if not pin.endswith("_N")]
            connections = []
            for number, pin in enumerate(true_inputs):
                net = previous if number == 0 else (primary[number - 1], primary[number - 1] + "_N")
                connections += [f".{pin}({net[0]})", f".{pin}_N({net[1]})"]
            last = row == len(rows) - 1 and slot == len(order) - 1
            out = ("Y", "Y_N") if last else (f"n_{row}_{slot}", f"n_{row}_{slot}_n")
            if not last:
                wires += list(out)
            connections += [f".{outputs[0]}({out[0]})", f".{outputs[1]}({out[1]})"]
            connections += [f".{pin}({pin})" for pin in PHASE]
            lines.append(f"  {cell} {name} ({', '.join(connections)});")
            previous = out

    ports_in = ["I0", "I0_N"] + [net for base in primary for net in (base, base + "_N")]
    header = [
        "// Block of every row cell of the obrail library, written by block/generate.py.",
        f"module obrail_block ({', '.join(ports_in + ['Y', 'Y_N', *PHASE, *SUPPLIES])});",
        f"  input {', '.join(ports_in)};",
        "  output Y, Y_N;",
        f"  input {', '.join(PHASE)};",
        f"  inout {', '.join(SUPPLIES)};",
        "",
        f"  wire {', '.join(wires)};",
        "",
    ]
    return "\n".join(header + lines + ["endmodule", ""])


def template() -> str:
    phase = " ".join(f"{net} {y:g}" for net, y in T["phase_y"].items())
    return "\n".join([
        "# template numbers of doc/template.rst, written by block/generate.py",
        f"set site_height {T['site_height']:g}",
        f"set rail_width {T['vss_width']:g}",
        f"set phase_width {T['phase_width']:g}",
        f"set phase_y {{{phase}}}",
        "",
    ])


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 block/generate.py OUTDIR", file=sys.stderr)
        return 2
    try:
        text = netlist(row_cells())
    except (OSError, KeyError, BlockError) as error:
        print(f"cannot write the block netlist: {error}", file=sys.stderr)
        return 2
    out = Path(argv[0])
    out.mkdir(parents=True, exist_ok=True)
    (out / "obrail_block.v").write_text(text)
    (out / "template.tcl").write_text(template())
    return 0


if __name__ == "__main__":
    sys.exit(main())
