"""Vector-by-vector capacitance balance of a CSSAL cell's extracted netlist.

For every legal input vector the dual-rail nodes split into the rising set (the
rising output rail and every node joined to it in hold) and the falling set
(the rest). Each set's total capacitance and its coupling to every line that
moves while the rising set is high must be the same for every vector.
"""

import argparse
import ast
import operator
import re
import sys
from collections import deque
from collections.abc import Iterable, Sequence
from dataclasses import dataclass, field
from pathlib import Path

from obrail import networks
from obrail.function import CELLS, input_vectors, logical_lines
from obrail.ngspice import KIT, pdk_root

LIMIT = 0.01
CORNER = "tt"

MODELS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
PARAMETER_FILE = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
CORNER_FILE = "libs.tech/ngspice/models/cornerMOSlv.lib"
JUNCTION_KEYS = ("cjorbot", "cjorsti", "cjorgat", "wot", "swjuncap", "swjunasym")

CONTROL_LINES = {"VPC": ("VPC", "P"), "EVAL": ("EVAL",), "CX": ("CX",), "DISCHG": ("DISCHG",)}
SETS = ("rising", "falling")


class CapacitanceError(ValueError):
    pass


# kit junction parameters

@dataclass(frozen=True)
class Junction:
    """Zero-bias JUNCAP2 capacitances of one model at its reference temperature TRJ."""
    model: str
    bottom: float
    sti: float
    gate: float
    width_offset: float

    def capacitance(self, area: float, perimeter: float, width: float,
                    fingers: int = 1, multiplier: int = 1) -> float:
        # With SWJUNCAP = 3 the PSP model takes PS and PD as the whole perimeter
        # of the diffusion, gate edge included, and splits it per finger into
        # STI edge PS/NF - WE and gate edge WE, where WE = W/NF - 2 WOT.
        edge = width / fingers - 2 * self.width_offset
        sti = max(perimeter / fingers - edge, 0.0)
        return multiplier * fingers * (self.bottom * area / fingers + self.sti * sti + self.gate * edge)


_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text: str, parameters: dict[str, float]) -> float:
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in parameters:
            return parameters[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise CapacitanceError(f"cannot evaluate {text!r}")

    try:
        return walk(ast.parse(text.strip().strip("'\""), mode="eval"))
    except SyntaxError:
        raise CapacitanceError(f"cannot evaluate {text!r}") from None


ASSIGNMENT = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s']+)")


def corner_parameters(path: Path, corner: str) -> dict[str, float]:
    found: dict[str, float] = {}
    inside = False
    for line in logical_lines(path.read_text()):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".lib" and len(fields) == 2:
            inside = fields[1].lower() == f"mos_{corner}"
        elif keyword == ".endl" and inside:
            return found
        elif keyword == ".param" and inside:
            for name, text in ASSIGNMENT.findall(line):
                found[name.lower()] = evaluate(text, found)
    raise CapacitanceError(f"{path}: no .LIB mos_{corner}")


def model_card(path: Path, model: str) -> dict[str, str]:
    for line in logical_lines(path.read_text()):
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".model" and fields[1].lower() == model:
            return {name.lower(): text for name, text in ASSIGNMENT.findall(line)}
    raise CapacitanceError(f"{path}: no .model {model}")


def junctions(root: Path | None = None, corner: str = CORNER) -> dict[str, Junction]:
    kit = Path(root or pdk_root()) / KIT
    parameter_file, corner_file = kit / PARAMETER_FILE, kit / CORNER_FILE
    for path in (parameter_file, corner_file):
        if not path.is_file():
            raise CapacitanceError(f"{path}: kit model file not found")
    corner_values = corner_parameters(corner_file, corner)

    found = {}
    for model, card_name in MODELS.items():
        card = model_card(parameter_file, card_name)
        missing = [key for key in JUNCTION_KEYS if key not in card]
        if missing:
            raise CapacitanceError(f"{parameter_file}: {card_name} has no {' '.join(missing)}")
        values = {key: evaluate(card[key], corner_values) for key in JUNCTION_KEYS}

        # the gate-edge split above and the drain sharing the source values
        # hold only for these switches
        if values["swjuncap"] != 3 or values["swjunasym"] != 0:
            raise CapacitanceError(f"{card_name}: swjuncap={values['swjuncap']:g} swjunasym={values['swjunasym']:g}, "
                                   "expected 3 and 0")
        found[model] = Junction(model, values["cjorbot"], values["cjorsti"], values["cjorgat"], values["wot"])
    return found


# extracted netlist

@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float
    drain_area: float
    source_area: float
    drain_perimeter: float
    source_perimeter: float
    fingers: int = 1
    multiplier: int = 1


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    value: float
    junction: bool = False


@dataclass
class Netlist:
    path: Path
    cell: str
    ports: list[str]
    transistors: list[Transistor]
    capacitors: list[Capacitor]

    @property
    def nets(self) -> set[str]:
        nets = set(self.ports)
        for device in self.transistors:
            nets |= {device.drain, device.gate, device.source, device.bulk}
        for capacitor in self.capacitors:
            nets |= {capacitor.first, capacitor.second}
        return nets


def read_transistor(fields: list[str], where: str) -> Transistor:
    if len(fields) < 6:
        raise CapacitanceError(f"{where}: cannot read device line: {' '.join(fields)}")
    name, drain, gate, source, bulk, model = fields[:6]
    if model.lower() not in MODELS:
        raise CapacitanceError(f"{where}: {name} has unknown model {model}")

    parameters = {}
    for text in fields[6:]:
        key, equals, number = text.partition("=")
        if not equals:
            raise CapacitanceError(f"{where}: cannot read {text!r} of {name}")
        try:
            parameters[key.lower()] = networks.value(number)
        except ValueError:
            raise CapacitanceError(f"{where}: cannot read {text} of {name}") from None
    missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in parameters]
    if missing:
        raise CapacitanceError(f"{where}: {name} has no {' '.join(f'{key}=' for key in missing)}")
    counts = {}
    for key in ("ng", "m"):
        number = parameters.get(key, 1.0)
        if number != int(number) or number < 1:
            raise CapacitanceError(f"{where}: {name} has {key}={number:g}")
        counts[key] = int(number)

    return Transistor(name=name, drain=drain.upper(), gate=gate.upper(), source=source.upper(), bulk=bulk.upper(),
                      model=model.lower(), width=parameters["w"], length=parameters["l"],
                      drain_area=parameters["ad"], source_area=parameters["as"],
                      drain_perimeter=parameters["pd"], source_perimeter=parameters["ps"],
                      fingers=counts["ng"], multiplier=counts["m"])


def read_capacitor(fields: list[str], where: str) -> Capacitor:
    if len(fields) != 4:
        raise CapacitanceError(f"{where}: cannot read capacitor line: {' '.join(fields)}")
    name, first, second, text = fields
    try:
        value = networks.value(text)
    except ValueError:
        raise CapacitanceError(f"{where}: cannot read the value {text} of {name}") from None
    if value < 0:
        raise CapacitanceError(f"{where}: {name} is negative")
    return Capacitor(name, first.upper(), second.upper(), value)


def read_netlist(path: Path, cell: str) -> Netlist:
    path = Path(path)
    if not path.is_file():
        raise CapacitanceError(f"{path}: netlist not found")

    ports: list[str] | None = None
    transistors: list[Transistor] = []
    capacitors: list[Capacitor] = []
    for number, line in enumerate(logical_lines(path.read_text()), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        where = f"{path}:{number}"

        if ports is None:
            if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
                ports = [field.upper() for field in fields[2:] if "=" not in field]
            continue
        if keyword == ".ends":
            break
        if keyword[0] in "xm":
            transistors.append(read_transistor(fields, where))
        elif keyword[0] == "c":
            capacitors.append(read_capacitor(fields, where))
        else:
            raise CapacitanceError(f"{where}: cannot read line in {cell}: {line.strip()}")
    else:
        if ports is None:
            raise CapacitanceError(f"{path}: no .subckt {cell}")
        raise CapacitanceError(f"{path}: .subckt {cell} has no .ends")
    return Netlist(path, cell, ports, transistors, capacitors)


def schematic_nets(path: Path, cell: str) -> set[str]:
    try:
        devices = networks.read_cell(path, cell)
    except networks.NetworkError as error:
        raise CapacitanceError(str(error)) from None
    header = next(line.split() for line in logical_lines(Path(path).read_text())
                  if line.lower().startswith(".subckt ") and line.split()[1].lower() == cell.lower())
    nets = {field.upper() for field in header[2:] if "=" not in field}
    for device in devices:
        nets |= {device.drain, device.gate, device.source}
    return nets


def junction_capacitors(netlist: Netlist, kit: dict[str, Junction]) -> list[Capacitor]:
    """Each drain and source junction as a capacitor to the device's bulk (VSS for NMOS, the n-well VPC for PMOS)."""
    found = []
    for device in netlist.transistors:
        junction = kit[device.model]
        for end, net, area, perimeter in (("d", device.drain, device.drain_area, device.drain_perimeter),
                                          ("s", device.source, device.source_area, device.source_perimeter)):
            if net == device.bulk:
                continue
            value = junction.capacitance(area, perimeter, device.width, device.fingers, device.multiplier)
            found.append(Capacitor(f"{device.name}:{end}", net, device.bulk, value, junction=True))
    return found


# rising and falling sets

def as_network_device(device: Transistor) -> networks.Device:
    return networks.Device(name=device.name, drain=device.drain, gate=device.gate, source=device.source,
                           model=device.model, width=round(device.width * 1e6, 6),
                           length=round(device.length * 1e6, 6), fingers=device.fingers,
                           multiplier=device.multiplier)


@dataclass
class Sums:
    nets: tuple[str, ...]
    total: float
    junction: float
    lines: dict[str, float]


@dataclass(frozen=True)
class Spread:
    set: str
    sum: str
    largest: tuple[int, ...]
    largest_value: float
    smallest: tuple[int, ...]
    smallest_value: float
    reference: float

    @property
    def spread(self) -> float:
        return self.largest_value - self.smallest_value

    @property
    def limit(self) -> float:
        return LIMIT * self.reference

    @property
    def percent(self) -> float:
        return 100 * self.spread / self.reference

    @property
    def passed(self) -> bool:
        return self.spread <= self.limit


@dataclass
class Result:
    cell: str
    inputs: tuple[str, ...]
    vectors: list[tuple[int, ...]]
    sums: dict[str, list[Sums]]
    spreads: list[Spread] = field(default_factory=list)

    @property
    def misses(self) -> list[Spread]:
        return [spread for spread in self.spreads if not spread.passed]

    @property
    def passed(self) -> bool:
        return not self.misses

    @property
    def cap_mismatch_pct(self) -> float:
        return max(spread.percent for spread in self.spreads)


def line_names(inputs: Sequence[str]) -> list[str]:
    return [*CONTROL_LINES, *inputs]


def line_nets(inputs: Sequence[str], vector: Sequence[int]) -> dict[str, tuple[str, ...]]:
    nets = dict(CONTROL_LINES)
    for name, bit in zip(inputs, vector):
        nets[name] = (name if bit else name + "_N",)
    return nets


def rising_set(network: Sequence[networks.Device], passes: Sequence[Transistor], on: dict[str, bool],
               rail: str) -> set[str]:
    neighbours: dict[str, set[str]] = {}
    joins = [(device.drain, device.source) for device in network if on[device.name]]
    joins += [(device.drain, device.source) for device in passes]
    for first, second in joins:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)

    found, queue = {rail}, deque([rail])
    while queue:
        for net in neighbours.get(queue.popleft(), ()):
            if net not in found:
                found.add(net)
                queue.append(net)
    return found


def set_sums(nets: set[str], capacitors: Iterable[Capacitor], lines: dict[str, tuple[str, ...]]) -> Sums:
    total = junction = 0.0
    coupling = dict.fromkeys(lines, 0.0)
    owner = {net: name for name, members in lines.items() for net in members}
    for capacitor in capacitors:
        inside = (capacitor.first in nets, capacitor.second in nets)
        if inside[0] == inside[1]:
            continue
        other = capacitor.second if inside[0] else capacitor.first
        total += capacitor.value
        if capacitor.junction:
            junction += capacitor.value
        if other in owner:
            coupling[owner[other]] += capacitor.value
    return Sums(tuple(sorted(nets)), total, junction, coupling)


def spread_of(set_name: str, sum_name: str, vectors: Sequence[tuple[int, ...]], values: Sequence[float],
              reference: float) -> Spread:
    # max() and min() keep the first of equal values, so ties name the earliest vector
    largest = max(range(len(values)), key=lambda index: values[index])
    smallest = min(range(len(values)), key=lambda index: values[index])
    return Spread(set_name, sum_name, vectors[largest], values[largest], vectors[smallest], values[smallest],
                  reference)


def compare(netlist: Path, schematic: Path, cell: str, kit: dict[str, Junction] | None = None) -> Result:
    if cell not in CELLS:
        raise CapacitanceError(f"unknown cell {cell}, expected one of {', '.join(CELLS)}")
    inputs, function = CELLS[cell]
    extracted = read_netlist(netlist, cell)

    missing = sorted(schematic_nets(schematic, cell) - extracted.nets)
    if missing:
        raise CapacitanceError(f"{netlist}: schematic nets {' '.join(missing)} of {cell} are not in the netlist")

    kit = kit or junctions()
    capacitors = [capacitor for capacitor in extracted.capacitors if capacitor.first != capacitor.second]
    capacitors += junction_capacitors(extracted, kit)

    # network devices as the symmetry check selects them, and the CX pass pair
    try:
        network = networks.network_of([as_network_device(device) for device in extracted.transistors],
                                      f"{netlist} {cell}")
    except networks.NetworkError as error:
        raise CapacitanceError(str(error)) from None
    passes = [device for device in extracted.transistors if device.gate == "CX"]
    if len(passes) != 2:
        raise CapacitanceError(f"{netlist}: {cell} has {len(passes)} CX devices, expected 2")
    dual_rail = {"Y", "Y_N"} | {net for device in network for net in (device.drain, device.source)}
    dual_rail |= {net for device in passes for net in (device.drain, device.source)}

    vectors = input_vectors(cell)
    sums: dict[str, list[Sums]] = {name: [] for name in SETS}
    for vector in vectors:
        levels = networks.gate_levels(inputs, vector)
        unknown = sorted({device.gate for device in network} - levels.keys())
        if unknown:
            raise CapacitanceError(f"{netlist}: network gates {' '.join(unknown)} are not input rails")
        on = {device.name: levels[device.gate] for device in network}
        rail, other = ("Y", "Y_N") if function(*vector) else ("Y_N", "Y")
        rising = rising_set(network, passes, on, rail)
        if other in rising:
            raise CapacitanceError(f"{netlist}: for {networks.vector_text(inputs, vector)} the rising set "
                                   f"{' '.join(sorted(rising))} reaches {other}")
        lines = line_nets(inputs, vector)
        sums["rising"].append(set_sums(rising, capacitors, lines))
        sums["falling"].append(set_sums(dual_rail - rising, capacitors, lines))

    result = Result(cell, inputs, vectors, sums)
    for set_name in SETS:
        totals = [entry.total for entry in sums[set_name]]
        reference = max(totals)
        if reference <= 0:
            raise CapacitanceError(f"{netlist}: the {set_name} set of {cell} has no capacitance")
        result.spreads.append(spread_of(set_name, "total", vectors, totals, reference))
        for line in line_names(inputs):
            values = [entry.lines[line] for entry in sums[set_name]]
            result.spreads.append(spread_of(set_name, line, vectors, values, reference))
    return result


# report

def sum_text(result: Result, name: str) -> str:
    return f"active {name}" if name in result.inputs else name


def vector_bits(vector: Sequence[int]) -> str:
    return "".join(map(str, vector))


def attofarads(value: float) -> str:
    return f"{value * 1e18:.2f}"


def miss_text(result: Result, spread: Spread) -> str:
    return (f"{result.cell}: {spread.set} set, {sum_text(result, spread.sum)}: "
            f"{attofarads(spread.largest_value)} aF at {vector_bits(spread.largest)} against "
            f"{attofarads(spread.smallest_value)} aF at {vector_bits(spread.smallest)}, "
            f"spread {attofarads(spread.spread)} aF over a limit of {attofarads(spread.limit)} aF "
            f"({spread.percent:.2f}% of {attofarads(spread.reference)} aF)")


def report_lines(result: Result, largest: int | None = None) -> list[str]:
    inputs = "".join(result.inputs)
    lines = [f"{result.cell}: cap_mismatch_pct {result.cap_mismatch_pct:.2f} (limit {100 * LIMIT:g})",
             f"{'set':<8} {'sum':<10} {'largest (aF) at':>17} {'smallest (aF) at':>18} "
             f"{'spread (aF)':>11} {'limit (aF)':>10} {'%':>6}"]
    ordered = sorted(result.spreads, key=lambda spread: -spread.percent)
    for spread in ordered[:largest]:
        lines.append(f"{spread.set:<8} {sum_text(result, spread.sum):<10} "
                     f"{attofarads(spread.largest_value):>10} {vector_bits(spread.largest):>6} "
                     f"{attofarads(spread.smallest_value):>11} {vector_bits(spread.smallest):>6} "
                     f"{attofarads(spread.spread):>11} {attofarads(spread.limit):>10} {spread.percent:>6.2f}")

    names = line_names(result.inputs)
    for set_name in SETS:
        lines.append(f"{set_name + ' set (aF)':<16}{inputs:>4} {'total':>8} {'junction':>8} "
                     + " ".join(f"{name:>8}" for name in names) + "  nets")
        for vector, entry in zip(result.vectors, result.sums[set_name]):
            values = " ".join(f"{attofarads(entry.lines[name]):>8}" for name in names)
            lines.append(f"{'':<16}{vector_bits(vector):>4} {attofarads(entry.total):>8} "
                         f"{attofarads(entry.junction):>8} {values}  {' '.join(entry.nets)}")

    for spread in result.misses:
        lines.append("MISS " + miss_text(result, spread))
    lines.append(f"{result.cell}: {'PASS' if result.passed else 'FAIL'}")
    return lines


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m obrail.capacitance",
                                     description="Compare a CSSAL cell's rising and falling capacitance over its input vectors.")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("netlist", type=Path, help="extracted netlist with wiring capacitors and ad, as, pd, ps")
    parser.add_argument("--schematic", type=Path, help="xschem netlist (default netlist/CELL.spice)")
    arguments = parser.parse_args(argv)

    schematic = arguments.schematic or Path("netlist") / f"{arguments.cell}.spice"
    try:
        result = compare(arguments.netlist, schematic, arguments.cell)
    except CapacitanceError as error:
        print(f"{arguments.cell}: cannot check: {error}", file=sys.stderr)
        return 2
    print("\n".join(report_lines(result)))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
