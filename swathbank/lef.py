"""LEF abstracts of swathbank cells, read from their GDS and Verilog model."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from swathbank import gds, rules


class LefError(Exception):
    pass


# GDS layers
OUTLINE = rules.LAYERS["boundary"]
METALS = {
    name: (rules.LAYERS[name], rules.LAYERS[name + "_pin"], rules.LAYERS[name + "_label"])
    for name in ("li1", "met1", "met2")
}

# database unit in um, row geometry in database units
DBU = rules.DBU
ROW_HEIGHT = round(rules.ROW_HEIGHT / rules.DBU)
SITE_WIDTH = round(rules.SITE_WIDTH / rules.DBU)

SUPPLIES = {"VPWR": "POWER", "VGND": "GROUND"}


@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: dict          # pin name -> list of ports, each {layer: [rects]}
    obstructions: dict  # layer -> [rects]


# Layout reading

def read_pins(gds_path, cell=None):
    """Return the Macro of a cell, with rectangles in um as (x1, y1, x2, y2)."""
    layout = _load(gds_path)
    top = _top_cell(layout, gds_path, cell)
    width, height = _outline(layout, top)

    pins = {}
    obstructions = {}
    for layer, (drawing, pin, label) in METALS.items():
        metal = list(_region(layout, top, drawing).each())
        pin_shapes = list(_region(layout, top, pin).each())

        # Metal under each pin shape
        connected = []
        for shape in pin_shapes:
            touching = db.Region(shape)
            indices = {index for index, polygon in enumerate(metal)
                       if not db.Region(polygon).interacting(touching).is_empty()}
            if not indices:
                raise LefError(f"{top.name}: {layer} pin shape at {_where(shape.bbox())} "
                               f"has no drawn {layer} metal")
            connected.append(indices)

        # Labels to ports
        owners = {}
        ports = {}
        for name, point in _labels(layout, top, label):
            where = f"label {name} on {layer} at {_where(point)}"
            holders = [index for index, shape in enumerate(pin_shapes) if shape.inside(point)]
            if not holders:
                raise LefError(f"{top.name}: {where} has no pin shape under it")
            if not any(polygon.inside(point) for polygon in metal):
                raise LefError(f"{top.name}: {where} is outside any drawn {layer} metal")

            port = set().union(*(connected[index] for index in holders))
            for index in port:
                other = owners.setdefault(index, name)
                if other != name:
                    raise LefError(f"{top.name}: pins {other} and {name} share the {layer} "
                                   f"metal at {_where(metal[index].bbox())}")

            # Labels of one name on unconnected metal stay separate ports.
            same = ports.setdefault(name, [])
            for known in [known for known in same if known & port]:
                same.remove(known)
                port |= known
            same.append(port)

        for name, indices in ports.items():
            for port in indices:
                rects = _rects([metal[index] for index in port], layout.dbu)
                pins.setdefault(name, []).append({layer: rects})

        rest = [polygon for index, polygon in enumerate(metal) if index not in owners]
        if rest:
            obstructions[layer] = _rects(rest, layout.dbu)

    layers = list(METALS)
    for name in pins:
        pins[name].sort(key=lambda port: [(layers.index(layer), rects)
                                          for layer, rects in port.items()])
    return Macro(top.name, width, height, dict(sorted(pins.items())), obstructions)


def _load(gds_path):
    try:
        layout = gds.load(gds_path)
    except gds.GdsError as error:
        raise LefError(str(error)) from None
    if abs(layout.dbu - DBU) > 1e-9:
        raise LefError(f"{gds_path}: database unit is {layout.dbu} um, expected {DBU} um")
    return layout


def _top_cell(layout, gds_path, cell):
    try:
        return gds.top_cell(layout, gds_path, cell)
    except gds.GdsError as error:
        raise LefError(str(error)) from None


def _outline(layout, top):
    # A block's outline is its own; the placed cells' outlines lie inside it.
    index = layout.find_layer(*OUTLINE)
    shapes = [] if index is None else [shape.polygon for shape in top.shapes(index).each()]
    if not shapes:
        raise LefError(f"{top.name}: no prBoundary ({OUTLINE[0]}/{OUTLINE[1]})")
    if len(shapes) > 1 or not shapes[0].is_box():
        raise LefError(f"{top.name}: prBoundary must be a single rectangle")
    box = shapes[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"{top.name}: prBoundary lower-left is at "
                       f"{_where(box.p1)}, expected 0.000 0.000")
    return _um(box.width(), layout.dbu), _um(box.height(), layout.dbu)


def _region(layout, top, layer, merged=True):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    return region.merged() if merged else region


def _labels(layout, top, layer):
    # Only the top cell's texts are pins; labels inside subcells name internal nets.
    index = layout.find_layer(*layer)
    if index is None:
        return []
    labels = []
    for shape in top.shapes(index).each(db.Shapes.STexts):
        text = shape.text
        if text.string.strip():
            labels.append((text.string.strip(), db.Point(text.x, text.y)))
    return sorted(labels, key=lambda label: (label[0], label[1].x, label[1].y))


def _rects(polygons, dbu):
    region = db.Region()
    for polygon in polygons:
        region.insert(polygon)
    rects = []
    for piece in region.decompose_trapezoids_to_region().each():
        if not piece.is_box():
            raise LefError(f"non-Manhattan metal near {_where(piece.bbox())}")
        box = piece.bbox()
        rects.append(tuple(_um(value, dbu)
                           for value in (box.left, box.bottom, box.right, box.top)))
    return sorted(rects)


def _um(value, dbu):
    return round(value * dbu, 3)


def _where(item):
    if isinstance(item, db.Box):
        return f"({_um(item.left, DBU):.3f} {_um(item.bottom, DBU):.3f} " \
               f"{_um(item.right, DBU):.3f} {_um(item.top, DBU):.3f})"
    return f"({_um(item.x, DBU):.3f} {_um(item.y, DBU):.3f})"


# Verilog ports

DECLARATION = re.compile(
    r"(?:(input|output|inout)\b\s*)?"
    r"(?:(?:wire|reg|logic|tri|var|signed|unsigned)\b\s*)*"
    r"(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?"
    r"([A-Za-z_]\w*)\s*(?:=.*)?")


def read_directions(verilog_path, module):
    """Return {port: INPUT | OUTPUT | INOUT} for a module, with buses split into bits."""
    try:
        text = Path(verilog_path).read_text()
    except OSError as error:
        raise LefError(f"{verilog_path}: cannot read Verilog ({error.strerror})") from None

    # Comments and directives
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    # Dropping directive lines keeps the ports inside `ifdef USE_POWER_PINS.
    text = re.sub(r"^[ \t]*`[^\n]*", "", text, flags=re.M)

    match = re.search(rf"\bmodule\s+{re.escape(module)}\b(.*?)\bendmodule\b", text, re.S)
    if not match:
        raise LefError(f"{verilog_path}: no module {module}")
    rest = match.group(1).lstrip()
    if rest.startswith("#"):
        rest = rest[_closing(rest, rest.find("("), verilog_path) + 1:].lstrip()
    header = ""
    if rest.startswith("("):
        end = _closing(rest, 0, verilog_path)
        header, rest = rest[1:end], rest[end + 1:]

    # ANSI header or port list
    listed = _declarations(header, verilog_path) if header.strip() else []
    if any(direction for _, _, direction in listed):
        if not all(direction for _, _, direction in listed):
            raise LefError(f"{verilog_path}: {module} mixes ANSI and non-ANSI ports")
        return {bit: direction for _, bits, direction in listed for bit in bits}

    # Body declarations
    declared = {}
    for found in re.finditer(r"\b(?:input|output|inout)\b[^;]*;", rest):
        for base, bits, direction in _declarations(found.group(0)[:-1], verilog_path):
            declared[base] = (bits, direction)
    directions = {}
    for base, _, _ in listed:
        if base not in declared:
            raise LefError(f"{verilog_path}: port {base} of {module} has no direction")
        bits, direction = declared[base]
        directions.update((bit, direction) for bit in bits)
    return directions


def _closing(text, start, verilog_path):
    depth = 0
    for index in range(max(start, 0), len(text)):
        if text[index] == "(":
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if depth == 0:
                return index
    raise LefError(f"{verilog_path}: unbalanced parentheses in module header")


def _declarations(text, verilog_path):
    # Names after a comma inherit the direction and range in front of them.
    result = []
    direction = None
    bus = None
    for item in text.split(","):
        match = DECLARATION.fullmatch(item.strip())
        if not match:
            raise LefError(f"{verilog_path}: cannot parse port declaration '{item.strip()}'")
        word, msb, lsb, name = match.groups()
        if word:
            direction = word.upper()
            bus = (int(msb), int(lsb)) if msb is not None else None
        if bus:
            step = 1 if bus[1] >= bus[0] else -1
            bits = [f"{name}[{bit}]" for bit in range(bus[0], bus[1] + step, step)]
        else:
            bits = [name]
        result.append((name, bits, direction))
    return result


# LEF writing

def format_lef(macro, source, directions, block=False):
    if not block:
        height = round(macro.height / DBU)
        width = round(macro.width / DBU)
        if height != ROW_HEIGHT or width % SITE_WIDTH:
            raise LefError(f"{macro.name}: size {macro.width:.3f} x {macro.height:.3f} is not "
                           f"a row cell ({ROW_HEIGHT * DBU:.3f} high, "
                           f"a multiple of {SITE_WIDTH * DBU:.3f} wide)")
        for rail in SUPPLIES:
            if rail not in macro.pins:
                raise LefError(f"{macro.name}: row cell has no {rail} label")

    # Pins against ports
    for name in macro.pins:
        if name not in SUPPLIES and name not in directions:
            raise LefError(f"{macro.name}: pin {name} is labelled in the layout "
                           f"but is not a port of the Verilog model")
    for name in directions:
        if name not in SUPPLIES and name not in macro.pins:
            raise LefError(f"{macro.name}: port {name} of the Verilog model "
                           f"has no labelled pin in the layout")

    lines = [
        f"# Generated by swathbank/lef.py from {source}; do not edit.",
        "VERSION 5.7 ;",
        '  DIVIDERCHAR "/" ;',
        '  BUSBITCHARS "[]" ;',
        f"MACRO {macro.name}",
        f"  CLASS {'BLOCK' if block else 'CORE'} ;",
        f"  FOREIGN {macro.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {macro.width:.3f} BY {macro.height:.3f} ;",
    ]
    if not block:
        lines += ["  SYMMETRY X Y R90 ;", "  SITE unithd ;"]

    for name, ports in macro.pins.items():
        lines.append(f"  PIN {name}")
        if name in SUPPLIES:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLIES[name]} ;"]
            if not block:
                lines.append("    SHAPE ABUTMENT ;")
        else:
            lines += [f"    DIRECTION {directions[name]} ;", "    USE SIGNAL ;"]
        for port in ports:
            lines.append("    PORT")
            lines += _layers(port, "      ")
            lines.append("    END")
        lines.append(f"  END {name}")

    if macro.obstructions:
        lines.append("  OBS")
        lines += _layers(macro.obstructions, "      ")
        lines.append("  END")

    lines += [f"END {macro.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def _layers(shapes, indent):
    lines = []
    for layer, rects in shapes.items():
        lines.append(f"{indent}LAYER {layer} ;")
        lines += [f"{indent}  RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;"
                  for x1, y1, x2, y2 in rects]
    return lines


def write_lef(gds_path, out_path, directions, cell=None, block=False):
    macro = read_pins(gds_path, cell)
    text = format_lef(macro, gds_path, directions, block)
    try:
        Path(out_path).write_text(text)
    except OSError as error:
        raise LefError(f"{out_path}: cannot write LEF ({error.strerror})") from None
    return macro


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m swathbank.lef",
        description="Write the LEF abstract of a cell from its GDS and Verilog model.")
    parser.add_argument("gds", help="cell layout, e.g. build/gds/swb_ckdrv_1.gds")
    parser.add_argument("--verilog", required=True, help="Verilog model giving pin directions")
    parser.add_argument("-o", "--output", required=True, help="LEF file to write")
    parser.add_argument("--cell", help="cell to abstract instead of the single top cell")
    parser.add_argument("--block", action="store_true", help="write CLASS BLOCK with no site")
    args = parser.parse_args(argv)

    try:
        macro = read_pins(args.gds, args.cell)
        directions = read_directions(args.verilog, macro.name)
        text = format_lef(macro, args.gds, directions, args.block)
        Path(args.output).write_text(text)
    except LefError as error:
        print(f"lef: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"lef: error: {args.output}: cannot write LEF ({error.strerror})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
