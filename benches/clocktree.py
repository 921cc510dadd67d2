"""Clock distribution of signoff's extracted swb_bank6: Q skew, phase balance and the R16 terms (review R7, R16)."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.dice_bank import (  # noqa: E402
    BITS, DATA_DELAY_NS, EDGE_NS, PERIOD_NS, Q_LOAD_FF, SETTLING, balance, source_edge, tree_lines,
)
from benches.spice import published_library, signoff_environment  # noqa: E402
from swathbank import rules, tiler  # noqa: E402
from swathbank.liberty.reader import parse  # noqa: E402
from swathbank.spice import NUMBER, StudyError, check_errors, number, run_ngspice, subcircuit_bounds  # noqa: E402

TAG = "@"
PHASES = ("ckn", "ckp")
PLACES = ("driver", "far")

# After the settling cycles every D rises together and is captured at the next edge. Every D
# falls two edges later, since at ss Q is still short of its rail when the next edge comes.
# The run goes on a whole cycle past the last edge, as Q falls up to 0.83 ns after CLK at ss.
RISE_EDGE = SETTLING + 1
FALL_EDGE = SETTLING + 3
Q_EDGES = {"rise": RISE_EDGE, "fall": FALL_EDGE}

# hold search, as benches/ckdrv.sp: a 2 ns period, data back 0 to 600 ps after the source edge
HOLD_PERIOD_NS = 2.0
HOLD_TOP_PS = 600.0
HOLD_STEPS = 8
HOLD_EDGE = 1
HOLD_READ_NS = 4.48

# Hand Elmore figures of the tiler's met2 lines. The sheet resistance and the capacitance of
# met2 over met1 (area and both sidewalls) are those of the kit's Magic extraction rules,
# nominal style.
MET2_OHM_PER_SQUARE = 0.125
MET2_AF_PER_UM = 133.86 * rules.M2_WIDTH + 2 * 67.05


def window(edge, phase):
    """Where the figures of one clock edge are looked for: after CLK rises or after it falls."""
    return source_edge(edge) - 0.1 if phase == "rising" else source_edge(edge) + 0.4


# deck

@dataclass(frozen=True)
class Probes:
    """The nodes of each phase at the driver's outputs and at the farthest core's pins."""
    driver: dict
    far: dict

    def node(self, place, phase):
        return getattr(self, place)[phase]


def c_only_probes(instance="xbank"):
    # In a C-only extraction each phase is one node, which is both the driver's output and
    # every core's pin.
    nodes = {phase: f"{instance}.{phase}" for phase in PHASES}
    return Probes(nodes, nodes)


def data_levels(gate):
    """PWL points of a D that rises before RISE_EDGE and falls before FALL_EDGE; gate scales the high level."""
    high = f"{{vdd*{gate}}}"
    points = ["0 0"]
    for edge, before, after in ((RISE_EDGE, "0", high), (FALL_EDGE, high, "0")):
        middle = source_edge(edge - 1) + DATA_DELAY_NS
        points += [f"{middle - EDGE_NS / 2:g}n {before}", f"{middle + EDGE_NS / 2:g}n {after}"]
    return " ".join(points)


def hold_levels(bit):
    """The hold search's D: old value, the new one written in the first cycle, and the old
    one again hold_delay after the source edge under test."""
    new = "vdd*search" if bit % 2 == 0 else "0"
    old = "0" if bit % 2 == 0 else "vdd*search"
    written = source_edge(0) + DATA_DELAY_NS
    back = HOLD_EDGE * HOLD_PERIOD_NS + source_edge(0)
    return (f"0 {{{old}}} {written - EDGE_NS / 2:g}n {{{old}}} {written + EDGE_NS / 2:g}n {{{new}}} "
            f"{{{back - EDGE_NS / 2:g}n+hold_delay}} {{{new}}} {{{back + EDGE_NS / 2:g}n+hold_delay}} {{{old}}}")


def circuit(header, netlist, title):
    """Supplies, the reference tree inverter, the bank and its data, up to the analysis."""
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        f".param period={PERIOD_NS:g}n search=0 hold_delay=0",
        "",
        "* bank, the tree inverter on its own supply",
        "vpwr vpwr 0 {vdd}",
        "vtree vtree 0 {vdd}",
        "",
        *tree_lines(),
        "",
        "* bank with equal loads on Q",
        "xbank clk " + " ".join(f"d{bit}" for bit in range(BITS)) + " "
        + " ".join(f"q{bit}" for bit in range(BITS)) + " vpwr 0 swb_bank6",
        *(f"cq{bit} q{bit} 0 {Q_LOAD_FF:g}f" for bit in range(BITS)),
        "",
        f"* every D rises {DATA_DELAY_NS:g} ns after source edge {RISE_EDGE - 1} and falls after edge {FALL_EDGE - 1}",
        *(f"vd{bit} d{bit} s{bit} pwl({data_levels('(1-search)')})" for bit in range(BITS)),
        "",
        "* hold search data, off in the skew run",
        *(f"vs{bit} s{bit} 0 pwl({hold_levels(bit)})" for bit in range(BITS)),
        "",
        ".csparam vmid = {vdd * 0.5}",
        ".csparam vlow = {vdd * 0.1}",
        ".csparam vhigh = {vdd * 0.9}",
    ]


def measures(probes):
    """Measure lines of the skew run, each with the name that its result line carries."""
    lines = []
    for sense, edge in Q_EDGES.items():
        td = f"td={window(edge, 'rising'):g}n"
        for bit in range(BITS):
            lines.append(f"meas tran q{bit}_{sense}_before find v(q{bit}) at={window(edge, 'rising'):g}n")
            lines.append(f"meas tran q{bit}_{sense} trig v(clk) val=vmid rise=1 {td} "
                         f"targ v(q{bit}) val=vmid {sense}=1 {td}")

        # the clock at this edge
        lines.append(f"meas tran tree_{sense} trig v(src) val=vmid fall=1 {td} targ v(clk) val=vmid rise=1 {td}")
        ckn, ckp = (probes.node("driver", phase) for phase in PHASES)
        lines.append(f"meas tran ckn_close_{sense} trig v(clk) val=vmid rise=1 {td} targ v({ckn}) val=vmid fall=1 {td}")
        lines.append(f"meas tran ckp_close_{sense} trig v(clk) val=vmid rise=1 {td} targ v({ckp}) val=vmid rise=1 {td}")
        for place in PLACES:
            for phase in PHASES:
                node = probes.node(place, phase)
                first, second = ("fall", "rise") if phase == "ckn" else ("rise", "fall")
                for direction, phase_of_clk in ((first, "rising"), (second, "falling")):
                    start, end = ("vhigh", "vlow") if direction == "fall" else ("vlow", "vhigh")
                    at = f"td={window(edge, phase_of_clk):g}n"
                    lines.append(f"meas tran {place}_{phase}_{direction}_{sense} trig v({node}) val={start} "
                                 f"{direction}=1 {at} targ v({node}) val={end} {direction}=1 {at}")
    return lines


def measure_names(lines):
    return [line.split()[2] for line in lines]


def hold_search(bits=BITS):
    """Bisection on hold_delay in one ngspice process, as benches/ckdrv.sp."""
    checks = " & ".join(f"h{bit} {'gt' if bit % 2 == 0 else 'lt'} vmid" for bit in range(bits))
    stop = HOLD_READ_NS + 0.01
    return [
        "* hold search at a 2 ns period; the top is tried first, and where it fails nothing is decided",
        "alterparam search=1",
        f"alterparam period={HOLD_PERIOD_NS:g}n",
        "let hold_low = 0",
        f"let hold_high = {HOLD_TOP_PS * 1e-12:g}",
        "let hold_try = hold_high",
        "let hold_step = 0",
        "let hold_decided = 0",
        f"while hold_step lt {HOLD_STEPS}",
        "  alterparam hold_delay=$&hold_try",
        "  reset",
        "  save " + " ".join(f"q{bit}" for bit in range(bits)),
        f"  tran 2p {stop:g}n",
        *(f"  meas tran h{bit} find v(q{bit}) at={HOLD_READ_NS:g}n" for bit in range(bits)),
        f"  if {checks}",
        "    let hold_high = hold_try",
        "    let hold_decided = 1",
        "  else",
        "    let hold_low = hold_try",
        "  end",
        "  destroy all",
        "  if hold_decided = 0",
        "    break",
        "  end",
        "  let hold_try = (hold_low + hold_high) / 2",
        "  let hold_step = hold_step + 1",
        "end",
        f'echo "{TAG} hold_decided $&hold_decided"',
        f'echo "{TAG} hold_sum $&hold_high"',
        f'echo "{TAG} hold_steps $&hold_step"',
    ]


def deck(header, netlist, probes, hold=True):
    title = "swb_bank6 clock tree: Q skew, balance" + (" and the R16 terms" if hold else "")
    lines = measures(probes)
    nodes = sorted({probes.node(place, phase) for place in PLACES for phase in PHASES})
    return "\n".join([
        *circuit(header, netlist, title),
        "",
        ".control",
        "set num_threads=1",
        "save src clk " + " ".join(f"q{bit}" for bit in range(BITS)) + " " + " ".join(nodes),
        f"tran 2p {source_edge(FALL_EDGE + 2):g}n",
        *lines,
        *(f'echo "{TAG} {name} $&{name}"' for name in measure_names(lines)),
        "destroy all",
        "",
        *(hold_search() if hold else []),
        ".endc",
        ".end",
        "",
    ])


# results

def read_results(text, names):
    """{name: value} of the tagged result lines; every name once, every value a number."""
    if not text.strip():
        raise StudyError("ngspice printed nothing")
    found = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        where = f"line {line_number}"
        if stripped.startswith("meas") and stripped.endswith("failed!"):
            raise StudyError(f"{where}: failed measure: {stripped}")
        words = stripped.split()
        if not words or words[0] != TAG:
            continue
        if len(words) != 3 or words[1] not in names:
            raise StudyError(f"{where}: garbled result line {stripped!r}")
        if words[1] in found:
            raise StudyError(f"{where}: {words[1]} reported twice")
        if not re.fullmatch(NUMBER, words[2]):
            raise StudyError(f"{where}: {words[1]} is {words[2]!r}, not a number")
        found[words[1]] = float(words[2])
    missing = [name for name in names if name not in found]
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise StudyError(f"no result for {missing[0]}{more}")
    return found


def spread(delays):
    """Largest minus least of the bits' delays."""
    if len(delays) < 2:
        raise StudyError(f"a spread needs two or more delays, not {len(delays)}")
    return max(delays) - min(delays)


def q_delays(values, sense, vdd):
    """CLK to Qi in ps for one transition, after checking that each Q started on the other rail."""
    delays = []
    for bit in range(BITS):
        before = values[f"q{bit}_{sense}_before"]
        if (sense == "rise" and before > 0.1 * vdd) or (sense == "fall" and before < 0.9 * vdd):
            raise StudyError(f"Q{bit} is at {before:g} V before the CLK edge that makes it {sense}")
        delay = values[f"q{bit}_{sense}"]
        if not 0 < delay < PERIOD_NS * 1e-9:
            raise StudyError(f"Q{bit} {sense}s {delay * 1e12:g} ps after CLK, outside its cycle")
        delays.append(delay * 1e12)
    return delays


def edges(values, place, sense):
    """10-90 % edges in ps of both phases at one place, in the cycle of one Q transition."""
    found = {}
    for phase in PHASES:
        for direction in ("rise", "fall"):
            value = values[f"{place}_{phase}_{direction}_{sense}"]
            if value <= 0:
                raise StudyError(f"the {direction} of {phase} at the {place} probe is {value:g} s, "
                                 "an edge must be positive")
            found[phase, direction] = value * 1e12
    return found


def worst_balance(cycles):
    """The worst |rise - fall| / mean in % over phases, places and cycles, and per phase."""
    phases = {}
    for cycle in cycles:
        for phase in PHASES:
            value = balance(cycle[phase, "rise"], cycle[phase, "fall"])
            phases[phase] = max(phases.get(phase, value), value)
    return max(phases.values()), phases


def figures(values, vdd, hold=True):
    found = {}
    for sense in Q_EDGES:
        delays = q_delays(values, sense, vdd)
        for bit, delay in enumerate(delays):
            found[f"q{bit}_{sense}_ps"] = delay
        found[f"q_{sense}_spread_ps"] = spread(delays)
    found["q_skew_ps"] = max(found["q_rise_spread_ps"], found["q_fall_spread_ps"])

    cycles = [edges(values, place, sense) for place in PLACES for sense in Q_EDGES]
    for phase in PHASES:
        for direction in ("rise", "fall"):
            found[f"{phase}_{direction}_ps"] = max(
                edges(values, "driver", sense)[phase, direction] for sense in Q_EDGES)
    found["balance_pct"], phases = worst_balance(cycles)
    for phase, value in phases.items():
        found[f"{phase}_balance_pct"] = value

    for name in ("tree", "ckn_close", "ckp_close"):
        if any(values[f"{name}_{sense}"] <= 0 for sense in Q_EDGES):
            raise StudyError(f"{name} is not positive in every cycle")
    found["tree_ps"] = max(values[f"tree_{sense}"] for sense in Q_EDGES) * 1e12
    found["closed_ps"] = max(values[f"{phase}_close_{sense}"] for phase in PHASES for sense in Q_EDGES) * 1e12

    if hold:
        if values["hold_decided"] != 1:
            raise StudyError(f"the bank loses the new data with it held {HOLD_TOP_PS:g} ps after the source edge, "
                             "so the hold search has no answer")
        if values["hold_steps"] != HOLD_STEPS:
            raise StudyError(f"the hold search ran {values['hold_steps']:g} steps, not {HOLD_STEPS}")
        found["r16_sum_ps"] = values["hold_sum"] * 1e12
        found["hold_ps"] = found["r16_sum_ps"] - found["tree_ps"] - found["closed_ps"]
    return found


def result_names(probes, hold=True):
    names = measure_names(measures(probes))
    return names + (["hold_decided", "hold_sum", "hold_steps"] if hold else [])


# hand Elmore estimate of the real lines

def elmore_ps(segments, loads):
    """Elmore delay in ps at the end of each segment of a chain from its root.

    segments: (ohm, fF) of each piece of line, the root's first; loads: fF at the end of each.
    """
    if len(segments) != len(loads):
        raise StudyError(f"{len(segments)} segments but {len(loads)} loads")
    delays = []
    total = 0.0
    for index, (resistance, wire) in enumerate(segments):
        downstream = sum(loads[index:]) + sum(later for _, later in segments[index + 1:]) + wire / 2
        total += resistance * downstream * 1e-3
        delays.append(total)
    return delays


def line_segments(rows):
    """(ohm, fF) of the met2 line from one row's middle to the next, over the given rows."""
    length = rules.ROW_HEIGHT
    ohm = length / rules.M2_WIDTH * MET2_OHM_PER_SQUARE
    return [(ohm * rows_apart, MET2_AF_PER_UM * length * rows_apart * 1e-3) for rows_apart in rows]


def line_elmore_ps(pin_ff):
    """Farthest minus nearest core's Elmore delay on one line, with each core's pin at its
    row's middle and the driver's tap at the driver row's middle.

    The via onto each core's CKP pad (4.5 ohm in the same rules) and the driver's own route
    are the same for every core and drop out of the difference.
    """
    driver_row = tiler.ROWS.index(None)
    core_rows = [row for row, bit in enumerate(tiler.ROWS) if bit is not None]
    delays = []
    for branch in ([row for row in core_rows if row < driver_row][::-1],
                   [row for row in core_rows if row > driver_row]):
        steps = [abs(row - previous) for previous, row in zip([driver_row] + branch, branch)]
        delays += elmore_ps(line_segments(steps), [pin_ff] * len(branch))
    return max(delays) - min(delays)


def pin_capacitance_ff(library, pin):
    cell = parse(Path(library).read_text()).one("cell", tiler.CORE)
    return number(cell.one("pin", pin).value("capacitance"), f"{pin} capacitance", str(library)) * 1e3


def clock_probes(text, cell=tiler.BLOCK):
    """The probes of a C-only netlist of the bank; stops where the netlist has resistors or
    lacks a clock net, since then the driver's output and the far core's pins are not one node."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    start, end = subcircuit_bounds(lines, cell)
    body = [line.split() for line in lines[start + 1:end] if line.strip() and not line.lstrip().startswith("*")]
    resistors = [words[0] for words in body if words[0][0] in "rR"]
    if resistors:
        raise StudyError(f"{cell} has {len(resistors)} resistors; the bench reads CKN and CKP at one node "
                         "each and needs signoff's C-only extraction")
    nets = {word for words in body for word in words[1:]}
    for phase in PHASES:
        if phase not in nets:
            raise StudyError(f"{cell} has no net {phase}")
    return c_only_probes()


def main():
    given = signoff_environment("clocktree")
    if given is None:
        return 1
    corner, vdd, header, netlist, folder = given
    try:
        library = published_library(corner)
        pins = {phase: pin_capacitance_ff(library, phase.upper()) for phase in PHASES}
        probes = clock_probes(netlist.read_text())
        run = folder / "clocktree"
        run_ngspice(deck(header.resolve(), netlist.resolve(), probes), run, f"{corner}: ")
        check_errors((run / "errors.log").read_text(), corner)
        text = (run / "run.log").read_text()
        check_errors(text, corner)
        found = figures(read_results(text, result_names(probes)), vdd)
    except (StudyError, OSError) as error:
        print(f"clocktree: {error}", file=sys.stderr)
        return 1

    print("CKN and CKP are one node each in the C-only extraction, so the driver's outputs "
          "and every core's pins show the same edges.")
    found["line_elmore_ps"] = max(line_elmore_ps(pins[phase]) for phase in PHASES)
    for name, value in found.items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
