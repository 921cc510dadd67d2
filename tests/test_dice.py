import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from swathbank import rules as r
from swathbank.cells import dice
from swathbank.lef import read_pins

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "swb_dice_1.gds"
    dice.generate().write(path)
    loaded = db.Layout()
    loaded.read(str(path))
    return path, loaded, loaded.top_cell()


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(r.layer(layout, name)))


def schematic_devices():
    """(instance, model, W) of every device of the hand-written schematic."""
    devices = []
    for line in (ROOT / "cells" / "swb_dice_1.spice").read_text().splitlines():
        match = re.match(r"^(X\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+w=(\S+)\s+l=(\S+)", line)
        if match:
            name, model, width, _ = match.groups()
            devices.append((name, model, round(float(width), 3)))
    return devices


def test_devices_match_the_schematic(layout):
    _, loaded, cell = layout
    gates = (region(loaded, cell, "poly") & region(loaded, cell, "diff")).merged()
    nsdm = region(loaded, cell, "nsdm")
    drawn = Counter()
    for polygon in gates.each():
        box = polygon.bbox().to_dtype(loaded.dbu)
        assert box.width() == pytest.approx(r.GATE_LENGTH)
        model = r.NFET if nsdm.interacting(db.Region(polygon)).count() else r.PFET
        drawn[(model, round(box.height(), 3))] += 1
    assert drawn == Counter((model, width) for _, model, width in schematic_devices())


def test_every_schematic_device_is_placed_once():
    gates = [gate for half in dice.STRIPS for gate in half.gates] + list(dice.OUTPUT_GATES)
    placed = [name for gate in gates for name in (gate.n_device, gate.p_device)]
    assert sorted(placed) == sorted(name for name, _, _ in schematic_devices())


def test_storage_nodes_and_writers_are_labelled_on_diffusion(layout):
    _, loaded, cell = layout
    diff = region(loaded, cell, "diff") - region(loaded, cell, "poly")
    labels = {}
    for shape in cell.shapes(r.layer(loaded, "diff_label")).each():
        point = db.DPoint(shape.text.x * loaded.dbu, shape.text.y * loaded.dbu)
        labels[shape.text.string] = point
        assert diff.interacting(db.Region(db.DBox(point, point).enlarged(0.001, 0.001).to_itype(loaded.dbu))).count(), \
            shape.text.string
    assert set(labels) == set(dice.NODES)


def test_clock_pins_sit_at_their_fixed_x(layout):
    path, _, _ = layout
    macro = read_pins(path)
    for name in ("CKN", "CKP"):
        x = dice.clock_x(name)
        rects = [rect for port in macro.pins[name] for rects in port.values() for rect in rects]
        assert any(x1 < x < x2 for x1, _, x2, _ in rects), name


def test_clock_x_is_the_same_in_every_build():
    assert dice.clock_x("CKN") == pytest.approx(15.41)
    assert dice.clock_x("CKP") == pytest.approx(15.87)


@pytest.mark.parametrize("name", ["CKN", "CKP"])
def test_clock_pins_lie_on_met2_tracks(name):
    steps = (dice.clock_x(name) - dice.MET2_TRACK_OFFSET) / r.SITE_WIDTH
    assert steps == pytest.approx(round(steps), abs=1e-6)


def test_bank_clock_lines_cross_no_other_met2(layout):
    _, loaded, cell = layout
    met2 = region(loaded, cell, "met2").merged()
    labels = {shape.text.string: db.Point(shape.text.x, shape.text.y)
              for shape in cell.shapes(r.layer(loaded, "met2_label")).each()}

    # a 0.14 um line at each pin's x and the least spacing on either side of it
    for name in ("CKN", "CKP"):
        x = dice.clock_x(name)
        band = db.Region(db.DBox(x - 0.07 - r.M2_SPACE, -1, x + 0.07 + r.M2_SPACE, 4).to_itype(loaded.dbu))
        for polygon in met2.interacting(band).each():
            assert name in labels and polygon.inside(labels[name]), name


def test_no_metal_but_the_rails_over_the_rails(layout):
    _, loaded, cell = layout
    half = r.RAIL_WIDTH / 2
    rails = db.Region()
    for y in (0, r.ROW_HEIGHT):
        rails.insert(db.DBox(-1, y - half, 20, y + half).to_itype(loaded.dbu))
    width = region(loaded, cell, "boundary").bbox().to_dtype(loaded.dbu).width()
    rail_metal = db.Region()
    for y in (0, r.ROW_HEIGHT):
        rail_metal.insert(db.DBox(0, y - half, width, y + half).to_itype(loaded.dbu))
    assert ((region(loaded, cell, "met1") & rails) - rail_metal).is_empty()
    assert (region(loaded, cell, "met2") & rails).is_empty()


# D and CKN are reached on their met2, CKP and Q on met1
PIN_LAYERS = {"D": {"met2"}, "CKN": {"met2"}, "CKP": {"met1"}, "Q": {"met1"}}


def test_pins_are_on_their_layers_inside_the_cell(layout):
    path, loaded, cell = layout
    macro = read_pins(path)
    assert set(macro.pins) == {"D", "CKN", "CKP", "Q", "VPWR", "VGND"}
    width = region(loaded, cell, "boundary").bbox().to_dtype(loaded.dbu).width()
    for name, layers in PIN_LAYERS.items():
        assert {layer for port in macro.pins[name] for layer in port} == layers, name
        for port in macro.pins[name]:
            for rects in port.values():
                for x1, y1, x2, y2 in rects:
                    assert 0 < x1 and x2 < width and 0 < y1 and y2 < r.ROW_HEIGHT, name


def test_outline_is_whole_sites(layout):
    _, loaded, cell = layout
    box = region(loaded, cell, "boundary").bbox().to_dtype(loaded.dbu)
    assert (box.left, box.bottom) == (0, 0)
    assert box.height() == pytest.approx(r.ROW_HEIGHT)
    sites = box.width() / r.SITE_WIDTH
    assert sites == pytest.approx(round(sites), abs=1e-6)


def test_junction_table_covers_every_device_with_its_nets():
    table = dice.junction_table()
    lines = (ROOT / "cells" / "swb_dice_1.spice").read_text().splitlines()
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        name, drain, _, source = fields[:4]
        assert set(table[name]) == {drain, source}, name


def test_shared_piece_is_split_between_its_devices():
    table = dice.junction_table()

    # wmb lies between the master writer and the transmission gate of b
    writer = table["XWMBN"]["wmb"]
    gate = table["XTMBN"]["wmb"]
    assert writer == gate
    width = dice.WIDE
    length = 2 * dice.HALF_PITCH - r.GATE_LENGTH
    assert writer[0] == pytest.approx(length * width / 2)
    assert writer[1] == pytest.approx(length + width)
