"""Drain-to-drain distance of the same-valued node pairs of a DICE layout, in um."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from swathbank import gds, rules


class SeparationError(Exception):
    pass


# GDS layers
NODE_LABEL = rules.LAYERS["diff_label"]

# source/drain piece to met2
CONDUCTORS = ("licon", "li1", "mcon", "met1", "via", "met2")


@dataclass(frozen=True)
class Pair:
    group: str
    first: str
    second: str
    stack: bool = False

    def names(self):
        if self.stack:
            return f"{self.first}.stack", f"{self.second}.stack"
        return self.first, self.second


# Same-valued pairs of swb_dice_1 (architecture, "Node separation"; review R17)
PAIRS = (
    Pair("storage a/c", "ma", "mc"),
    Pair("storage a/c", "sa", "sc"),
    Pair("storage b/d", "mb", "md"),
    Pair("storage b/d", "sb", "sd"),
    Pair("writers", "wmb", "wmd"),
    Pair("writers", "wsb", "wsd"),
    Pair("keeper stacks", "mb", "md", stack=True),
    Pair("keeper stacks", "sb", "sd", stack=True),
)


@dataclass(frozen=True)
class Separation:
    pair: Pair
    distance: float  # um, edge to edge


@dataclass(frozen=True)
class Report:
    cell: str
    separations: tuple

    @property
    def smallest(self):
        return min(self.separations, key=lambda item: item.distance)

    def lines(self):
        rows = [f"{' '.join(item.pair.names())} {item.distance:.3f}" for item in self.separations]
        smallest = self.smallest
        rows.append(f"smallest {' '.join(smallest.pair.names())} {smallest.distance:.3f}")
        return rows


def measure(gds_path, cell=None, pairs=None):
    """Separation of each pair in `pairs` (default PAIRS), in table order, as a Report."""
    pairs = PAIRS if pairs is None else pairs
    if not pairs:
        raise SeparationError("the pair table is empty")
    layout = _load(gds_path)
    top = _top_cell(layout, gds_path, cell)
    nodes = Nodes(layout, top)

    separations = []
    for pair in pairs:
        if pair.stack:
            first, second = nodes.stack(pair.first), nodes.stack(pair.second)
        else:
            first, second = nodes.pieces(pair.first), nodes.pieces(pair.second)
        where = f"{top.name}: {' and '.join(pair.names())}"
        separations.append(Separation(pair, _distance(first, second, layout.dbu, where)))
    return Report(top.name, tuple(separations))


# Layout reading

def _load(gds_path):
    try:
        return gds.load(gds_path)
    except gds.GdsError as error:
        raise SeparationError(str(error)) from None


def _top_cell(layout, gds_path, cell):
    try:
        return gds.top_cell(layout, gds_path, cell, several="name one with --cell")
    except gds.GdsError as error:
        raise SeparationError(str(error)) from None


class Nodes:
    """Source/drain pieces of the labelled nodes of one cell, joined through metal.

    The cell is flattened in place, so pass a layout read for this purpose.
    """

    def __init__(self, layout, top):
        self.cell = top.name
        self.dbu = layout.dbu
        self.labels = self._read_labels(layout, top)

        # Flatten so that every net lives in the top circuit, where the labels are.
        layout.flatten(top.cell_index(), -1, True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        diff = self.l2n.make_layer(rules.layer(layout, "diff"), "diff")
        poly = self.l2n.make_layer(rules.layer(layout, "poly"), "poly")
        conductors = [self.l2n.make_layer(rules.layer(layout, name), name) for name in CONDUCTORS]

        self.diff = diff
        self.gates = diff & poly
        self.piece_layer = diff - poly
        self.l2n.register(self.piece_layer, "pieces")
        self.uncontacted = self.piece_layer.not_interacting(conductors[0])

        # piece, licon, li1, mcon, met1, via, met2
        layers = [self.piece_layer] + conductors
        for layer in layers:
            self.l2n.connect(layer)
        for lower, upper in zip(layers, layers[1:]):
            self.l2n.connect(lower, upper)
        self.l2n.extract_netlist()

        self._nets = {}

    @staticmethod
    def _read_labels(layout, top):
        labels = {}
        for shape in top.shapes(layout.layer(*NODE_LABEL)).each():
            if shape.is_text():
                text = shape.text
                labels.setdefault(text.string, []).append(db.Point(text.x, text.y))
        return labels

    def _where(self, point):
        return f"{point.x * self.dbu:.3f} {point.y * self.dbu:.3f}"

    def net(self, name):
        if name in self._nets:
            return self._nets[name]
        points = self.labels.get(name)
        if not points:
            layer = f"{NODE_LABEL[0]}/{NODE_LABEL[1]}"
            raise SeparationError(f"{self.cell}: no label {name} on {layer} in the top cell")

        nets = []
        for point in points:
            where = f"{self.cell}: label {name} at {self._where(point)}"
            if not _covers(self.diff, point):
                raise SeparationError(f"{where} is not on diffusion")
            if not _covers(self.piece_layer, point):
                raise SeparationError(f"{where} is on a gate, not on a source/drain piece")
            net = self.l2n.probe_net(self.piece_layer, point)
            if net is None:
                raise SeparationError(f"{where} is on no extracted net")
            nets.append(net)

        if len({net.cluster_id for net in nets}) > 1:
            raise SeparationError(f"{self.cell}: labels {name} sit on {len(nets)} unconnected "
                                  f"nets; the node is open")
        self._nets[name] = nets[0]
        return nets[0]

    def pieces(self, name):
        region = self.l2n.shapes_of_net(self.net(name), self.piece_layer, True)
        if region.is_empty():
            raise SeparationError(f"{self.cell}: node {name} has no source/drain pieces")
        return region

    def stack(self, name):
        """Uncontacted pieces one gate away from a piece of the node."""
        gates = self.gates.interacting(self.pieces(name))
        region = self.uncontacted.interacting(gates)
        if region.is_empty():
            raise SeparationError(f"{self.cell}: node {name} has no stack node (no uncontacted "
                                  f"piece across a gate from it)")
        return region


def _covers(region, point):
    return any(polygon.inside(point) for polygon in region.each())


# Distance

def _distance(first, second, dbu, where):
    if not first.interacting(second).is_empty():
        raise SeparationError(f"{where} touch or overlap; they are one net")
    first_edges = list(first.edges().each())
    second_edges = list(second.edges().each())
    nearest = min(_edge_distance(a, b) for a in first_edges for b in second_edges)
    return nearest * dbu


def _edge_distance(a, b):
    """Distance between two segments that do not cross, in database units."""
    return min(_point_distance(a.p1, b), _point_distance(a.p2, b),
               _point_distance(b.p1, a), _point_distance(b.p2, a))


def _point_distance(point, edge):
    dx = edge.p2.x - edge.p1.x
    dy = edge.p2.y - edge.p1.y
    length2 = dx * dx + dy * dy
    if length2 == 0:
        t = 0.0
    else:
        t = ((point.x - edge.p1.x) * dx + (point.y - edge.p1.y) * dy) / length2
        t = min(1.0, max(0.0, t))
    return math.hypot(point.x - (edge.p1.x + t * dx), point.y - (edge.p1.y + t * dy))


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m swathbank.separation",
        description="Drain-to-drain distance of the same-valued node pairs of a DICE cell, in um.")
    parser.add_argument("gds", help="layout of the cell")
    parser.add_argument("--cell", help="cell to measure (default: the single top cell)")
    args = parser.parse_args(argv)

    try:
        report = measure(args.gds, args.cell)
    except SeparationError as error:
        print(f"separation: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(report.lines()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
