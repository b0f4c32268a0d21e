"""Rail-balance deck of a cell: geometry of the named pairs and capacitance vector by vector.

python3 -m obrail.rails CELL prints the figures of the rails rows; the
netlist with parasitics is $SIGNOFF_NETLIST under signoff, else the one that
signoff extract writes.
"""

import argparse
import os
import sys
from collections.abc import Sequence
from pathlib import Path

from obrail import capacitance, function, geometry, paths

ROOT = Path(__file__).resolve().parent.parent


def run(cell: str, gds: Path, schematic: Path, netlist: Path, work: Path) -> tuple[dict, list[str]]:
    """The three figures and the report lines of one cell."""
    for path in (schematic, netlist):
        function.check_ports(path, cell)
    measured = geometry.measure(gds, schematic, cell, work)
    named = geometry.pairs(measured)
    layout_misses = geometry.compare(measured, named)
    capacitances = capacitance.compare(netlist, schematic, cell)

    figures = {
        "cap_mismatch_pct": capacitances.cap_mismatch_pct,
        "layers_over_limit": geometry.layers_over_limit(layout_misses),
        "cuts_unequal": geometry.cuts_unequal(layout_misses),
    }
    lines = [f"Rail balance of {cell}", f"layout {gds}", f"schematic {schematic}",
             f"netlist with parasitics {netlist}", "", "Geometry of the named pairs", ""]
    lines += geometry.report_lines(measured, named, layout_misses)
    lines += ["", "Capacitance vector by vector", ""]
    lines += capacitance.report_lines(capacitances)
    lines += ["", "Figures", ""] + [f"{name} = {value:g}" for name, value in figures.items()]
    return figures, lines


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m obrail.rails",
                                     description="Run the rail-balance deck on one cell.")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path, help="default: build/gds/CELL.gds")
    parser.add_argument("--schematic", type=Path, help="default: netlist/CELL.spice")
    parser.add_argument("--netlist", type=Path,
                        help="netlist with parasitics; default: $SIGNOFF_NETLIST, else build/extracted/CELL.spice")
    parser.add_argument("--report", type=Path,
                        help="default: $SIGNOFF_DIR/CELL_rails.txt, else build/rails/CELL.txt")
    arguments = parser.parse_args(argv)

    cell = arguments.cell
    gds = arguments.gds or ROOT / "build" / "gds" / f"{cell}.gds"
    schematic = arguments.schematic or ROOT / "netlist" / f"{cell}.spice"
    netlist = arguments.netlist or Path(os.environ.get("SIGNOFF_NETLIST") or
                                        ROOT / "build" / "extracted" / f"{cell}.spice")
    report, work = paths.run_folders("rails", cell, arguments.report)

    try:
        figures, lines = run(cell, gds, schematic, netlist, work)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"rail-balance deck failed on {cell}: {error}", file=sys.stderr)
        return 2

    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(lines) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    print(f"report in {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
