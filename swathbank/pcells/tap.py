from swathbank import rules as r
from swathbank.pcells.contact import licon_count, licon_column


def tap(canvas, kind, x1, y1, x2, y2):
    """A well tap ("n", in an N-well) or substrate tap ("p") filling the given box.

    Licon columns sit on the li1 grid pitch across the tap, and the implant and, for
    an N-well tap, the well enclose it by the kit's margins. Returns the li1 strips.
    """
    if kind not in ("n", "p"):
        raise ValueError(f"tap kind must be 'n' or 'p', not {kind!r}")
    width = x2 - x1
    if width < r.LICON_SIZE + 2 * r.DIFF_ENCLOSE_LICON_END or licon_count(y2 - y1) == 0:
        raise ValueError(f"a {width:.3f} by {y2 - y1:.3f} um tap holds no licon")

    canvas.box("tap", x1, y1, x2, y2)
    columns = max(1, int((width - r.LICON_SIZE - 2 * r.DIFF_ENCLOSE_LICON_END) // r.SITE_WIDTH) + 1)
    span = (columns - 1) * r.SITE_WIDTH
    first = (x1 + x2 - span) / 2
    strips = [licon_column(canvas, first + index * r.SITE_WIDTH, y1, y2) for index in range(columns)]

    margin = r.SDM_ENCLOSE_DIFF
    canvas.box("nsdm" if kind == "n" else "psdm", x1 - margin, y1 - margin, x2 + margin, y2 + margin)
    if kind == "n":
        well = r.NWELL_ENCLOSE_NTAP
        canvas.box("nwell", x1 - well, y1 - well, x2 + well, y2 + well)
    return strips
