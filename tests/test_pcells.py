import klayout.db as db
import pytest

from swathbank import rules as r
from swathbank.pcells.canvas import Canvas
from swathbank.pcells.contact import licon_column, licon_count, stack
from swathbank.pcells.mos import DeviceError, MosRow
from swathbank.pcells.tap import tap


def gates(canvas):
    """Each drawn gate as (W, L, x centre), read back from poly over diffusion."""
    region = (canvas.region("poly") & canvas.region("diff")).merged()
    found = []
    for polygon in region.each():
        box = polygon.bbox().to_dtype(canvas.layout.dbu)
        found.append((round(box.height(), 3), round(box.width(), 3), round(box.center().x, 3)))
    return sorted(found, key=lambda gate: gate[2])


@pytest.mark.parametrize("kind, width, length, count", [
    ("n", 0.42, 0.15, 1),
    ("n", 0.65, 0.15, 4),
    ("p", 1.00, 0.15, 3),
    ("p", 0.84, 0.25, 2),
])
def test_drawn_width_and_length_equal_the_request(kind, width, length, count):
    canvas = Canvas.new("device")
    row = MosRow(kind, width, count, x=0.29, y=0.3, length=length).draw(canvas)
    drawn = gates(canvas)
    assert len(drawn) == count
    for (w, l, x), expected_x in zip(drawn, row.gate_x):
        assert w == pytest.approx(width, abs=1e-6)
        assert l == pytest.approx(length, abs=1e-6)
        assert x == pytest.approx(expected_x, abs=1e-6)


def test_width_just_under_the_minimum_is_refused():
    with pytest.raises(DeviceError, match=r"W = 0\.415 um is under the 0\.42 um minimum"):
        MosRow("n", 0.415, 1, x=0, y=0)
    MosRow("n", 0.42, 1, x=0, y=0)


def test_length_under_the_minimum_and_bad_kind_are_refused():
    with pytest.raises(DeviceError, match="L = 0.140"):
        MosRow("p", 1.0, 1, x=0, y=0, length=0.14)
    with pytest.raises(DeviceError, match="kind"):
        MosRow("x", 1.0, 1, x=0, y=0)


def test_contacted_columns_clear_the_gates():
    canvas = Canvas.new("device")
    row = MosRow("n", 0.65, 2, x=0.29, y=0.235).draw(canvas)
    licons = canvas.region("licon")
    gate_region = canvas.region("poly") & canvas.region("diff")
    assert licons.separation_check(gate_region, int(r.LICON_GATE_SPACE / r.DBU)).is_empty()
    assert len(row.strips) == 3
    assert row.column_x[1] - row.column_x[0] == pytest.approx(r.GATE_PITCH)


def test_series_stack_sits_at_poly_spacing():
    canvas = Canvas.new("stack")
    row = MosRow("n", 0.65, 2, x=0.29, y=0.235, contacts=[True, False, True]).draw(canvas)
    gap = row.gate_x[1] - row.gate_x[0] - r.GATE_LENGTH
    assert gap == pytest.approx(r.POLY_SPACE)
    assert sorted(row.strips) == [0, 2]


def test_stack_ends_need_contacts():
    with pytest.raises(DeviceError, match="both ends"):
        MosRow("n", 0.65, 2, x=0, y=0, contacts=[False, True, True])


@pytest.mark.parametrize("length, count", [(0.42, 1), (0.64, 2), (0.65, 2), (1.0, 3)])
def test_licon_count(length, count):
    assert licon_count(length) == count


def test_licon_column_alignment():
    canvas = Canvas.new("column")
    low = licon_column(canvas, 0.0, 0.0, 1.0, "low")
    high = licon_column(canvas, 1.0, 0.0, 1.0, "high")
    assert low.bottom == pytest.approx(r.DIFF_ENCLOSE_LICON - r.LI_ENCLOSE_LICON_END)
    assert high.top == pytest.approx(1.0 - r.DIFF_ENCLOSE_LICON + r.LI_ENCLOSE_LICON_END)
    with pytest.raises(ValueError, match="alignment"):
        licon_column(canvas, 2.0, 0.0, 1.0, "middle")


def test_well_tap_is_enclosed_by_its_well_and_implant():
    canvas = Canvas.new("tap")
    tap(canvas, "n", 0.1, 1.5, 0.6, 2.5)
    tap_region = canvas.region("tap")
    well = int(r.NWELL_ENCLOSE_NTAP / r.DBU)
    implant = int(r.SDM_ENCLOSE_DIFF / r.DBU)
    assert canvas.region("nwell").enclosing_check(tap_region, well).is_empty()
    assert canvas.region("nsdm").enclosing_check(tap_region, implant).is_empty()
    assert (canvas.region("licon") - tap_region).is_empty()


def test_substrate_tap_has_no_well():
    canvas = Canvas.new("tap")
    tap(canvas, "p", 0.1, 0.2, 0.6, 0.8)
    assert canvas.region("nwell").is_empty()
    assert not canvas.region("psdm").is_empty()
    with pytest.raises(ValueError, match="holds no licon"):
        tap(canvas, "p", 0.0, 0.0, 0.2, 0.2)


def test_contact_stack_encloses_each_cut():
    canvas = Canvas.new("stack")
    stack(canvas, 1.0, 1.0, top="met2")
    met1 = canvas.region("met1")
    met2 = canvas.region("met2")
    via = canvas.region("via")
    mcon = canvas.region("mcon")
    assert met1.enclosing_check(mcon, int(r.M1_ENCLOSE_MCON / r.DBU)).is_empty()
    assert met1.enclosing_check(via, int(r.M1_ENCLOSE_VIA_END / r.DBU)).is_empty()
    assert met2.enclosing_check(via, int(r.M2_ENCLOSE_VIA_END / r.DBU)).is_empty()
    assert met1.merged().area() * r.DBU ** 2 >= r.M1_AREA
    with pytest.raises(ValueError, match="met3"):
        stack(canvas, 0, 0, top="met3")


def test_boxes_snap_to_the_manufacturing_grid():
    canvas = Canvas.new("grid")
    shape = canvas.box("li1", 0.0012, 0.0, 0.1733, 0.17)
    assert shape.left == pytest.approx(0.0)
    assert shape.right == pytest.approx(0.175)
    assert isinstance(shape, db.DBox)
