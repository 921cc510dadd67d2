import heapq
import math
import random
from collections import defaultdict
from dataclasses import dataclass, field

from swathbank import rules as r

METALS = ("met1", "met2")

# pad half sizes (x, y) on met1 and met2
MCON_PAD = (0.145, 0.115)      # m1.4 on y, m1.5 on x
VIA_PAD = (0.16, 0.13)         # via.4a and m2.4 on y, via.5a and m2.5 on x
# Vias between the outer tracks turn their pads upright, which lets them sit 0.36 um
# from a met1 strap; next to a rail the pads must lie flat.
VIA_PAD_UPRIGHT = (0.13, 0.16)
HALF_WIRE = r.M1_WIDTH / 2
SPACING = {"met1": r.M1_SPACE, "met2": r.M2_SPACE, "mcon": r.MCON_SPACE, "via": r.VIA_SPACE}

# search costs: met1 runs along x, met2 along y
COSTS = {("met1", "x"): 2.0, ("met1", "y"): 1.0, ("met2", "y"): 2.0, ("met2", "x"): 1.0}
VIA_COST = 2.0

# met1 tracks where pads are dense cost more to run along, to keep them for access
BUSY_FACTOR = 3.0

# negotiation: the price of sharing space with another net grows each round
FIRST_PRESENT = 0.5
PRESENT_GROWTH = 1.3
HISTORY_STEP = 2.0
BIN = 1.0


class RoutingError(Exception):
    pass


@dataclass(frozen=True)
class Access:
    """A point where a net may enter met1: an mcon on li1, or a pin pad."""

    step: int
    track: int
    kind: str = "mcon"      # "mcon" or "pin"


@dataclass
class Terminal:
    name: str
    choices: list           # Access alternatives, one of which is used


@dataclass
class Net:
    name: str
    terminals: list
    chosen: dict = field(default_factory=dict)      # terminal name -> Access
    segments: list = field(default_factory=list)    # (layer, (step, track), (step, track))
    vias: set = field(default_factory=set)          # (step, met1 track)
    moves: list = field(default_factory=list)       # every move laid, for negotiation
    trunks: list = field(default_factory=list)      # planned paths, each a list of nodes


def box(x, y, half):
    return (x - half[0], y - half[1], x + half[0], y + half[1])


def distance(a, b):
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return math.hypot(dx, dy)


class Shapes:
    """Shapes by layer in bins along x, each with its owner."""

    def __init__(self):
        self.bins = defaultdict(list)

    def add(self, layer, rect, owner):
        for index in range(int(rect[0] // BIN) - 1, int(rect[2] // BIN) + 2):
            self.bins[(layer, index)].append((rect, owner))

    def drop(self, owner):
        for key, items in self.bins.items():
            self.bins[key] = [item for item in items if item[1] != owner]

    def near(self, layer, rect):
        seen = set()
        for index in range(int(rect[0] // BIN) - 1, int(rect[2] // BIN) + 2):
            for item in self.bins.get((layer, index), ()):
                if id(item) not in seen:
                    seen.add(id(item))
                    yield item


def violates(layer, rect, other, same_net):
    if layer in METALS:
        return not same_net and distance(rect, other) < SPACING[layer] - 1e-9
    return other != rect and distance(rect, other) < SPACING[layer] - 1e-9


class Router:
    """Negotiated maze router on a grid of x steps and y tracks, met1 and met2, with vias.

    Every shape is checked against the others by its real size, so the result needs no
    margin beyond the rules. Nets may first overlap at a price; each round reroutes
    every net with the price of the space it shared raised, until no net overlaps
    another. Cut layers are checked against every other cut, of the same net too.
    """

    def __init__(self, xs, ys, met2_ys=None, vias=None, busy=()):
        """Tracks at ys on met1 and at met2_ys on met2; vias join met1 track j to met2
        track vias[j], at the met1 track's y."""
        self.xs = list(xs)
        self.ys = list(ys)
        self.met2_ys = list(ys if met2_ys is None else met2_ys)
        self.via_map = dict(vias) if vias is not None else {j: j for j in range(len(self.ys))}
        self.via_back = {upper: lower for lower, upper in self.via_map.items()}
        self.busy = set(busy)
        self.fixed = Shapes()
        self.nets = []
        self.history = defaultdict(float)
        self.present = FIRST_PRESENT

    # geometry

    def point(self, step, track, layer="met1"):
        return self.xs[step], (self.ys if layer == "met1" else self.met2_ys)[track]

    def segment_box(self, a, b, layer="met1"):
        (xa, ya), (xb, yb) = self.point(*a, layer), self.point(*b, layer)
        return (min(xa, xb) - HALF_WIRE, min(ya, yb) - HALF_WIRE,
                max(xa, xb) + HALF_WIRE, max(ya, yb) + HALF_WIRE)

    def pad_shapes(self, kind, step, track):
        x, y = self.point(step, track)
        if kind == "mcon":
            half = r.MCON_SIZE / 2
            return [("met1", box(x, y, MCON_PAD)), ("mcon", box(x, y, (half, half)))]
        if kind == "pin":
            return [("met1", box(x, y, VIA_PAD))]
        if kind == "via":
            half = r.VIA_SIZE / 2
            pad = VIA_PAD if track in (0, len(self.ys) - 1) else VIA_PAD_UPRIGHT
            return [("met1", box(x, y, pad)), ("met2", box(x, y, pad)),
                    ("via", box(x, y, (half, half)))]
        raise RoutingError(f"unknown pad kind {kind!r}")

    def move_shapes(self, move):
        if move[0] == "wire":
            _, layer, a, b = move
            return [(layer, self.segment_box(a, b, layer))]
        if move[0] == "via":
            return self.pad_shapes("via", move[1], move[2])
        _, kind, step, track = move
        return self.pad_shapes(kind, step, track)

    # set-up

    def block(self, layer, rect, owner):
        self.fixed.add(layer, rect, owner)

    def add(self, net):
        self.nets.append(net)

    def place_fixed(self):
        """Pads of terminals with one choice are fixed, so other nets route round them."""
        for net in self.nets:
            for terminal in net.terminals:
                if len(terminal.choices) == 1:
                    access = terminal.choices[0]
                    for layer, rect in self.pad_shapes(access.kind, access.step, access.track):
                        if any(violates(layer, rect, other, owner == net.name)
                               for other, owner in self.fixed.near(layer, rect)):
                            raise RoutingError(f"{net.name}: fixed access {terminal.name} at step "
                                               f"{access.step}, track {access.track} collides")
                        self.fixed.add(layer, rect, net.name)

    # costs

    def blocked(self, shapes, name):
        return any(violates(layer, rect, other, owner == name)
                   for layer, rect in shapes for other, owner in self.fixed.near(layer, rect))

    def overlaps(self, shapes, name, routed):
        count = 0
        for layer, rect in shapes:
            for other, owner in routed.near(layer, rect):
                if owner != name and violates(layer, rect, other, False):
                    count += 1
        return count

    def price(self, move, base, name, routed):
        """Cost of a move for this net, or None where a fixed shape forbids it."""
        shapes = self.move_shapes(move)
        if self.blocked(shapes, name):
            return None
        shared = self.overlaps(shapes, name, routed)
        return base * (1.0 + self.history[move]) + self.present * shared * (1.0 + self.history[move])

    # negotiation

    def route_all(self, rounds=60, seed=1):
        self.place_fixed()
        order = sorted(self.nets, key=self.span)
        shuffle = random.Random(seed)
        routed = Shapes()
        for _ in range(rounds):
            for net in order:
                routed.drop(net.name)
                self.route(net, routed)
                for move in net.moves:
                    for layer, rect in self.move_shapes(move):
                        routed.add(layer, rect, net.name)

            # the same space used by two nets raises its history, and only those nets
            # are routed again, in a new order
            contested = set()
            for net in self.nets:
                for move in net.moves:
                    if self.overlaps(self.move_shapes(move), net.name, routed):
                        self.history[move] += HISTORY_STEP
                        contested.add(net.name)
            if not contested:
                return
            order = [net for net in self.nets if net.name in contested]
            shuffle.shuffle(order)
            self.present *= PRESENT_GROWTH
        raise RoutingError(f"nets still share space after {rounds} rounds: {', '.join(sorted(contested))}")

    def span(self, net):
        steps = [choice.step for terminal in net.terminals for choice in terminal.choices]
        return max(steps) - min(steps)

    def route(self, net, routed):
        net.chosen, net.segments, net.vias, net.moves = {}, [], set(), []
        remaining = list(net.terminals)
        pending = None

        # the tree starts at the planned trunks, or at every usable access of one terminal
        if net.trunks:
            tree = {}
            for path in net.trunks:
                self.lay(net, path)
                tree.update({node: (0.0, None) for node in path})
        else:
            first = remaining.pop(0)
            tree = {}
            for access in first.choices:
                cost = self.price(("pad", access.kind, access.step, access.track), 0.0, net.name, routed)
                if cost is not None:
                    tree[("met1", access.step, access.track)] = (cost, access)
            if not tree:
                raise RoutingError(f"{net.name}: no usable access for {first.name}")
            if len(tree) == 1 or not remaining:
                node, (_, access) = min(tree.items(), key=lambda item: item[1][0])
                self.choose(net, first, access)
                tree = {node: (0.0, None)}
            else:
                pending = first

        # terminals that a trunk already reaches
        for terminal in list(remaining):
            for access in terminal.choices:
                if ("met1", access.step, access.track) in tree and self.price(
                        ("pad", access.kind, access.step, access.track), 0.0, net.name, routed) is not None:
                    self.choose(net, terminal, access)
                    remaining.remove(terminal)
                    break

        while remaining:
            targets = {}
            for terminal in remaining:
                for access in terminal.choices:
                    move = ("pad", access.kind, access.step, access.track)
                    cost = self.price(move, 0.0, net.name, routed)
                    if cost is not None:
                        targets.setdefault(("met1", access.step, access.track), []).append(
                            (cost, terminal, access))
            if not targets:
                names = ", ".join(terminal.name for terminal in remaining)
                raise RoutingError(f"{net.name}: no usable access for {names}")
            path = self.search(net.name, tree, targets, routed)
            if path is None:
                names = ", ".join(terminal.name for terminal in remaining)
                raise RoutingError(f"{net.name}: no path to {names}")

            # a path from an access of the first terminal settles that terminal
            start = path[0]
            if pending is not None:
                self.choose(net, pending, tree[start][1])
                pending = None
                tree = {start: (0.0, None)}

            _, terminal, access = min(targets[path[-1]], key=lambda item: item[0])
            self.choose(net, terminal, access)
            remaining.remove(terminal)
            self.lay(net, path)
            for node in path:
                tree[node] = (0.0, None)

    def choose(self, net, terminal, access):
        net.chosen[terminal.name] = access
        net.moves.append(("pad", access.kind, access.step, access.track))

    def moves(self, node):
        layer, step, track = node
        tracks = len(self.ys if layer == "met1" else self.met2_ys)
        for d_step, d_track, axis in ((1, 0, "x"), (-1, 0, "x"), (0, 1, "y"), (0, -1, "y")):
            s, t = step + d_step, track + d_track
            if 0 <= s < len(self.xs) and 0 <= t < tracks:
                cost = COSTS[(layer, axis)]
                if layer == "met1" and axis == "x" and track in self.busy:
                    cost *= BUSY_FACTOR
                a, b = sorted(((step, track), (s, t)))
                yield (layer, s, t), cost, ("wire", layer, a, b)
        if layer == "met1" and track in self.via_map:
            yield ("met2", step, self.via_map[track]), VIA_COST, ("via", step, track)
        if layer == "met2" and track in self.via_back:
            yield ("met1", step, self.via_back[track]), VIA_COST, ("via", step, self.via_back[track])

    def search(self, name, tree, targets, routed):
        queue = [(cost, node) for node, (cost, _) in tree.items()]
        heapq.heapify(queue)
        best = {node: cost for node, (cost, _) in tree.items()}
        parent = {}
        prices = {}
        while queue:
            cost, node = heapq.heappop(queue)
            if cost > best.get(node, math.inf):
                continue
            if node in targets and node not in tree:
                path = [node]
                while path[-1] in parent:
                    path.append(parent[path[-1]])
                return path[::-1]
            for following, base, move in self.moves(node):
                if move not in prices:
                    prices[move] = self.price(move, base, name, routed)
                step_cost = prices[move]
                if step_cost is None:
                    continue
                total = cost + step_cost
                if following in targets and following not in tree:
                    total += min(item[0] for item in targets[following])
                if total >= best.get(following, math.inf):
                    continue
                best[following] = total
                parent[following] = node
                heapq.heappush(queue, (total, following))
        return None

    def lay(self, net, path):
        for a, b in zip(path, path[1:]):
            if a[0] == b[0]:
                ends = sorted((a[1:], b[1:]))
                net.segments.append((a[0], *ends))
                net.moves.append(("wire", a[0], *ends))
            else:
                lower = a if a[0] == "met1" else b
                net.vias.add(lower[1:])
                net.moves.append(("via", *lower[1:]))
