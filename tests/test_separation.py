import math

import klayout.db as db
import pytest

from swathbank import rules, separation
from swathbank.separation import NODE_LABEL, Nodes, Pair, SeparationError, main, measure

# Synthetic layouts in nm, on the kit's 5 nm grid
HEIGHT = 420
CONTACTED = 340
UNCONTACTED = 210
GATE = 150


class Sketch:
    def __init__(self, name="separation_case"):
        self.layout = db.Layout()
        self.layout.dbu = rules.DBU
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(rules.layer(self.layout, layer)).insert(db.Box(x1, y1, x2, y2))

    def label(self, text, x, y):
        self.top.shapes(self.layout.layer(*NODE_LABEL)).insert(db.Text(text, x, y))

    def contact(self, x1, y, layers=("li1",)):
        """licon at the centre of a piece starting at x1, and a pad on each layer."""
        x = x1 + CONTACTED // 2
        self.box("licon", x - 85, y + 125, x + 85, y + 295)
        self.box("li1", x - 85, y + 45, x + 85, y + 375)
        if "met1" in layers:
            self.box("mcon", x - 85, y + 125, x + 85, y + 295)
            self.box("met1", x - 145, y + 65, x + 145, y + 355)
        if "met2" in layers:
            self.box("via", x - 75, y + 135, x + 75, y + 285)
            self.box("met2", x - 145, y + 65, x + 145, y + 355)
        return x

    def piece(self, name, x1, y, contacted=True):
        """One diffusion rectangle with no gate, its own net."""
        self.box("diff", x1, y, x1 + CONTACTED, y + HEIGHT)
        if contacted:
            self.contact(x1, y)
        if name:
            self.label(name, x1 + CONTACTED // 2, y + HEIGHT // 2)

    def row(self, x, y, pieces, poly=(-130, 130)):
        """Pieces left to right, each (label, contacted), a gate between each two.

        Returns the (left, right) of each piece and of each gate.
        """
        spans, gates = [], []
        for index, (name, contacted) in enumerate(pieces):
            width = CONTACTED if contacted else UNCONTACTED
            spans.append((x, x + width))
            if contacted:
                self.contact(x, y)
            if name:
                self.label(name, x + width // 2, y + HEIGHT // 2)
            x += width
            if index < len(pieces) - 1:
                gates.append((x, x + GATE))
                self.box("poly", x, y + poly[0], x + GATE, y + HEIGHT + poly[1])
                x += GATE
        self.box("diff", spans[0][0], y, spans[-1][1], y + HEIGHT)
        return spans, gates

    def write(self, path):
        self.layout.write(str(path))
        return path


def nodes_of(path):
    layout = db.Layout()
    layout.read(str(path))
    return Nodes(layout, layout.top_cell())


def um(region):
    box = region.bbox()
    return tuple(round(value * rules.DBU, 3) for value in (box.left, box.bottom, box.right, box.top))


# Distance and order

@pytest.fixture
def two_pairs(tmp_path):
    sketch = Sketch()
    sketch.piece("a", 0, 0)
    sketch.piece("b", 1540, 0)
    sketch.piece("c", 0, 2000)
    sketch.piece("d", 1140, 2000)
    return sketch.write(tmp_path / "two_pairs.gds")


@pytest.mark.parametrize("pairs", [
    (Pair("wide", "a", "b"), Pair("close", "c", "d")),
    (Pair("wide", "b", "a"), Pair("close", "d", "c")),
    (Pair("close", "c", "d"), Pair("wide", "a", "b")),
    (Pair("close", "d", "c"), Pair("wide", "b", "a")),
])
def test_distance_and_smallest_do_not_depend_on_order(two_pairs, pairs):
    report = measure(two_pairs, pairs=pairs)

    distances = {item.pair.group: item.distance for item in report.separations}
    assert distances == pytest.approx({"wide": 1.2, "close": 0.8})
    assert [item.pair for item in report.separations] == list(pairs)
    assert report.smallest.pair.group == "close"
    assert report.lines()[-1] in ("smallest c d 0.800", "smallest d c 0.800")


def test_pieces_just_under_and_just_over_one_micron(tmp_path):
    sketch = Sketch()
    sketch.piece("a", 0, 0)
    sketch.piece("b", CONTACTED + 995, 0)
    sketch.piece("c", 0, 3000)
    sketch.piece("d", CONTACTED + 1005, 3000)
    sketch.piece("e", 0, 6000)
    sketch.piece("f", CONTACTED + 300, 6000 + HEIGHT + 400)
    path = sketch.write(tmp_path / "one_micron.gds")

    report = measure(path, pairs=(Pair("g", "a", "b"), Pair("g", "c", "d"), Pair("g", "e", "f")))

    under, over, corner = (item.distance for item in report.separations)
    assert under == pytest.approx(0.995) and under < 1.0
    assert over == pytest.approx(1.005) and over > 1.0
    assert corner == pytest.approx(0.5)
    assert report.lines()[:3] == ["a b 0.995", "c d 1.005", "e f 0.500"]


# Connectivity

@pytest.mark.parametrize("route", ["li1", "met1", "met2"])
def test_second_piece_found_through_the_route_and_other_net_not_counted(tmp_path, route):
    sketch = Sketch()
    layers = {"li1": ("li1",), "met1": ("li1", "met1"), "met2": ("li1", "met1", "met2")}[route]
    sketch.box("diff", 0, 0, CONTACTED, HEIGHT)
    sketch.box("diff", 5000, 0, 5000 + CONTACTED, HEIGHT)
    near = sketch.contact(0, 0, layers)
    far = sketch.contact(5000, 0, layers)
    sketch.box(route, near - 85, 125, far + 85, 295)
    sketch.label("x", near, HEIGHT // 2)

    # another net between the far piece of x and its partner
    sketch.piece(None, 5800, 0)
    sketch.piece("y", 6500, 0)
    path = sketch.write(tmp_path / f"route_{route}.gds")

    assert nodes_of(path).pieces("x").count() == 2
    report = measure(path, pairs=(Pair("g", "x", "y"),))
    assert report.separations[0].distance == pytest.approx(6.5 - 5.34)


def test_metal_over_a_piece_without_licon_does_not_join_it(tmp_path):
    sketch = Sketch()
    sketch.piece("x", 0, 0)
    sketch.piece("y", 3000, 0)
    sketch.box("diff", 1500, 0, 1500 + CONTACTED, HEIGHT)
    sketch.box("li1", 85, 125, 2000, 295)
    path = sketch.write(tmp_path / "no_licon.gds")

    assert nodes_of(path).pieces("x").count() == 1
    assert measure(path, pairs=(Pair("g", "x", "y"),)).separations[0].distance == pytest.approx(2.66)


# Keeper stacks

@pytest.fixture
def stacks(tmp_path):
    sketch = Sketch()

    # x, its stack s, a rail, a stack of the rail u and another rail; the first
    # gate also crosses a row below, where v sits beside it
    spans, gates = sketch.row(0, 0, [("x", True), (None, False), (None, True), (None, False),
                                     (None, True)])
    sketch.row(0, -1420, [(None, True), (None, False), (None, True)], poly=(-130, 0))
    sketch.box("poly", gates[0][0], -1000, gates[0][1], 0)

    # y and its stack t, t above u
    sketch.row(spans[2][0], 1420, [("y", True), (None, False), (None, True)])
    sketch.piece("solo", 5000, 0)
    return sketch.write(tmp_path / "stacks.gds")


def test_stack_is_the_uncontacted_piece_across_one_gate(stacks):
    nodes = nodes_of(stacks)

    assert nodes.stack("x").count() == 1
    assert um(nodes.stack("x")) == (0.49, 0.0, 0.7, 0.42)
    assert um(nodes.stack("y")) == (1.34, 1.42, 1.55, 1.84)


def test_stack_distance_skips_uncontacted_pieces_not_beside_the_node(stacks):
    report = measure(stacks, pairs=(Pair("keeper stacks", "x", "y", stack=True),))

    # u lies 1.000 under t but belongs to no stack of x
    assert report.separations[0].distance == pytest.approx(math.hypot(0.64, 1.0))
    assert report.lines()[0] == "x.stack y.stack 1.187"


def test_node_without_stack_fails(stacks):
    with pytest.raises(SeparationError, match="solo has no stack node"):
        measure(stacks, pairs=(Pair("keeper stacks", "x", "solo", stack=True),))


# Refusals

def test_missing_label_fails(two_pairs):
    with pytest.raises(SeparationError, match="no label e on 65/6"):
        measure(two_pairs, pairs=(Pair("g", "a", "e"),))


def test_label_off_diffusion_fails(tmp_path):
    sketch = Sketch()
    sketch.piece("a", 0, 0)
    sketch.piece(None, 2000, 0)
    sketch.label("b", 1000, 200)
    path = sketch.write(tmp_path / "off.gds")
    with pytest.raises(SeparationError, match="label b at 1.000 0.200 is not on diffusion"):
        measure(path, pairs=(Pair("g", "a", "b"),))


def test_label_on_a_gate_fails(tmp_path):
    sketch = Sketch()
    _, gates = sketch.row(0, 0, [("a", True), (None, True)])
    sketch.piece(None, 2000, 0)
    sketch.label("b", gates[0][0] + GATE // 2, 200)
    path = sketch.write(tmp_path / "gate.gds")
    with pytest.raises(SeparationError, match="label b .* is on a gate"):
        measure(path, pairs=(Pair("g", "a", "b"),))


def test_labels_of_one_node_on_two_nets_fail(two_pairs, tmp_path):
    layout = db.Layout()
    layout.read(str(two_pairs))
    layout.top_cell().shapes(layout.layer(*NODE_LABEL)).insert(db.Text("a", 1700, 200))
    path = tmp_path / "open.gds"
    layout.write(str(path))
    with pytest.raises(SeparationError, match="labels a sit on 2 unconnected nets"):
        measure(path, pairs=(Pair("g", "a", "c"),))


def test_shorted_pair_fails(two_pairs):
    with pytest.raises(SeparationError, match="a and a touch or overlap"):
        measure(two_pairs, pairs=(Pair("g", "a", "a"),))


def test_missing_and_garbled_gds_fail(tmp_path):
    with pytest.raises(SeparationError, match="no such GDS file"):
        measure(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    with pytest.raises(SeparationError, match="cannot read GDS"):
        measure(garbled)


def test_missing_cell_fails(two_pairs):
    with pytest.raises(SeparationError, match="no cell named swb_dice_1"):
        measure(two_pairs, cell="swb_dice_1")


# Command line

def test_command_prints_one_line_per_pair(two_pairs, monkeypatch, capsys):
    monkeypatch.setattr(separation, "PAIRS", (Pair("g", "a", "b"), Pair("g", "c", "d")))
    assert main([str(two_pairs)]) == 0
    assert capsys.readouterr().out.splitlines() == ["a b 1.200", "c d 0.800", "smallest c d 0.800"]


def test_command_fails_loudly_on_the_dice_table(two_pairs, capsys):
    assert main([str(two_pairs)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error: separation_case: no label ma" in captured.err
