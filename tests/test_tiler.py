import random
import re
import shutil
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from swathbank import rules as r
from swathbank import tiler
from swathbank.cells import ckdrv, dice, endcap
from swathbank.lef import read_directions, read_pins

ROOT = Path(__file__).resolve().parents[1]
GENERATORS = {tiler.DRIVER: ckdrv, tiler.CORE: dice, tiler.ENDCAP: endcap}
END_CAP_WIDTH = endcap.SITES * r.SITE_WIDTH
PORTS = "CLK D0 D1 D2 D3 D4 D5 Q0 Q1 Q2 Q3 Q4 Q5 VPWR VGND".split()


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    for name, generator in GENERATORS.items():
        generator.generate().write(folder / f"{name}.gds")
    return folder


@pytest.fixture(scope="module")
def bank(cells, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bank")
    paths = {kind: folder / f"swb_bank6.{kind}" for kind in ("gds", "spice", "v")}
    status = tiler.main(["--cells", str(cells), "--schematics", str(ROOT / "cells"),
                         "--gds", str(paths["gds"]), "--spice", str(paths["spice"]),
                         "--verilog", str(paths["v"])])
    assert status == 0
    return paths


def labelled(layout, cell, metal, name):
    """The pin box under a label of the cell's own, and the label's point."""
    point = next(db.DPoint(shape.dtext.x, shape.dtext.y)
                 for shape in cell.shapes(r.layer(layout, metal + "_label")).each(db.Shapes.STexts)
                 if shape.dtext.string == name)
    box = next(shape.dbox for shape in cell.shapes(r.layer(layout, metal + "_pin")).each()
               if shape.dbox.contains(point))
    return box, point


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


# Clock lines

def test_lines_sit_on_every_core_clock_pin_in_both_flips(bank):
    layout = read(bank["gds"])
    top = layout.cell(tiler.BLOCK)
    core = layout.cell(tiler.CORE)
    ckn_box, ckn_point = labelled(layout, core, "met2", "CKN")
    ckp_box, ckp_point = labelled(layout, core, "met1", "CKP")

    # met2 lines of the top cell that run over at least three rows
    lines = [shape.dbox for shape in top.shapes(r.layer(layout, "met2")).each()
             if shape.dbox.height() > 3 * r.ROW_HEIGHT]
    assert len(lines) == 2
    ckn_line, ckp_line = sorted(lines, key=lambda box: box.left)
    vias = [shape.dbox for shape in top.shapes(r.layer(layout, "via")).each()]

    flips = set()
    for instance in top.each_inst():
        if instance.cell_index != core.cell_index():
            continue
        trans = instance.dcplx_trans
        flips.add(trans.is_mirror())

        point = trans * ckn_point
        assert ckn_line.center().x == pytest.approx(point.x)
        assert ckn_line.bottom <= point.y <= ckn_line.top
        assert (trans * ckn_box).overlaps(ckn_line)

        point = trans * ckp_point
        assert ckp_line.center().x == pytest.approx(point.x)
        assert ckp_line.bottom <= point.y <= ckp_line.top
        assert any(via.center().distance(point) < 1e-6 for via in vias)
        assert all((trans * ckp_box).contains(corner)
                   for via in vias if via.center().distance(point) < 1e-6 for corner in (via.p1, via.p2))
    assert flips == {False, True}
    assert ckn_line.center().x == pytest.approx(END_CAP_WIDTH + dice.clock_x("CKN"))
    assert ckp_line.center().x == pytest.approx(END_CAP_WIDTH + dice.clock_x("CKP"))


def shifted(cells, folder, metal, name, step=r.SITE_WIDTH):
    """The cells of `cells` in folder, with the core's pin `name` moved right by step."""
    folder.mkdir()
    for path in cells.glob("*.gds"):
        shutil.copy(path, folder)
    layout = read(folder / f"{tiler.CORE}.gds")
    core = layout.top_cell()
    box, _ = labelled(layout, core, metal, name)
    move = db.DTrans(db.DVector(step, 0))
    for layer in (metal, metal + "_pin"):
        for shape in core.shapes(r.layer(layout, layer)).each():
            if shape.dbox == box:
                shape.transform(move)
    for shape in core.shapes(r.layer(layout, metal + "_label")).each(db.Shapes.STexts):
        if shape.dtext.string == name:
            shape.transform(move)
    layout.write(str(folder / f"{tiler.CORE}.gds"))
    return folder


# CKP's pad moves less than a site, which would join it to Q's strap
@pytest.mark.parametrize("metal, name, step, message", [
    ("met2", "CKN", r.SITE_WIDTH,
     rf"the CKN line at x = {dice.clock_x('CKN'):.3f} um of the core crosses no CKN met2 pin".replace(".", r"\.")),
    ("met1", "CKP", 0.2,
     rf"no CKP met1 pin holds a via at the CKP line's x = {dice.clock_x('CKP'):.3f} um of the core".replace(".", r"\.")),
])
def test_a_moved_clock_pin_stops_the_tiler(cells, tmp_path, capsys, metal, name, step, message):
    folder = shifted(cells, tmp_path / "cells", metal, name, step)
    with pytest.raises(tiler.TilerError, match=message):
        tiler.tile(folder)

    gds = tmp_path / "swb_bank6.gds"
    status = tiler.main(["--cells", str(folder), "--schematics", str(ROOT / "cells"),
                         "--gds", str(gds), "--spice", str(tmp_path / "swb_bank6.spice"),
                         "--verilog", str(tmp_path / "swb_bank6.v")])
    assert status == 1
    assert re.search(message, capsys.readouterr().err)
    assert not gds.exists()


# Instances, schematic and ports

def test_layout_has_fourteen_end_caps_six_cores_and_one_driver(bank):
    layout = read(bank["gds"])
    top = layout.cell(tiler.BLOCK)
    placed = Counter(layout.cell(instance.cell_index).name for instance in top.each_inst())
    assert placed == {tiler.ENDCAP: 14, tiler.CORE: 6, tiler.DRIVER: 1}

    outline = next(top.shapes(r.layer(layout, "boundary")).each()).dbox
    width = 2 * END_CAP_WIDTH + dice.cell_width(dice.place())
    assert (outline.width(), outline.height()) == pytest.approx((width, 7 * r.ROW_HEIGHT))


def test_schematic_has_the_bank_ports_and_one_driver_six_cores_and_fourteen_end_caps(bank):
    text = bank["spice"].read_text()
    assert text.startswith("* Generated by swathbank/tiler.py")
    (header,) = re.findall(r"^\.subckt (\S+) (.*)$", text, re.M)
    assert header[0] == tiler.BLOCK
    assert header[1].split() == PORTS

    instances = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert Counter(fields[-1] for fields in instances) == {tiler.ENDCAP: 14, tiler.CORE: 6, tiler.DRIVER: 1}
    cores = [fields for fields in instances if fields[-1] == tiler.CORE]
    assert sorted(fields[1] for fields in cores) == [f"D{bit}" for bit in range(6)]
    assert sorted(fields[4] for fields in cores) == [f"Q{bit}" for bit in range(6)]
    assert all(fields[2:4] == ["CKN", "CKP"] for fields in cores)

    for include in re.findall(r'^\.include "(.*)"$', text, re.M):
        assert (bank["spice"].parent / include).is_file()


def test_block_pins_are_labelled_on_metal(bank):
    macro = read_pins(bank["gds"])
    assert set(macro.pins) == set(PORTS)
    assert len(macro.pins["VPWR"]) == 4 and len(macro.pins["VGND"]) == 4
    directions = read_directions(bank["v"], tiler.BLOCK)
    assert {name for name, way in directions.items() if way == "INPUT"} == set(PORTS[:7])
    assert {name for name, way in directions.items() if way == "OUTPUT"} == set(PORTS[7:13])
    assert bank["v"].read_text().startswith("// Generated by swathbank/tiler.py")


# Missing and unreadable inputs

def garble(path):
    path.write_bytes(random.Random(6).randbytes(2048))


@pytest.mark.parametrize("spoil, message", [
    (lambda path: path.unlink(), r"swb_ckdrv_1\.gds: no such GDS file"),
    (garble, r"swb_ckdrv_1\.gds: cannot read GDS"),
])
def test_a_missing_or_garbled_cell_layout_fails(cells, tmp_path, capsys, spoil, message):
    folder = tmp_path / "cells"
    shutil.copytree(cells, folder)
    spoil(folder / f"{tiler.DRIVER}.gds")
    out = tmp_path / "out"
    status = tiler.main(["--cells", str(folder), "--schematics", str(ROOT / "cells"),
                         "--gds", str(out / "swb_bank6.gds"), "--spice", str(out / "swb_bank6.spice"),
                         "--verilog", str(out / "swb_bank6.v")])
    assert status == 1
    assert re.search(message, capsys.readouterr().err)
    assert not out.exists()


def test_a_missing_cell_schematic_fails(tmp_path):
    folder = tmp_path / "schematics"
    folder.mkdir()
    for name in (tiler.DRIVER, tiler.CORE):
        shutil.copy(ROOT / "cells" / f"{name}.spice", folder)
    with pytest.raises(tiler.TilerError, match=r"swb_endcap_1\.spice: cannot read the schematic"):
        tiler.netlist(folder, tmp_path)


@pytest.mark.parametrize("x", [15.87, 15.47, 14.81])
def test_a_pad_drawn_to_the_exact_enclosure_holds_the_via(x):
    half = r.VIA_SIZE / 2 + r.M1_ENCLOSE_VIA_END
    pad = db.DBox(x - half, 1.225, x + half, 1.485)
    assert tiler.encloses(pad, x, 1.355, r.VIA_SIZE, r.M1_ENCLOSE_VIA, r.M1_ENCLOSE_VIA_END)
    short = db.DBox(x - half + 0.005, 1.225, x + half, 1.485)
    assert not tiler.encloses(short, x, 1.355, r.VIA_SIZE, r.M1_ENCLOSE_VIA, r.M1_ENCLOSE_VIA_END)
