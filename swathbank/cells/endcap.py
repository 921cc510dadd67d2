from swathbank import rules as r
from swathbank.cells.row import frame
from swathbank.pcells.canvas import Canvas
from swathbank.pcells.tap import tap

SITES = 2

# the taps keep 0.145 um from the sides, as the diffusions of the other cells do, so
# that diffusions of abutting cells stay 0.27 um apart (difftap.3)
EDGE_MARGIN = 0.145

# Implant bands, as in the kit's row cells: nsdm on the VGND rail and psdm on the VPWR
# rail, so that they merge with the implants of the cells beside and of the flipped
# row. Each band over a tap stays 0.38 um from the neighbours' implant of the same
# kind (nsd.2, psd.2).
VGND_BAND = (-r.IMPLANT_OVERHANG, r.IMPLANT_OVERHANG)
SUBSTRATE_BAND = (r.IMPLANT_OVERHANG, r.PSDM_BOTTOM - r.SDM_SPACE)
WELL_BAND = (r.NSDM_TOP + r.SDM_SPACE, r.ROW_HEIGHT - r.IMPLANT_OVERHANG)
VPWR_BAND = (r.ROW_HEIGHT - r.IMPLANT_OVERHANG, r.ROW_HEIGHT + r.IMPLANT_OVERHANG)


def generate(name="swb_endcap_1"):
    canvas = Canvas.new(name)
    width = SITES * r.SITE_WIDTH
    frame(canvas, width, implants=False)

    # implant bands
    canvas.box("nsdm", 0, VGND_BAND[0], width, VGND_BAND[1])
    canvas.box("psdm", 0, SUBSTRATE_BAND[0], width, SUBSTRATE_BAND[1])
    canvas.box("nsdm", 0, WELL_BAND[0], width, WELL_BAND[1])
    canvas.box("psdm", 0, VPWR_BAND[0], width, VPWR_BAND[1])

    # taps, each filling its band less the implant's enclosure
    margin = r.SDM_ENCLOSE_DIFF
    left, right = EDGE_MARGIN, width - EDGE_MARGIN
    substrate = tap(canvas, "p", left, SUBSTRATE_BAND[0] + margin, right, SUBSTRATE_BAND[1] - margin)
    well = tap(canvas, "n", left, WELL_BAND[0] + margin, right, WELL_BAND[1] - margin)

    # li1 from each tap's licons to its rail
    for strip in substrate:
        canvas.box("li1", strip.left, 0, strip.right, strip.top)
    for strip in well:
        canvas.box("li1", strip.left, strip.bottom, strip.right, r.ROW_HEIGHT)
    return canvas


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m swathbank.cells.endcap")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    generate().write(args.output)


if __name__ == "__main__":
    main()
