"""Net-to-net coupling capacitances of extracted cells, and the sense test between two extractors."""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "obrail.limits.toml"

# net pair (upper case, sorted) to farads
Couplings = dict[tuple[str, str], float]

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


class CouplingError(RuntimeError):
    pass


def spice_number(text: str) -> float:
    match = NUMBER.match(text.strip())
    if not match:
        raise CouplingError(f"not a SPICE number: {text!r}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def pair(first: str, second: str) -> tuple[str, str]:
    return tuple(sorted((first.upper(), second.upper())))


def add(couplings: Couplings, first: str, second: str, farads: float) -> None:
    # a net merged with its partner (substrate into VSS) leaves no coupling
    if first.upper() == second.upper():
        return
    key = pair(first, second)
    couplings[key] = couplings.get(key, 0.0) + farads


def nets(couplings: Couplings) -> set[str]:
    return {name for key in couplings for name in key}


def between(couplings: Couplings, first: str, second: str) -> float:
    return couplings.get(pair(first, second), 0.0)


def total(couplings: Couplings, net: str) -> float:
    return sum(value for key, value in couplings.items() if net.upper() in key)


# Magic's extraction

def read_magic(path: Path) -> Couplings:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CouplingError(f"cannot read Magic's extraction: {error}") from error

    couplings: Couplings = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("cw"):
            continue
        if len(fields) != 4:
            raise CouplingError(f"{path}:{number}: unreadable wiring capacitor: {line.strip()}")
        farads = spice_number(fields[3])
        if farads < 0:
            raise CouplingError(f"{path}:{number}: negative capacitance: {line.strip()}")
        add(couplings, fields[1], fields[2], farads)

    if not couplings:
        raise CouplingError(f"{path}: no wiring capacitors (Cw lines)")
    return couplings


# pairs and limits

def complement_pairs(names) -> list[tuple[str, str]]:
    upper = {name.upper() for name in names}
    return sorted((name, f"{name}_N") for name in upper if f"{name}_N" in upper)


def schematic_nets(path: Path) -> set[str]:
    """Net names of a schematic netlist from xschem (device terminals and subcircuit ports)."""
    found = set()
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", "+")):
            continue
        if fields[0].lower() == ".subckt":
            found.update(fields[2:])
        elif fields[0][0].upper() == "M":
            found.update(fields[1:5])
    return {name.upper() for name in found}


def mismatch_limit(cell: str, path: Path = LIMITS) -> float:
    """The deck's capacitance limit of a cell, as a fraction of the larger total."""
    try:
        specs = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CouplingError(f"cannot read the limits: {error}") from error
    for spec in specs:
        if spec.get("cell") == cell and spec.get("figure", "").endswith(".cap_mismatch_pct"):
            return float(spec["max"]) / 100
    raise CouplingError(f"no capacitance mismatch limit for {cell} in {path}")


# agreement of two extractors

@dataclass
class Difference:
    value: float
    half_limit: float

    @property
    def past_half_limit(self) -> bool:
        return abs(self.value) > self.half_limit


@dataclass
class Conflict:
    net: str
    complement: str
    other: str
    first: Difference
    second: Difference

    def __str__(self):
        return (f"{self.net}/{self.complement} to {self.other}: "
                f"{self.first.value * 1e18:+.2f} aF against {self.second.value * 1e18:+.2f} aF "
                f"(half-limits {self.first.half_limit * 1e18:.2f} and {self.second.half_limit * 1e18:.2f} aF)")


def difference(couplings: Couplings, net: str, complement: str, other: str,
               limit: float) -> Difference:
    larger = max(total(couplings, net), total(couplings, complement))
    value = between(couplings, net, other) - between(couplings, complement, other)
    return Difference(value, limit * larger / 2)


def sense_conflicts(first: Couplings, second: Couplings, net: str, complement: str,
                    limit: float) -> list[Conflict]:
    """Lines where both extractors see a difference past half the limit, with opposite signs."""
    net, complement = net.upper(), complement.upper()
    others = sorted((nets(first) | nets(second)) - {net, complement})
    conflicts = []
    for other in others:
        one = difference(first, net, complement, other, limit)
        two = difference(second, net, complement, other, limit)
        if one.past_half_limit and two.past_half_limit and (one.value > 0) != (two.value > 0):
            conflicts.append(Conflict(net, complement, other, one, two))
    return conflicts
