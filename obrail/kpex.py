"""Coupling capacitances from klayout-pex's 2.5D engine, named as Magic names them."""

import argparse
import shutil
import subprocess
import sys
import time
from collections import Counter
from pathlib import Path

import klayout.db as kdb

from obrail import geometry
from obrail.couplings import Couplings, CouplingError, add, pair, spice_number

ROOT = Path(__file__).resolve().parent.parent
VENV = ROOT / "build" / "kpex-venv"
WORK = ROOT / "build" / "kpex"
PDK = "ihp-sg13g2"
TIMEOUT = 600

# klayout-pex calls the substrate outside the wells VSUBS, and gives each well
# the net that LVS finds on it
SUBSTRATE = "VSUBS"
SUBSTRATE_NET = "VSS"
WELL_LAYER = "nwell_drw"
WELL_NET = "VPC"

# the CSV rounds to 1 aF, the SPICE netlist keeps six digits
CSV_STEP = 0.5e-18


class KpexError(CouplingError):
    pass


def executable() -> Path:
    path = VENV / "bin" / "kpex"
    if not path.is_file():
        raise KpexError(f"klayout-pex is not installed at {path} (run make setup)")
    return path


def run_folder(work: Path, cell: str) -> Path:
    return Path(work) / f"{cell}__{cell}"


def extract(cell: str, gds: Path | None = None, schematic: Path | None = None,
            work: Path | None = None) -> Couplings:
    gds = Path(gds or ROOT / "build" / "gds" / f"{cell}.gds")
    schematic = Path(schematic or ROOT / "netlist" / f"{cell}.spice")
    work = Path(work or WORK / cell)
    for path in (gds, schematic):
        if not path.is_file():
            raise KpexError(f"missing input {path}")

    # Clear the last run's results so that a failed run is never read as a
    # good one. The LVS cache beside them stays, keyed on its inputs.
    shutil.rmtree(run_folder(work, cell), ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    command = [str(executable()), "extract", "--pdk", PDK, "--2.5D", "--mode", "CC",
               "--check", "true", "--threads", "1",
               "--gds", str(gds), "--schematic", str(schematic), "--cell", cell,
               "--out-dir", str(work)]
    # klayout-pex moves its own kpex.log into the run folder, so ours has another name
    log = work / "extract.log"
    try:
        with log.open("w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise KpexError(f"klayout-pex on {cell} ran past {TIMEOUT} s, see {log}") from error
    except OSError as error:
        raise KpexError(f"cannot run klayout-pex: {error}") from error
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:])
        raise KpexError(f"klayout-pex on {cell} exited with {result.returncode}, see {log}:\n{tail}")

    return read(work, cell)


# outputs

def read_capacitors(path: Path) -> list[tuple[str, str, float]]:
    """Capacitors of the extracted SPICE netlist, with layout net names."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise KpexError(f"cannot read klayout-pex's netlist: {error}") from error

    found = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) != 4:
            raise KpexError(f"{path}:{number}: unreadable capacitor: {line.strip()}")
        try:
            farads = spice_number(fields[3])
        except CouplingError as error:
            raise KpexError(f"{path}:{number}: {error}") from error
        if farads < 0:
            raise KpexError(f"{path}:{number}: negative capacitance: {line.strip()}")
        found.append((unescape(fields[1]), unescape(fields[2]), farads))

    if not found:
        raise KpexError(f"{path}: no capacitors")
    if not any(line.upper().startswith(".ENDS") for line in text.splitlines()):
        raise KpexError(f"{path}: no .ENDS, the netlist is cut short")
    return found


def read_table(path: Path) -> list[tuple[str, str, float]]:
    """Capacitors of the CSV summary, where the substrate keeps its own name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise KpexError(f"cannot read klayout-pex's table: {error}") from error
    if not lines or not lines[0].startswith("Device;Net1;Net2;Capacitance [fF]"):
        raise KpexError(f"{path}: not a klayout-pex capacitance table")

    found = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(";")
        if len(fields) < 4 or not fields[0].startswith(("C", "R")):
            raise KpexError(f"{path}:{number}: unreadable row: {line}")
        if fields[0].startswith("R"):
            continue
        try:
            femtofarads = float(fields[3])
        except ValueError as error:
            raise KpexError(f"{path}:{number}: unreadable capacitance: {line}") from error
        found.append((fields[1], fields[2], femtofarads * 1e-15))
    return found


def unescape(name: str) -> str:
    return name.replace("\\", "")


def schematic_names(lvsdb: Path) -> dict[str, str]:
    """Layout net names to schematic net names, from LVS's cross-reference."""
    try:
        read = geometry.lvs_names(lvsdb)
    except geometry.GeometryError as error:
        raise KpexError(str(error)) from None
    lvs, names = read.lvs, dict(read.nets)

    # the n-well carries VPC, as in Magic's extraction
    wells = lvs.layer_by_name(WELL_LAYER)
    if wells is not None:
        for polygon in wells.each():
            net = lvs.probe_net(wells, inner_point(polygon))
            if net is None:
                raise KpexError(f"{lvsdb}: an n-well has no net")
            name = names.get(net.expanded_name(), WELL_NET)
            if name != WELL_NET:
                raise KpexError(f"{lvsdb}: an n-well is tied to {name}, not {WELL_NET}")
            names[net.expanded_name()] = WELL_NET
    return names


def inner_point(polygon) -> kdb.Point:
    trapezoid = polygon.decompose_trapezoids()[0]
    points = list(trapezoid.each_point())
    return kdb.Point(sum(point.x for point in points) // len(points),
                     sum(point.y for point in points) // len(points))


def named(capacitors, names: dict[str, str], source: Path) -> list[tuple[str, str, float]]:
    found = []
    for first, second, farads in capacitors:
        ends = []
        for name in (first, second):
            if name == SUBSTRATE:
                ends.append(SUBSTRATE_NET)
            elif name in names:
                ends.append(names[name])
            else:
                raise KpexError(f"{source}: net {name} is not in LVS's cross-reference")
        found.append((*ends, farads))
    return found


def collect(capacitors) -> Couplings:
    couplings: Couplings = {}
    for first, second, farads in capacitors:
        add(couplings, first, second, farads)
    return couplings


def read(work: Path, cell: str) -> Couplings:
    folder = run_folder(work, cell)
    netlist = folder / f"{cell}_k25d_pex_netlist.spice"
    table = folder / f"{cell}_k25d_pex_netlist.csv"
    names = schematic_names(folder / f"{cell}.lvsdb.gz")

    # klayout-pex writes the substrate into the SPICE netlist under the net it
    # finds on the substrate taps. The CSV keeps VSUBS, so we map that to VSS
    # and require both files to agree pair by pair, then keep the SPICE digits.
    couplings = collect(named(read_capacitors(netlist), names, netlist))
    rows = named(read_table(table), names, table)
    summary = collect(rows)
    rows_per_pair = Counter(pair(first, second) for first, second, _ in rows)
    for key in set(couplings) | set(summary):
        step = CSV_STEP * max(rows_per_pair[key], 1) + 1e-21
        if abs(couplings.get(key, 0.0) - summary.get(key, 0.0)) > step:
            raise KpexError(f"{cell}: {key[0]}-{key[1]} is {couplings.get(key, 0.0):.4g} F in "
                            f"{netlist.name} and {summary.get(key, 0.0):.4g} F in {table.name}")
    return couplings


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    for cell in args.cells:
        start = time.monotonic()
        couplings = extract(cell)
        print(f"{cell}: {len(couplings)} couplings in {time.monotonic() - start:.1f} s")
        for (first, second), farads in sorted(couplings.items()):
            print(f"  {first:8s} {second:8s} {farads * 1e15:8.4f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
