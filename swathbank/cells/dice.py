from dataclasses import dataclass

import klayout.db as db

from swathbank import rules as r
from swathbank.cells.router import SPACING, VIA_PAD as VIA_HALF, Access, Net, Router, RoutingError, Terminal
from swathbank.cells.row import frame, row_width
from swathbank.pcells.canvas import Canvas
from swathbank.pcells.contact import poly_contact
from swathbank.pcells.mos import MosRow

RAILS = ("VGND", "VPWR")
WIDTH = 0.42

# A gate sits 0.25 um from a column, so that the li1 of gate contacts in the band
# between the rows clears its neighbours (li.3), and 0.36 um from a column whose n and
# p drains are joined by met1 through the band, so that the met1 clears the gate's
# contact pads (m1.2).
HALF_PITCH = 0.25
STRAP_PITCH = 0.36
FIRST_COLUMN = 0.29
EDGE_MARGIN = 0.145
# Steps between the strips. The gaps between the halves of a latch leave free columns
# where nets change layer, and the last is wide enough for the nets that cross the
# slave's last strap into the output stage on met2.
STRIP_GAP_STEPS = (4, 4, 4, 4)


@dataclass(frozen=True)
class Gate:
    n_device: str
    n_net: str
    p_device: str
    p_net: str

    @property
    def shared(self):
        return self.n_net == self.p_net


@dataclass(frozen=True)
class Strip:
    """One n row and one p row on the same columns, node names left to right."""

    name: str
    n_nodes: tuple
    p_nodes: tuple
    gates: tuple


# The master and the slave are each one strip. The b half of a latch (ring node a,
# writer, transmission gate and keeper of b) is on the left and the d half on the
# right, so that every same-valued pair (a and c, b and d, the two writers and the two
# keeper stacks) lies one half apart.
MASTER_B = Strip(
    "master b",
    ("ma", "VGND", "wmb", "mb", "mbn", "VGND"),
    ("ma", "VPWR", "wmb", "mb", "mbp", "VPWR"),
    (
        Gate("XMAN", "mb", "XMAP", "md"),
        Gate("XWMBN", "D", "XWMBP", "D"),
        Gate("XTMBN", "CKN", "XTMBP", "CKP"),
        Gate("XMBN2", "CKP", "XMBP2", "CKN"),
        Gate("XMBN1", "mc", "XMBP1", "ma"),
    ),
)

MASTER_D = Strip(
    "master d",
    ("VGND", "wmd", "md", "mdn", "VGND", "mc"),
    ("VPWR", "wmd", "md", "mdp", "VPWR", "mc"),
    (
        Gate("XWMDN", "D", "XWMDP", "D"),
        Gate("XTMDN", "CKN", "XTMDP", "CKP"),
        Gate("XMDN2", "CKP", "XMDP2", "CKN"),
        Gate("XMDN1", "ma", "XMDP1", "mc"),
        Gate("XMCN", "md", "XMCP", "mb"),
    ),
)

SLAVE_B = Strip(
    "slave b",
    ("sa", "VGND", "wsb", "sb", "sbn", "VGND"),
    ("sa", "VPWR", "wsb", "sb", "sbp", "VPWR"),
    (
        Gate("XSAN", "sb", "XSAP", "sd"),
        Gate("XWSBN", "mc", "XWSBP", "mc"),
        Gate("XTSBN", "CKP", "XTSBP", "CKN"),
        Gate("XSBN2", "CKN", "XSBP2", "CKP"),
        Gate("XSBN1", "sc", "XSBP1", "sa"),
    ),
)

SLAVE_D = Strip(
    "slave d",
    ("VGND", "wsd", "sd", "sdn", "VGND", "sc"),
    ("VPWR", "wsd", "sd", "sdp", "VPWR", "sc"),
    (
        Gate("XWSDN", "ma", "XWSDP", "ma"),
        Gate("XTSDN", "CKP", "XTSDP", "CKN"),
        Gate("XSDN2", "CKN", "XSDP2", "CKP"),
        Gate("XSDN1", "sa", "XSDP1", "sc"),
        Gate("XSCN", "sd", "XSCP", "sb"),
    ),
)

OUTPUT = Strip(
    "output",
    ("VGND", "qn", "Q"),
    ("VPWR", "qp", "Q"),
    (
        Gate("XQN1", "sb", "XQP1", "sb"),
        Gate("XQN2", "sd", "XQP2", "sd"),
    ),
)

STRIPS = (MASTER_B, MASTER_D, SLAVE_B, SLAVE_D, OUTPUT)

# storage nodes and write-driver outputs, labelled in the top cell
NODES = ("ma", "mb", "mc", "md", "sa", "sb", "sc", "sd", "wmb", "wmd", "wsb", "wsd")


def is_stack(net):
    """Nodes between two series devices have no contact."""
    return net in ("mbn", "mbp", "mdn", "mdp", "sbn", "sbp", "sdn", "sdp", "qn", "qp")


def is_strap(strip, index):
    """A column whose n and p drains are one net, joined by met1 through the band."""
    net = strip.n_nodes[index]
    return net == strip.p_nodes[index] and net not in RAILS and not is_stack(net)


@dataclass
class Placed:
    strip: Strip
    first_step: int
    nmos: MosRow
    pmos: MosRow

    def column_step(self, index):
        return self.first_step + 2 * index

    def gate_step(self, index):
        return self.first_step + 2 * index + 1

    def steps(self):
        """x of each column and gate, by step."""
        xs = {}
        for index, x in enumerate(self.nmos.column_x):
            xs[self.column_step(index)] = x
        for index, x in enumerate(self.nmos.gate_x):
            xs[self.gate_step(index)] = x
        return xs


def place():
    """Strips left to right, a few grid steps apart."""
    placed = []
    step = 0
    x = FIRST_COLUMN
    for strip, gap in zip(STRIPS, STRIP_GAP_STEPS + (0,)):
        gaps = []
        for index in range(len(strip.gates)):
            gaps.append(STRAP_PITCH if is_strap(strip, index) else HALF_PITCH)
            gaps.append(STRAP_PITCH if is_strap(strip, index + 1) else HALF_PITCH)
        contacts_n = [not is_stack(net) for net in strip.n_nodes]
        contacts_p = [not is_stack(net) for net in strip.p_nodes]
        gates = len(strip.gates)
        nmos = MosRow("n", WIDTH, gates, x, r.NDIFF_BOTTOM, contacts=contacts_n, gaps=gaps)
        pmos = MosRow("p", WIDTH, gates, x, r.PDIFF_TOP - WIDTH, contacts=contacts_p, gaps=gaps)
        placed.append(Placed(strip, step, nmos, pmos))
        step += 2 * gates + gap
        x = r.snap(nmos.column_x[-1] + gap * HALF_PITCH)
    return placed


def step_positions(placed):
    """x of every step of the routing grid, the gaps between strips included."""
    xs = {}
    for item in placed:
        xs.update(item.steps())
    for item, gap in zip(placed, STRIP_GAP_STEPS):
        last = item.column_step(len(item.strip.n_nodes) - 1)
        for offset in range(1, gap):
            xs[last + offset] = r.snap(xs[last] + offset * HALF_PITCH)
    return [xs[step] for step in range(len(xs))]


def junction_table(placed=None):
    """Drain and source area (um2) and perimeter (um) of every device, from the layout.

    A diffusion piece between two gates is shared half and half by their devices, and
    an end piece belongs to its one device. The perimeter is the piece's whole outline,
    the edges under the gates included, as the kit's extracted netlists give it.
    Returns {instance: {net: (area, perimeter)}} for the two source/drain nets of
    each device.
    """
    placed = place() if placed is None else placed
    table = {}
    for item in placed:
        for row, names, nodes in ((item.nmos, "n", item.strip.n_nodes), (item.pmos, "p", item.strip.p_nodes)):
            pieces = _pieces(row)
            for index, gate in enumerate(item.strip.gates):
                device = gate.n_device if names == "n" else gate.p_device
                left, right = pieces[index], pieces[index + 1]
                table[device] = {nodes[index]: left, nodes[index + 1]: right}
    return table


def _pieces(row):
    """(area, perimeter) of each source/drain piece of a row, split among its gates."""
    half_gate = row.length / 2
    end = r.LICON_SIZE / 2 + r.DIFF_ENCLOSE_LICON_END
    pieces = []
    count = len(row.column_x)
    for index, x in enumerate(row.column_x):
        left = x - end if index == 0 else row.gate_x[index - 1] + half_gate
        right = x + end if index == count - 1 else row.gate_x[index] - half_gate
        length = right - left
        shared = 1 if index in (0, count - 1) else 2
        area = length * row.width / shared
        perimeter = 2 * (length + row.width) / shared
        pieces.append((round(area, 6), round(perimeter, 6)))
    return pieces


# router tracks on met1: diffusion contacts at the outer two and gate contacts of the n
# and p rows next to them; 0.39 um between the outer pairs keeps an mcon pad clear of a
# via pad on the next track (m1.2)
TRACKS = (0.51, 0.90, 1.36, 1.82, 2.21)
N_DIFF, N_GATE, MIDDLE, P_GATE, P_DIFF = range(5)

# met2 has no rails, so it gets two more tracks over them; a via pad on a met1 track
# covers the met2 track within 0.05 um of it
MET2_TRACKS = (0.17, 0.51, 0.85, 1.36, 1.87, 2.21, 2.55)
VIAS = {N_DIFF: 1, N_GATE: 2, MIDDLE: 3, P_GATE: 4, P_DIFF: 5}

# Gate licons sit as close to their diffusion as licon.14 and, in the p row, psdm.5a
# with licon.9 allow. The li1 of an n-row contact spreads sideways (li.5), so that its
# top stays low enough for one li1 track to run between the two rows of contacts. That
# track carries CKN through the whole core, and each CKN gate reaches it from its
# contact.
N_CONTACT_Y = 0.93
P_CONTACT_Y = 1.745
CLOCK_TRACK_Y = 1.30

# CKP runs on met2 level with the p-row gate contacts, from its first gate to its pin
TRUNKS = {"CKP": ("met2", 4, 5, 58)}

# the router's order of rerouting is shuffled from this fixed seed
ROUTE_SEED = 4

# Pins that a block router reaches on their met2. D's met1 pad sits beside a storage
# node's pad with no legal access, so D is a met2 pin only. CKP keeps its met1 pad
# for the bank's clock line and adds its met2, which was an obstruction beside the pad.
MET2_PINS = {"D": False, "CKP": True}

# The bank tiler runs met2 lines for the clock phases over these columns, the rail
# column and the stack column of the output stage, where no net crosses on met2.
CLOCK_STEPS = {"CKN": 56, "CKP": 58}


def clock_x(name):
    """x of the CKN or CKP pin, where the bank's met2 line crosses the core."""
    return step_positions(place())[CLOCK_STEPS[name]]


def cell_width(placed):
    last = placed[-1].nmos.column_x[-1]
    return row_width(last + r.LICON_SIZE / 2 + r.DIFF_ENCLOSE_LICON_END + EDGE_MARGIN)


# placement

def build_rows(placed):
    """Contact alignment and li1 direction of every column.

    Rail columns lean to their rail with li1 along the column, which runs on to the rail.
    Other columns are centred with li1 across the column, so that it stays 0.17 um below
    the gate contacts' li1 (li.3).
    """
    for item in placed:
        for row, nodes, rail_side in ((item.nmos, item.strip.n_nodes, "low"),
                                      (item.pmos, item.strip.p_nodes, "high")):
            row.align = [rail_side if net in RAILS else "center" for net in nodes]
            row.li = ["y" if net in RAILS else "x" for net in nodes]


def draw_rows(canvas, placed):
    half_li = r.LI_WIDTH / 2
    for item in placed:
        item.nmos.draw(canvas)
        item.pmos.draw(canvas)

        # rail columns down to VGND and up to VPWR
        for row, nodes, rail_y in ((item.nmos, item.strip.n_nodes, 0.0),
                                   (item.pmos, item.strip.p_nodes, r.ROW_HEIGHT)):
            for index, net in enumerate(nodes):
                if net not in RAILS:
                    continue
                strip = row.strips[index]
                x = row.column_x[index]
                if rail_y == 0.0:
                    canvas.box("li1", x - half_li, 0, x + half_li, strip.top)
                else:
                    canvas.box("li1", x - half_li, strip.bottom, x + half_li, rail_y)


def gate_poly(canvas, placed):
    """Poly from each row into the band, where the contacts go."""
    half_poly = r.GATE_LENGTH / 2
    n_top = r.NDIFF_BOTTOM + WIDTH
    p_bottom = r.PDIFF_TOP - WIDTH
    pad_half = r.LICON_SIZE / 2 + r.POLY_ENCLOSE_LICON_END
    for item in placed:
        for index, gate in enumerate(item.strip.gates):
            x = item.nmos.gate_x[index]
            if gate.shared:
                canvas.box("poly", x - half_poly, n_top, x + half_poly, p_bottom)
            else:
                canvas.box("poly", x - half_poly, n_top, x + half_poly, N_CONTACT_Y + pad_half)
                canvas.box("poly", x - half_poly, P_CONTACT_Y - pad_half, x + half_poly, p_bottom)


def contact(canvas, x, y):
    """A gate contact with its li1, across the licon in the n row and along it in the p row."""
    poly_contact(canvas, x, y, li_pad=False)
    half = r.LICON_SIZE / 2
    if y == N_CONTACT_Y:
        pad = canvas.box("li1", x - half - r.LI_ENCLOSE_LICON_END, y - half,
                         x + half + r.LI_ENCLOSE_LICON_END, y + half)
        canvas.box("li1", x - half, TRACKS[N_GATE] - half, x + half, y + half)
        return pad
    return canvas.box("li1", x - half, y - half - r.LI_ENCLOSE_LICON_END,
                      x + half, y + half + r.LI_ENCLOSE_LICON_END)


def clock_gates(placed):
    """Step, x and contact y of each gate side on CKN, which takes the li1 clock track."""
    sides = []
    for item in placed:
        for index, gate in enumerate(item.strip.gates):
            x = item.nmos.gate_x[index]
            if gate.n_net == "CKN":
                sides.append((item.gate_step(index), x, N_CONTACT_Y))
            if gate.p_net == "CKN" and not gate.shared:
                sides.append((item.gate_step(index), x, P_CONTACT_Y))
    return sides


def draw_clock_track(canvas, placed, xs):
    half_li = r.LI_WIDTH / 2
    sides = clock_gates(placed)
    for _, x, y in sides:
        pad = contact(canvas, x, y)
        canvas.box("li1", x - half_li, min(pad.bottom, CLOCK_TRACK_Y - half_li),
                   x + half_li, max(pad.top, CLOCK_TRACK_Y + half_li))
    left = min(x for _, x, _ in sides)
    right = max(max(x for _, x, _ in sides), xs[CLOCK_STEPS["CKN"]])
    canvas.box("li1", left - half_li, CLOCK_TRACK_Y - half_li, right + half_li, CLOCK_TRACK_Y + half_li)

    # the pin, an mcon up from the track to a pad on the middle met1 track
    x = xs[CLOCK_STEPS["CKN"]]
    half = r.MCON_SIZE / 2
    canvas.box("li1", x - half_li, CLOCK_TRACK_Y - half_li, x + half_li, TRACKS[MIDDLE] + half)
    canvas.box("mcon", x - half, TRACKS[MIDDLE] - half, x + half, TRACKS[MIDDLE] + half)


# routing

def build_nets(placed):
    """Terminals of every routed net: diffusion contacts, gate contacts and pins."""
    terminals = {}

    def add(net, name, choices):
        terminals.setdefault(net, []).append(Terminal(name, choices))

    xs = step_positions(placed)
    for item in placed:
        for index, (n_net, p_net) in enumerate(zip(item.strip.n_nodes, item.strip.p_nodes)):
            step = item.column_step(index)
            for net, track, side in ((n_net, N_DIFF, "n"), (p_net, P_DIFF, "p")):
                if net not in RAILS and not is_stack(net):
                    add(net, f"{side}diff@{step}", [Access(step, track)])
        for index, gate in enumerate(item.strip.gates):
            step = item.gate_step(index)

            # a shared gate beside the CKN pin takes its n-row contact, clear of the
            # pin's li1 above the clock track
            if gate.shared and abs(step - CLOCK_STEPS["CKN"]) == 1:
                add(gate.n_net, f"gate@{step}", [Access(step, N_GATE)])
                continue
            if gate.shared:
                add(gate.n_net, f"gate@{step}", [Access(step, N_GATE), Access(step, P_GATE)])
                continue
            if gate.n_net != "CKN":
                add(gate.n_net, f"ngate@{step}", [Access(step, N_GATE)])
            if gate.p_net != "CKN":
                add(gate.p_net, f"pgate@{step}", [Access(step, P_GATE)])

    # pins; CKN is on li1, and its pin is a pad on the mcon up from the track
    add("CKN", "pin", [Access(CLOCK_STEPS["CKN"], MIDDLE, "pin")])
    add("CKP", "pin", [Access(CLOCK_STEPS["CKP"], track, "pin") for track in range(len(TRACKS))])
    last = last_step(placed)
    for name in ("D", "Q"):
        steps = sorted(choice.step for terminal in terminals[name] for choice in terminal.choices)
        add(name, "pin", [Access(step, track, "pin")
                          for step in range(max(steps[0] - 4, 0), min(steps[-1] + 4, last) + 1)
                          for track in (N_DIFF, P_DIFF) if on_kit_track(xs[step], 0.05)])
    return [Net(name, items) for name, items in terminals.items()]


def on_kit_track(x, tolerance=0.02):
    """A vertical met1 track of the kit's grid crosses a pin pad here."""
    offset, pitch = r.MET1_OFFSET[0], r.MET1_PITCH[0]
    track = offset + round((x - offset) / pitch) * pitch
    return abs(track - x) <= tolerance + 1e-9


def last_step(placed):
    return max(item.column_step(len(item.strip.n_nodes) - 1) for item in placed)


def route(placed, width):
    xs = step_positions(placed)
    router = Router(xs, TRACKS, MET2_TRACKS, VIAS, busy=(N_DIFF, N_GATE, P_GATE, P_DIFF))

    # rails, and the bank's clock lines over their columns
    half_rail = r.RAIL_WIDTH / 2
    router.block("met1", (0, -half_rail, width, half_rail), "VGND")
    router.block("met1", (0, r.ROW_HEIGHT - half_rail, width, r.ROW_HEIGHT + half_rail), "VPWR")
    for name, step in CLOCK_STEPS.items():
        x = xs[step]
        router.block("met2", (x - VIA_HALF[0], 0, x + VIA_HALF[0], r.ROW_HEIGHT), name)

    straps = {}
    for item in placed:
        for index, net in enumerate(item.strip.n_nodes):
            if is_strap(item.strip, index):
                step = item.column_step(index)
                straps.setdefault(net, []).append([("met1", step, track) for track in range(len(TRACKS))])
    for net in build_nets(placed):
        net.trunks = list(straps.get(net.name, []))
        if net.name in TRUNKS:
            layer, track, first, last = TRUNKS[net.name]
            net.trunks.append([(layer, step, track) for step in range(first, last + 1)])
        router.add(net)
    router.route_all(seed=ROUTE_SEED)
    return router


def close_gaps(canvas, shapes):
    """Close the gaps and notches under the spacing rule within one net on one layer.

    The router keeps other nets apart by the rules, but two branches of the same net
    can end closer than m1.2 or m2.2 allow without touching, and pads of two sizes can
    leave a notch. Sizing the net's metal out and back by half the spacing fills both.
    """
    for layer, rects in shapes.items():
        region = db.Region()
        for rect in rects:
            region.insert(db.DBox(*rect).to_itype(r.DBU))
        half = round(SPACING[layer] / 2 / r.DBU)
        closed = region.sized(half).sized(-half) - region
        for polygon in closed.each():
            canvas.cell.shapes(canvas.layer(layer)).insert(polygon)


def met2_pins(canvas, name, rects):
    """A pin shape on each of a net's met2 rectangles and a label on each piece they form."""
    if not rects:
        raise RoutingError(f"{name} is to be a met2 pin but has no met2")
    region = db.Region()
    for rect in rects:
        canvas.box("met2_pin", *rect)
        region.insert(db.DBox(*rect).to_itype(r.DBU))
    for polygon in region.merged().each():
        inside = next(rect for rect in rects
                      if polygon.inside(db.DBox(*rect).center().to_itype(r.DBU)))
        centre = db.DBox(*inside).center()
        canvas.label("met2_label", name, centre.x, centre.y)


def draw_routes(canvas, router, placed):
    half_li = r.LI_WIDTH / 2
    gate_x = {item.gate_step(index): x for item in placed for index, x in enumerate(item.nmos.gate_x)}
    split = {item.gate_step(index) for item in placed
             for index, gate in enumerate(item.strip.gates) if not gate.shared}
    drawn = {(step, y) for step, _, y in clock_gates(placed)}
    for net in router.nets:
        metal = {"met1": [], "met2": []}
        for move in net.moves:
            for layer, rect in router.move_shapes(move):
                canvas.box(layer, *rect)
                if layer in metal:
                    metal[layer].append(rect)
                if layer == "mcon":
                    canvas.box("li1", *rect)
        close_gaps(canvas, metal)
        if net.name in MET2_PINS:
            met2_pins(canvas, net.name, metal["met2"])
        for name, access in net.chosen.items():
            if access.kind == "pin" and MET2_PINS.get(net.name, True):
                x, y = router.point(access.step, access.track)
                canvas.box("met1_pin", *router.pad_shapes("pin", access.step, access.track)[0][1])
                canvas.label("met1_label", net.name, x, y)

            # gate contacts where the route took them
            if name.startswith(("gate@", "ngate@", "pgate@")):
                y = N_CONTACT_Y if access.track == N_GATE else P_CONTACT_Y
                contact(canvas, gate_x[access.step], y)
                drawn.add((access.step, y))

    # the other contact of a split gate whose net is routed elsewhere cannot be missing
    for step in split:
        for y in (N_CONTACT_Y, P_CONTACT_Y):
            if (step, y) not in drawn:
                raise RoutingError(f"gate at step {step} has no contact at y = {y}")


def label_nodes(canvas, placed):
    middle = r.NDIFF_BOTTOM + WIDTH / 2
    for item in placed:
        for index, net in enumerate(item.strip.n_nodes):
            if net in NODES:
                canvas.label("diff_label", net, item.nmos.column_x[index], middle)


def generate(name="swb_dice_1"):
    canvas = Canvas.new(name)
    placed = place()
    build_rows(placed)
    width = cell_width(placed)
    xs = step_positions(placed)

    # place rows
    frame(canvas, width)
    canvas.box("npc", 0, N_CONTACT_Y - r.LICON_SIZE / 2 - r.NPC_ENCLOSE_LICON,
               width, P_CONTACT_Y + r.LICON_SIZE / 2 + r.NPC_ENCLOSE_LICON)
    draw_rows(canvas, placed)
    gate_poly(canvas, placed)

    # the clock track on li1, then the router for the rest
    draw_clock_track(canvas, placed, xs)
    router = route(placed, width)
    draw_routes(canvas, router, placed)
    label_nodes(canvas, placed)
    return canvas


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m swathbank.cells.dice")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    generate().write(args.output)


if __name__ == "__main__":
    main()
