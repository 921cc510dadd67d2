import klayout.db as db
import pytest

from swathbank import rules as r
from swathbank.cells import endcap
from swathbank.liberty import verilog, writer
from swathbank.liberty.reader import parse
from swathbank.spice import StudyError

WIDTH = 0.92


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "swb_endcap_1.gds"
    endcap.generate().write(path)
    loaded = db.Layout()
    loaded.read(str(path))
    return loaded, loaded.top_cell()


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(r.layer(layout, name))).merged()


def um(layout, value):
    return round(value / layout.dbu)


def rail_net(layout, cell, y):
    """The li1 and met1 of the rail centred at y, joined through the rail's mcons."""
    met1 = region(layout, cell, "met1")
    rail = met1.interacting(db.Region(db.Box(0, um(layout, y) - 1, um(layout, WIDTH), um(layout, y) + 1)))
    mcons = region(layout, cell, "mcon").interacting(rail)
    return region(layout, cell, "li1").interacting(mcons)


# geometry

def test_the_cell_is_two_sites_of_one_row(layout):
    loaded, cell = layout
    box = region(loaded, cell, "boundary").bbox().to_dtype(loaded.dbu)
    assert (box.left, box.bottom) == (0, 0)
    assert box.width() == pytest.approx(2 * r.SITE_WIDTH)
    assert box.height() == pytest.approx(r.ROW_HEIGHT)


@pytest.mark.parametrize("kind, rail_y, inside_well", [("n", r.ROW_HEIGHT, True), ("p", 0.0, False)])
def test_each_tap_reaches_its_own_rail_only(layout, kind, rail_y, inside_well):
    loaded, cell = layout
    nwell = region(loaded, cell, "nwell")
    taps = region(loaded, cell, "tap")
    ours = taps.inside(nwell) if inside_well else taps.outside(nwell)
    assert ours.count() == 1
    implant = region(loaded, cell, "nsdm" if kind == "n" else "psdm")
    assert (ours - implant).is_empty()

    licons = region(loaded, cell, "licon").inside(ours)
    assert licons.count() >= 1
    own = rail_net(loaded, cell, rail_y)
    other = rail_net(loaded, cell, r.ROW_HEIGHT - rail_y)
    assert (licons - own).is_empty()
    assert other.interacting(licons).is_empty()


def test_no_diffusion_lies_within_half_a_diffusion_space_of_the_sides(layout):
    loaded, cell = layout
    diffusion = region(loaded, cell, "diff") + region(loaded, cell, "tap")
    assert not diffusion.is_empty()
    keep = r.DIFF_SPACE / 2
    box = diffusion.bbox().to_dtype(loaded.dbu)
    assert box.left >= keep - 1e-9
    assert box.right <= WIDTH - keep + 1e-9


def test_the_implants_do_not_overlap(layout):
    loaded, cell = layout
    assert (region(loaded, cell, "nsdm") & region(loaded, cell, "psdm")).is_empty()


# views of a cell with only power pins

def test_the_liberty_entry_holds_the_area_and_both_supplies():
    text = 'library ("test") {\n' + "\n".join(writer.power_only_cell("swb_endcap_1", 2.5024)) + "\n}\n"
    cell = parse(text).one("cell", "swb_endcap_1")
    assert float(cell.value("area")) == pytest.approx(2.5024)
    supplies = {group.names[0]: group.value("pg_type") for group in cell.find("pg_pin")}
    assert supplies == {"VPWR": "primary_power", "VGND": "primary_ground"}
    assert cell.find("pin") == []


def test_the_entry_takes_its_area_from_the_lef(tmp_path):
    lef = tmp_path / "swb_endcap_1.lef"
    lef.write_text("MACRO swb_endcap_1\n  SIZE 0.920 BY 2.720 ;\nEND swb_endcap_1\n")
    lines = writer.power_only_cell("swb_endcap_1", writer.lef_area(lef))
    assert "        area : 2.5024;" in lines


def test_a_missing_or_garbled_lef_has_no_area(tmp_path):
    with pytest.raises(StudyError, match="cannot read LEF"):
        writer.lef_area(tmp_path / "swb_endcap_1.lef")
    garbled = tmp_path / "garbled.lef"
    garbled.write_text("MACRO swb_endcap_1\n  SIZE 0.920 X 2.720 ;\n")
    with pytest.raises(StudyError, match="no SIZE line"):
        writer.lef_area(garbled)


def power_only_library(tmp_path, extra=""):
    path = tmp_path / "test.lib"
    cell = writer.power_only_cell("swb_endcap_1", 2.5024)
    cell[-1:-1] = [extra] if extra else []
    path.write_text('library ("test") {\n' + "\n".join(cell) + "\n}\n")
    return path


def test_the_model_of_a_power_only_cell_is_empty(tmp_path):
    text = verilog.model("swb_endcap_1", power_only_library(tmp_path))
    header = text[text.index("module swb_endcap_1 ("):text.index(");")]
    assert header.split("\n")[1:] == ["`ifdef USE_POWER_PINS", "    inout  wire VPWR,", "    inout  wire VGND",
                                      "`endif", ""]
    body = text[text.index(");") + 2:text.index("endmodule")]
    assert body.strip() == ""


def test_a_power_only_cell_with_a_liberty_pin_is_refused(tmp_path):
    path = power_only_library(tmp_path, '        pin ("A") { direction : "input"; }')
    with pytest.raises(StudyError, match="gives it pins A"):
        verilog.model("swb_endcap_1", path)


def test_a_liberty_without_the_cell_is_refused(tmp_path):
    path = tmp_path / "test.lib"
    path.write_text('library ("test") {\n}\n')
    with pytest.raises(StudyError, match="0 groups cell swb_endcap_1"):
        verilog.model("swb_endcap_1", path)
