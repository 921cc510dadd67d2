"""The bank tiler: swb_bank6 stacked from the cells' layouts, and its schematic from the
same instance list."""

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from swathbank import gds
from swathbank import rules as r
from swathbank.cells import dice
from swathbank.lef import LefError, read_pins
from swathbank.pcells.canvas import Canvas
from swathbank.pcells.contact import mcon, via1


class TilerError(Exception):
    pass


BLOCK = "swb_bank6"
DRIVER = "swb_ckdrv_1"
CORE = "swb_dice_1"
ENDCAP = "swb_endcap_1"

BITS = 6
INPUTS = ("CLK",) + tuple(f"D{bit}" for bit in range(BITS))
OUTPUTS = tuple(f"Q{bit}" for bit in range(BITS))
SUPPLIES = ("VPWR", "VGND")
PORTS = INPUTS + OUTPUTS + SUPPLIES

# rows from the bottom: bits 0 to 2, the driver, bits 3 to 5
ROWS = (0, 1, 2, None, 3, 4, 5)
CLOCKS = ("CKN", "CKP")

HALF_M2 = r.M2_WIDTH / 2
HALF_VIA = r.VIA_SIZE / 2

# rounding allowance when a pad's edges are compared in um, a tenth of the database unit
TOLERANCE = 0.0001

# The spine's vias on the cores' CKP pads and the driver's CKP strap have met2 pads that
# run along the line (m2.4, m2.5).
SPINE_PAD = (HALF_VIA + r.M2_ENCLOSE_VIA, HALF_VIA + r.M2_ENCLOSE_VIA_END)

# The driver's outputs are tapped by a met1 strap over their li1 band, with an mcon every
# site. The strap is as tall as a via's met1 pad (via.4a), so that CKP's strap takes the
# via onto the CKP line at its end, and reaches m1.5's enclosure past its end mcons.
STRAP_HALF = HALF_VIA + r.M1_ENCLOSE_VIA
STRAP_END = r.MCON_SIZE / 2 + r.M1_ENCLOSE_MCON_END
MCON_STEP = r.SITE_WIDTH
MCON_INSET = r.MCON_SIZE / 2

# CKN leaves its strap's right end upward, in the driver's own um, and runs to the CKN
# line on met2 at this height, 0.5 um clear of CKP's strap, which crosses under the CKN
# line on met1.
CKN_TRACK = 1.87

# the CLK pad is an mcon with a square met1 pad that meets m1.6
CLK_PAD = (0.145, 0.145)


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    row: int
    bit: int = None
    x: float = 0.0

    @property
    def flipped(self):
        return self.row % 2 == 1

    @property
    def trans(self):
        y = self.row * r.ROW_HEIGHT
        if self.flipped:
            return db.DTrans(db.DTrans.M0, db.DVector(self.x, y + r.ROW_HEIGHT))
        return db.DTrans(db.DVector(self.x, y))


def instances(widths=None):
    """The bank's instances, row by row from the bottom and left to right in each row.

    Every row is an end cap, a driver or core, and an end cap. With the cells' widths the
    instances are placed; without them every x is 0, which the schematic does not read.
    """
    placed = []
    for row, bit in enumerate(ROWS):
        middle = ("Xdriver", DRIVER) if bit is None else (f"Xbit{bit}", CORE)
        x = 0.0
        for name, cell in ((f"Xendcap{row}_left", ENDCAP), middle, (f"Xendcap{row}_right", ENDCAP)):
            placed.append(Instance(name, cell, row, None if cell == ENDCAP else bit, round(x, 3)))
            if widths is not None:
                x += widths[cell]
    return placed


# Cell layouts

@dataclass
class CellView:
    name: str
    path: Path
    layout: db.Layout
    cell: db.Cell
    width: float
    pins: dict      # pin name -> [(metal, DBox)], the pin shapes under its labels
    metal: dict     # pin name -> {metal: [rects]}, the metal that read_pins gives it


def read_cell(folder, name):
    path = Path(folder) / f"{name}.gds"
    try:
        layout = gds.load(path)
        cell = gds.top_cell(layout, path, name)
        macro = read_pins(path, name)
    except (gds.GdsError, LefError) as error:
        raise TilerError(str(error)) from None
    metal = {}
    for pin, ports in macro.pins.items():
        for port in ports:
            for layer, rects in port.items():
                metal.setdefault(pin, {}).setdefault(layer, []).extend(rects)
    return CellView(name, path, layout, cell, outline(layout, cell, path), pin_shapes(layout, cell), metal)


def outline(layout, cell, path):
    index = layout.find_layer(*r.LAYERS["boundary"])
    boxes = [] if index is None else [shape.dbox for shape in cell.shapes(index).each()]
    if len(boxes) != 1:
        raise TilerError(f"{path}: {cell.name} needs one prBoundary rectangle, not {len(boxes)}")
    box = boxes[0]
    if (box.left, box.bottom) != (0, 0) or abs(box.height() - r.ROW_HEIGHT) > 1e-6:
        raise TilerError(f"{path}: {cell.name}'s outline {box} is not a row cell's")
    return round(box.width(), 3)


def pin_shapes(layout, cell):
    found = {}
    for metal in ("li1", "met1", "met2"):
        pin = layout.find_layer(*r.LAYERS[metal + "_pin"])
        label = layout.find_layer(*r.LAYERS[metal + "_label"])
        if pin is None or label is None:
            continue
        boxes = [shape.dbox for shape in cell.shapes(pin).each() if shape.is_box()]
        for shape in cell.shapes(label).each(db.Shapes.STexts):
            point = db.DPoint(shape.dtext.x, shape.dtext.y)
            for box in boxes:
                if box.contains(point):
                    found.setdefault(shape.dtext.string, []).append((metal, box))
    return found


def encloses(box, x, y, size, side, end):
    """Whether box holds a square cut of `size` at (x, y) with `side` all round and `end`
    on both sides in x or in y. A pad drawn to the exact enclosure holds the cut, however
    its edges round in um."""
    box = box.enlarged(TOLERANCE, TOLERANCE)
    half = size / 2
    around = db.DBox(x - half - side, y - half - side, x + half + side, y + half + side)
    along_x = db.DBox(x - half - end, y - half - side, x + half + end, y + half + side)
    along_y = db.DBox(x - half - side, y - half - end, x + half + side, y + half + end)
    return box.contains(around.p1) and box.contains(around.p2) and any(
        box.contains(each.p1) and box.contains(each.p2) for each in (along_x, along_y))


def core_clocks(core):
    """The CKN pin box that the CKN line crosses and the centre of CKP's via, in the
    core's own um; stops when a pin is not at its line's x."""
    where = f"{core.path}: {core.name}"
    x = dice.clock_x("CKN")
    boxes = [box for metal, box in core.pins.get("CKN", []) if metal == "met2"]
    crossed = [box for box in boxes if box.left <= x - HALF_M2 + 1e-6 and x + HALF_M2 <= box.right + 1e-6]
    if not crossed:
        found = ", ".join(f"{box}" for box in boxes) or "none"
        raise TilerError(f"{where}: the CKN line at x = {x:.3f} um of the core crosses no CKN met2 pin "
                         f"(met2 pins found: {found}); the spine needs CKN at that x")
    ckn = crossed[0]

    x = dice.clock_x("CKP")
    boxes = [box for metal, box in core.pins.get("CKP", []) if metal == "met1"]
    landed = [box for box in boxes
              if encloses(box, x, box.center().y, r.VIA_SIZE, r.M1_ENCLOSE_VIA, r.M1_ENCLOSE_VIA_END)]
    if not landed:
        found = ", ".join(f"{box}" for box in boxes) or "none"
        raise TilerError(f"{where}: no CKP met1 pin holds a via at the CKP line's x = {x:.3f} um of the core "
                         f"(met1 pins found: {found}); the spine needs CKP at that x")
    return ckn, db.DPoint(x, landed[0].center().y)


def band(driver, name):
    """The widest li1 rectangle of a driver output, the band between its rows."""
    rects = driver.metal.get(name, {}).get("li1", [])
    if not rects:
        raise TilerError(f"{driver.path}: {driver.name} has no li1 metal on {name}")
    x1, y1, x2, y2 = max(rects, key=lambda rect: rect[2] - rect[0])
    if y2 - y1 < r.MCON_SIZE - 1e-6 or x2 - x1 < r.MCON_SIZE - 1e-6:
        raise TilerError(f"{driver.path}: the {name} band ({x1} {y1} {x2} {y2}) holds no mcon")
    return db.DBox(x1, y1, x2, y2)


def mcon_columns(box):
    columns = []
    x = box.left + MCON_INSET
    while x + MCON_INSET <= box.right + 1e-6:
        columns.append(r.snap(x))
        x += MCON_STEP
    return columns


# Drawing

class Placed:
    """Boxes given in a placed cell's own um, drawn into the block's top cell."""

    def __init__(self, canvas, trans):
        self.canvas = canvas
        self.trans = trans

    def box(self, name, x1, y1, x2, y2):
        box = self.trans * db.DBox(x1, y1, x2, y2)
        return self.canvas.box(name, box.left, box.bottom, box.right, box.top)

    def pin(self, metal, text, x1, y1, x2, y2):
        shape = self.box(metal, x1, y1, x2, y2)
        self.box(metal + "_pin", x1, y1, x2, y2)
        self.canvas.label(metal + "_label", text, shape.center().x, shape.center().y)


@dataclass
class Bank:
    canvas: Canvas
    width: float
    height: float
    spine: dict     # clock -> x of its met2 line in the block


def tile(folder):
    """Place the cells read from folder/CELL.gds and draw the spine, routes and pins."""
    views = {name: read_cell(folder, name) for name in (ENDCAP, DRIVER, CORE)}
    core, driver = views[CORE], views[DRIVER]
    ckn_pin, ckp_via = core_clocks(core)
    clk = [box for metal, box in driver.pins.get("CLK", []) if metal == "li1"]
    if not clk:
        raise TilerError(f"{driver.path}: {driver.name} has no li1 CLK pin")

    canvas = Canvas.new(BLOCK)
    cells = {}
    for name, view in views.items():
        cells[name] = canvas.layout.create_cell(name)
        cells[name].copy_tree(view.cell)

    # rows
    placed = instances({name: view.width for name, view in views.items()})
    for instance in placed:
        canvas.cell.insert(db.DCellInstArray(cells[instance.cell].cell_index(), instance.trans))
    rows = {}
    for instance in placed:
        rows[instance.row] = max(rows.get(instance.row, 0.0), instance.x + views[instance.cell].width)
    width = round(max(rows.values()), 3)
    height = round(len(ROWS) * r.ROW_HEIGHT, 3)
    canvas.box("boundary", 0, 0, width, height)

    # clock lines over the whole stack
    cores = [instance for instance in placed if instance.cell == CORE]
    offsets = {instance.x for instance in placed if instance.cell in (CORE, DRIVER)}
    if len(offsets) != 1:
        raise TilerError(f"the driver and the cores start at different x ({sorted(offsets)})")
    offset = offsets.pop()
    spine = {name: r.snap(offset + dice.clock_x(name)) for name in CLOCKS}
    pins = [instance.trans * ckn_pin for instance in cores]
    canvas.box("met2", spine["CKN"] - HALF_M2, min(box.bottom for box in pins),
               spine["CKN"] + HALF_M2, max(box.top for box in pins))
    vias = [instance.trans * ckp_via for instance in cores]
    for point in vias:
        via1(canvas, point.x, point.y, met1=None, met2=SPINE_PAD)
    canvas.box("met2", spine["CKP"] - HALF_M2, min(point.y for point in vias),
               spine["CKP"] + HALF_M2, max(point.y for point in vias))

    # driver outputs to the lines, CLK pad
    (driver_instance,) = [instance for instance in placed if instance.cell == DRIVER]
    route_driver(Placed(canvas, driver_instance.trans), driver, views[ENDCAP],
                 {name: x - offset for name, x in spine.items()}, clk[0])

    # bit pins on the cores' own pins
    for instance in cores:
        here = Placed(canvas, instance.trans)
        for pin, net in (("D", f"D{instance.bit}"), ("Q", f"Q{instance.bit}")):
            shapes = core.pins.get(pin)
            if not shapes:
                raise TilerError(f"{core.path}: {core.name} has no {pin} pin shape")
            metal, box = shapes[0]
            here.box(metal + "_pin", box.left, box.bottom, box.right, box.top)
            centre = instance.trans * box.center()
            canvas.label(metal + "_label", net, centre.x, centre.y)

    # rails, each piece as wide as the wider row beside it
    half = r.RAIL_WIDTH / 2
    for edge in range(len(ROWS) + 1):
        y = edge * r.ROW_HEIGHT
        reach = max(rows.get(edge - 1, 0.0), rows.get(edge, 0.0))
        canvas.box("met1_pin", 0, y - half, reach, y + half)
        canvas.label("met1_label", SUPPLIES[(edge + 1) % 2], reach / 2, y)

    return Bank(canvas, width, height, spine)


def route_driver(here, driver, endcap, spine, clk):
    """Straps on the driver's CKN and CKP bands, joined to the lines, in the driver's um.

    CKP's line may lie past the driver's right edge, over the end cap that closes its
    row. The strap then runs on over the end cap, whose met1 must keep m1.2 from it.
    """
    ckn, ckp = band(driver, "CKN"), band(driver, "CKP")
    for name, box in (("CKN", ckn), ("CKP", ckp)):
        if box.left + r.MCON_SIZE >= spine[name]:
            raise TilerError(f"{driver.path}: the {name} output starts at x = {box.left:.3f} um, "
                             f"not left of its line at x = {spine[name]:.3f} um in the driver")
    if spine["CKN"] + HALF_VIA + r.M2_ENCLOSE_VIA_END > driver.width:
        raise TilerError(f"{driver.path}: the CKN line at x = {spine['CKN']:.3f} um lies past the "
                         f"{driver.width:.3f} um driver")
    reach = spine["CKP"] + HALF_VIA + r.M1_ENCLOSE_VIA_END
    if reach > driver.width + endcap.width:
        raise TilerError(f"{driver.path}: the CKP line at x = {spine['CKP']:.3f} um lies past the end cap "
                         f"beside the {driver.width:.3f} um driver")
    if reach > driver.width:
        y = ckp.center().y
        strap = db.DBox(driver.width, y - STRAP_HALF, reach, y + STRAP_HALF).moved(db.DVector(-driver.width, 0))
        near = strap.enlarged(r.M1_SPACE - TOLERANCE, r.M1_SPACE - TOLERANCE)
        index = endcap.layout.find_layer(*r.LAYERS["met1"])
        shapes = [] if index is None else [shape.dbox for shape in endcap.cell.shapes(index).each()]
        blocked = [box for box in shapes if box.overlaps(near)]
        if blocked:
            raise TilerError(f"{endcap.path}: the CKP strap from the driver ends over the end cap at x = "
                             f"{reach - driver.width:.3f} um, within m1.2 of its met1 {blocked[0]}")

    straps = {}
    for name, box in (("CKN", ckn), ("CKP", ckp)):
        columns = mcon_columns(box)
        y = box.center().y
        for x in columns:
            mcon(here, x, y, met1=None)
        straps[name] = (columns, y)

    # CKN up from its strap's right end and over to its line on met2
    columns, y = straps["CKN"]
    end = max(x for x in columns if x < spine["CKN"])
    here.box("met1", columns[0] - STRAP_END, y - STRAP_HALF, end + STRAP_END, y + STRAP_HALF)
    here.box("met1", end - STRAP_END, y, end + STRAP_END, CKN_TRACK + HALF_VIA + r.M1_ENCLOSE_VIA_END)
    via1(here, end, CKN_TRACK, met1=None,
         met2=(HALF_VIA + r.M2_ENCLOSE_VIA_END, HALF_VIA + r.M2_ENCLOSE_VIA))
    here.box("met2", end, CKN_TRACK - HALF_M2, spine["CKN"] + HALF_M2, CKN_TRACK + HALF_M2)

    # CKP on to its line under the CKN line, and down onto it
    columns, y = straps["CKP"]
    here.box("met1", columns[0] - STRAP_END, y - STRAP_HALF, spine["CKP"], y + STRAP_HALF)
    via1(here, spine["CKP"], y, met1=(STRAP_HALF, HALF_VIA + r.M1_ENCLOSE_VIA_END), met2=SPINE_PAD)

    # CLK pin on an mcon over the input's li1 pad
    x, y = clk.center().x, clk.center().y
    mcon(here, x, y, met1=None)
    here.pin("met1", "CLK", x - CLK_PAD[0], y - CLK_PAD[1], x + CLK_PAD[0], y + CLK_PAD[1])


# Schematic and port list

def subckt_ports(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TilerError(f"{path}: cannot read the schematic of {name} ({error.strerror})") from None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise TilerError(f"{path}: no subcircuit {name}")


def connections(instance, ports):
    nets = {"D": f"D{instance.bit}", "Q": f"Q{instance.bit}"} if instance.cell == CORE else {}
    known = {"CLK", "CKN", "CKP"} | set(SUPPLIES)
    for port in ports:
        if port not in nets and port not in known:
            raise TilerError(f"port {port} of {instance.cell} has no net in {BLOCK}")
    return [nets.get(port, port) for port in ports]


def netlist(schematics, folder):
    """The bank's schematic, to be written into folder, from the instance list and the
    port order of each cell's schematic, which it includes."""
    placed = instances()
    cells = sorted({instance.cell for instance in placed})
    paths = {cell: Path(schematics) / f"{cell}.spice" for cell in cells}
    ports = {cell: subckt_ports(paths[cell], cell) for cell in cells}
    lines = [
        "* Generated by swathbank/tiler.py from the bank's instance list; edit the generator.",
        f"* {BLOCK}: six {CORE} cores on one {DRIVER}, each row closed by {ENDCAP} at both ends",
        "",
    ]
    lines += [f'.include "{os.path.relpath(paths[cell], folder)}"' for cell in cells]
    lines += ["", f".subckt {BLOCK} {' '.join(PORTS)}"]
    for row, bit in enumerate(ROWS):
        lines.append(f"* row {row}, " + ("the driver" if bit is None else f"bit {bit}"))
        for instance in (instance for instance in placed if instance.row == row):
            nets = connections(instance, ports[instance.cell])
            lines.append(f"{instance.name} {' '.join(nets)} {instance.cell}")
    lines += [".ends", ""]
    return "\n".join(lines)


def verilog():
    declarations = [f"    input  wire {name}" for name in INPUTS]
    declarations += [f"    output wire {name}" for name in OUTPUTS]
    lines = [
        f"// Generated by swathbank/tiler.py: the ports of {BLOCK} for its LEF, with no behaviour.",
        "",
        "`default_nettype none",
        "",
        f"module {BLOCK} (",
        ",\n".join(declarations),
        "`ifdef USE_POWER_PINS",
        "    ,",
        ",\n".join(f"    inout  wire {name}" for name in SUPPLIES),
        "`endif",
        ");",
        "endmodule",
        "",
    ]
    return "\n".join(lines)


# Command line

def write(path, text):
    path = Path(path)
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    except OSError as error:
        raise TilerError(f"{path}: cannot write ({error.strerror})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m swathbank.tiler",
                                     description=f"Write {BLOCK}'s layout, schematic and port list.")
    parser.add_argument("--cells", default="build/gds", help="folder of the cells' CELL.gds")
    parser.add_argument("--schematics", default="cells", help="folder of the cells' CELL.spice")
    parser.add_argument("--gds", required=True, help="layout to write")
    parser.add_argument("--spice", required=True, help="schematic to write")
    parser.add_argument("--verilog", required=True, help="port list to write")
    args = parser.parse_args(argv)

    try:
        text = netlist(args.schematics, Path(args.spice).parent)
        bank = tile(args.cells)
        Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
        bank.canvas.write(args.gds)
        write(args.spice, text)
        write(args.verilog, verilog())
    except TilerError as error:
        print(f"tiler: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"tiler: error: {args.gds}: cannot write ({error.strerror})", file=sys.stderr)
        return 1
    area = bank.width * bank.height
    print(f"{BLOCK}: {bank.width:.3f} by {bank.height:.3f} um, {area:.1f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
