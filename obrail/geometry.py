"""Geometry half of the rail-balance deck: complement nets compared layer by layer.

The kit's KLayout LVS names the layout nets, decks/rail_geometry.py measures
each net's area, perimeter and cut counts, and compare() holds every
complement pair against the limits below. A pair is X and X_N by name, or an
extra pair given by the caller.
"""

import importlib.util
import json
import os
import subprocess
import sys
from collections.abc import Iterable, Mapping
from dataclasses import dataclass
from functools import cache
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "decks" / "rail_geometry.py"
KIT = "ihp-sg13g2"
LVS_TIMEOUT = 600.0

# limits of the rail-balance deck
AREA_SHARE = 0.02        # of the larger area
AREA_FLOOR = 0.005       # um2
PERIMETER_SHARE = 0.02   # of the larger perimeter
PERIMETER_FLOOR = 0.2    # um

LAYER_ORDER = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4")
CUT_ORDER = ("Cont", "Via1", "Via2", "Via3")


class GeometryError(RuntimeError):
    pass


@dataclass(frozen=True)
class NetGeometry:
    layers: dict[str, tuple[float, float]]
    cuts: dict[str, int]


@dataclass(frozen=True)
class GeometryMiss:
    pair: tuple[str, str]
    layer: str
    figure: str                  # area, perimeter, count or net
    # values of the pair in um2, um or cuts; for a net miss, 1 where the net exists and None where not
    first: float | int | None
    second: float | int | None
    limit: float | int | None

    @property
    def text(self) -> str:
        name = f"{self.pair[0]} / {self.pair[1]}"
        if self.figure == "net":
            absent = [net for net, value in zip(self.pair, (self.first, self.second)) if value is None]
            return f"{name}: net {' and '.join(absent)} not in the layout geometry"
        unit = {"area": " um2", "perimeter": " um", "count": ""}[self.figure]
        return (f"{name} {self.layer} {self.figure}: {_value(self.first, self.figure)} against "
                f"{_value(self.second, self.figure)}{unit}, limit {_value(self.limit, self.figure)}{unit}")


@dataclass(frozen=True)
class _Row:
    pair: tuple[str, str]
    layer: str
    figure: str
    first: float | int | None
    second: float | int | None
    limit: float | int | None
    miss: bool


def _value(value, figure: str) -> str:
    if value is None:
        return "-"
    if figure == "count":
        return str(value)
    return f"{value:.4f}" if figure == "area" else f"{value:.3f}"


# measurement

@cache
def deck():
    """decks/rail_geometry.py as a module."""
    if not DECK.is_file():
        raise GeometryError(f"{DECK}: deck not found")
    spec = importlib.util.spec_from_file_location("rail_geometry", DECK)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def lvs_script() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech/klayout/tech/lvs/run_lvs.py"


def run_lvs(gds: Path, netlist: Path, cell: str, work: Path) -> Path:
    """Run the kit's KLayout LVS in work/lvs and return its lvsdb."""
    script = lvs_script()
    if not script.is_file():
        raise GeometryError(f"{script}: kit LVS not found")
    python = os.environ.get("PYTHON_EXE") or sys.executable

    folder = Path(work) / "lvs"
    folder.mkdir(parents=True, exist_ok=True)
    lvsdb = folder / f"{cell}.lvsdb"
    log = folder / "run_lvs.out"
    # a database left from an earlier run must never stand in for this one
    lvsdb.unlink(missing_ok=True)

    command = [python, str(script), f"--layout={Path(gds).resolve()}", f"--netlist={Path(netlist).resolve()}",
               f"--topcell={cell}", f"--run_dir={folder.resolve()}"]
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=LVS_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise GeometryError(f"kit LVS of {cell} did not finish within {LVS_TIMEOUT:g} s ({log})") from None

    # run_lvs.py exits 0 on a mismatch too, so the lvsdb is judged by the deck
    if result.returncode != 0 or not lvsdb.is_file():
        tail = log.read_text(errors="replace").strip().splitlines()[-3:]
        raise GeometryError(f"kit LVS of {cell} failed (exit {result.returncode}, {log}): {' | '.join(tail)}")
    return lvsdb


@dataclass
class LvsNames:
    """A read LVS database with the schematic names of its layout nets and devices."""
    lvs: object
    circuit: str
    nets: dict[str, str]
    devices: dict[str, str]


def lvs_names(lvsdb: Path, cell: str | None = None) -> LvsNames:
    """Read an lvsdb whose circuit (cell, or its only one) matched, and name its nets."""
    import klayout.db as db

    lvsdb = Path(lvsdb)
    if not lvsdb.is_file():
        raise GeometryError(f"{lvsdb}: LVS database not found")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as error:
        raise GeometryError(f"{lvsdb}: cannot read the LVS database: {error}") from None

    xref = lvs.xref()
    pairs = [item for item in (xref.each_circuit_pair() if xref else []) if item.first() is not None]
    if cell is None:
        if len(pairs) != 1:
            raise GeometryError(f"{lvsdb}: {len(pairs)} circuits, expected one")
        pair = pairs[0]
    else:
        pair = next((item for item in pairs if item.first().name.lower() == cell.lower()), None)
        if pair is None:
            raise GeometryError(f"{lvsdb}: no circuit {cell}")
    if str(pair.status()) not in ("Match", "MatchWithWarning"):
        raise GeometryError(f"{lvsdb}: layout and schematic of {pair.first().name} do not match ({pair.status()})")

    nets = {}
    for net_pair in xref.each_net_pair(pair):
        layout, schematic = net_pair.first(), net_pair.second()
        if layout is None or schematic is None:
            raise GeometryError(f"{lvsdb}: a net of {pair.first().name} has no partner")
        nets[layout.expanded_name()] = schematic.name.upper()
    devices = {}
    for device_pair in xref.each_device_pair(pair):
        layout, schematic = device_pair.first(), device_pair.second()
        if layout is not None and schematic is not None:
            devices[layout.expanded_name()] = schematic.expanded_name()
    return LvsNames(lvs=lvs, circuit=pair.first().name, nets=nets, devices=devices)


def measure(gds, netlist, cell: str, work) -> dict[str, NetGeometry]:
    """Geometry of every net of cell, keyed by upper-case schematic name."""
    gds, netlist, work = Path(gds), Path(netlist), Path(work)
    if not gds.is_file():
        raise GeometryError(f"{gds}: layout not found")
    if not netlist.is_file():
        raise GeometryError(f"{netlist}: netlist not found")

    lvsdb = run_lvs(gds, netlist, cell, work)
    rail_geometry = deck()
    try:
        figures = rail_geometry.measure(gds, cell, lvsdb)
    except rail_geometry.DeckError as error:
        raise GeometryError(str(error)) from None
    if not figures:
        raise GeometryError(f"{gds}: the deck found no nets in {cell}")
    (work / f"{cell}.geometry.json").write_text(json.dumps(figures, indent=1, sort_keys=True) + "\n")

    return {name.upper(): NetGeometry(layers={layer: (float(area), float(perimeter))
                                              for layer, (area, perimeter) in net["layers"].items()},
                                      cuts={layer: int(count) for layer, count in net["cuts"].items()})
            for name, net in figures.items()}


# pairs and limits

def pairs(names: Iterable[str], extra: Iterable[tuple[str, str]] = ()) -> list[tuple[str, str]]:
    """X and X_N for every X whose X_N is among names, then the extra pairs, all upper case."""
    upper = {name.upper() for name in names}
    found = sorted((name, name + "_N") for name in upper if name + "_N" in upper)
    seen = {frozenset(pair) for pair in found}
    for first, second in extra:
        pair = (first.upper(), second.upper())
        if frozenset(pair) not in seen:
            found.append(pair)
            seen.add(frozenset(pair))
    return found


def area_limit(first: float, second: float) -> float:
    return max(AREA_SHARE * max(first, second), AREA_FLOOR)


def perimeter_limit(first: float, second: float) -> float:
    return max(PERIMETER_SHARE * max(first, second), PERIMETER_FLOOR)


def _over(first: float, second: float, limit: float) -> bool:
    # Figures come from a 1 nm grid, so six decimals hold them exactly and
    # keep float noise from deciding a difference that sits on the limit.
    return round(abs(first - second), 6) > round(limit, 6)


def _ordered(keys: Iterable[str], order: tuple[str, ...]) -> list[str]:
    keys = set(keys)
    return [key for key in order if key in keys] + sorted(keys - set(order))


def _rows(geometry: Mapping[str, NetGeometry], pair_list: Iterable[tuple[str, str]]) -> list[_Row]:
    index = {name.upper(): net for name, net in geometry.items()}
    rows = []
    for first_name, second_name in pair_list:
        pair = (first_name.upper(), second_name.upper())
        first, second = index.get(pair[0]), index.get(pair[1])
        if first is None or second is None:
            rows.append(_Row(pair, "-", "net", None if first is None else 1, None if second is None else 1,
                             None, True))
            continue

        for layer in _ordered(first.layers.keys() | second.layers.keys(), LAYER_ORDER):
            area_a, perimeter_a = first.layers.get(layer, (0.0, 0.0))
            area_b, perimeter_b = second.layers.get(layer, (0.0, 0.0))
            limit = area_limit(area_a, area_b)
            rows.append(_Row(pair, layer, "area", area_a, area_b, limit, _over(area_a, area_b, limit)))
            limit = perimeter_limit(perimeter_a, perimeter_b)
            rows.append(_Row(pair, layer, "perimeter", perimeter_a, perimeter_b, limit,
                             _over(perimeter_a, perimeter_b, limit)))

        for layer in _ordered(first.cuts.keys() | second.cuts.keys(), CUT_ORDER):
            count_a, count_b = first.cuts.get(layer, 0), second.cuts.get(layer, 0)
            rows.append(_Row(pair, layer, "count", count_a, count_b, 0, count_a != count_b))
    return rows


def compare(geometry: Mapping[str, NetGeometry], pair_list: Iterable[tuple[str, str]]) -> list[GeometryMiss]:
    return [GeometryMiss(row.pair, row.layer, row.figure, row.first, row.second, row.limit)
            for row in _rows(geometry, pair_list) if row.miss]


def layers_over_limit(misses: Iterable[GeometryMiss]) -> int:
    """Pairs and layers with an area or perimeter miss; a missing complement counts once."""
    return len({(miss.pair, miss.layer) for miss in misses if miss.figure in ("area", "perimeter", "net")})


def cuts_unequal(misses: Iterable[GeometryMiss]) -> int:
    return len({(miss.pair, miss.layer) for miss in misses if miss.figure == "count"})


def report_lines(geometry: Mapping[str, NetGeometry], pair_list: Iterable[tuple[str, str]],
                 misses: Iterable[GeometryMiss]) -> list[str]:
    pair_list = list(pair_list)
    marked = {(miss.pair, miss.layer, miss.figure) for miss in misses}
    lines = [f"{'pair':<14}{'layer':<9}{'figure':<15}{'first':>10}{'second':>10}{'limit':>10}  result"]
    for row in _rows(geometry, pair_list):
        name = f"{row.pair[0]} / {row.pair[1]}"
        if row.figure == "net":
            absent = [net for net, value in zip(row.pair, (row.first, row.second)) if value is None]
            lines.append(f"{name:<14}{'-':<9}{'net':<15}{'missing ' + ' '.join(absent):>30}  MISS")
            continue
        figure = {"area": "area um2", "perimeter": "perimeter um", "count": "count"}[row.figure]
        mark = "  MISS" if (row.pair, row.layer, row.figure) in marked else "  ok"
        lines.append(f"{name:<14}{row.layer:<9}{figure:<15}{_value(row.first, row.figure):>10}"
                     f"{_value(row.second, row.figure):>10}{_value(row.limit, row.figure):>10}{mark}")
    misses = list(misses)
    lines.append(f"layers over limit: {layers_over_limit(misses)}")
    lines.append(f"cuts unequal: {cuts_unequal(misses)}")
    return lines
