"""Branch symmetry of a CSSAL cell, on the netlist that the kit's LVS extracts from its layout.

The evaluation graphs of every legal vector (the conducting path from the
falling rail to X, and every device terminal on the rising side, off devices
included) must be isomorphic with roles, states, type, W and L matched, and
the output stage must map onto itself with Y and Y_N exchanged. The node
matches that the isomorphisms find are written out: a pair matched one to one
in every isomorphism must be declared by naming, X and X_N.
"""

import argparse
import os
import sys
from collections import Counter, defaultdict
from collections.abc import Sequence
from dataclasses import dataclass, field
from pathlib import Path

import networkx as nx
from networkx.algorithms import isomorphism

from obrail import capacitance, geometry, networks, paths
from obrail.function import CELLS, check_ports
from obrail.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
RAILS = ("Y", "Y_N")
# isomorphisms enumerated between two graphs before the matching is called undecided
BOUND = 20000


class SymmetryError(RuntimeError):
    pass


@dataclass
class Result:
    cell: str
    verdict: networks.Verdict
    latch: list[str]
    pairs: list[tuple[str, str]]
    classes: list[list[str]]
    undeclared: list[tuple[str, str]]
    misses: list[str] = field(default_factory=list)

    @property
    def unmatched(self) -> int:
        return len(self.misses)


# layout netlist

def layout_devices(lvsdb: Path, cell: str) -> list[networks.Device]:
    """The devices of cell in the lvsdb's layout netlist, on schematic net names."""
    try:
        read = geometry.lvs_names(lvsdb, cell)
    except geometry.GeometryError as error:
        raise SymmetryError(str(error)) from None
    names, device_names = read.nets, read.devices

    # the devices of the layout netlist itself; the xref's circuit objects do not keep them
    circuit = read.lvs.netlist().circuit_by_name(read.circuit)
    devices = []
    for device in circuit.each_device():
        model = device.device_class().name.lower()
        if model not in networks.MODELS:
            raise SymmetryError(f"{lvsdb}: device {device.expanded_name()} has unknown model {model}")
        terminals = {}
        for terminal in device.device_class().terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            if net is None or net.expanded_name() not in names:
                raise SymmetryError(f"{lvsdb}: terminal {terminal.name} of {device.expanded_name()} is on no named net")
            terminals[terminal.name] = names[net.expanded_name()]
        if not {"D", "G", "S"} <= set(terminals):
            raise SymmetryError(f"{lvsdb}: device {device.expanded_name()} lacks a terminal")
        devices.append(networks.Device(
            name=device_names.get(device.expanded_name(), device.expanded_name()),
            drain=terminals["D"], gate=terminals["G"], source=terminals["S"], model=model,
            width=round(device.parameter("W"), 6), length=round(device.parameter("L"), 6)))
    return devices


def same_devices(devices: Sequence[networks.Device], netlist: Path, cell: str) -> None:
    """The netlist with parasitics must hold the devices of the LVS layout netlist, size for size."""
    try:
        extracted = capacitance.read_netlist(netlist, cell)
    except capacitance.CapacitanceError as error:
        raise SymmetryError(str(error)) from None

    def sizes(items):
        return Counter((model, round(width, 3), round(length, 3)) for model, width, length in items)

    ours = sizes((device.model, device.width * device.multiplier, device.length) for device in devices)
    theirs = sizes((device.model, device.width * 1e6 * device.multiplier, device.length * 1e6)
                   for device in extracted.transistors)
    if ours != theirs:
        differ = sorted(((ours - theirs) + (theirs - ours)).elements())
        raise SymmetryError(f"{netlist}: its devices differ from the LVS layout netlist in {differ}")


# output stage

def latch_graph(devices: Sequence[networks.Device], network: Sequence[networks.Device]) -> nx.Graph:
    """Devices outside the network, with the rails and their NY nodes unnamed."""
    inside = {device.name for device in network}
    unnamed = {"Y": "rail", "Y_N": "rail", "NY": "network rail", "NY_N": "network rail"}
    graph = nx.Graph()
    for device in devices:
        if device.name in inside:
            continue
        node = ("device", device.name)
        graph.add_node(node, label=("device", *device.size))
        for role, net in (("gate", device.gate), ("channel", device.drain), ("channel", device.source)):
            graph.add_node(("net", net), label=("net", unnamed.get(net, net)))
            # a device with both channel ends on one net keeps one edge
            graph.add_edge(node, ("net", net), role=role)
    return graph


def latch_misses(devices: Sequence[networks.Device], network: Sequence[networks.Device]) -> list[str]:
    graph = latch_graph(devices, network)
    for rail in RAILS:
        if ("net", rail) not in graph:
            raise SymmetryError(f"the output stage has no net {rail}")
    matcher = isomorphism.GraphMatcher(graph, graph,
                                       node_match=lambda one, two: one["label"] == two["label"],
                                       edge_match=lambda one, two: one["role"] == two["role"])
    for count, mapping in enumerate(matcher.isomorphisms_iter()):
        if count >= BOUND:
            raise SymmetryError(f"more than {BOUND} automorphisms of the output stage, undecided")
        if mapping[("net", "Y")] == ("net", "Y_N") and mapping[("net", "Y_N")] == ("net", "Y"):
            return []

    def side(rail):
        touching = sorted({node[1] for node in graph.neighbors(("net", rail))})
        return ", ".join(f"{name} ({networks.size_text(graph.nodes[('device', name)]['label'][1:])})"
                         for name in touching)

    return [f"the output stage has no mirror that exchanges Y and Y_N: Y meets {side('Y')}; "
            f"Y_N meets {side('Y_N')}"]


# node matches

def net_mappings(first: nx.Graph, second: nx.Graph):
    matcher = isomorphism.GraphMatcher(first, second, node_match=lambda one, two: one["label"] == two["label"])
    for count, mapping in enumerate(matcher.isomorphisms_iter()):
        if count >= BOUND:
            raise SymmetryError(f"more than {BOUND} isomorphisms between two evaluation graphs, undecided")
        yield {node[1]: image[1] for node, image in mapping.items() if node[0] == "net"}


def matches(views: Sequence) -> tuple[list[tuple[str, str]], list[list[str]]]:
    """Pairs of nets that every isomorphism maps one to one, and the other classes."""
    partners: dict[str, set[str]] = defaultdict(set)
    for index, first in enumerate(views):
        for second in views[index + 1:]:
            for kind in ("rising_graph", "path_graph"):
                one, two = getattr(first, kind), getattr(second, kind)
                if not networks.same_graph(one, two):
                    continue
                for mapping in net_mappings(one, two):
                    for net, image in mapping.items():
                        if net != image:
                            partners[net].add(image)
                            partners[image].add(net)

    pairs, classes, seen = [], [], set()
    graph = nx.Graph()
    for net, others in partners.items():
        for other in others:
            graph.add_edge(net, other)
    for component in nx.connected_components(graph):
        members = sorted(component)
        if len(members) == 2 and all(len(partners[member]) == 1 for member in members):
            pairs.append(tuple(members))
        else:
            classes.append(members)
        seen |= component
    return sorted(pairs), sorted(classes)


def declared(pair: tuple[str, str]) -> bool:
    first, second = (name.upper() for name in pair)
    return first + "_N" == second or second + "_N" == first


# the check

def check(devices: Sequence[networks.Device], cell: str) -> Result:
    if cell not in CELLS:
        raise SymmetryError(f"unknown cell {cell}, expected one of {', '.join(CELLS)}")
    inputs, function = CELLS[cell]
    network = networks.network_of(devices, cell)
    verdict = networks.judge(network, inputs, function)
    latch = latch_misses(devices, network)
    pairs, classes = matches(verdict.views)
    undeclared = [pair for pair in pairs if not declared(pair)]

    result = Result(cell=cell, verdict=verdict, latch=latch, pairs=pairs, classes=classes, undeclared=undeclared)
    for miss in verdict.misses:
        where = f" at {networks.vector_text(inputs, miss.vector)}" if miss.vector is not None else ""
        result.misses.append(f"{networks.CRITERIA[miss.criterion]}{where}: {miss.text}")
    result.misses += latch
    result.misses += [f"{first} and {second} match one to one but are not named as a pair"
                      for first, second in undeclared]
    return result


def report_lines(result: Result) -> list[str]:
    lines = [f"Branch symmetry of {result.cell}", "", "Evaluation graphs", ""]
    lines += [line for line in networks.report(result.verdict) if line not in ("PASS", "FAIL")
              and not line.startswith("FAIL ")]
    lines += ["", "Output stage: " + ("mirror with Y and Y_N exchanged" if not result.latch else "MISS"), "",
              "Nets matched one to one"]
    for first, second in result.pairs:
        lines.append(f"  {first} / {second}  {'named' if declared((first, second)) else 'MISS, not named'}")
    lines.append("Classes for the vector-by-vector comparison")
    lines += [f"  {' '.join(members)}" for members in result.classes] or ["  none"]
    lines += ["", f"unmatched = {result.unmatched}"]
    lines += [f"MISS {miss}" for miss in result.misses]
    return lines


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m obrail.symmetry",
                                     description="Check the branch symmetry of a cell's layout netlist.")
    parser.add_argument("cell")
    parser.add_argument("--gds", type=Path, help="default: build/gds/CELL.gds")
    parser.add_argument("--schematic", type=Path, help="default: netlist/CELL.spice")
    parser.add_argument("--netlist", type=Path,
                        help="netlist with parasitics; default: $SIGNOFF_NETLIST, else build/extracted/CELL.spice")
    parser.add_argument("--report", type=Path,
                        help="default: $SIGNOFF_DIR/CELL_symmetry.txt, else build/symmetry/CELL.txt")
    arguments = parser.parse_args(argv)

    cell = arguments.cell
    gds = arguments.gds or ROOT / "build" / "gds" / f"{cell}.gds"
    schematic = arguments.schematic or ROOT / "netlist" / f"{cell}.spice"
    report, work = paths.run_folders("symmetry", cell, arguments.report)
    netlist = arguments.netlist or Path(os.environ.get("SIGNOFF_NETLIST") or
                                        ROOT / "build" / "extracted" / f"{cell}.spice")

    try:
        for path in (gds, schematic):
            if not path.is_file():
                raise SymmetryError(f"{path} not found")
        for path in (schematic, netlist):
            check_ports(path, cell)
        lvsdb = geometry.run_lvs(gds, schematic, cell, work)
        devices = layout_devices(lvsdb, cell)
        same_devices(devices, netlist, cell)
        result = check(devices, cell)
    except (SymmetryError, geometry.GeometryError, networks.NetworkError, SimulationError, OSError) as error:
        print(f"branch-symmetry check failed on {cell}: {error}", file=sys.stderr)
        return 2

    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("\n".join(report_lines(result)) + "\n")
    print(f"unmatched = {result.unmatched}")
    for miss in result.misses:
        print(f"miss: {miss}")
    print(f"report in {report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
