from dataclasses import dataclass

from swathbank import rules as r
from swathbank.cells.row import frame, row_width
from swathbank.pcells.canvas import Canvas
from swathbank.pcells.contact import poly_contact
from swathbank.pcells.mos import MosRow

# finger counts and finger widths of the three inverters, as in cells/swb_ckdrv_1.spice,
# each named after the net it drives: CKN and CLKB on CLK, and CKP on CLKB
CKDRV_1 = {
    "ckn": {"n": (6, 0.65), "p": (12, 1.00)},
    "clkb": {"n": (2, 0.65), "p": (4, 1.00)},
    "ckp": {"n": (6, 0.65), "p": (14, 1.00)},
}

# the first source/drain column keeps the diffusion 0.145 um inside the cell, as the
# kit does, so that diffusions of abutting cells stay 0.27 um apart (difftap.3)
FIRST_COLUMN = 0.29
EDGE_MARGIN = 0.145
# two inverters' diffusions sit side by side at the least diffusion spacing
STRIP_GAP = 2 * (r.LICON_SIZE / 2 + r.DIFF_ENCLOSE_LICON_END) + r.DIFF_SPACE


@dataclass
class Inverter:
    """An inverter whose n and p rows start at the same column and share one poly bar.

    Both rows have an even number of fingers, so their ends are sources and the drains
    fall on the odd columns. Sources run to the rails on li1, and the drains meet in
    one li1 strip between the rows. The input is a poly contact on column 0, in the
    same band.
    """

    nmos: MosRow
    pmos: MosRow

    @classmethod
    def place(cls, x, n_fingers, n_width, p_fingers, p_width):
        for fingers in (n_fingers, p_fingers):
            if fingers % 2:
                raise ValueError(f"an inverter row needs an even finger count, not {fingers}")
        bar_bottom = r.GATE_CONTACT_Y - r.LICON_SIZE / 2 - r.POLY_ENCLOSE_LICON_END
        bar_top = r.GATE_CONTACT_Y + r.LICON_SIZE / 2 + r.POLY_ENCLOSE_LICON_END
        # sources lean to the rails and drains to the output band between the rows
        n_align = ["low" if index % 2 == 0 else "high" for index in range(n_fingers + 1)]
        p_align = ["high" if index % 2 == 0 else "low" for index in range(p_fingers + 1)]
        nmos = MosRow("n", n_width, n_fingers, x, r.NDIFF_BOTTOM, align=n_align)
        nmos.poly_above = bar_bottom - nmos.top + r.POLY_WIDTH
        pmos = MosRow("p", p_width, p_fingers, x, r.PDIFF_TOP - p_width, align=p_align)
        pmos.poly_below = pmos.y - bar_top + r.POLY_WIDTH
        return cls(nmos, pmos)

    @property
    def columns(self):
        return max(self.nmos.column_x, self.pmos.column_x, key=len)

    @property
    def input_x(self):
        return self.nmos.column_x[0]

    @property
    def first_gate(self):
        return min(self.nmos.gate_x[0], self.pmos.gate_x[0])

    @property
    def last_gate(self):
        return max(self.nmos.gate_x[-1], self.pmos.gate_x[-1])

    def draw(self, canvas, contact=True):
        """contact=False leaves out the input contact, for a bar fed from its neighbour."""
        self.nmos.draw(canvas)
        self.pmos.draw(canvas)
        y = r.GATE_CONTACT_Y

        # poly bar and input contact
        half_bar = r.LICON_SIZE / 2 + r.POLY_ENCLOSE_LICON_END
        left = self.input_x - r.LICON_SIZE / 2 - r.POLY_ENCLOSE_LICON if contact else self.first_gate
        canvas.box("poly", left, y - half_bar, self.last_gate + r.POLY_WIDTH / 2, y + half_bar)
        self.input_pad = poly_contact(canvas, self.input_x, y) if contact else None

        # sources to the rails
        half_li = r.LI_WIDTH / 2
        for row, rail_y in ((self.nmos, 0.0), (self.pmos, r.ROW_HEIGHT)):
            for index in range(0, len(row.column_x), 2):
                strip = row.strips[index]
                x = row.column_x[index]
                if rail_y == 0.0:
                    canvas.box("li1", x - half_li, 0, x + half_li, strip.top)
                else:
                    canvas.box("li1", x - half_li, strip.bottom, x + half_li, rail_y)

        # drains into the output band
        band_bottom = y - r.LI_WIDTH / 2
        band_top = y + r.LI_WIDTH / 2
        for row in (self.nmos, self.pmos):
            for index in range(1, len(row.column_x), 2):
                strip = row.strips[index]
                x = row.column_x[index]
                canvas.box("li1", x - half_li, min(strip.bottom, band_bottom),
                           x + half_li, max(strip.top, band_top))
        drains = self.columns[1:-1:2]
        self.output = canvas.box("li1", drains[0] - half_li, band_bottom, drains[-1] + half_li, band_top)
        return self


def on_track(low, high, offset, pitch):
    """The first kit routing track strictly inside (low, high)."""
    index = int((low - offset) // pitch) + 1
    track = offset + index * pitch
    if track >= high:
        raise ValueError(f"no track between {low:.3f} and {high:.3f}")
    return round(track, 3)


def pin_mark(canvas, text, x1, x2):
    """A pin shape and label on a li1 track crossing of the band between x1 and x2."""
    half = r.LI_WIDTH / 2
    x = on_track(x1 + half, x2 - half, r.LI1_OFFSET[0], r.LI1_PITCH[0])
    bottom, top = r.GATE_CONTACT_Y - half, r.GATE_CONTACT_Y + half

    # the pin shape must hold a horizontal track too; on_track raises where none is
    on_track(bottom, top, r.LI1_OFFSET[1], r.LI1_PITCH[1])
    canvas.box("li1_pin", x - half, bottom, x + half, top)
    canvas.label("li1_label", text, x, r.GATE_CONTACT_Y)


def generate(name="swb_ckdrv_1", sizes=CKDRV_1):
    canvas = Canvas.new(name)

    # CKN and CLKB stages side by side, then the CKP stage
    stages = {}
    x = FIRST_COLUMN
    for stage in ("ckn", "clkb", "ckp"):
        stages[stage] = Inverter.place(x, *sizes[stage]["n"], *sizes[stage]["p"])
        x = stages[stage].columns[-1] + STRIP_GAP
    ckn, clkb, ckp = stages["ckn"], stages["clkb"], stages["ckp"]
    right_edge = ckp.columns[-1] + r.LICON_SIZE / 2 + r.DIFF_ENCLOSE_LICON_END + EDGE_MARGIN
    width = row_width(right_edge)

    frame(canvas, width)
    canvas.box("npc", 0, r.NPC_BAND[0], width, r.NPC_BAND[1])
    ckn.draw(canvas)
    clkb.draw(canvas, contact=False)
    ckp.draw(canvas)

    # CLK reaches the CLKB stage on the CKN stage's poly bar, which passes under the
    # li1 between the rows and touches no diffusion
    half_bar = r.LICON_SIZE / 2 + r.POLY_ENCLOSE_LICON_END
    canvas.box("poly", ckn.last_gate, r.GATE_CONTACT_Y - half_bar,
               clkb.first_gate, r.GATE_CONTACT_Y + half_bar)

    # CLKB runs from its stage's drains to the CKP stage's input
    half_li = r.LI_WIDTH / 2
    canvas.box("li1", clkb.output.right - half_li, clkb.output.bottom,
               ckp.input_pad.right, clkb.output.top)

    # pins
    pin_mark(canvas, "CLK", ckn.input_pad.left, ckn.input_pad.right)
    pin_mark(canvas, "CKN", ckn.output.left, ckn.output.right)
    pin_mark(canvas, "CKP", ckp.output.left, ckp.output.right)
    return canvas


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m swathbank.cells.ckdrv")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    generate().write(args.output)


if __name__ == "__main__":
    main()
