"""Search for the smallest balanced CSSAL evaluation network, used when a cell is designed.

The search enumerates two-level networks (every device joins NY or NY_N to an
internal node, or an internal node to X, gated by an input rail, sg13_lv_nmos
at W = 0.5 um and L = 0.13 um, at most 4 internal nodes and 8 devices, no two
devices of a node on the same net and gate) in order of device count and stops
at the first count that holds a balanced network, by the rule of
obrail.networks.
"""

import argparse
import itertools
import sys
import time
from collections import Counter
from collections.abc import Callable, Iterable, Iterator, Sequence
from dataclasses import dataclass, field

from obrail import options, phases
from obrail.function import CELLS
from obrail.networks import RAILS, Device, NetworkError, gate_levels, judge

SEARCH_MODEL = "sg13_lv_nmos"
SEARCH_WIDTH = 0.5
SEARCH_LENGTH = 0.13
SEARCH_NODES = 4
SEARCH_DEVICES = 8
SEARCH_BOUND = 2_000_000

OPEN, UNEQUAL, BALANCED = "open", "unequal", "balanced"

class SearchUndecided(RuntimeError):
    pass


# search space

class Space:
    """Single-node configurations of the two-level family that never misbehave on their own.

    An item is a (net, gate) pair for one device between a node and NY, NY_N or
    X. A node is a sorted tuple of distinct items.
    """

    def __init__(self, inputs: Sequence[str], function: Callable[..., int], max_devices: int):
        self.inputs = tuple(inputs)
        self.function = function
        self.vectors = list(itertools.product((0, 1), repeat=len(inputs)))
        self.values = [int(function(*vector)) for vector in self.vectors]
        self.gates = phases.rails(inputs)
        self.items = [(rail, gate) for rail in RAILS for gate in self.gates] + \
                     [("X", gate) for gate in self.gates]
        self.on = [[gate_levels(inputs, vector)[gate] for vector in self.vectors] for _, gate in self.items]
        self.both_values = len(set(self.values)) == 2

        # Dropping a device from a valid node keeps it valid, so valid nodes grow
        # from valid nodes. They come out in order of size, which the pruning in
        # candidates() relies on.
        self.nodes: list[tuple[int, ...]] = []
        layer = [()]
        for _ in range(max_devices):
            grown = []
            for node in layer:
                for item in range(node[-1] + 1 if node else 0, len(self.items)):
                    candidate = node + (item,)
                    if self.valid(candidate):
                        grown.append(candidate)
            self.nodes += grown
            layer = grown

        self.loads = [self.load(node) for node in self.nodes]
        # NY and NY_N carry the same device count only where f takes both values
        self.rail_balance = [self.rail_count(node, "NY") - self.rail_count(node, "NY_N") if self.both_values else 0
                             for node in self.nodes]
        self.shares = [[self.share(node, vector) for vector in range(len(self.vectors))] for node in self.nodes]
        self.mirror_sets = self.mirrors()
        self.completions: dict[tuple, list[int]] = {}
        for number, node in enumerate(self.nodes):
            key = (len(node), self.loads[number], self.rail_balance[number])
            self.completions.setdefault(key, []).append(number)

    def rails_of(self, vector: int) -> tuple[str, str]:
        return ("NY_N", "NY") if self.values[vector] else ("NY", "NY_N")

    def valid(self, node: Sequence[int]) -> bool:
        for vector in range(len(self.vectors)):
            _, rising = self.rails_of(vector)
            joined = {self.items[item][0] for item in node if self.on[item][vector]}
            if {"NY", "NY_N"} <= joined or ("X" in joined and rising in joined):
                return False
        return True

    def load(self, node: Sequence[int]) -> tuple[int, ...]:
        balance = [0] * len(self.inputs)
        for item in node:
            gate = self.items[item][1]
            balance[self.gates.index(gate) // 2] += -1 if gate.endswith("_N") else 1
        return tuple(balance)

    def rail_count(self, node: Sequence[int], rail: str) -> int:
        return sum(self.items[item][0] == rail for item in node)

    def share(self, node: Sequence[int], vector: int) -> tuple:
        falling, rising = self.rails_of(vector)
        counts = Counter(self.items[item][0] for item in node if self.on[item][vector])
        path = (counts[falling], counts["X"]) if counts[falling] and counts["X"] else None
        side = (counts[rising], len(node)) if counts[rising] else None
        return path, side, self.rail_count(node, rising)

    def outcome(self, shares: Sequence[Sequence[tuple]]) -> str:
        """OPEN if a vector has no falling path, UNEQUAL if the vectors differ, else BALANCED.

        A node's share is its part of the falling path, of the rising side and of
        the rising rail degree, as counts, which is all that tells two-level
        networks of equal devices apart.
        """
        keys = set()
        for vector in range(len(self.vectors)):
            paths = tuple(sorted(share[vector][0] for share in shares if share[vector][0]))
            if not paths:
                return OPEN
            sides = tuple(sorted(share[vector][1] for share in shares if share[vector][1]))
            degree = sum(share[vector][2] for share in shares)
            keys.add((paths, sides, degree))
        return BALANCED if len(keys) == 1 else UNEQUAL

    def screen(self, nodes: Sequence[Sequence[int]]) -> bool:
        """The search's own test of a whole network, for comparison with judge()."""
        nodes = [tuple(sorted(node)) for node in nodes]
        if any(len(set(node)) != len(node) or not self.valid(node) for node in nodes):
            return False
        totals = [sum(column) for column in zip(*(self.load(node) for node in nodes))]
        if any(totals):
            return False
        if self.both_values and sum(self.rail_count(node, "NY") - self.rail_count(node, "NY_N")
                                    for node in nodes):
            return False
        shares = [[self.share(node, vector) for vector in range(len(self.vectors))] for node in nodes]
        return self.outcome(shares) == BALANCED

    # mirror images

    def mirrors(self) -> list[tuple[str, ...]]:
        """Input sets whose complement turns f into its complement, so NY<->NY_N maps a network onto a twin."""
        found = []
        for count in range(len(self.inputs) + 1):
            for chosen in itertools.combinations(range(len(self.inputs)), count):
                flipped = all(
                    int(self.function(*[bit ^ (index in chosen) for index, bit in enumerate(vector)])) == 1 - result
                    for vector, result in zip(self.vectors, self.values))
                if flipped:
                    found.append(tuple(self.inputs[index] for index in chosen))
        return found

    def self_mirror(self, network: Sequence[tuple[int, ...]]) -> tuple[str, ...] | None:
        """Complemented inputs under which NY<->NY_N maps the network onto itself, with the most twin nodes."""
        best, pairs = None, -1
        for complemented in self.mirror_sets:
            if self.mirror(network, complemented) != network:
                continue
            twins = sum(self.mirror_node(node, complemented) != node for node in network)
            if twins > pairs:
                best, pairs = complemented, twins
        return best

    def mirror_item(self, item: int, complemented: Sequence[str]) -> int:
        net, gate = self.items[item]
        net = {"NY": "NY_N", "NY_N": "NY"}.get(net, net)
        base = gate.removesuffix("_N")
        if base in complemented:
            gate = base if gate.endswith("_N") else base + "_N"
        return self.items.index((net, gate))

    def mirror_node(self, node: Sequence[int], complemented: Sequence[str]) -> tuple[int, ...]:
        return tuple(sorted(self.mirror_item(item, complemented) for item in node))

    def mirror(self, network: Sequence[tuple[int, ...]], complemented: Sequence[str]) -> tuple:
        return canonical(self.mirror_node(node, complemented) for node in network)

    # devices

    def names(self, network: Sequence[tuple[int, ...]], complemented: Sequence[str] | None) -> list[str]:
        """N1, N2, ... and, for a network that is its own mirror, twins N1/N1_N on the NY and NY_N sides."""
        order = sorted(range(len(network)), key=lambda index: network[index])
        names = [""] * len(network)
        if complemented is None:
            for number, index in enumerate(order, start=1):
                names[index] = f"N{number}"
            return names

        number = 0
        for index in order:
            if names[index]:
                continue
            image = self.mirror_node(network[index], complemented)
            twin = next(other for other in order if not names[other] and network[other] == image)
            number += 1
            if twin == index:
                names[index] = f"N{number}"
                continue
            plain, other = index, twin
            if self.rail_count(network[other], "NY") > self.rail_count(network[plain], "NY"):
                plain, other = other, plain
            names[plain], names[other] = f"N{number}", f"N{number}_N"
        return names

    def devices(self, network: Sequence[tuple[int, ...]], complemented: Sequence[str] | None = None) -> list[Device]:
        names = self.names(network, complemented)
        numbers = (number for number in itertools.count(5) if number not in (7, 8))
        devices = []
        for name, node in sorted(zip(names, network), key=lambda pair: node_key(pair[0])):
            for item in sorted(node, key=lambda item: (self.items[item][0] == "X", item)):
                net, gate = self.items[item]
                drain, source = (net, name) if net != "X" else (name, "X")
                devices.append(Device(name=f"MN{next(numbers)}", drain=drain, gate=gate, source=source,
                                      model=SEARCH_MODEL, width=SEARCH_WIDTH, length=SEARCH_LENGTH))
        return devices

    def text(self, network: Sequence[tuple[int, ...]], complemented: Sequence[str] | None = None) -> str:
        names = self.names(network, complemented)
        parts = []
        for name, node in sorted(zip(names, network), key=lambda pair: node_key(pair[0])):
            ends = [f"{net}-{gate}" if net != "X" else f"{gate}-X" for net, gate in
                    sorted((self.items[item] for item in node), key=lambda item: item[0] == "X")]
            parts.append(f"{name}: {', '.join(ends)}")
        return "; ".join(parts)


def node_key(name: str) -> tuple[int, bool]:
    return int(name[1:].removesuffix("_N")), name.endswith("_N")


def canonical(network: Iterable[Sequence[int]]) -> tuple[tuple[int, ...], ...]:
    return tuple(sorted(tuple(sorted(node)) for node in network))


# search

@dataclass
class Count:
    formed: int = 0
    judged: int = 0
    paths: int = 0
    balanced: int = 0


@dataclass
class Search:
    cell: str
    space: Space
    counts: dict[int, Count]
    devices: int | None
    networks: list[tuple]
    chosen: tuple | None
    mirror: tuple[str, ...] | None
    reason: str
    unequal: list[tuple] = field(default_factory=list)


def candidates(space: Space, total: int, max_nodes: int, count: Count, bound: int,
               formed_before: int = 0) -> Iterator[list[int]]:
    """Multisets of valid nodes with exactly `total` devices whose gate loads and rail degrees balance.

    Every network formed on the way, partial ones included, counts against the
    bound, which keeps the run time bounded as well.
    """

    def formed():
        count.formed += 1
        if formed_before + count.formed > bound:
            raise SearchUndecided(f"bound of {bound} candidates reached at {total} devices before a decision")

    def grow(start: int, left: int, slots: int, load: tuple[int, ...], rails: int, chosen: list[int]):
        # finish with one node that balances everything left
        need = (left, tuple(-part for part in load), -rails)
        for number in space.completions.get(need, ()):
            if number >= start:
                formed()
                count.judged += 1
                yield chosen + [number]

        if slots < 2:
            return
        for number in range(start, len(space.nodes)):
            size = len(space.nodes[number])
            if size >= left:
                break
            rest = left - size
            next_load = tuple(part + extra for part, extra in zip(load, space.loads[number]))
            next_rails = rails + space.rail_balance[number]
            if sum(map(abs, next_load)) > rest or abs(next_rails) > rest:
                continue
            formed()
            yield from grow(number, rest, slots - 1, next_load, next_rails, chosen + [number])

    yield from grow(0, total, max_nodes, (0,) * len(space.inputs), 0, [])


def search(cell: str, max_nodes: int = SEARCH_NODES, max_devices: int = SEARCH_DEVICES,
           bound: int = SEARCH_BOUND) -> Search:
    if cell not in CELLS:
        raise NetworkError(f"unknown cell {cell}, expected one of {', '.join(CELLS)}")
    inputs, function = CELLS[cell]
    space = Space(inputs, function, max_devices)

    counts: dict[int, Count] = {}
    unequal: list[tuple] = []
    formed = 0
    for total in range(1, max_devices + 1):
        count = counts[total] = Count()
        found = []
        for network in candidates(space, total, max_nodes, count, bound, formed):
            outcome = space.outcome([space.shares[member] for member in network])
            if outcome == OPEN:
                continue
            count.paths += 1
            nodes = canonical(space.nodes[member] for member in network)
            (found if outcome == BALANCED else unequal).append(nodes)
        formed += count.formed

        unique = sorted(set(found))
        for network in unique:
            # the counting screen and the graph check must agree
            verdict = judge(space.devices(network), inputs, function)
            if not verdict.passed:
                raise RuntimeError(f"{cell}: search screen passed {space.text(network)} but the check "
                                   f"failed: {verdict.misses[0].text}")
        count.balanced = len(unique)
        if unique:
            chosen, mirror, reason = choose(space, unique)
            return Search(cell, space, counts, total, unique, chosen, mirror, reason, unequal)

    return Search(cell, space, counts, None, [], None, None,
                  f"no balanced network with up to {max_devices} devices and {max_nodes} internal nodes",
                  unequal)


def choose(space: Space, networks: Sequence[tuple]) -> tuple[tuple, tuple[str, ...] | None, str]:
    """Prefer a network that maps onto itself under NY<->NY_N, because its layout can be drawn as mirror halves."""
    selfmirror = {}
    for network in networks:
        complemented = space.self_mirror(network)
        if complemented is not None:
            selfmirror[network] = complemented

    def swap_text(complemented: Sequence[str]) -> str:
        if not complemented:
            return "NY<->NY_N"
        return f"NY<->NY_N with {' and '.join(complemented)} complemented"

    pool = [network for network in networks if network in selfmirror] or list(networks)
    chosen = pool[0]
    mirror = selfmirror.get(chosen)

    if len(networks) == 1:
        reason = "it is the only balanced network at this count"
    else:
        reason = f"{len(networks)} networks tie"
        if len(pool) < len(networks):
            reason += f", {len(pool)} of them map onto themselves under NY<->NY_N"
        if len(pool) > 1:
            reason += ", and the first in canonical order is taken"
    if mirror is not None:
        reason += (f"; it maps onto itself under {swap_text(mirror)}, so the NY and NY_N halves "
                   f"can be drawn as mirror images")
    else:
        reason += "; it does not map onto itself under NY<->NY_N"
    return chosen, mirror, reason


def search_report(result: Search, seconds: float | None = None) -> list[str]:
    space = result.space
    lines = [f"{result.cell}: two-level networks, gates from {' '.join(space.gates)}, "
             f"{SEARCH_MODEL} w={SEARCH_WIDTH:g}u l={SEARCH_LENGTH:g}u",
             f"{len(space.nodes)} single-node configurations are valid on their own",
             "devices  candidates  complete  all paths  balanced"]
    for total, count in result.counts.items():
        lines.append(f"{total:>7}  {count.formed:>10}  {count.judged:>8}  {count.paths:>9}  {count.balanced:>8}")
    if seconds is not None:
        lines.append(f"search time {seconds:.1f} s")

    if result.chosen is None:
        lines.append(f"FAIL: {result.reason}")
        return lines

    lines.append(f"balanced networks with {result.devices} devices: {len(result.networks)}")
    for number, network in enumerate(result.networks, start=1):
        lines.append(f"  {number}: {space.text(network, space.self_mirror(network))}")
    lines.append("chosen:")
    lines += [f"  {device.card()}" for device in space.devices(result.chosen, result.mirror)]
    lines.append(f"reason: {result.reason}")
    return lines


# command line

def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m obrail.search",
                                     description="Find the smallest balanced two-level network of a CSSAL cell.")
    parser.add_argument("cell")
    parser.add_argument("--bound", type=options.count, default=SEARCH_BOUND, help="most candidates to form")
    parser.add_argument("--nodes", type=options.count, default=SEARCH_NODES, help="most internal nodes")
    parser.add_argument("--devices", type=options.count, default=SEARCH_DEVICES, help="most devices")
    arguments = parser.parse_args(argv)

    start = time.perf_counter()
    try:
        result = search(arguments.cell, arguments.nodes, arguments.devices, arguments.bound)
    except NetworkError as error:
        print(f"{arguments.cell}: cannot search: {error}", file=sys.stderr)
        return 2
    except SearchUndecided as error:
        print(f"{arguments.cell}: UNDECIDED: {error}")
        return 1
    print("\n".join(search_report(result, time.perf_counter() - start)))
    return 0 if result.chosen is not None else 1


if __name__ == "__main__":
    sys.exit(main())
