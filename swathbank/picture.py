"""PNG picture of a cell layout for the design notes, drawn by KLayout."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from swathbank import gds, rules


class PictureError(Exception):
    pass


# fill colour and stipple of each drawn layer, bottom to top; stipple 0 is solid,
# 1 hollow and 5 a light hatch
STYLE = (
    ("nwell", 0xc8e6c8, 1),
    ("diff", 0x40a040, 0),
    ("tap", 0x006000, 0),
    ("poly", 0xd02020, 5),
    ("licon", 0x000000, 0),
    ("li1", 0x9090ff, 5),
    ("mcon", 0x404040, 0),
    ("met1", 0x2040c0, 5),
    ("via", 0x800080, 0),
    ("met2", 0xc040c0, 5),
    ("boundary", 0x000000, 1),
)


def draw(gds_path, png_path, width=2000, cell=None):
    """Draw the cell at `width` pixels, with the height that keeps its aspect ratio."""
    layout = _load(gds_path)
    try:
        top = gds.top_cell(layout, gds_path, cell, several="name one with --cell")
    except gds.GdsError as error:
        raise PictureError(str(error)) from None
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"{gds_path}: cell {top.name} is empty")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(str(gds_path), True)
    view.active_cellview().cell_name = top.name
    view.max_hier()
    view.clear_layers()
    for name, colour, stipple in STYLE:
        gds_layer, datatype = rules.LAYERS[name]
        properties = lay.LayerProperties()
        properties.source = f"{gds_layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.05))

    height = max(1, round(width * box.height() * 1.1 / (box.width() * 1.02)))
    Path(png_path).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png_path), width, height)
    if not Path(png_path).is_file() or Path(png_path).stat().st_size == 0:
        raise PictureError(f"KLayout wrote no picture to {png_path}")
    return width, height


def _load(gds_path):
    try:
        return gds.load(gds_path)
    except gds.GdsError as error:
        raise PictureError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swathbank.picture",
                                     description="PNG picture of a cell layout.")
    parser.add_argument("gds")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--width", type=int, default=2000, help="picture width in pixels")
    parser.add_argument("--cell", help="cell to draw (default: the single top cell)")
    args = parser.parse_args(argv)
    try:
        if args.width < 100:
            raise PictureError(f"--width {args.width} is under 100 pixels")
        width, height = draw(args.gds, args.output, args.width, args.cell)
    except PictureError as error:
        print(f"picture: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}, {width} by {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
