"""Balance rule of CSSAL evaluation networks, as the checks apply it.

The check reads the network of a cell from its netlist and, for every input
vector, compares the conducting path from the falling rail to X and the device
terminals on the rising side, as graphs, with those of the other vectors.
The design-time search for balanced networks is in obrail.search.
"""

import argparse
import itertools
import re
import sys
from collections import Counter
from collections.abc import Callable, Iterable, Sequence
from dataclasses import dataclass, field
from pathlib import Path

import networkx as nx

from obrail.function import CELLS, logical_lines

MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
OUTPUT_NETS = {"Y", "Y_N", "P", "VPC", "VSS"}
RAILS = ("NY", "NY_N")
FIXED_GATES = {"EVAL": True, "VSS": False}

CRITERIA = {
    1: "function",
    2: "falling path",
    3: "rising capacitance",
    4: "input load",
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


class NetworkError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    model: str
    width: float
    length: float
    fingers: int = 1
    multiplier: int = 1

    @property
    def kind(self) -> str:
        return MODELS[self.model]

    @property
    def size(self) -> tuple:
        return (self.model, self.width, self.length, self.fingers, self.multiplier)

    def card(self) -> str:
        return (f"{self.name} {self.drain} {self.gate} {self.source} VSS {self.model} "
                f"w={self.width:g}u l={self.length:g}u ng={self.fingers} m={self.multiplier}")


def size_text(size: tuple) -> str:
    model, width, length, fingers, multiplier = size
    text = f"{model} w={width:g}u l={length:g}u"
    if fingers != 1:
        text += f" ng={fingers}"
    if multiplier != 1:
        text += f" m={multiplier}"
    return text


# netlist

def value(text: str) -> float:
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SUFFIXES.get(suffix, 1.0)


def parse_device(line: str, where: str) -> Device:
    fields = line.split()
    if len(fields) < 6:
        raise NetworkError(f"{where}: cannot read device line: {line.strip()}")
    name, drain, gate, source, _, model = fields[:6]
    if model.lower() not in MODELS:
        raise NetworkError(f"{where}: {name} has unknown device model {model}")

    parameters = {}
    for field_text in fields[6:]:
        key, equals, text = field_text.partition("=")
        if not equals or not key:
            raise NetworkError(f"{where}: cannot read parameter {field_text!r} of {name}")
        try:
            parameters[key.lower()] = value(text)
        except ValueError:
            raise NetworkError(f"{where}: cannot read {key}={text} of {name}") from None
    for key in ("w", "l"):
        if key not in parameters:
            raise NetworkError(f"{where}: {name} has no {key}=")

    counts = {}
    for key in ("ng", "m"):
        number = parameters.get(key, 1.0)
        if number != int(number) or number < 1:
            raise NetworkError(f"{where}: {name} has {key}={number:g}")
        counts[key] = int(number)

    # Nets are compared in upper case because Magic writes internal nets in lower case.
    return Device(name=name, drain=drain.upper(), gate=gate.upper(), source=source.upper(),
                  model=model.lower(),
                  width=round(parameters["w"] * 1e6, 6), length=round(parameters["l"] * 1e6, 6),
                  fingers=counts["ng"], multiplier=counts["m"])


def read_cell(netlist: Path, cell: str) -> list[Device]:
    netlist = Path(netlist)
    if not netlist.is_file():
        raise NetworkError(f"{netlist}: netlist not found")

    inside = False
    devices: list[Device] = []
    for number, line in enumerate(logical_lines(netlist.read_text()), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        where = f"{netlist}:{number}"

        if not inside:
            inside = keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower()
            continue
        if keyword == ".ends":
            break
        # only MOS cards are expected in an LVS netlist, so anything else stops the check
        if keyword[0] != "m":
            raise NetworkError(f"{where}: cannot read line in {cell}: {line.strip()}")
        devices.append(parse_device(line, where))
    else:
        if not inside:
            raise NetworkError(f"{netlist}: no .subckt {cell}")
        raise NetworkError(f"{netlist}: .subckt {cell} has no .ends")

    names = Counter(device.name.upper() for device in devices)
    twice = sorted(name for name, count in names.items() if count > 1)
    if twice:
        raise NetworkError(f"{netlist}: device {' '.join(twice)} appears twice in {cell}")
    return devices


def network_of(devices: Iterable[Device], where: str = "netlist") -> list[Device]:
    """Network devices: NMOS with neither drain nor source on the output stage or VSS."""
    network = []
    for device in devices:
        if device.drain in OUTPUT_NETS or device.source in OUTPUT_NETS:
            continue
        if device.kind != "nmos":
            raise NetworkError(f"{where}: {device.name} is a {device.kind} inside the network")
        network.append(device)

    nets = {net for device in network for net in (device.drain, device.source)}
    missing = [net for net in (*RAILS, "X") if net not in nets]
    if missing:
        raise NetworkError(f"{where}: network has no net {' '.join(missing)}")
    return network


def read_network(netlist: Path, cell: str) -> list[Device]:
    return network_of(read_cell(netlist, cell), f"{netlist} {cell}")


# balance check

@dataclass
class View:
    vector: tuple[int, ...]
    value: int
    falling: str
    rising: str
    paths: list[list[str]]
    rising_nets: list[str]
    terminals: list[tuple[Device, str, bool]]
    path_graph: nx.Graph
    rising_graph: nx.Graph


@dataclass
class Miss:
    criterion: int
    vector: tuple[int, ...] | None
    text: str


@dataclass
class Verdict:
    inputs: tuple[str, ...]
    devices: list[Device]
    views: list[View]
    misses: list[Miss] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.misses

    def failed(self, criterion: int) -> list[Miss]:
        return [miss for miss in self.misses if miss.criterion == criterion]


def vector_text(inputs: Sequence[str], vector: Sequence[int]) -> str:
    return " ".join(f"{name}={bit}" for name, bit in zip(inputs, vector))


def gate_levels(inputs: Sequence[str], vector: Sequence[int]) -> dict[str, bool]:
    levels = dict(FIXED_GATES)
    for name, bit in zip(inputs, vector):
        levels[name] = bool(bit)
        levels[name + "_N"] = not bit
    return levels


def role(net: str, falling: str, rising: str) -> str:
    if net == falling:
        return "falling rail"
    if net == rising:
        return "rising rail"
    if net == "X":
        return "X"
    return "internal"


def conduction(devices: Sequence[Device], on: dict[str, bool]) -> nx.Graph:
    graph = nx.Graph()
    graph.add_nodes_from(("net", net) for net in (*RAILS, "X"))
    for device in devices:
        graph.add_node(("net", device.drain))
        graph.add_node(("net", device.source))
        if on[device.name] and device.drain != device.source:
            graph.add_edge(("net", device.drain), ("device", device.name))
            graph.add_edge(("device", device.name), ("net", device.source))
    return graph


def falling_path(devices: Sequence[Device], conducting: nx.Graph, falling: str, rising: str) -> nx.Graph:
    """Every net and device on some simple path from the falling rail to X."""
    start, end = ("net", falling), ("net", "X")
    path = nx.Graph()
    if not nx.has_path(conducting, start, end):
        return path

    # An edge lies on a simple start-end path exactly when it shares a
    # biconnected component with an added start-end edge.
    closed = conducting.copy()
    closed.add_edge(start, end)
    for edges in nx.biconnected_component_edges(closed):
        if any({first, second} == {start, end} for first, second in edges):
            path.add_edges_from(edge for edge in edges if {edge[0], edge[1]} != {start, end})
            break

    by_name = {device.name: device for device in devices}
    for node in path:
        kind, name = node
        if kind == "net":
            path.nodes[node]["label"] = ("net", role(name, falling, rising))
        else:
            path.nodes[node]["label"] = ("device", *by_name[name].size)
    return path


def rising_side(devices: Sequence[Device], on: dict[str, bool], nets: set[str],
                falling: str, rising: str) -> tuple[nx.Graph, list[tuple[Device, str, bool]]]:
    """Rising nets with every device terminal on them; an on device also joins its two terminals."""
    graph = nx.Graph()
    for net in nets:
        graph.add_node(("net", net), label=("net", role(net, falling, rising)))

    terminals = []
    for device in devices:
        kept = []
        for end, net in (("d", device.drain), ("s", device.source)):
            if net not in nets:
                continue
            node = ("terminal", device.name, end)
            graph.add_node(node, label=("terminal", *device.size, on[device.name]))
            graph.add_edge(node, ("net", net))
            terminals.append((device, net, on[device.name]))
            kept.append(node)
        if on[device.name] and len(kept) == 2:
            graph.add_edge(*kept)
    return graph, terminals


def view(devices: Sequence[Device], inputs: Sequence[str], vector: tuple[int, ...], result: int) -> View:
    levels = gate_levels(inputs, vector)
    on = {device.name: levels[device.gate] for device in devices}
    falling, rising = ("NY_N", "NY") if result else ("NY", "NY_N")

    conducting = conduction(devices, on)
    path = falling_path(devices, conducting, falling, rising)
    paths = []
    if path:
        for route in nx.all_simple_paths(path, ("net", falling), ("net", "X")):
            paths.append([name for _, name in route])

    nets = {name for kind, name in nx.node_connected_component(conducting, ("net", rising)) if kind == "net"}
    graph, terminals = rising_side(devices, on, nets, falling, rising)
    return View(vector=vector, value=result, falling=falling, rising=rising, paths=sorted(paths),
                rising_nets=sorted(nets, key=lambda net: (net != rising, net)),
                terminals=terminals, path_graph=path, rising_graph=graph)


def same_graph(first: nx.Graph, second: nx.Graph) -> bool:
    if Counter(label for _, label in first.nodes(data="label")) != \
            Counter(label for _, label in second.nodes(data="label")):
        return False
    return nx.is_isomorphic(first, second, node_match=lambda one, two: one["label"] == two["label"])


def classes(graphs: Sequence[nx.Graph]) -> list[list[int]]:
    groups: list[list[int]] = []
    for index, graph in enumerate(graphs):
        for group in groups:
            if same_graph(graphs[group[0]], graph):
                group.append(index)
                break
        else:
            groups.append([index])
    return groups


def part_name(graph: nx.Graph, node: tuple) -> str:
    if node[0] == "terminal":
        net = next(name for kind, name in graph.neighbors(node) if kind == "net")
        state = "on" if graph.nodes[node]["label"][-1] else "off"
        return f"{node[1]} ({state}) on {net}"
    return node[1]


def extra_parts(graph: nx.Graph, reference: nx.Graph) -> list[str]:
    """Device or terminal nodes of graph whose removal leaves a graph that matches reference."""
    found = []
    for node in graph:
        if node[0] == "net":
            continue
        smaller = graph.copy()
        smaller.remove_node(node)
        if same_graph(smaller, reference):
            found.append(part_name(graph, node))
    return found


def part_text(label: tuple) -> str:
    if label[0] == "terminal":
        return f"{'on' if label[-1] else 'off'} terminals of {size_text(label[1:-1])}"
    return f"devices of {size_text(label[1:])}"


def difference(graph: nx.Graph, reference: nx.Graph, reference_name: str) -> str:
    parts = [node for node in graph if node[0] != "net"]
    reference_parts = [node for node in reference if node[0] != "net"]
    if len(parts) == len(reference_parts) + 1:
        extra = extra_parts(graph, reference)
        if extra:
            return f"unmatched {' or '.join(extra)}"
    if len(parts) + 1 == len(reference_parts):
        missing = extra_parts(reference, graph)
        if missing:
            return f"nothing here matches {' or '.join(missing)} at {reference_name}"

    here = Counter(graph.nodes[node]["label"] for node in parts)
    there = Counter(reference.nodes[node]["label"] for node in reference_parts)
    notes = [f"{part_text(label)}: {here[label]} against {there[label]}"
             for label in sorted(here.keys() | there.keys(), key=repr) if here[label] != there[label]]
    return ", ".join(notes) or "the same parts joined differently"


def compare(views: Sequence[View], graphs: Sequence[nx.Graph], criterion: int, inputs: Sequence[str],
            summary: Callable[[View], str]) -> list[Miss]:
    """Vectors outside the largest class of matching graphs; a tie goes to the class of the first vector."""
    groups = classes(graphs)
    reference = max(groups, key=len)
    anchor = views[reference[0]]
    anchor_name = vector_text(inputs, anchor.vector)
    tie = sum(len(group) == len(reference) for group in groups) > 1
    misses = []
    for group in groups:
        if group is reference:
            continue
        for index in group:
            text = (f"{summary(views[index])} does not match {summary(anchor)} at {anchor_name}"
                    f"{' (no majority, so the first vector is the reference)' if tie else ''}: "
                    f"{difference(graphs[index], graphs[reference[0]], anchor_name)}")
            misses.append(Miss(criterion, views[index].vector, text))
    return misses


def path_summary(view_: View) -> str:
    depths = sorted({(len(path) - 1) // 2 for path in view_.paths})
    if not depths:
        return "no falling path"
    return (f"falling path of depth {'/'.join(map(str, depths))} "
            f"({len(view_.paths)} path{'s' if len(view_.paths) != 1 else ''})")


def rising_summary(view_: View) -> str:
    return f"rising side with {terminal_count(len(view_.terminals))} on {' '.join(view_.rising_nets)}"


def terminal_count(count: int) -> str:
    return f"{count} terminal{'s' if count != 1 else ''}"


def function_misses(view_: View, devices: Sequence[Device], inputs: Sequence[str]) -> list[Miss]:
    levels = gate_levels(inputs, view_.vector)
    conducting = conduction(devices, {device.name: levels[device.gate] for device in devices})

    def route(start: str, end: str) -> str:
        nodes = nx.shortest_path(conducting, ("net", start), ("net", end))
        return " ".join(name for kind, name in nodes if kind == "device")

    misses = []
    if not view_.paths:
        misses.append(Miss(1, view_.vector, f"falling rail {view_.falling} does not reach X"))
    if nx.has_path(conducting, ("net", view_.rising), ("net", "X")):
        misses.append(Miss(1, view_.vector,
                           f"rising rail {view_.rising} reaches X through {route(view_.rising, 'X')}"))
    elif nx.has_path(conducting, ("net", "NY"), ("net", "NY_N")):
        misses.append(Miss(1, view_.vector, f"NY and NY_N are joined through {route('NY', 'NY_N')}"))
    return misses


def load_misses(devices: Sequence[Device], inputs: Sequence[str]) -> list[Miss]:
    misses = []
    for name in inputs:
        loads = {}
        for rail in (name, name + "_N"):
            driven = [device for device in devices if device.gate == rail]
            loads[rail] = (Counter(device.size for device in driven), driven)
        (true_sizes, true_devices), (complement_sizes, complement_devices) = loads.values()
        if true_sizes != complement_sizes:

            def listing(driven: list[Device]) -> str:
                return " ".join(device.name for device in driven) or "no device"

            sizes = sorted((true_sizes - complement_sizes) + (complement_sizes - true_sizes), key=repr)
            misses.append(Miss(4, None,
                               f"{name} drives {listing(true_devices)} and {name}_N drives "
                               f"{listing(complement_devices)} (unmatched: "
                               f"{', '.join(size_text(size) for size in sorted(set(sizes), key=repr))})"))
    return misses


def judge(devices: Sequence[Device], inputs: Sequence[str], function: Callable[..., int]) -> Verdict:
    devices = list(devices)
    known = gate_levels(inputs, [0] * len(inputs))
    for device in devices:
        if device.gate not in known:
            raise NetworkError(f"{device.name} has its gate on {device.gate}, "
                               f"which is no input rail, EVAL or VSS")

    vectors = list(itertools.product((0, 1), repeat=len(inputs)))
    views = [view(devices, inputs, vector, int(function(*vector))) for vector in vectors]
    verdict = Verdict(inputs=tuple(inputs), devices=devices, views=views)

    for view_ in views:
        verdict.misses += function_misses(view_, devices, inputs)
    verdict.misses += compare(views, [view_.path_graph for view_ in views], 2, inputs, path_summary)
    verdict.misses += compare(views, [view_.rising_graph for view_ in views], 3, inputs, rising_summary)
    verdict.misses += load_misses(devices, inputs)
    return verdict


def gate_of(devices: Sequence[Device]) -> dict[str, str]:
    return {device.name: device.gate for device in devices}


def report(verdict: Verdict) -> list[str]:
    gates = gate_of(verdict.devices)
    lines = []
    for view_ in verdict.views:
        head = f"{vector_text(verdict.inputs, view_.vector)}  Y={view_.value}"
        paths = []
        for path in view_.paths:
            steps = [part if index % 2 == 0 else f"{part}({gates[part]})" for index, part in enumerate(path)]
            paths.append(" ".join(steps))
        lines.append(f"{head}  falling {view_.falling}: {' | '.join(paths) or 'no path to X'}")

        grouped: dict[str, list[str]] = {}
        states: dict[str, bool] = {}
        for device, net, state in view_.terminals:
            grouped.setdefault(device.name, []).append(net)
            states[device.name] = state
        parts = [f"{name}({gates[name]}) {'on' if states[name] else 'off'} {','.join(nets)}"
                 for name, nets in grouped.items()]
        lines.append(f"{' ' * len(head)}  rising {' '.join(view_.rising_nets)}: "
                     f"{terminal_count(len(view_.terminals))}: {'; '.join(parts)}")

    if verdict.passed:
        lines.append("PASS")
        return lines
    for miss in verdict.misses:
        where = f" at {vector_text(verdict.inputs, miss.vector)}" if miss.vector is not None else ""
        lines.append(f"FAIL criterion {miss.criterion} ({CRITERIA[miss.criterion]}){where}: {miss.text}")
    lines.append("FAIL")
    return lines


def structure(devices: Iterable[Device]) -> nx.Graph:
    graph = nx.Graph()
    for device in devices:
        node = ("device", device.name)
        graph.add_node(node, label=("device", device.gate, *device.size))
        for net in (device.drain, device.source):
            graph.add_node(("net", net), label=("net", net if net in (*RAILS, "X") else "internal"))
            graph.add_edge(node, ("net", net))
    return graph


def same_network(first: Iterable[Device], second: Iterable[Device]) -> bool:
    """Equal up to the names of devices and internal nodes."""
    return same_graph(structure(first), structure(second))


def check(netlist: Path, cell: str) -> Verdict:
    if cell not in CELLS:
        raise NetworkError(f"unknown cell {cell}, expected one of {', '.join(CELLS)}")
    inputs, function = CELLS[cell]
    return judge(read_network(netlist, cell), inputs, function)


# command line

def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m obrail.networks",
                                     description="Check the evaluation network of a CSSAL cell netlist for balance.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("cell")
    arguments = parser.parse_args(argv)

    try:
        verdict = check(arguments.netlist, arguments.cell)
    except NetworkError as error:
        print(f"{arguments.cell}: cannot check: {error}", file=sys.stderr)
        return 2
    print(f"{arguments.cell}: {len(verdict.devices)} network devices from {arguments.netlist}")
    print("\n".join(report(verdict)))
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
