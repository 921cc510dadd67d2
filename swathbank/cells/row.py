import math

from swathbank import rules as r
from swathbank.pcells.contact import mcon


def row_width(right_edge):
    """Smallest whole number of sites that holds everything up to right_edge."""
    return round(math.ceil(right_edge / r.SITE_WIDTH - 1e-6) * r.SITE_WIDTH, 3)


def frame(canvas, width, implants=True):
    """Outline, rails, wells, implants and threshold adjust of one unithd row cell.

    implants=False leaves out the nsdm and psdm of a logic cell, for a tap cell that
    draws its own bands.
    """
    height = r.ROW_HEIGHT
    canvas.box("boundary", 0, 0, width, height)

    # met1 rails over li1 rails
    half_rail = r.RAIL_WIDTH / 2
    half_li = r.LI_RAIL_WIDTH / 2
    canvas.pin("met1", "VGND", 0, -half_rail, width, half_rail)
    canvas.pin("met1", "VPWR", 0, height - half_rail, width, height + half_rail)
    canvas.box("li1", 0, -half_li, width, half_li)
    canvas.box("li1", 0, height - half_li, width, height + half_li)
    sites = round(width / r.SITE_WIDTH)
    for index in range(sites):
        x = r.SITE_WIDTH / 2 + index * r.SITE_WIDTH
        mcon(canvas, x, 0, met1=None)
        mcon(canvas, x, height, met1=None)

    # wells and implants, overhanging to merge with the neighbours
    over = r.NWELL_OVERHANG
    canvas.box("nwell", -over, r.NWELL_BOTTOM, width + over, height + over)
    if implants:
        canvas.box("nsdm", 0, -r.IMPLANT_OVERHANG, width, r.NSDM_TOP)
        canvas.box("psdm", 0, r.PSDM_BOTTOM, width, height + r.IMPLANT_OVERHANG)
    canvas.box("hvtp", 0, r.HVTP_BOTTOM, width, height)

    # the wells carry the rails' names, and the level above joins them
    canvas.label("nwell_label", "VPWR", width / 2, (r.NWELL_BOTTOM + height) / 2)
    canvas.label("pwell_label", "VGND", width / 2, r.NWELL_BOTTOM / 2)
