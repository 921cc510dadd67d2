"""ngspice decks of the characteriser, one deck for a whole table or a whole set of searches."""

import math
from dataclasses import dataclass, field

from swathbank.liberty.grids import SLEW_HIGH, SLEW_LOW

# every figure a deck prints is a line: @ NAME INDEX... VALUE...
TAG = "@"

# ngspice's largest step in ps, for each cell's tables and for every search. Transients
# record at this step too. The driver's CKN edge takes only 7 ps from 20 to 80 % at its
# first entry, so its tables take the finest step. A search reads Q's level at one time,
# and a coarse step moves the time at which a latch resolves. `make steps` runs the whole
# characterisation again with every step finer (doc/results.rst). At 2 and 2.5 ps ngspice
# stopped a few search trials with a time step too small. Such a trial's measures find no
# data, and the characteriser fails on their errors rather than publish.
STEP_PS = {"driver": 1.0, "core": 5.0, "bank": 5.0, "search": 5.0}


def largest_step(kind, finer=1.0):
    return f"{STEP_PS[kind] / finer:g}p"


DRIVER_STEP = largest_step("driver")
CORE_STEP = largest_step("core")
BANK_STEP = largest_step("bank")
SEARCH_STEP = largest_step("search")

# from an input edge's end to the next event, long enough for the slowest output
SETTLE_NS = 3.5

# the same for the searches, whose Q load is small
SEARCH_SETTLE_NS = 1.5

# A window's energy loses its end current times its span as leakage. The current is
# averaged over this last part; it is far from DC, but the share is below 0.01 fJ.
QUIET_NS = 0.5

# edges that a table does not sweep
CLOCK_SLEW_NS = 0.1
DATA_SLEW_NS = 0.05

# the bisections' pass rule: Q has its new value by the nominal delay plus this share
PUSHOUT = 0.1


@dataclass(frozen=True)
class Setting:
    corner: str
    process: str
    vdd: float
    temp: float
    models: str
    netlist: str


def ramp_ns(slew_ns):
    """Full swing of a straight ramp whose 20 % to 80 % time is slew_ns."""
    return slew_ns * 100 / (SLEW_HIGH - SLEW_LOW)


def level(vdd, percent):
    return f"{vdd * percent / 100:.6g}"


@dataclass
class Source:
    """A piecewise-linear source whose edge times are deck parameters named NAME0 and NAME1."""

    name: str
    node: str
    high: bool = False
    edges: list = field(default_factory=list)

    def toggle(self, name, start_ns, ramp):
        self.edges.append((name, start_ns, ramp))
        return start_ns + ramp

    def line(self):
        value = "{vdd}" if self.high else "0"
        points = [f"0 {value}"]
        for name, *_ in self.edges:
            other = "0" if value == "{vdd}" else "{vdd}"
            points += [f"{{{name}0}} {value}", f"{{{name}1}} {other}"]
            value = other
        return f"{self.name} {self.node} 0 pwl({' '.join(points)})"

    def parameters(self):
        values = []
        for name, start, ramp in self.edges:
            values += [(f"{name}0", start, "n"), (f"{name}1", start + ramp, "n")]
        return values

    def start(self, name):
        return next(start for edge, start, _ in self.edges if edge == name)

    def middle(self, name):
        return next(start + ramp / 2 for edge, start, ramp in self.edges if edge == name)


def header(setting, title, parameters, sources):
    lines = [
        title,
        f".lib {setting.models} {setting.process}",
        f".temp {setting.temp:g}",
        f".include {setting.netlist}",
        f".param vdd={setting.vdd:g}",
    ]
    lines += [f".param {name}={value:.6g}{unit}" for name, value, unit in parameters]
    lines.append("vpwr vpwr 0 {vdd}")
    lines += [source.line() for source in sources]
    return lines


def alter(parameters):
    return [f"alterparam {name}={value:.6g}{unit}" for name, value, unit in parameters]


def edge_measures(name, trigger, trigger_sense, target, target_sense, vdd, after_ns):
    """Delay from trigger to target at 50 %, and the target's 20-80 % transition."""
    middle = level(vdd, 50)
    first, second = (SLEW_LOW, SLEW_HIGH) if target_sense == "rise" else (SLEW_HIGH, SLEW_LOW)
    td = f"td={after_ns:.6g}n"
    return [
        f"meas tran {name}_delay trig v({trigger}) val={middle} {trigger_sense}=1 {td} "
        f"targ v({target}) val={middle} {target_sense}=1 {td}",
        f"meas tran {name}_slew trig v({target}) val={level(vdd, first)} {target_sense}=1 {td} "
        f"targ v({target}) val={level(vdd, second)} {target_sense}=1 {td}",
    ]


def window_measures(name, source, start_ns, end_ns):
    """Charge through a source over a window, the current it has settled to at the end, and its span."""
    return [
        f"meas tran {name}_charge integ i({source}) from={start_ns:.6g}n to={end_ns:.6g}n",
        f"meas tran {name}_still avg i({source}) from={end_ns - QUIET_NS:.6g}n to={end_ns:.6g}n",
        f"let {name}_span = {(end_ns - start_ns) * 1e-9:.6g}",
    ]


def echo(name, indices, values):
    fields = " ".join(str(index) for index in indices)
    printed = " ".join(f"$&{value}" for value in values)
    return f"echo {TAG} {name} {fields} {printed}".replace("  ", " ")


def window_names(windows):
    return [f"{window}_{kind}" for window in windows for kind in ("charge", "still", "span")]


def arc_names(arcs):
    return [f"{arc}_{kind}" for arc in arcs for kind in ("delay", "slew")]


def deck(lines):
    return "\n".join(lines + [".endc", ".end", ""])


# clock driver

DRIVER_ARCS = ("ckn_fall", "ckp_rise", "ckn_rise", "ckp_fall")
DRIVER_WINDOWS = ("clk_rise", "clk_fall", "pin_rise", "pin_fall")
DRIVER_VALUES = arc_names(DRIVER_ARCS) + window_names(DRIVER_WINDOWS)


def driver_clock(slew):
    clock = Source("vclk", "clk")
    end = clock.toggle("clk_rise", 0.1, ramp_ns(slew))
    end = clock.toggle("clk_fall", end + SETTLE_NS, ramp_ns(slew))
    return clock, end + SETTLE_NS


def driver_table(setting, slews, loads, step=DRIVER_STEP):
    """CLK rises and then falls with both outputs loaded alike, one transient a grid point."""
    clock, _ = driver_clock(slews[0])
    lines = header(setting, "swb_ckdrv_1 delay, transition and energy table",
                   clock.parameters() + [("load", loads[0] * 1e3, "f")], [clock])
    lines += [
        "cckn ckn 0 {load}",
        "cckp ckp 0 {load}",
        "xdut clk ckn ckp vpwr 0 swb_ckdrv_1",
        ".control",
    ]
    for i, slew in enumerate(slews):
        clock, stop = driver_clock(slew)
        fall = clock.start("clk_fall") - 0.05
        for j, load in enumerate(loads):
            lines += alter(clock.parameters() + [("load", load * 1e3, "f")])
            lines += ["reset", f"tran {step} {stop:.6g}n"]
            lines += edge_measures("ckn_fall", "clk", "rise", "ckn", "fall", setting.vdd, 0)
            lines += edge_measures("ckp_rise", "clk", "rise", "ckp", "rise", setting.vdd, 0)
            lines += edge_measures("ckn_rise", "clk", "fall", "ckn", "rise", setting.vdd, fall)
            lines += edge_measures("ckp_fall", "clk", "fall", "ckp", "fall", setting.vdd, fall)
            lines += window_measures("clk_rise", "vpwr", 0, fall)
            lines += window_measures("clk_fall", "vpwr", fall, stop)
            lines += window_measures("pin_rise", "vclk", 0, fall)
            lines += window_measures("pin_fall", "vclk", fall, stop)
            lines += [echo("driver", (i, j), DRIVER_VALUES), "destroy all"]
    return deck(lines)


# DICE core

def core_sources(lag=(0.0, 0.0)):
    """CKP, and CKN whose rising and falling edges lead CKP's by the lag pair, in ps."""
    return Source("vckp", "ckp"), Source("vckn", "ckn", high=True), (lag[0] / 1e3, lag[1] / 1e3)


def clock_edge(ckp, ckn, name, start, ramp, lag):
    """CKP toggles at start; CKN's opposite edge starts its lag earlier."""
    lead = lag[0] if len(ckp.edges) % 2 == 0 else lag[1]
    ckn.toggle(f"{name}_n", start - lead, ramp)
    return ckp.toggle(name, start, ramp)


def circuit(sources, load):
    parameters = [value for source in sources for value in source.parameters()]
    return parameters + [("load", load * 1e3, "f")]


CORE_ARCS = ("q_rise", "q_fall")
CORE_WINDOWS = ("q_rise", "q_fall", "clock_rise", "clock_fall",
                "ckp_rise_pin", "ckn_fall_pin", "ckp_fall_pin", "ckn_rise_pin")
CORE_VALUES = arc_names(CORE_ARCS) + window_names(CORE_WINDOWS)


def core_clock_to_q(clock_slew):
    """Q rises, falls, and then stays while the clock runs on; D moves while CKP is high."""
    ckp, ckn, lag = core_sources()
    data = Source("vd", "d")
    ramp = ramp_ns(clock_slew)
    time = 0.2
    moves = []
    for index, value in enumerate((1, 0, None)):
        end = clock_edge(ckp, ckn, f"up{index}", time, ramp, lag)
        moves.append(end + SETTLE_NS - 0.3)
        if value is not None:
            data.toggle(f"d{index}", moves[-1], ramp_ns(DATA_SLEW_NS))
        time = clock_edge(ckp, ckn, f"down{index}", end + SETTLE_NS, ramp, lag) + SETTLE_NS
    end = clock_edge(ckp, ckn, "up3", time, ramp, lag)
    return (ckp, ckn, data), moves, end + SETTLE_NS


def core_table(setting, slews, loads, step=CORE_STEP):
    """CKP to Q and the clock's own energy, one transient a grid point; CKN is CKP's complement."""
    sources, _, _ = core_clock_to_q(slews[0])
    lines = header(setting, "swb_dice_1 clock to Q table", circuit(sources, loads[0]), sources)
    lines += ["cq q 0 {load}", "xdut d ckn ckp q vpwr 0 swb_dice_1", ".control"]
    for i, slew in enumerate(slews):
        sources, moves, stop = core_clock_to_q(slew)
        ckp = sources[0]
        rise, fall, still = (ckp.start(f"up{index}") - 0.05 for index in (1, 2, 3))
        still_down = ckp.start("down2") - 0.05
        for j, load in enumerate(loads):
            lines += alter(circuit(sources, load))
            lines += ["reset", f"tran {step} {stop:.6g}n"]
            lines += edge_measures("q_rise", "ckp", "rise", "q", "rise", setting.vdd, rise)
            lines += edge_measures("q_fall", "ckp", "rise", "q", "fall", setting.vdd, fall)
            lines += window_measures("q_rise", "vpwr", rise, moves[1] - 0.05)
            lines += window_measures("q_fall", "vpwr", fall, moves[2] - 0.05)
            lines += window_measures("clock_rise", "vpwr", still, stop)
            lines += window_measures("clock_fall", "vpwr", still_down, still)
            lines += window_measures("ckp_rise_pin", "vckp", still, stop)
            lines += window_measures("ckn_fall_pin", "vckn", still, stop)
            lines += window_measures("ckp_fall_pin", "vckp", still_down, still)
            lines += window_measures("ckn_rise_pin", "vckn", still_down, still)
            lines += [echo("core", (i, j), CORE_VALUES), "destroy all"]
    return deck(lines)


# D moves with CKP high and with it low, through all eight states of CKP, D and Q; each
# event's window ends in the state named after it
PIN_EVENTS = (
    ("clock", "up0", "s100"),
    ("data", "d_rise_high", "s110"),
    ("data", "d_fall_high", "s100"),
    ("clock", "down0", "s000"),
    ("data", "d_rise_low", "s010"),
    ("clock", "up1", "s111"),
    ("data", "d_fall_high_q", "s101"),
    ("data", "d_rise_high_q", "s111"),
    ("clock", "down1", "s011"),
    ("data", "d_fall_low", "s001"),
)
PIN_WINDOWS = tuple(f"{name}_{source}" for _, name, _ in PIN_EVENTS[1:] for source in ("vpwr", "vd"))
PIN_VALUES = window_names(PIN_WINDOWS)


def core_pin_events(data_slew):
    ckp, ckn, lag = core_sources()
    data = Source("vd", "d")
    time = 0.2
    starts = []
    for kind, name, _ in PIN_EVENTS:
        starts.append(time)
        if kind == "clock":
            end = clock_edge(ckp, ckn, name, time, ramp_ns(CLOCK_SLEW_NS), lag)
        else:
            end = data.toggle(name, time, ramp_ns(data_slew))
        time = end + SETTLE_NS
    return (ckp, ckn, data), starts, time


def pins_deck(setting, title, events, circuit_lines, slews, load, step):
    """D's energy and charge in every window of PIN_EVENTS, one transient an input
    transition; events(slew) gives the sources, the events' start times and the stop."""
    sources, _, _ = events(slews[0])
    lines = header(setting, title, circuit(sources, load), sources)
    lines += circuit_lines + [".control"]
    for i, slew in enumerate(slews):
        sources, starts, stop = events(slew)
        lines += alter(circuit(sources, load))
        lines += ["reset", f"tran {step} {stop:.6g}n"]
        ends = [start - 0.05 for start in starts[1:]] + [stop]
        for index, (_, name, _) in enumerate(PIN_EVENTS[1:], 1):
            for source in ("vpwr", "vd"):
                lines += window_measures(f"{name}_{source}", source, starts[index] - 0.05, ends[index])
        lines += [echo("pins", (i,), PIN_VALUES), "destroy all"]
    return deck(lines)


def core_pins(setting, slews, load, step=CORE_STEP):
    """D's energy in both clock states and its charge, and the supply current in each state."""
    return pins_deck(setting, "swb_dice_1 data pin and leakage", core_pin_events,
                     ["cq q 0 {load}", "xdut d ckn ckp q vpwr 0 swb_dice_1"], slews, load, step)


# leakage

# Leakage is taken at DC. A held state's inner nodes settle through leakage currents
# themselves, over milliseconds, and transient currents stayed 10 to 100 times the DC
# value. The latches are steered into each state by .nodeset on their storage nodes.
DRIVER_STATES = ("clk_low", "clk_high")
DRIVER_SOURCES = ("vpwr", "vclk")
CORE_STATES = tuple(f"s{clock}{data}{q}" for clock in (0, 1) for data in (0, 1) for q in (0, 1))
CORE_SOURCES = ("vpwr", "vckp", "vckn", "vd")


def leakage_names(states, sources):
    return [f"{state}_{source}" for state in states for source in sources]


DRIVER_LEAKAGE = leakage_names(DRIVER_STATES, DRIVER_SOURCES)
CORE_LEAKAGE = leakage_names(CORE_STATES, CORE_SOURCES)


def operating_point(state, sources):
    return ["reset", "op"] + [f"let {state}_{source} = i({source})" for source in sources]


def kept(names):
    """Vectors made in the const plot before any analysis, which later lets update in place."""
    return [f"let {name} = 0" for name in names]


def driver_leakage(setting):
    """CLK low and high at DC."""
    lines = header(setting, "swb_ckdrv_1 leakage", [("clk", 0, "")], [])
    lines += ["vclk clk 0 {clk*vdd}", "xdut clk ckn ckp vpwr 0 swb_ckdrv_1", ".control"]
    lines += kept(DRIVER_LEAKAGE)
    for value, state in enumerate(DRIVER_STATES):
        lines.append(f"alterparam clk={value}")
        lines += operating_point(state, DRIVER_SOURCES)
    lines.append(echo("leakage", (), DRIVER_LEAKAGE))
    return deck(lines)


def stored(state):
    """Master and slave values in a state of CKP, D and Q: an open master follows D."""
    clock, data, q = (int(bit) for bit in state[1:])
    return (q if clock else data), q


def core_leakage(setting):
    """Each state of CKP, D and Q at DC; master nodes a and c hold the master's value, b and d its complement."""
    parameters = [(name, 0, "") for name in ("ckp", "data", "master", "slave")]
    lines = header(setting, "swb_dice_1 leakage", parameters, [])
    lines += [
        "vckp ckp 0 {ckp*vdd}",
        "vckn ckn 0 {(1-ckp)*vdd}",
        "vd d 0 {data*vdd}",
        "xdut d ckn ckp q vpwr 0 swb_dice_1",
        ".nodeset v(xdut.ma)={master*vdd} v(xdut.mc)={master*vdd} v(xdut.mb)={(1-master)*vdd} "
        "v(xdut.md)={(1-master)*vdd}",
        ".nodeset v(xdut.sa)={slave*vdd} v(xdut.sc)={slave*vdd} v(xdut.sb)={(1-slave)*vdd} "
        "v(xdut.sd)={(1-slave)*vdd} v(q)={slave*vdd}",
        ".control",
    ] + kept(CORE_LEAKAGE + [f"{state}_q" for state in CORE_STATES])
    for state in CORE_STATES:
        master, slave = stored(state)
        lines += [f"alterparam ckp={state[1]}", f"alterparam data={state[2]}",
                  f"alterparam master={master}", f"alterparam slave={slave}"]
        lines += operating_point(state, CORE_SOURCES)
        lines.append(f"let {state}_q = v(q)")
    lines.append(echo("leakage", (), CORE_LEAKAGE + [f"{state}_q" for state in CORE_STATES]))
    return deck(lines)


# setup and hold

def bisection(name, low, high, steps, trial):
    """Control lines of a search that starts at high, which must pass, then halves the bracket.

    trial(lines) appends the lines of one trial at the value held in the vector `try`,
    which must leave the vector `passed` at 1 or 0. Each trial is printed as
    @ trial NAME STEP TRY PASSED and the search as @ bracket NAME LOW HIGH DECIDED.
    """
    lines = [
        f"let low = {low:.6g}",
        f"let high = {high:.6g}",
        "let try = high",
        "let step = 0",
        "let decided = 1",
        f"while step le {steps}",
    ]
    trial(lines)
    lines += [
        f"  echo {TAG} trial {name} $&step $&try $&passed",
        "  if passed",
        "    let high = try",
        "  else",
        "    if step = 0",
        "      let decided = 0",
        "    end",
        "    let low = try",
        "  end",
        "  destroy all",
        "  if decided = 0",
        "    break",
        "  end",
        "  let try = (low + high) / 2",
        "  let step = step + 1",
        "end",
        f"echo {TAG} bracket {name} $&low $&high $&decided",
    ]
    return lines


def halvings(low, high, resolution):
    """Halvings of a bracket that leave it no wider than the resolution."""
    return max(1, math.ceil(math.log2((high - low) / resolution)))


def captured(kind, edge):
    """The value the capture edge must store: D's moving edge ends there for setup, starts there for hold."""
    return int((edge == "rise") == (kind == "setup"))


def search_events(kind, edge, clock_slew, data_slew, lag, try_ns, top_ns):
    """Clock and data for one trial; D's move around the capture edge depends on try_ns."""
    ckp, ckn, lag = core_sources(lag)
    value = captured(kind, edge)
    data = Source("vd", "d", high=not value)
    ramp, data_ramp = ramp_ns(clock_slew), ramp_ns(data_slew)
    end = clock_edge(ckp, ckn, "up0", 0.1, ramp, lag)
    if kind == "hold":
        data.toggle("d_new", end + 0.2, data_ramp)
    end = clock_edge(ckp, ckn, "down0", end + SEARCH_SETTLE_NS, ramp, lag)
    capture = end + top_ns + data_ramp + 0.5
    middle = capture + ramp / 2
    end = clock_edge(ckp, ckn, "up1", capture, ramp, lag)
    sign = -1 if kind == "setup" else 1
    data.toggle("d_move", middle + sign * try_ns - data_ramp / 2, data_ramp)
    return (ckp, ckn, data), middle, max(end, middle + try_ns + data_ramp) + SEARCH_SETTLE_NS


def bracket_ns(clock_slew, data_slew, margin):
    top = margin + (ramp_ns(clock_slew) + ramp_ns(data_slew)) / 2
    return -top, top


def trial_lines(kind, edge, vdd, middle, stop, data_ramp, step=SEARCH_STEP):
    """One trial at the value in `try`: D moves, Q's delay is kept at step 0 as the nominal,
    and `passed` says whether Q holds the captured value by the nominal plus the pushout."""
    middle_level = level(vdd, 50)
    new_side = "gt" if captured(kind, edge) else "lt"
    q_sense = "rise" if captured(kind, edge) else "fall"
    sign = -1 if kind == "setup" else 1
    start = f"{middle * 1e-9 - 0.1e-9:.6g}"
    return [
        f"  let move = middle + ({sign}) * try - {data_ramp * 1e-9 / 2:.6g}",
        f"  let move_end = move + {data_ramp * 1e-9:.6g}",
        "  alterparam d_move0=$&move",
        "  alterparam d_move1=$&move_end",
        "  reset",
        f"  tran {step} {stop:.6g}n",
        "  if step = 0",
        f"    meas tran q_delay trig v(ckp) val={middle_level} rise=1 td={start} "
        f"targ v(q) val={middle_level} {q_sense}=1 td={start}",
        "    let nominal = q_delay",
        "  end",
        f"  let check = middle + nominal * {1 + PUSHOUT:g}",
        "  meas tran q_check find v(q) at=$&check",
        f"  meas tran q_end find v(q) at={stop * 1e-9 - 0.01e-9:.6g}",
        f"  let passed = (q_check {new_side} {middle_level}) & (q_end {new_side} {middle_level})",
    ]


def search_deck(setting, kind, edge, lag, clock_slews, data_slews, load, margin, resolution, step=SEARCH_STEP):
    """Bisections of setup or hold for one D edge and one lag over the constraint grid."""
    bracket = bracket_ns(clock_slews[0], data_slews[0], margin)
    sources, _, _ = search_events(kind, edge, clock_slews[0], data_slews[0], lag, bracket[1], bracket[1])
    lines = header(setting, f"swb_dice_1 {kind} search, D {edge}", circuit(sources, load), sources)
    lines += ["cq q 0 {load}", "xdut d ckn ckp q vpwr 0 swb_dice_1", ".control", "let nominal = 0"]
    for i, clock_slew in enumerate(clock_slews):
        for j, data_slew in enumerate(data_slews):
            bracket = bracket_ns(clock_slew, data_slew, margin)
            sources, middle, stop = search_events(kind, edge, clock_slew, data_slew, lag, bracket[1],
                                                  bracket[1])
            lines += alter(circuit(sources, load))
            lines.append(f"let middle = {middle * 1e-9:.9g}")
            trial = trial_lines(kind, edge, setting.vdd, middle, stop, ramp_ns(data_slew), step)
            lines += bisection(f"{i}_{j}", bracket[0] * 1e-9, bracket[1] * 1e-9, halvings(*bracket, resolution),
                               lambda body, trial=trial: body.extend(trial))
            lines.append(f"echo {TAG} nominal {i}_{j} $&nominal")
    return deck(lines)


# minimum pulse widths

PULSE_KINDS = ("high", "low")

# the flat top of a pulse narrower than its ramp, s
TURN_S = 1e-15


def pulse_points(start, width):
    """PWL points, as (time, share of VDD), of a pulse from low to high and back whose two
    edges start `width` apart, so that its 50 % crossings are that far apart too. A pulse
    narrower than its ramp turns back where its edges meet, still centred on 50 %.
    start and width are deck expressions in s; the ramp is the parameter `ramp`."""
    meet = f"(ramp+{width})/2"
    share = f"min(1, {meet}/ramp)"
    return [
        (start, "0"),
        (f"{start}+min(ramp, {meet}-{TURN_S:g})", share),
        (f"{start}+max({width}, {meet}+{TURN_S:g})", share),
        (f"{start}+{width}+ramp", "0"),
    ]


def pulse_schedule(kind, ramp, data_ramp, top):
    """Event times in ns of one pulse trial, for the widest pulse top.

    The high test writes the slave: with the clock low the master takes D, and a high pulse
    of the trial's width stores it in the slave. The low test writes the master: D moves
    while the clock is high, and the clock goes low for the trial's width before the
    capturing rise. Each test writes a 1 and then a 0. A first wide pulse stores the 0
    that the first write changes. `first` and `second` are where the capturing rises start.
    """
    settle = SEARCH_SETTLE_NS
    times = {"init": 0.1}
    if kind == "high":
        times["d_up"] = times["init"] + top + ramp + settle
        times["first"] = times["d_up"] + data_ramp + settle
        times["d_down"] = times["first"] + top + ramp + settle
        times["second"] = times["d_down"] + data_ramp + settle
        times["stop"] = times["second"] + top + ramp + settle
    else:
        times["d_up"] = times["init"] + ramp + settle
        times["first"] = times["d_up"] + data_ramp + settle + top
        times["d_down"] = times["first"] + ramp + settle
        times["second"] = times["d_down"] + data_ramp + settle + top
        times["stop"] = times["second"] + ramp + settle
    return times


PULSE_TIMES = ("init", "first", "second")


def clock_points(kind):
    """The clock's PWL points over a pulse trial, as (time, share of VDD), from the parameters
    ramp, top, width and the PULSE_TIMES in s."""
    if kind == "high":
        points = [("0", "0")]
        for start, width in (("init", "top"), ("first", "width"), ("second", "width")):
            points += pulse_points(start, width)
        return points

    # a low pulse is a high pulse upside down, anchored at its rising edge
    points = [("0", "0"), ("init", "0"), ("init+ramp", "1")]
    for rise in ("first", "second"):
        points += [(time, f"1-{share}") for time, share in pulse_points(f"{rise}-width", "width")]
    return points


def clock_line(name, node, points, inverted=False):
    level = "vdd*(1-({share}))" if inverted else "vdd*({share})"
    values = " ".join(f"{{{time}}} {{{level.format(share=share)}}}" for time, share in points)
    return f"{name} {node} 0 pwl({values})"


def pulse_parameters(kind, clock_slew, top):
    """The clock's parameters and the data source of a pulse trial, and its event times."""
    ramp, data_ramp = ramp_ns(clock_slew), ramp_ns(DATA_SLEW_NS)
    times = pulse_schedule(kind, ramp, data_ramp, top)
    data = Source("vd", "d")
    data.toggle("d_up", times["d_up"], data_ramp)
    data.toggle("d_down", times["d_down"], data_ramp)
    parameters = [("ramp", ramp, "n"), ("top", top, "n")]
    parameters += [(name, times[name], "n") for name in PULSE_TIMES]
    return parameters, data, times


def pulse_bracket_ns(clock_slew, margin):
    """From a pulse of no width, which cannot pass, to one that must."""
    return 0.0, margin + ramp_ns(clock_slew)


def pulse_trial_lines(clock, outputs, vdd, times, ramp, step=SEARCH_STEP):
    """One trial at the width in `try`. At step 0 the slowest output's delay from the
    capturing rise is kept as the nominal for each written value. `passed` says whether every
    output has the new value by the nominal plus the pushout, and keeps it."""
    middle_level = level(vdd, 50)
    lines = ["  alterparam width=$&try", "  reset", f"  tran {step} {times['stop']:.6g}n",
             "  if step = 0"]
    for written, rise, sense in (("one", "first", "rise"), ("zero", "second", "fall")):
        start = f"{times[rise]:.6g}n"
        lines.append(f"    let nominal_{written} = 0")
        for output in outputs:
            lines += [
                f"    meas tran {output}_{written}_delay trig v({clock}) val={middle_level} rise=1 td={start} "
                f"targ v({output}) val={middle_level} {sense}=1 td={start}",
                f"    if {output}_{written}_delay > nominal_{written}",
                f"      let nominal_{written} = {output}_{written}_delay",
                "    end",
            ]
    lines.append("  end")
    checks = (
        ("one", f"{(times['first'] + ramp / 2) * 1e-9:.9g} + nominal_one * {1 + PUSHOUT:g}", "gt"),
        ("one_kept", f"{times['second'] * 1e-9:.9g}", "gt"),
        ("zero", f"{(times['second'] + ramp / 2) * 1e-9:.9g} + nominal_zero * {1 + PUSHOUT:g}", "lt"),
        ("zero_kept", f"{(times['stop'] - 0.01) * 1e-9:.9g}", "lt"),
    )
    lines.append("  let passed = 1")
    for name, time, side in checks:
        lines.append(f"  let {name}_at = {time}")
        for output in outputs:
            lines += [
                f"  meas tran {output}_{name} find v({output}) at=$&{name}_at",
                f"  let passed = passed & ({output}_{name} {side} {middle_level})",
            ]
    return lines


def pulse_deck(setting, title, kind, clocks, circuit_lines, outputs, clock_slews, load, margin, resolution,
               step=SEARCH_STEP):
    """Bisections of the high or low pulse width over the clock's transition.

    clocks lists (source, node, inverted) of the clock pins, the first being the one that
    delays are measured from."""
    _, top = pulse_bracket_ns(clock_slews[0], margin)
    parameters, data, _ = pulse_parameters(kind, clock_slews[0], top)
    points = clock_points(kind)
    lines = header(setting, title, parameters + data.parameters() + [("load", load * 1e3, "f"),
                                                                    ("width", top, "n")], [data])
    lines += [clock_line(name, node, points, inverted) for name, node, inverted in clocks]
    lines += circuit_lines + [".control", "let nominal_one = 0", "let nominal_zero = 0"]
    for i, clock_slew in enumerate(clock_slews):
        low, top = pulse_bracket_ns(clock_slew, margin)
        parameters, data, times = pulse_parameters(kind, clock_slew, top)
        lines += alter(parameters + data.parameters())
        trial = pulse_trial_lines(clocks[0][1], outputs, setting.vdd, times, ramp_ns(clock_slew), step)
        lines += bisection(f"{i}", low * 1e-9, top * 1e-9, halvings(low, top, resolution),
                           lambda body, trial=trial: body.extend(trial))
        lines.append(f"echo {TAG} nominal {i} $&nominal_one $&nominal_zero")
    return deck(lines)


def core_pulse(setting, kind, clock_slews, load, margin, resolution, step=SEARCH_STEP):
    """The core's CKP pulse width, with CKN its exact complement."""
    clocks = (("vckp", "ckp", False), ("vckn", "ckn", True))
    return pulse_deck(setting, f"swb_dice_1 {kind} pulse search", kind, clocks,
                      ["cq q 0 {load}", "xdut d ckn ckp q vpwr 0 swb_dice_1"], ("q",), clock_slews, load,
                      margin, resolution, step)
