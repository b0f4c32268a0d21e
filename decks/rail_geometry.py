"""Rail-balance geometry deck: area, perimeter and cut counts of every net, layer by layer.

We extract the cell again with our own klayout.db connectivity on the kit's
drawn layers, because most layers in the kit's lvsdb carry no name or number.
Each of our nets is then probed in the lvsdb and takes the schematic name that
the kit's LVS cross-reference gives it. Without an lvsdb the nets keep the
names of their labels, which is what the tests use.

    python3 decks/rail_geometry.py GDS CELL [--lvsdb FILE] [--json FILE]
"""

import argparse
import json
import sys
from pathlib import Path

import klayout.db as db

DRAWN = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "NWell": (31, 0),
}
LABELS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}

CONDUCTORS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4")
CUTS = ("Cont", "Via1", "Via2", "Via3")

# layers to probe in the lvsdb, most reliable first
PROBE_ORDER = ("Metal1", "Metal2", "Metal3", "Metal4", "GatPoly", "Activ")


class DeckError(RuntimeError):
    pass


class Extraction:
    """Our own extraction of one cell: the nets and their shapes by layer."""

    def __init__(self, gds, cell):
        gds = Path(gds)
        if not gds.is_file():
            raise DeckError(f"{gds}: layout not found")
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise DeckError(f"{gds}: cannot read layout: {error}") from None
        top = self.layout.cell(cell)
        if top is None:
            raise DeckError(f"{gds}: no cell {cell}")
        top.flatten(True)
        self.cell = cell
        self.dbu = self.layout.dbu
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, top, []))
        self.layers = self._connect(top)
        self.l2n.extract_netlist()

        circuit = self.l2n.netlist().circuit_by_name(cell)
        if circuit is None:
            raise DeckError(f"{gds}: extraction of {cell} holds no circuit")
        self.nets = [net for net in circuit.each_net() if self._footprint(net)]

    def _drawn(self, name):
        return self.l2n.make_polygon_layer(self.layout.layer(*DRAWN[name]), name)

    def _connect(self, top):
        l2n = self.l2n
        drawn = {name: self._drawn(name) for name in DRAWN}

        # source and drain: Activ of a device, cut apart by its gates
        gates = drawn["Activ"] & drawn["GatPoly"]
        diffusion = drawn["Activ"].interacting(gates) - drawn["GatPoly"]
        taps = drawn["Activ"].not_interacting(gates)
        ptap = taps - drawn["NWell"]
        ntap = taps & drawn["NWell"]

        # The substrate joins the VSS taps of both rails, as it does in the kit's
        # LVS; without it the two rails would come out as two nets.
        frame = db.Region(top.bbox().enlarged(1000))
        pwell = frame - drawn["NWell"]

        for name, region in (("diffusion", diffusion), ("ptap", ptap), ("ntap", ntap), ("pwell", pwell)):
            l2n.register(region, name)

        chain = [
            (pwell, ptap), (drawn["NWell"], ntap),
            (ptap, drawn["Cont"]), (ntap, drawn["Cont"]),
            (diffusion, drawn["Cont"]), (drawn["GatPoly"], drawn["Cont"]),
            (drawn["Cont"], drawn["Metal1"]),
            (drawn["Metal1"], drawn["Via1"]), (drawn["Via1"], drawn["Metal2"]),
            (drawn["Metal2"], drawn["Via2"]), (drawn["Via2"], drawn["Metal3"]),
            (drawn["Metal3"], drawn["Via3"]), (drawn["Via3"], drawn["Metal4"]),
        ]
        for region in (diffusion, ptap, ntap, pwell, *drawn.values()):
            l2n.connect(region)
        for first, second in chain:
            l2n.connect(first, second)
        for metal, layer in LABELS.items():
            text = l2n.make_text_layer(self.layout.layer(*layer), f"{metal}.text")
            l2n.connect(drawn[metal], text)

        measured = {name: drawn[name] for name in (*CONDUCTORS, *CUTS)}
        measured["Activ"] = diffusion
        return measured

    def shapes(self, net, layer):
        return self.l2n.shapes_of_net(net, self.layers[layer], True).merged()

    def _footprint(self, net):
        return any(not self.shapes(net, layer).is_empty() for layer in CONDUCTORS)

    def geometry(self, net):
        layers, cuts = {}, {}
        for layer in CONDUCTORS:
            region = self.shapes(net, layer)
            if not region.is_empty():
                layers[layer] = (round(region.area() * self.dbu ** 2, 6), round(region.perimeter() * self.dbu, 3))
        for layer in CUTS:
            count = self.shapes(net, layer).count()
            if count:
                cuts[layer] = count
        return {"layers": layers, "cuts": cuts}

    def probes(self, net):
        """A point inside the net's first shape on each conducting layer, in um."""
        points = []
        for layer in PROBE_ORDER:
            region = self.shapes(net, layer)
            if region.is_empty():
                continue
            polygon = next(iter(region.each_merged()))
            # the mean of a convex piece's corners lies inside it
            corners = list(polygon.decompose_convex()[0].each_point())
            x = sum(point.x for point in corners) / len(corners)
            y = sum(point.y for point in corners) / len(corners)
            points.append((layer, db.DPoint(x * self.dbu, y * self.dbu)))
        return points


def lvs_names(extraction, lvsdb, cell):
    """Schematic name of each of our nets, from the kit's LVS database."""
    lvsdb = Path(lvsdb)
    if not lvsdb.is_file():
        raise DeckError(f"{lvsdb}: LVS database not found")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as error:
        raise DeckError(f"{lvsdb}: cannot read LVS database: {error}") from None

    # the cross-reference must be a clean match
    xref = lvs.xref()
    if xref is None:
        raise DeckError(f"{lvsdb}: no cross-reference, so LVS did not compare")
    pair = next((pair for pair in xref.each_circuit_pair()
                 if pair.first() is not None and pair.first().name.lower() == cell.lower()), None)
    if pair is None:
        raise DeckError(f"{lvsdb}: no layout circuit {cell} in the cross-reference")
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    if pair.status() not in good:
        raise DeckError(f"{lvsdb}: LVS of {cell} does not match (status {pair.status()})")
    for net_pair in xref.each_net_pair(pair):
        if net_pair.status() != db.NetlistCrossReference.Match or None in (net_pair.first(), net_pair.second()):
            layout_name = net_pair.first().expanded_name() if net_pair.first() else "-"
            schematic_name = net_pair.second().expanded_name() if net_pair.second() else "-"
            raise DeckError(f"{lvsdb}: net {layout_name} / {schematic_name} of {cell} "
                            f"is not a clean match (status {net_pair.status()})")

    # The lvsdb layers that hold a drawn layer's shapes are found by geometry:
    # every lvsdb layer with area that lies inside our own region is a
    # candidate. Text layers have no area and are left out, because probing
    # them returns nets far from the point.
    candidates = {}
    for layer in PROBE_ORDER:
        ours = extraction.layers[layer].merged()
        candidates[layer] = []
        for index in lvs.layer_indexes():
            theirs = lvs.layer_by_index(index)
            if theirs.area() == 0 or not (theirs - ours).is_empty():
                continue
            candidates[layer].append(theirs)

    names, claimed = {}, {}
    for net in extraction.nets:
        schematic_names = set()
        for layer, point in extraction.probes(net):
            spot = db.Region(db.DBox(point, point).enlarged(0.001).to_itype(extraction.dbu))
            for region in candidates[layer]:
                # probe only where the layer has a shape, since probe_net may
                # otherwise answer with a net of another shape
                if (region & spot).is_empty():
                    continue
                theirs = lvs.probe_net(region, point)
                if theirs is None:
                    continue
                schematic = xref.other_net_for(theirs)
                if schematic is None:
                    raise DeckError(f"{lvsdb}: layout net {theirs.expanded_name()} has no schematic net")
                schematic_names.add(schematic.expanded_name().upper())
        if len(schematic_names) != 1:
            where = ", ".join(f"{layer} at {point}" for layer, point in extraction.probes(net))
            raise DeckError(f"{cell}: our net {net.expanded_name()} ({where}) maps to "
                            f"{len(schematic_names)} LVS nets {sorted(schematic_names)}")
        name = schematic_names.pop()
        if name in claimed:
            raise DeckError(f"{cell}: LVS net {name} is split into our nets "
                            f"{claimed[name]} and {net.expanded_name()}")
        claimed[name] = net.expanded_name()
        names[net.cluster_id] = name

    # and every schematic net must be found
    schematic_nets = {net_pair.second().expanded_name().upper() for net_pair in xref.each_net_pair(pair)}
    missing = sorted(schematic_nets - set(claimed))
    if missing:
        raise DeckError(f"{cell}: schematic nets {' '.join(missing)} are not among our extracted nets")
    return names


def measure(gds, cell, lvsdb=None):
    """Geometry of every net, keyed by upper-case net name."""
    extraction = Extraction(gds, cell)
    if lvsdb is not None:
        names = lvs_names(extraction, lvsdb, cell)
    else:
        names = {net.cluster_id: net.expanded_name().upper() for net in extraction.nets}
        twice = sorted({name for name in names.values() if list(names.values()).count(name) > 1})
        if twice:
            raise DeckError(f"{cell}: label names {' '.join(twice)} are on more than one net")

    return {names[net.cluster_id]: extraction.geometry(net) for net in extraction.nets}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rail_geometry.py",
                                     description="Area, perimeter and cut counts of every net of a cell.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--lvsdb", type=Path, help="kit LVS database that names the nets")
    parser.add_argument("--json", type=Path, help="write the figures here instead of to stdout")
    arguments = parser.parse_args(argv)

    try:
        figures = measure(arguments.gds, arguments.cell, arguments.lvsdb)
    except DeckError as error:
        print(f"rail_geometry: {error}", file=sys.stderr)
        return 2
    text = json.dumps(figures, indent=1, sort_keys=True)
    if arguments.json:
        arguments.json.write_text(text + "\n")
    else:
        print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
