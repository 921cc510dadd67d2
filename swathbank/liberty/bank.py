"""ngspice decks and the Liberty cell of swb_bank6, one driver and six cores clocked by CLK."""

import re

from swathbank.liberty import decks, grids
from swathbank.liberty.decks import (
    BANK_STEP, CLOCK_SLEW_NS, DATA_SLEW_NS, PIN_EVENTS, PUSHOUT, SEARCH_SETTLE_NS, SEARCH_STEP, TAG, Source,
    alter, arc_names, bisection, bracket_ns, captured, circuit, deck, echo, edge_measures, halvings, header, kept,
    level, operating_point, ramp_ns, window_measures, window_names)
from swathbank.spice import StudyError

NAME = "swb_bank6"
BITS = 6
DATA = tuple(f"D{bit}" for bit in range(BITS))
OUTPUTS = tuple(f"Q{bit}" for bit in range(BITS))
PORTS = ("CLK",) + DATA + OUTPUTS + ("VPWR", "VGND")

# From an input edge's end to the next event. At the largest load and ss, Q crosses
# 50 % up to 2.0 ns after the middle of a 1 ns CLK edge, so the data waits 3 ns.
# After a rising CLK edge the table waits longer, and the more so the heavier Q's
# load, since Q's energy window must hold its whole edge: six Q at 20 fF still drew
# 57 uA at the window's end at ss after 3 ns and 1.4 uA after 6 ns, which the
# settled-current correction took for leakage. At 20 fF the wait is 9 ns.
SETTLE_NS = 3.0
Q_SETTLE_NS_PER_PF = 300.0


def q_settle_ns(load_pf):
    return SETTLE_NS + Q_SETTLE_NS_PER_PF * load_pf


# circuit

def instance(data="d"):
    """Every D on one data node, or on its own node d0..d5, and each Q with its load."""
    pins = [data] * BITS if data == "d" else [f"d{bit}" for bit in range(BITS)]
    lines = [f"cq{bit} q{bit} 0 {{load}}" for bit in range(BITS)]
    lines.append(f"xdut clk {' '.join(pins)} {' '.join(f'q{bit}' for bit in range(BITS))} vpwr 0 {NAME}")
    return lines


# clock to Q

BANK_ARCS = tuple(f"q{bit}_{edge}" for bit in range(BITS) for edge in ("rise", "fall"))
BANK_WINDOWS = ("q_rise", "q_fall", "clock_rise", "clock_fall", "clk_rise_pin", "clk_fall_pin")
BANK_VALUES = arc_names(BANK_ARCS) + window_names(BANK_WINDOWS)


def clock_to_q(clock_slew, load_pf):
    """Every Q rises, falls, and then stays while CLK runs on; D moves while CLK is high."""
    high = q_settle_ns(load_pf)
    clock = Source("vclk", "clk")
    data = Source("vd", "d")
    ramp = ramp_ns(clock_slew)
    time = 0.2
    moves = []
    for index, value in enumerate((1, 0, None)):
        end = clock.toggle(f"up{index}", time, ramp)
        moves.append(end + high - 0.3)
        if value is not None:
            data.toggle(f"d{index}", moves[-1], ramp_ns(DATA_SLEW_NS))
        time = clock.toggle(f"down{index}", end + high, ramp) + SETTLE_NS
    end = clock.toggle("up3", time, ramp)
    return (clock, data), moves, end + SETTLE_NS


def table_deck(setting, slews, loads, step=BANK_STEP):
    """CLK to every Q and the clock's own energy, one transient a grid point."""
    sources, _, _ = clock_to_q(slews[0], loads[0])
    lines = header(setting, f"{NAME} clock to Q table", circuit(sources, loads[0]), sources)
    lines += instance() + [".control"]
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            sources, moves, stop = clock_to_q(slew, load)
            clock = sources[0]
            rise, fall, still = (clock.start(f"up{index}") - 0.05 for index in (1, 2, 3))
            still_down = clock.start("down2") - 0.05
            lines += alter(circuit(sources, load))
            lines += ["reset", f"tran {step} {stop:.6g}n"]
            for bit in range(BITS):
                lines += edge_measures(f"q{bit}_rise", "clk", "rise", f"q{bit}", "rise", setting.vdd, rise)
                lines += edge_measures(f"q{bit}_fall", "clk", "rise", f"q{bit}", "fall", setting.vdd, fall)
            lines += window_measures("q_rise", "vpwr", rise, moves[1] - 0.05)
            lines += window_measures("q_fall", "vpwr", fall, moves[2] - 0.05)
            lines += window_measures("clock_rise", "vpwr", still, stop)
            lines += window_measures("clock_fall", "vpwr", still_down, still)
            lines += window_measures("clk_rise_pin", "vclk", still, stop)
            lines += window_measures("clk_fall_pin", "vclk", still_down, still)
            lines += [echo("bank", (i, j), BANK_VALUES), "destroy all"]
    return deck(lines)


# data pins

PIN_VALUES = decks.PIN_VALUES


def pin_events(data_slew):
    clock = Source("vclk", "clk")
    data = Source("vd", "d")
    time = 0.2
    starts = []
    for kind, name, _ in PIN_EVENTS:
        starts.append(time)
        source, ramp = (clock, ramp_ns(CLOCK_SLEW_NS)) if kind == "clock" else (data, ramp_ns(data_slew))
        time = source.toggle(name, time, ramp) + SETTLE_NS
    return (clock, data), starts, time


def pins_deck(setting, slews, load, step=BANK_STEP):
    """The six D pins' energy in both clock states and their charge, all moving together."""
    return decks.pins_deck(setting, f"{NAME} data pins", pin_events, instance(), slews, load, step)


# leakage

STATES = tuple(f"s{clock}{data}{q}" for clock in (0, 1) for data in (0, 1) for q in (0, 1))
SOURCES = ("vpwr", "vclk", "vd")
LEAKAGE = [f"{state}_{source}" for state in STATES for source in SOURCES]
HELD = [f"{state}_q{bit}" for state in STATES for bit in range(BITS)]
STORAGE = {"ma": "master", "mc": "master", "mb": "!master", "md": "!master",
           "sa": "slave", "sc": "slave", "sb": "!slave", "sd": "!slave"}


def storage_nets(netlist_text):
    """The cores' storage nets inside the flat extracted bank, by core prefix."""
    lines = netlist_text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{NAME}\s", line + " ", re.I)), None)
    if start is None:
        raise StudyError(f"the netlist has no subcircuit {NAME}")
    nets = set()
    for line in lines[start + 1:]:
        if re.match(r"\s*\.ends\b", line, re.I):
            break
        if line.strip() and not line.lstrip().startswith(("*", "+")):
            nets.update(line.split()[1:])
    cores = {}
    for net in nets:
        match = re.fullmatch(r"(\w+)_(m[abcd]|s[abcd])", net)
        if match:
            cores.setdefault(match[1], set()).add(match[2])
    whole = sorted(prefix for prefix, names in cores.items() if names == set(STORAGE))
    if len(whole) != BITS:
        raise StudyError(f"the netlist has {len(whole)} cores with all eight storage nets, not {BITS}")
    return whole


def leakage_deck(setting, cores):
    """Each state of CLK, D and Q at DC, every bit alike, steered by .nodeset on the storage nets."""
    lines = header(setting, f"{NAME} leakage", [(name, 0, "") for name in ("clock", "data", "master", "slave")], [])
    lines += ["vclk clk 0 {clock*vdd}", "vd d 0 {data*vdd}"] + instance()[-1:]
    level_of = {"master": "{master*vdd}", "!master": "{(1-master)*vdd}",
                "slave": "{slave*vdd}", "!slave": "{(1-slave)*vdd}"}
    for core in cores:
        lines.append(".nodeset " + " ".join(f"v(xdut.{core}_{net})={level_of[value]}"
                                            for net, value in STORAGE.items()))
    lines.append(".nodeset " + " ".join(f"v(q{bit})={{slave*vdd}}" for bit in range(BITS)))
    lines += [".control"] + kept(LEAKAGE + HELD)
    for state in STATES:
        clock, data, q = (int(bit) for bit in state[1:])
        master = q if clock else data
        lines += [f"alterparam clock={clock}", f"alterparam data={data}", f"alterparam master={master}",
                  f"alterparam slave={q}"]
        lines += operating_point(state, SOURCES)
        lines += [f"let {state}_q{bit} = v(q{bit})" for bit in range(BITS)]
    lines.append(echo("leakage", (), LEAKAGE + HELD))
    return deck(lines)


# setup and hold

def search_events(kind, edge, clock_slew, data_slew, try_ns, top_ns):
    """CLK and every D for one trial; the D moves around the capture edge by try_ns."""
    value = captured(kind, edge)
    clock = Source("vclk", "clk")
    data = Source("vd", "d", high=not value)
    ramp, data_ramp = ramp_ns(clock_slew), ramp_ns(data_slew)
    end = clock.toggle("up0", 0.1, ramp)
    if kind == "hold":
        data.toggle("d_new", end + 0.2, data_ramp)
    end = clock.toggle("down0", end + SEARCH_SETTLE_NS, ramp)
    capture = end + top_ns + data_ramp + 0.5
    middle = capture + ramp / 2
    end = clock.toggle("up1", capture, ramp)
    sign = -1 if kind == "setup" else 1
    data.toggle("d_move", middle + sign * try_ns - data_ramp / 2, data_ramp)
    return (clock, data), middle, max(end, middle + try_ns + data_ramp) + SEARCH_SETTLE_NS


def trial_lines(kind, edge, vdd, middle, stop, data_ramp, step=SEARCH_STEP):
    """One trial at the value in `try`: the slowest Q's delay at step 0 is the nominal, and
    `passed` says whether every Q holds the captured value by the nominal plus the pushout."""
    middle_level = level(vdd, 50)
    new_side = "gt" if captured(kind, edge) else "lt"
    q_sense = "rise" if captured(kind, edge) else "fall"
    sign = -1 if kind == "setup" else 1
    start = f"{middle * 1e-9 - 0.1e-9:.6g}"
    lines = [
        f"  let move = middle + ({sign}) * try - {data_ramp * 1e-9 / 2:.6g}",
        f"  let move_end = move + {data_ramp * 1e-9:.6g}",
        "  alterparam d_move0=$&move",
        "  alterparam d_move1=$&move_end",
        "  reset",
        f"  tran {step} {stop:.6g}n",
        "  if step = 0",
        "    let nominal = 0",
    ]
    for bit in range(BITS):
        lines += [
            f"    meas tran q{bit}_delay trig v(clk) val={middle_level} rise=1 td={start} "
            f"targ v(q{bit}) val={middle_level} {q_sense}=1 td={start}",
            f"    if q{bit}_delay > nominal",
            f"      let nominal = q{bit}_delay",
            "    end",
        ]
    lines += ["  end", f"  let check = middle + nominal * {1 + PUSHOUT:g}", "  let passed = 1"]
    for bit in range(BITS):
        lines += [
            f"  meas tran q{bit}_check find v(q{bit}) at=$&check",
            f"  meas tran q{bit}_end find v(q{bit}) at={stop * 1e-9 - 0.01e-9:.6g}",
            f"  let passed = passed & (q{bit}_check {new_side} {middle_level}) & (q{bit}_end {new_side} {middle_level})",
        ]
    return lines


def search_deck(setting, kind, edge, clock_slews, data_slews, load, margin, resolution, step=SEARCH_STEP):
    """Bisections of setup or hold for one D edge over the constraint grid, every bit at once."""
    bracket = bracket_ns(clock_slews[0], data_slews[0], margin)
    sources, _, _ = search_events(kind, edge, clock_slews[0], data_slews[0], bracket[1], bracket[1])
    lines = header(setting, f"{NAME} {kind} search, D {edge}", circuit(sources, load), sources)
    lines += instance() + [".control", "let nominal = 0"]
    for i, clock_slew in enumerate(clock_slews):
        for j, data_slew in enumerate(data_slews):
            bracket = bracket_ns(clock_slew, data_slew, margin)
            sources, middle, stop = search_events(kind, edge, clock_slew, data_slew, bracket[1], bracket[1])
            lines += alter(circuit(sources, load))
            lines.append(f"let middle = {middle * 1e-9:.9g}")
            trial = trial_lines(kind, edge, setting.vdd, middle, stop, ramp_ns(data_slew), step)
            lines += bisection(f"{i}_{j}", bracket[0] * 1e-9, bracket[1] * 1e-9, halvings(*bracket, resolution),
                               lambda body, trial=trial: body.extend(trial))
            lines.append(f"echo {TAG} nominal {i}_{j} $&nominal")
    return deck(lines)


# minimum pulse widths

def pulse_deck(setting, kind, clock_slews, load, margin, resolution, step=SEARCH_STEP):
    """CLK's high or low pulse width over its transition, every bit at once."""
    return decks.pulse_deck(setting, f"{NAME} {kind} pulse search", kind, (("vclk", "clk", False),), instance(),
                            tuple(f"q{bit}" for bit in range(BITS)), clock_slews, load, margin, resolution, step)


# jobs and reading

KINDS = ("setup", "hold")
EDGES = ("rise", "fall")


def jobs(setting, finer=1.0):
    """(name, deck) of every bank run at one corner, with every step `finer` times finer."""
    try:
        text = open(setting.netlist).read()
    except OSError:
        raise StudyError(f"netlist {setting.netlist} not found; run `make extract`") from None
    table_step, search_step = decks.largest_step("bank", finer), decks.largest_step("search", finer)
    listed = [
        ("bank", table_deck(setting, grids.BANK_SLEWS, grids.BANK_LOADS, table_step)),
        ("bank_pins", pins_deck(setting, grids.BANK_SLEWS, grids.SEARCH_LOAD, table_step)),
        ("bank_leakage", leakage_deck(setting, storage_nets(text))),
    ]
    for kind in KINDS:
        for edge in EDGES:
            listed.append((f"bank_{kind}_{edge}", search_deck(
                setting, kind, edge, grids.BANK_CONSTRAINT_SLEWS, grids.BANK_CONSTRAINT_SLEWS,
                grids.SEARCH_LOAD, grids.SEARCH_MARGIN_NS, grids.SEARCH_RESOLUTION_NS, search_step)))
    for kind in decks.PULSE_KINDS:
        listed.append((f"bank_pulse_{kind}", pulse_deck(setting, kind, grids.BANK_PULSE_SLEWS, grids.SEARCH_LOAD,
                                                        grids.SEARCH_MARGIN_NS, grids.SEARCH_RESOLUTION_NS,
                                                        search_step)))
    return listed
