"""Verilog models of the CSSAL cells, with specify delays read from a Liberty file."""

import argparse
import sys
from collections.abc import Sequence
from pathlib import Path

from obrail import function, liberty, phases
from obrail.liberty import FUNCTIONS, LOADS_PF, NOMINAL, OUTPUTS, PHASE_PINS, SLEWS_NS

TITLES = {
    "cssal_buf_1": "dual-rail buffer, Y = A and Y_N = A_N",
    "cssal_and2_1": "dual-rail AND, Y = A & B and Y_N = !(A & B)",
    "cssal_xor2_1": "dual-rail XOR, Y = A ^ B and Y_N = !(A ^ B)",
    "cssal_mux2_1": "dual-rail multiplexer, Y = S ? B : A and Y_N = !Y",
}


class VerilogError(ValueError):
    pass


def expression(text: str) -> str:
    return text.replace("!", "~")


def delays(library: liberty.Group, cell: str) -> list[tuple[str, str, float, float]]:
    """(input, output, rise, fall) in ns at the nominal grid point, for every timing arc."""
    group = library.one("cell", cell)
    found = []
    for output in OUTPUTS:
        pin = group.one("pin", output)
        timings = pin.all("timing")
        if not timings:
            raise VerilogError(f"{cell}: {output} has no timing arc")
        for timing in timings:
            related = timing.attributes.get("related_pin")
            if related is None:
                raise VerilogError(f"{cell}: a timing arc of {output} has no related_pin")
            values = [timing.one(kind).values() for kind in ("cell_rise", "cell_fall")]
            for table in values:
                if table.shape != (len(SLEWS_NS), len(LOADS_PF)):
                    raise VerilogError(f"{cell}: {related} to {output} table is {table.shape}, "
                                       f"not {len(SLEWS_NS)} by {len(LOADS_PF)}")
            found.append((related, output, float(values[0][NOMINAL]), float(values[1][NOMINAL])))
    return found


def model(cell: str, library: liberty.Group, source: str) -> str:
    inputs, _ = function.CELLS[cell]
    rails = phases.rails(inputs)
    slew, load = SLEWS_NS[NOMINAL[0]], LOADS_PF[NOMINAL[1]]
    lines = [
        f"// {cell}: {TITLES[cell]}",
        f"// Written by python3 -m obrail.verilog from {source}; delays at {slew:g} ns input slew "
        f"and {load * 1000:g} fF on each output.",
        "`timescale 1ns / 1ps",
        f"module {cell} ({', '.join([*rails, *OUTPUTS, *PHASE_PINS])});",
        f"  input {', '.join(rails)};",
        f"  output {', '.join(OUTPUTS)};",
        f"  input {', '.join(PHASE_PINS)};",
        "",
    ]
    for output in OUTPUTS:
        lines.append(f"  assign {output} = {expression(FUNCTIONS[cell][output])};")
    lines += ["", "  specify"]
    for related, output, rise, fall in delays(library, cell):
        lines.append(f"    ({related} => {output}) = ({rise:.4f}, {fall:.4f});")
    lines += ["  endspecify", "endmodule", ""]
    return "\n".join(lines)


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m obrail.verilog",
                                     description="Write Verilog models with delays from a Liberty file.")
    parser.add_argument("liberty", type=Path)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", type=Path, required=True, help="folder for CELL.v")
    arguments = parser.parse_args(argv)

    try:
        library = liberty.read(arguments.liberty.read_text())
        texts = {cell: model(cell, library, arguments.liberty.name) for cell in arguments.cells}
    except (OSError, KeyError, liberty.LibertyError, VerilogError) as error:
        print(f"cannot write the Verilog models: {error}", file=sys.stderr)
        return 2

    arguments.out.mkdir(parents=True, exist_ok=True)
    for cell, text in texts.items():
        (arguments.out / f"{cell}.v").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
