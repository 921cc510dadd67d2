import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from swathbank import rules as r
from swathbank.cells import ckdrv
from swathbank.lef import read_pins

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "swb_ckdrv_1.gds"
    ckdrv.generate().write(path)
    loaded = db.Layout()
    loaded.read(str(path))
    return path, loaded, loaded.top_cell()


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(r.layer(layout, name)))


def schematic_fingers():
    """(model, W) -> finger count, from the hand-written schematic."""
    counts = Counter()
    text = (ROOT / "cells" / "swb_ckdrv_1.spice").read_text()
    for line in text.splitlines():
        match = re.match(r"^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+w=(\S+)\s+l=(\S+)\s+m=(\d+)", line)
        if match:
            model, width, _, m = match.groups()
            counts[(model, round(float(width), 3))] += int(m)
    return counts


def test_outline_is_whole_sites(layout):
    _, loaded, cell = layout
    box = region(loaded, cell, "boundary").bbox().to_dtype(loaded.dbu)
    assert (box.left, box.bottom) == (0, 0)
    assert box.height() == pytest.approx(r.ROW_HEIGHT)
    sites = box.width() / r.SITE_WIDTH
    assert sites == pytest.approx(round(sites), abs=1e-6)


def test_devices_match_the_schematic(layout):
    _, loaded, cell = layout
    gate_region = (region(loaded, cell, "poly") & region(loaded, cell, "diff")).merged()
    nsdm = region(loaded, cell, "nsdm")
    drawn = Counter()
    for polygon in gate_region.each():
        box = polygon.bbox().to_dtype(loaded.dbu)
        assert box.width() == pytest.approx(r.GATE_LENGTH)
        model = r.NFET if nsdm.interacting(db.Region(polygon)).count() else r.PFET
        drawn[(model, round(box.height(), 3))] += 1
    assert drawn == schematic_fingers()


def test_pins_are_on_the_li1_grid_and_clear_of_the_edges(layout):
    path, loaded, cell = layout
    macro = read_pins(path)
    assert set(macro.pins) == {"CLK", "CKN", "CKP", "VPWR", "VGND"}
    width = region(loaded, cell, "boundary").bbox().to_dtype(loaded.dbu).width()
    pin_layer = r.layer(loaded, "li1_pin")
    for shape in cell.shapes(r.layer(loaded, "li1_label")).each():
        name = shape.text.string
        x, y = shape.text.x * loaded.dbu, shape.text.y * loaded.dbu
        track = round((x - r.LI1_OFFSET[0]) / r.LI1_PITCH[0], 6)
        assert track == int(track), name
        pins = [s.dbbox() for s in cell.shapes(pin_layer).each() if s.dbbox().contains(db.DPoint(x, y))]
        assert pins, name
        ys = [r.LI1_OFFSET[1] + k * r.LI1_PITCH[1] for k in range(8)]
        assert any(pins[0].bottom < y_track < pins[0].top for y_track in ys), name
    for name in ("CLK", "CKN", "CKP"):
        for port in macro.pins[name]:
            for rects in port.values():
                for x1, y1, x2, y2 in rects:
                    assert 0 < x1 and x2 < width and 0 < y1 and y2 < r.ROW_HEIGHT, name


def test_rails_span_the_cell(layout):
    _, loaded, cell = layout
    width = region(loaded, cell, "boundary").bbox().to_dtype(loaded.dbu).width()
    met1 = region(loaded, cell, "met1").merged()
    half = r.RAIL_WIDTH / 2
    for y in (0.0, r.ROW_HEIGHT):
        rail = db.DBox(0, y - half, width, y + half).to_itype(loaded.dbu)
        assert (db.Region(rail) - met1).is_empty()


def test_odd_finger_count_is_refused():
    sizes = {stage: dict(fingers) for stage, fingers in ckdrv.CKDRV_1.items()}
    sizes["clkb"]["n"] = (3, 0.65)
    with pytest.raises(ValueError, match="even finger count"):
        ckdrv.generate(sizes=sizes)


def test_the_clkb_stage_has_no_input_contact_of_its_own(layout):
    # CLK reaches it on the CKN stage's poly bar, so the cell has one poly contact per input net
    _, loaded, cell = layout
    poly_contacts = (region(loaded, cell, "licon") & region(loaded, cell, "poly")) - region(loaded, cell, "diff")
    assert poly_contacts.merged().count() == 2
