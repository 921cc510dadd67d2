from dataclasses import dataclass

from swathbank import rules as r
from swathbank.cells.row import frame, row_width
from swathbank.pcells.canvas import Canvas
from swathbank.pcells.contact import poly_contact
from swathbank.pcells.mos import MosRow

RAILS = ("VGND", "VPWR")
WIDTH = 0.42

# The writers and transmission gates are wider than the rest, so that the cores keep
# every sample at ss on the shared driver (doc/results.rst). Their diffusion grows
# toward the middle of the cell under those gates only.
WIDE = 0.65
HALF_LI = r.LI_WIDTH / 2
HALF_M1 = r.M1_WIDTH / 2
HALF_M2 = r.M2_WIDTH / 2

# A gate sits 0.25 um from its columns, and 0.34 um from the b column, whose n and p
# drains are joined by a met1 strap; that keeps the clock gates' pads beside the strap
# 0.14 um away (m1.2) and their li1 0.17 um from the write net under it (li.3).
HALF_PITCH = 0.25
STRAP_PITCH = 0.34

# The n writer's gate sits 0.35 um from its rail column, so that the wide diffusion
# reaches 0.25 um past it (poly.7) and still keeps 0.19 um from the a-ring gate's
# n contact (licon.14).
WRITER_STEP = 0.35

# The diffusion keeps at least 0.135 um inside the cell, half of difftap.3. The first
# column sits 0.4 um further in, which puts the CKN and CKP pins on the platform's met2
# tracks (0.23 um plus a multiple of the 0.46 um site). With the pins 0.06 um off their
# tracks the router dropped its via onto the CKP pad on the track and came within
# 0.14 um of the CKN pin.
FIRST_COLUMN = 0.68
EDGE_MARGIN = 0.135
MET2_TRACK_OFFSET = 0.23

# Column steps between the two halves of each latch. The spacer keeps every same-valued
# pair of the latch 2.5 um apart drain to drain (review R19), and holds the vias and jogs
# of the nets that change layer between the halves.
MASTER_SPACER = 1.43
SLAVE_SPACER = 1.36

# Master d and slave d share a rail column, whose step to slave d's writer gate is
# longer than a half pitch, so that the c link from master d jogs up between the two.
SHARED_STEP = 0.51

# Between the last half-latch and the output stage the diffusions are broken at the
# least spacing (difftap.3).
BREAK = 2 * (r.LICON_SIZE / 2 + r.DIFF_ENCLOSE_LICON_END) + r.DIFF_SPACE

# The output stage's two gates are 0.42 um apart, so that their contacts, one low and
# one high, each clear the other gate's poly (poly.2). Q is joined by a met1 strap, and
# its column stays a strap pitch from the gate beside it.
OUTPUT_GATE_PITCH = 0.42

# Gate contacts. A split gate is contacted as low in the n row and as high in the p row
# as licon.14 and licon.9 allow. The p contact of the a-ring gate is lower, so that the
# a link passes over it on li1 to the writer side, and the c links run between the two
# rows of contacts.
LOW = 0.93
HIGH = 1.745
RING_HIGH = 1.47
A_LINK = 1.90

# Over a wide device a gate contact keeps 0.19 um from n diffusion (licon.14) and
# 0.235 um from p diffusion (licon.9 with psdm.5a), so the n writer's gate is contacted
# at WIDE_LOW and the p writer's at WIDE_HIGH. The c links run under the p writers'
# contacts at the least li1 spacing.
WIDE_LOW = 1.16
WIDE_HIGH = 1.515
C_LINK = 1.095
C_JOG = 1.27
C_JOG_STEP = 0.34

# Where the wide diffusion starts after the a-ring gate, which keeps it 0.19 um from
# that gate's n contact (licon.14), and where it changes width at the b column
WIDE_START = 0.275
N_WIDE_END = 0.085
P_WIDE_START = 0.085

# Clock gates are shared and contacted on their own met2 track, CKP on the lower and CKN
# on the upper. The write net passes under clock A's contact and over clock B's, which
# bounds them to 1.285 um and up and 1.435 um and down (li.3).
CKP_TRACK = 1.19
CKN_TRACK = 1.53
CLOCK_A_LEAST = 1.285
CLOCK_B_MOST = 1.435

# met1 and met2 tracks, clear of the rails by m1.2 and m2.2
BOTTOM = 0.51
LOWER = 0.85
UPPER = 1.87
TOP = 2.21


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
class Half:
    """One half-latch as a strip of shared diffusion, in the order of its Euler path.

    From left to right the n row runs a, VGND, W, b, bn, VGND and the p row a, VPWR,
    bp, b, W, VPWR, with gates (b | d), (in | a), clock A, clock B and (c | in) between
    them. Clock A gates the n transmission gate and the p keeper, clock B the n keeper
    and the p transmission gate, so both clocks sit on shared poly columns (review R20).
    """

    name: str
    a: str
    b: str
    c: str
    d: str
    write: str
    data: str
    clock_a: str
    clock_b: str
    devices: dict

    @property
    def n_nodes(self):
        return (self.a, "VGND", self.write, self.b, self.b + "n", "VGND")

    @property
    def p_nodes(self):
        return (self.a, "VPWR", self.b + "p", self.b, self.write, "VPWR")

    @property
    def gates(self):
        d = self.devices
        return (
            Gate(d["an"], self.b, d["ap"], self.d),
            Gate(d["wn"], self.data, d["kp1"], self.a),
            Gate(d["tn"], self.clock_a, d["kp2"], self.clock_a),
            Gate(d["kn2"], self.clock_b, d["tp"], self.clock_b),
            Gate(d["kn1"], self.c, d["wp"], self.data),
        )


def devices(prefix, node, ring):
    return {"an": f"X{prefix}{ring}N", "ap": f"X{prefix}{ring}P", "wn": f"XW{prefix}{node}N",
            "wp": f"XW{prefix}{node}P", "tn": f"XT{prefix}{node}N", "tp": f"XT{prefix}{node}P",
            "kn1": f"X{prefix}{node}N1", "kn2": f"X{prefix}{node}N2", "kp1": f"X{prefix}{node}P1",
            "kp2": f"X{prefix}{node}P2"}


MASTER_B = Half("master b", "ma", "mb", "mc", "md", "wmb", "D", "CKN", "CKP", devices("M", "B", "A"))
MASTER_D = Half("master d", "mc", "md", "ma", "mb", "wmd", "D", "CKN", "CKP", devices("M", "D", "C"))
SLAVE_D = Half("slave d", "sc", "sd", "sa", "sb", "wsd", "ma", "CKP", "CKN", devices("S", "D", "C"))
SLAVE_B = Half("slave b", "sa", "sb", "sc", "sd", "wsb", "mc", "CKP", "CKN", devices("S", "B", "A"))

# output C-element on slave b and d
OUTPUT_N = ("VGND", "qn", "Q")
OUTPUT_P = ("VPWR", "qp", "Q")
OUTPUT_GATES = (Gate("XQN1", "sb", "XQP1", "sb"), Gate("XQN2", "sd", "XQP2", "sd"))

# storage nodes and write-driver outputs, labelled in the top cell
NODES = ("ma", "mb", "mc", "md", "sa", "sb", "sc", "sd", "wmb", "wmd", "wsb", "wsd")

# Strips left to right. Master b and master d face the same way, so that each pair of
# the master lies one strip apart; the slave's halves are mirrored, so that master d's
# last rail column is also slave d's first, and slave b ends on its a column.
ORDER = ((MASTER_B, False), (MASTER_D, False), (SLAVE_D, True), (SLAVE_B, True))
JOINS = (MASTER_SPACER, 0.0, SLAVE_SPACER)


@dataclass
class Strip:
    """A placed half-latch: its rows, and x of its columns and gates in its own order."""

    half: Half
    mirrored: bool
    nmos: MosRow
    pmos: MosRow
    n_nodes: tuple
    p_nodes: tuple

    def column(self, index):
        columns = self.nmos.column_x
        return columns[len(columns) - 1 - index] if self.mirrored else columns[index]

    def gate(self, index):
        gates = self.nmos.gate_x
        return gates[len(gates) - 1 - index] if self.mirrored else gates[index]

    @property
    def inward(self):
        """Side of the a column towards the strip: +1 right, -1 left."""
        return -1 if self.mirrored else 1

    @property
    def a_strap(self):
        """x of the li1 strap of the a column, pushed outward by 0.09 um so that it stays
        0.17 um from the pads of the gate beside it (li.3)."""
        return r.snap(self.column(0) - self.inward * 0.09)

    @property
    def strap(self):
        return self.column(3)

    @property
    def n_wide(self):
        """x range of the wide n diffusion, from after the a-ring gate to the b column."""
        ends = (self.gate(0) + self.inward * WIDE_START, self.column(3) + self.inward * N_WIDE_END)
        return tuple(sorted(r.snap(x) for x in ends))

    @property
    def p_wide(self):
        """x range of the wide p diffusion, from the b column to the strip's end."""
        end = r.LICON_SIZE / 2 + r.DIFF_ENCLOSE_LICON_END
        ends = (self.column(3) - self.inward * P_WIDE_START, self.column(5) + self.inward * end)
        return tuple(sorted(r.snap(x) for x in ends))


def half_gaps(mirrored, shared_step=HALF_PITCH):
    gaps = [(HALF_PITCH, HALF_PITCH), (WRITER_STEP, HALF_PITCH), (HALF_PITCH, STRAP_PITCH),
            (STRAP_PITCH, HALF_PITCH), (HALF_PITCH, shared_step)]
    if mirrored:
        gaps = [(out, into) for into, out in reversed(gaps)]
    return [step for pair in gaps for step in pair]


def is_stack(net):
    """Nodes between two series devices have no contact."""
    return net in ("mbn", "mbp", "mdn", "mdp", "sbn", "sbp", "sdn", "sdp", "qn", "qp")


def place_half(half, x, mirrored):
    n_nodes, p_nodes = half.n_nodes, half.p_nodes
    if mirrored:
        n_nodes, p_nodes = n_nodes[::-1], p_nodes[::-1]
    gaps = half_gaps(mirrored, SHARED_STEP if half is SLAVE_D else HALF_PITCH)
    rows = []
    for kind, nodes, y in (("n", n_nodes, r.NDIFF_BOTTOM), ("p", p_nodes, r.PDIFF_TOP - WIDTH)):
        rows.append(MosRow(kind, WIDTH, 5, x, y, contacts=[not is_stack(net) for net in nodes],
                           gaps=gaps))
    return Strip(half, mirrored, rows[0], rows[1], n_nodes, p_nodes)


@dataclass
class OutputStage:
    x: float

    def __post_init__(self):
        gaps = [HALF_PITCH, OUTPUT_GATE_PITCH / 2, OUTPUT_GATE_PITCH / 2, STRAP_PITCH]
        contacts = [True, False, True]
        self.nmos = MosRow("n", WIDTH, 2, self.x, r.NDIFF_BOTTOM, contacts=contacts, gaps=gaps)
        self.pmos = MosRow("p", WIDTH, 2, self.x, r.PDIFF_TOP - WIDTH, contacts=contacts, gaps=gaps)
        self.gate_x = list(self.nmos.gate_x)
        self.q = self.nmos.column_x[-1]


@dataclass
class Placement:
    strips: tuple
    output: OutputStage

    def __getitem__(self, name):
        return next(strip for strip in self.strips if strip.half.name == name)


def place():
    strips = []
    x = FIRST_COLUMN
    for (half, mirrored), join in zip(ORDER, JOINS + (None,)):
        strip = place_half(half, x, mirrored)
        strips.append(strip)
        if join is not None:
            x = r.snap(strip.nmos.column_x[-1] + join)
    output = OutputStage(r.snap(strips[-1].nmos.column_x[-1] + BREAK))
    return Placement(tuple(strips), output)


def cell_width(placement):
    right = placement.output.q + r.LICON_SIZE / 2 + r.DIFF_ENCLOSE_LICON_END + EDGE_MARGIN
    return row_width(right)


# the four half-latches, as the tests name them
STRIPS = (MASTER_B, MASTER_D, SLAVE_D, SLAVE_B)


def junction_table(placement=None):
    """Drain and source area (um2) and perimeter (um) of every device, from the layout.

    A diffusion piece between two gates is shared half and half by their devices, and
    an end piece belongs to its one device. The perimeter is the piece's whole outline,
    the edges under the gates and the steps of a wide diffusion included, as the kit's
    extracted netlists give it. Returns {instance: {net: (area, perimeter)}} for the two
    source/drain nets of each device.
    """
    placement = place() if placement is None else placement
    table = {}
    rows = []
    for strip in placement.strips:
        gates = strip.half.gates[::-1] if strip.mirrored else strip.half.gates
        rows.append((strip.nmos, strip.n_nodes, [gate.n_device for gate in gates], strip.n_wide))
        rows.append((strip.pmos, strip.p_nodes, [gate.p_device for gate in gates], strip.p_wide))
    output = placement.output
    rows.append((output.nmos, OUTPUT_N, [gate.n_device for gate in OUTPUT_GATES], None))
    rows.append((output.pmos, OUTPUT_P, [gate.p_device for gate in OUTPUT_GATES], None))
    for row, nodes, names, wide in rows:
        pieces = _pieces(row, wide)
        for index, device in enumerate(names):
            table[device] = {nodes[index]: pieces[index], nodes[index + 1]: pieces[index + 1]}
    return table


def device_widths(placement=None):
    """Drawn width (um) of every device: WIDE where its gate crosses a wide diffusion."""
    placement = place() if placement is None else placement
    widths = {}
    for strip in placement.strips:
        gates = strip.half.gates[::-1] if strip.mirrored else strip.half.gates
        for x, gate in zip(strip.nmos.gate_x, gates):
            for device, (left, right) in ((gate.n_device, strip.n_wide), (gate.p_device, strip.p_wide)):
                widths[device] = WIDE if left < x < right else WIDTH
    for gate in OUTPUT_GATES:
        widths[gate.n_device] = widths[gate.p_device] = WIDTH
    return widths


def _pieces(row, wide=None):
    """(area, perimeter) of each source/drain piece of a row, split among its gates.

    Inside the x range `wide` the diffusion is WIDE instead of the row's width.
    """
    half_gate = row.length / 2
    end = r.LICON_SIZE / 2 + r.DIFF_ENCLOSE_LICON_END
    pieces = []
    count = len(row.column_x)
    for index, x in enumerate(row.column_x):
        left = x - end if index == 0 else row.gate_x[index - 1] + half_gate
        right = x + end if index == count - 1 else row.gate_x[index] - half_gate
        length = right - left
        area = length * row.width
        edges = [row.width, row.width]
        if wide is not None:
            inside = min(right, wide[1]) - max(left, wide[0])
            if inside > 0:
                step = WIDE - row.width
                area += inside * step
                edges = [WIDE if wide[0] <= left else row.width, WIDE if wide[1] >= right else row.width]
                edges += [step] * ((wide[0] > left) + (wide[1] < right))
        shared = 1 if index in (0, count - 1) else 2
        perimeter = 2 * length + sum(edges)
        pieces.append((round(area / shared, 6), round(perimeter / shared, 6)))
    return pieces


# drawing primitives

def hline(canvas, layer, x1, x2, y, half):
    canvas.box(layer, min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)


def vline(canvas, layer, x, y1, y2, half):
    canvas.box(layer, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)


def path(canvas, layer, half, *points):
    """A wire of half-width `half` along a path of horizontal and vertical steps."""
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if y1 == y2:
            hline(canvas, layer, x1, x2, y1, half)
        elif x1 == x2:
            vline(canvas, layer, x1, y1, y2, half)
        else:
            raise ValueError(f"{layer} step ({x1}, {y1}) to ({x2}, {y2}) is not straight")


def li1(canvas, *points):
    path(canvas, "li1", HALF_LI, *points)


def met1(canvas, *points):
    path(canvas, "met1", HALF_M1, *points)


def met2(canvas, x1, x2, y):
    hline(canvas, "met2", x1, x2, y, HALF_M2)


def mcon(canvas, x, y, upright=True):
    """An mcon on li1 with its met1 pad, 0.23 um wide and 0.29 um tall or the other way."""
    half = r.MCON_SIZE / 2
    canvas.box("mcon", x - half, y - half, x + half, y + half)
    canvas.box("li1", x - half, y - half, x + half, y + half)
    wide, narrow = half + r.M1_ENCLOSE_MCON_END, half + r.M1_ENCLOSE_MCON
    hx, hy = (narrow, wide) if upright else (wide, narrow)
    canvas.box("met1", x - hx, y - hy, x + hx, y + hy)


def via(canvas, x, y, upright=True):
    """A via with a flat met2 pad (0.32 by 0.26 um) and a met1 pad 0.26 um wide and
    0.32 um tall, or flat as well where it sits beside a rail."""
    half = r.VIA_SIZE / 2
    canvas.box("via", x - half, y - half, x + half, y + half)
    wide, narrow = half + r.M1_ENCLOSE_VIA_END, half + r.M1_ENCLOSE_VIA
    hx, hy = (narrow, wide) if upright else (wide, narrow)
    canvas.box("met1", x - hx, y - hy, x + hx, y + hy)
    wide, narrow = half + r.M2_ENCLOSE_VIA_END, half + r.M2_ENCLOSE_VIA
    canvas.box("met2", x - wide, y - narrow, x + wide, y + narrow)


# devices

def draw_rows(canvas, rows):
    for row, nodes, rail_y, align in rows:
        row.align = align
        row.li = ["y"] * len(nodes)
        row.draw(canvas)
        for index, net in enumerate(nodes):
            if net not in RAILS:
                continue
            strip = row.strips[index]
            x = row.column_x[index]
            if rail_y == 0.0:
                canvas.box("li1", x - HALF_LI, 0, x + HALF_LI, strip.top)
            else:
                canvas.box("li1", x - HALF_LI, strip.bottom, x + HALF_LI, rail_y)


def gate_contact(canvas, x, y, reach=None, flat=False):
    """Poly contact at (x, y) with an li1 pad along the gate, as tall as licon.8a's poly
    pad, or across it, stretched to y = reach where the pad joins an li1 track."""
    poly_contact(canvas, x, y, li_pad=False)
    half = r.LICON_SIZE / 2
    if flat:
        canvas.box("li1", x - half - r.LI_ENCLOSE_LICON_END, y - half,
                   x + half + r.LI_ENCLOSE_LICON_END, y + half)
        bottom, top = y - half, y + half
    else:
        bottom = y - half - r.LI_ENCLOSE_LICON_END
        top = y + half + r.LI_ENCLOSE_LICON_END
    if reach is not None:
        bottom, top = min(bottom, reach - HALF_LI), max(top, reach + HALF_LI)
    canvas.box("li1", x - half, bottom, x + half, top)


def gate_poly(canvas, x, n_y=None, p_y=None):
    """Poly of one gate column from the n row to its n contact and from the p row to its
    p contact, or across the band when the column is shared."""
    half = r.GATE_LENGTH / 2
    pad = r.LICON_SIZE / 2 + r.POLY_ENCLOSE_LICON_END
    n_top = r.NDIFF_BOTTOM + WIDTH
    p_bottom = r.PDIFF_TOP - WIDTH
    if p_y is None:
        canvas.box("poly", x - half, n_top, x + half, p_bottom)
        return
    canvas.box("poly", x - half, n_top, x + half, n_y + pad)
    canvas.box("poly", x - half, p_y - pad, x + half, p_bottom)


# Contact heights of the split gates, n and p, by gate index. The a ring's p contact is
# lower, under the a link, and the writers' contacts clear their wide diffusion.
SPLIT_CONTACTS = {0: (LOW, RING_HIGH), 1: (WIDE_LOW, HIGH), 4: (LOW, WIDE_HIGH)}

# split gates whose pad reaches a c link's li1 track: (half, gate, "n" or "p") to its y
C_LINK_TAPS = {("master b", 4, "n"): C_LINK, ("master d", 4, "n"): C_LINK,
               ("slave d", 4, "p"): C_JOG, ("slave b", 4, "n"): C_LINK}

# Slave d's n writer gate is contacted through a flat pad, 0.17 um tall, so that the c
# link above it clears it (li.3) on its way to the p pad.
FLAT_PADS = {("slave d", 4, "n")}


def clock_contact_y(half, net):
    """Contact height of a clock gate: on its net's track, within clock A's or B's range."""
    track = CKN_TRACK if net == "CKN" else CKP_TRACK
    if net == half.clock_a:
        return max(track, CLOCK_A_LEAST)
    return min(track, CLOCK_B_MOST)


def draw_strip(canvas, strip):
    # the VPWR column between the a ring and the writer is contacted high, under the a link
    align = ["center"] * 6
    align[len(align) - 2 if strip.mirrored else 1] = "high"
    draw_rows(canvas, ((strip.nmos, strip.n_nodes, 0.0, ["center"] * 6),
                       (strip.pmos, strip.p_nodes, r.ROW_HEIGHT, align)))

    # wide diffusion of the writers and transmission gates
    left, right = strip.n_wide
    canvas.box("diff", left, strip.nmos.top, right, r.NDIFF_BOTTOM + WIDE)
    left, right = strip.p_wide
    canvas.box("diff", left, r.PDIFF_TOP - WIDE, right, strip.pmos.y)
    half = strip.half
    for index, (low, high) in SPLIT_CONTACTS.items():
        x = strip.gate(index)
        gate_poly(canvas, x, low, high)
        for y, side in ((low, "n"), (high, "p")):
            key = (half.name, index, side)
            gate_contact(canvas, x, y, C_LINK_TAPS.get(key), key in FLAT_PADS)
    for index, net in ((2, half.clock_a), (3, half.clock_b)):
        x = strip.gate(index)
        gate_poly(canvas, x)
        gate_contact(canvas, x, clock_contact_y(half, net))

    # b strap on met1 from the n drain to the p drain, over the write net's li1
    x = strip.strap
    mcon(canvas, x, BOTTOM, upright=False)
    mcon(canvas, x, TOP, upright=False)
    met1(canvas, (x, BOTTOM), (x, TOP))

    # a strap on li1 from the n drain to the p drain
    x = strip.a_strap
    canvas.box("li1", x - HALF_LI, 0.28, x + HALF_LI, 2.44)

    draw_write(canvas, strip)


# The write net joins the n drain on column 2 to the p drain on column 4 in li1 under the b
# strap. It leaves column 2 low, climbs over clock A's gate below its contact, crosses the
# band on column 3 and comes down to column 4 over clock B's gate above its contact.
WRITE_LOW = 0.525
WRITE_STEP_LOW = 0.865
WRITE_STEP_HIGH = 1.855
WRITE_HIGH = 2.195


def draw_write(canvas, strip):
    c2, g2, c3, g3, c4 = strip.column(2), strip.gate(2), strip.column(3), strip.gate(3), strip.column(4)
    li1(canvas, (c2, WRITE_LOW), (g2, WRITE_LOW), (g2, WRITE_STEP_LOW), (c3, WRITE_STEP_LOW),
        (c3, WRITE_STEP_HIGH), (g3, WRITE_STEP_HIGH), (g3, WRITE_HIGH), (c4, WRITE_HIGH))


def draw_output(canvas, output):
    draw_rows(canvas, ((output.nmos, OUTPUT_N, 0.0, ["center"] * 3),
                       (output.pmos, OUTPUT_P, r.ROW_HEIGHT, ["center"] * 3)))
    (sb_x, sd_x) = output.gate_x
    gate_poly(canvas, sb_x)
    gate_poly(canvas, sd_x)
    gate_contact(canvas, sb_x, LOW)
    gate_contact(canvas, sd_x, HIGH)

    # Q strap, also the pin; its mcons stand upright 0.02 um inside the tracks, clear of
    # the rails and of sd's met1 beside the top one
    x = output.q
    mcon(canvas, x, BOTTOM + 0.02)
    mcon(canvas, x, TOP - 0.02)
    canvas.pin("met1", "Q", x - HALF_M1, BOTTOM + 0.02, x + HALF_M1, TOP - 0.02)


# routing

# Where nets change layer in the spacers, from the last column before each spacer: mc
# comes up from the li1 track of the master's spacer to the bottom met2 track, and in the
# slave's spacer it moves to the lower track while sa moves from the lower track to the
# upper one. D's pin lies on its track in the master's spacer.
MC_RISE = 0.34
D_PIN = 1.32
SA_JOG = 0.21
MC_JOG = 0.71

# The bank's clock lines cross the output stage, CKN over its rail column and CKP
# between its gates, where no met2 of the core comes within 0.37 um. CKN's pin is the end
# of its met2 track and CKP's a met1 pad; CKP's track comes down to met1 before CKN's line.
CKP_DROP = 0.40
CKP_PIN_Y = 1.355

# sd's mcon on the output stage sits at the top of its contact's li1 pad, 0.14 um above
# CKP's pin and clear of Q's strap (m1.2)
SD_MCON = 1.80


def clock_x(name):
    """x of the CKN or CKP pin, where the bank's met2 line crosses the core."""
    output = place().output
    if name == "CKN":
        return output.nmos.column_x[0]
    if name == "CKP":
        return r.snap(sum(output.gate_x) / 2)
    raise ValueError(f"no clock pin {name!r}")


def drop(canvas, x, track, contact, flat=False):
    """A via from a met2 track down to a gate contact at the same x.

    Where the via's pad and the mcon's pad come closer than m1.2 without touching, they
    are joined at the mcon pad's width, which leaves no notch between them.
    """
    via(canvas, x, track, upright=not flat)
    mcon(canvas, x, contact)
    via_half = r.VIA_SIZE / 2 + (r.M1_ENCLOSE_VIA if flat else r.M1_ENCLOSE_VIA_END)
    mcon_half = r.MCON_SIZE / 2 + r.M1_ENCLOSE_MCON_END
    gap = abs(track - contact) - via_half - mcon_half
    if gap >= r.M1_SPACE:
        met1(canvas, (x, track), (x, contact))
    elif gap > 0:
        path(canvas, "met1", r.MCON_SIZE / 2 + r.M1_ENCLOSE_MCON, (x, track), (x, contact))


def route(canvas, placement):
    master_b, master_d = placement["master b"], placement["master d"]
    slave_d, slave_b = placement["slave d"], placement["slave b"]
    output = placement.output
    strips = placement.strips

    # b links: each strap to its own a-ring n gate on the bottom met1 track, and slave
    # b's on to the output stage
    for strip in strips:
        x = strip.gate(0)
        met1(canvas, (strip.strap, BOTTOM), (x, BOTTOM), (x, LOW))
        mcon(canvas, x, LOW)
    x = output.gate_x[0]
    met1(canvas, (slave_b.gate(0), BOTTOM), (x, BOTTOM), (x, LOW))
    mcon(canvas, x, LOW)

    # a links on li1 over the a-ring gate, from the a strap to the p gate of the writer
    # side; the li1 between the link and the a column's p contact is filled, which would
    # otherwise leave a notch under li.3
    for strip in strips:
        li1(canvas, (strip.a_strap, A_LINK), (strip.gate(1), A_LINK))
        column = strip.column(0)
        canvas.box("li1", strip.a_strap, A_LINK - HALF_LI, column + strip.inward * HALF_LI, 2.44)

    # c links on li1 between the rows of contacts: mc to master b, ma between master d and
    # slave d, sc to slave b. The ma link climbs past the shared rail column, between
    # master d's p writer contact and slave d's flat n contact, to slave d's p writer.
    li1(canvas, (master_b.gate(4), C_LINK), (master_d.a_strap, C_LINK))
    jog = r.snap(master_d.gate(4) + C_JOG_STEP)
    li1(canvas, (master_d.gate(4), C_LINK), (jog, C_LINK), (jog, C_JOG), (slave_d.gate(4), C_JOG))
    li1(canvas, (slave_d.a_strap, C_LINK), (slave_b.gate(4), C_LINK))

    # D on the lower met2 track to the master's writers
    met2(canvas, master_b.gate(1), master_d.gate(4), LOWER)
    for strip in (master_b, master_d):
        drop(canvas, strip.gate(1), LOWER, WIDE_LOW, flat=True)
        drop(canvas, strip.gate(4), LOWER, WIDE_HIGH, flat=True)
    x = r.snap(master_b.column(5) + D_PIN)
    canvas.pin("met2", "D", x - 0.2, LOWER - HALF_M2, x + 0.2, LOWER + HALF_M2)

    # ma on the upper met2 track, from master b's a link to master d's c link and slave d
    met2(canvas, master_b.gate(1), slave_d.gate(1), UPPER)
    drop(canvas, master_b.gate(1), UPPER, HIGH)
    drop(canvas, slave_d.gate(4), UPPER, WIDE_HIGH)
    drop(canvas, slave_d.gate(1), UPPER, WIDE_LOW)

    # md from its strap over master b on the top met2 track; mb on the top met1 track
    met2(canvas, master_b.gate(0), master_d.strap, TOP)
    via(canvas, master_d.strap, TOP, upright=False)
    drop(canvas, master_b.gate(0), TOP, RING_HIGH, flat=True)
    x = master_d.gate(0)
    met1(canvas, (master_b.strap, TOP), (x, TOP), (x, RING_HIGH))
    mcon(canvas, x, RING_HIGH)

    # mc from the master's spacer on the bottom met2 track, then on the lower one
    x = r.snap(master_b.column(5) + MC_RISE)
    mcon(canvas, x, C_LINK)
    met1(canvas, (x, C_LINK), (x, BOTTOM))
    via(canvas, x, BOTTOM, upright=False)
    jog = r.snap(slave_d.column(0) + MC_JOG)
    met2(canvas, x, jog, BOTTOM)
    via(canvas, jog, BOTTOM, upright=False)
    x = slave_b.gate(4)
    met1(canvas, (jog, BOTTOM), (jog, LOWER), (x, LOWER))
    drop(canvas, x, LOWER, WIDE_HIGH, flat=True)
    met2(canvas, x, slave_b.gate(1), LOWER)
    drop(canvas, slave_b.gate(1), LOWER, WIDE_LOW, flat=True)

    # sa from slave b's a link on the upper met2 track, then on the lower one to slave d
    jog = r.snap(slave_d.column(0) + SA_JOG)
    drop(canvas, slave_b.gate(1), UPPER, HIGH)
    met2(canvas, jog, slave_b.gate(1), UPPER)
    via(canvas, jog, UPPER, upright=False)
    met1(canvas, (jog, UPPER), (jog, LOWER))
    via(canvas, jog, LOWER, upright=False)
    met2(canvas, slave_d.gate(4), jog, LOWER)
    drop(canvas, slave_d.gate(4), LOWER, LOW, flat=True)

    # sd from its strap on the top met2 track, and on the top met1 track to the output
    met2(canvas, slave_d.strap, slave_b.gate(0), TOP)
    via(canvas, slave_d.strap, TOP, upright=False)
    drop(canvas, slave_b.gate(0), TOP, RING_HIGH, flat=True)
    x = output.gate_x[1]
    met1(canvas, (slave_b.gate(0), TOP), (x, TOP), (x, SD_MCON))
    mcon(canvas, x, SD_MCON)

    # sb on the top met1 track to slave d
    x = slave_d.gate(0)
    met1(canvas, (slave_b.strap, TOP), (x, TOP), (x, RING_HIGH))
    mcon(canvas, x, RING_HIGH)

    # clocks on their own met2 tracks
    clocks = {"CKN": [], "CKP": []}
    for strip in strips:
        for index, net in ((2, strip.half.clock_a), (3, strip.half.clock_b)):
            clocks[net].append((strip.gate(index), clock_contact_y(strip.half, net)))
    for net, track in (("CKN", CKN_TRACK), ("CKP", CKP_TRACK)):
        for x, y in clocks[net]:
            via(canvas, x, track)
            mcon(canvas, x, y)
    first = min(x for x, _ in clocks["CKN"])
    pin = clock_x("CKN")
    met2(canvas, first, pin, CKN_TRACK)
    half = r.VIA_SIZE / 2 + r.M2_ENCLOSE_VIA_END
    canvas.pin("met2", "CKN", pin - half, CKN_TRACK - HALF_M2, pin + half, CKN_TRACK + HALF_M2)

    first = min(x for x, _ in clocks["CKP"])
    x = r.snap(slave_b.gate(0) + CKP_DROP)
    met2(canvas, first, x, CKP_TRACK)
    via(canvas, x, CKP_TRACK)
    pin = clock_x("CKP")
    met1(canvas, (x, CKP_TRACK), (x, CKP_PIN_Y), (pin, CKP_PIN_Y))
    half = r.VIA_SIZE / 2 + r.M1_ENCLOSE_VIA_END
    canvas.pin("met1", "CKP", pin - half, CKP_PIN_Y - 0.13, pin + half, CKP_PIN_Y + 0.13)


def label_nodes(canvas, placement):
    middle = r.NDIFF_BOTTOM + WIDTH / 2
    for strip in placement.strips:
        for index, net in enumerate(strip.n_nodes):
            if net in NODES:
                canvas.label("diff_label", net, strip.nmos.column_x[index], middle)


def generate(name="swb_dice_1"):
    canvas = Canvas.new(name)
    placement = place()
    width = cell_width(placement)

    # place rows
    frame(canvas, width)
    canvas.box("npc", 0, LOW - r.LICON_SIZE / 2 - r.NPC_ENCLOSE_LICON,
               width, HIGH + r.LICON_SIZE / 2 + r.NPC_ENCLOSE_LICON)
    for strip in placement.strips:
        draw_strip(canvas, strip)
    draw_output(canvas, placement.output)

    route(canvas, placement)
    label_nodes(canvas, placement)
    return canvas


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m swathbank.cells.dice")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    generate().write(args.output)


if __name__ == "__main__":
    main()
