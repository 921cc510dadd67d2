from swathbank import rules as r


def licon_count(length):
    """Licons that fit in a column along a diffusion or tap of this length."""
    usable = length - 2 * r.DIFF_ENCLOSE_LICON_END
    if usable < r.LICON_SIZE:
        return 0
    return int((usable - r.LICON_SIZE) // (r.LICON_SIZE + r.LICON_SPACE) + 1e-9) + 1


def licon_column(canvas, x, y1, y2, align="center", li="y"):
    """A column of licons at x between y1 and y2, with its li1 strip.

    The column is centred, or pushed to the bottom ("low") or top ("high") of the
    range, 0.04 um from its end (licon.5a). Returns the li1 strip, which reaches
    0.08 um past the end licons (li.5), along the column ("y") or across it ("x").
    """
    count = licon_count(y2 - y1)
    if count == 0:
        raise ValueError(f"no licon fits between y = {y1:.3f} and {y2:.3f} um")
    pitch = r.LICON_SIZE + r.LICON_SPACE
    span = count * r.LICON_SIZE + (count - 1) * r.LICON_SPACE
    if align == "low":
        bottom = y1 + r.DIFF_ENCLOSE_LICON
    elif align == "high":
        bottom = y2 - r.DIFF_ENCLOSE_LICON - span
    elif align == "center":
        bottom = r.snap((y1 + y2 - span) / 2)
    else:
        raise ValueError(f"licon column alignment must be low, high or center, not {align!r}")
    half = r.LICON_SIZE / 2
    for index in range(count):
        y = bottom + index * pitch
        canvas.box("licon", x - half, y, x + half, y + r.LICON_SIZE)
    top = bottom + span
    if li == "x":
        return canvas.box("li1", x - half - r.LI_ENCLOSE_LICON_END, bottom,
                          x + half + r.LI_ENCLOSE_LICON_END, top)
    if li != "y":
        raise ValueError(f"li1 enclosure must run along y or x, not {li!r}")
    return canvas.box("li1", x - r.LI_WIDTH / 2, bottom - r.LI_ENCLOSE_LICON_END,
                      x + r.LI_WIDTH / 2, top + r.LI_ENCLOSE_LICON_END)


def poly_contact(canvas, x, y, li_pad=True):
    """A licon on poly at (x, y) with its poly pad, npc and li1 pad.

    The poly pad is 0.08 um longer than the licon in y (licon.8a) and the li1 pad
    0.08 um wider in x (li.5), so the li1 pad runs across the poly pad.
    """
    half = r.LICON_SIZE / 2
    canvas.box("licon", x - half, y - half, x + half, y + half)
    canvas.box("poly", x - half - r.POLY_ENCLOSE_LICON, y - half - r.POLY_ENCLOSE_LICON_END,
               x + half + r.POLY_ENCLOSE_LICON, y + half + r.POLY_ENCLOSE_LICON_END)
    npc = half + r.NPC_ENCLOSE_LICON
    canvas.box("npc", x - npc, y - npc, x + npc, y + npc)
    if li_pad:
        return canvas.box("li1", x - half - r.LI_ENCLOSE_LICON_END, y - half,
                          x + half + r.LI_ENCLOSE_LICON_END, y + half)
    return None


def mcon(canvas, x, y, met1=(0.145, 0.145)):
    """An mcon at (x, y) with li1 under it and a met1 pad of the given half sizes.

    The default pad is 0.29 um square, which meets both the enclosure (m1.4, m1.5)
    and the least area of a lone met1 shape (m1.6).
    """
    half = r.MCON_SIZE / 2
    canvas.box("mcon", x - half, y - half, x + half, y + half)
    canvas.box("li1", x - half, y - half, x + half, y + half)
    if met1 is not None:
        canvas.box("met1", x - met1[0], y - met1[1], x + met1[0], y + met1[1])


def via1(canvas, x, y, met1=(0.16, 0.16), met2=(0.16, 0.16)):
    """A via between met1 and met2 at (x, y), with pads of the given half sizes."""
    half = r.VIA_SIZE / 2
    canvas.box("via", x - half, y - half, x + half, y + half)
    if met1 is not None:
        canvas.box("met1", x - met1[0], y - met1[1], x + met1[0], y + met1[1])
    if met2 is not None:
        canvas.box("met2", x - met2[0], y - met2[1], x + met2[0], y + met2[1])


def stack(canvas, x, y, top="met2"):
    """Contacts from li1 up to met1 or met2 at one point."""
    if top not in ("met1", "met2"):
        raise ValueError(f"no stack from li1 to {top}")
    mcon(canvas, x, y)
    if top == "met2":
        via1(canvas, x, y)
