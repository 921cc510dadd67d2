import klayout.db as db
import pytest

from swathbank import rules as r
from swathbank.cells import endcap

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
