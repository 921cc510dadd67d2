"""Single-node strikes on signoff's extracted swb_dice_1 with the clock held (review R4, R14)."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.spice import signoff_environment  # noqa: E402
from swathbank.spice import NUMBER, StudyError, check_errors, run_ngspice, subcircuit_bounds  # noqa: E402
from swathbank.wiring import STORAGE, WRITERS  # noqa: E402

# struck nodes are the storage nodes and writers that the core labels in its top cell
MASTER = {"ma", "mb", "mc", "md", "wmb", "wmd"}

# Nodes a and c of both latches hold the written bit, and b, d and the writers its
# complement (doc/dice.rst).
FOLLOWERS = {"ma", "mc", "sa", "sc"}

# The struck latch must also hold its state on all four nodes, not only at Q. A ring
# with one coupling cut leaves its struck node wrong while the other three still hold
# Q, so each node must lie past VDD/2 on its own side by a tenth of VDD. The nodes are
# read later than Q, since a 1 pC strike on ma just before the master closes takes
# 2.0 ns at ss to bring ma back to 90 % of VDD.
RING = ("a", "b", "c", "d")
HELD_MARGIN = 0.1
RING_READ_AFTER_NS = 4.0

# double-exponential current pulse, and the charges struck
RISE_PS = 5.0
FALL_PS = 50.0
CHARGES_FC = (100.0, 1000.0)

# clock edges, ns. CKP rises at 1 ns and falls at 2 ns; for a master strike it rises
# again at 3 ns and stays high, for a slave strike it stays low after 2 ns.
EDGE_NS = 0.05
SECOND_RISE_NS = 3.0
SLAVE_CLOSE_NS = 2.0
BEFORE_CLOSE_NS = 0.03
OPAQUE_DELAY_NS = 0.5
READ_AFTER_NS = 1.5

TAG = "@"

# The step bounds ngspice's time step. The pulse's 5 ps rise is resolved from its own
# breakpoint, and the tests integrate the pulse at this step.
TRAN_STEP_PS = 5.0


def strike_time_ns(latch, timing):
    """Just before the latch closes, or after it closed and while it is opaque."""
    close = SECOND_RISE_NS if latch == "master" else SLAVE_CLOSE_NS
    if timing == "closing":
        return close - BEFORE_CLOSE_NS
    return close + EDGE_NS + OPAQUE_DELAY_NS


def peak_a(charge_fc):
    """Peak of i0 (exp(-t/fall) - exp(-t/rise)), whose integral is i0 (fall - rise)."""
    return charge_fc * 1e-15 / ((FALL_PS - RISE_PS) * 1e-12)


@dataclass(frozen=True)
class Case:
    node: str
    bit: int
    timing: str
    charge_fc: float

    @property
    def latch(self):
        return "master" if self.node in MASTER else "slave"

    @property
    def held(self):
        """The stored value of the struck node, 1 or 0."""
        return self.bit if self.node in FOLLOWERS else 1 - self.bit

    @property
    def direction(self):
        """A node holding 1 is pulled down to VGND, one holding 0 is pushed up from VPWR."""
        return "down" if self.held else "up"

    @property
    def strike_ns(self):
        return strike_time_ns(self.latch, self.timing)

    @property
    def read_ns(self):
        return self.strike_ns + READ_AFTER_NS

    @property
    def ring_read_ns(self):
        return self.strike_ns + RING_READ_AFTER_NS

    @property
    def peak_a(self):
        return peak_a(self.charge_fc)

    @property
    def ring(self):
        """The struck latch's storage nodes, a to d."""
        return tuple(self.latch[0] + name for name in RING)

    def holds(self, node):
        """The value that a storage node of the struck latch holds, 1 or 0."""
        return self.bit if node in FOLLOWERS else 1 - self.bit

    def __str__(self):
        return f"{self.node} bit {self.bit} {self.timing} {self.charge_fc:g} fC"


def all_cases():
    return [Case(node, bit, timing, charge) for node in STORAGE + WRITERS for bit in (0, 1)
            for timing in ("opaque", "closing") for charge in CHARGES_FC]


# netlists

def strike_source(name, source, sink, amplitude):
    """A current from source to sink through the source, zero until t_strike, then the
    double-exponential pulse of peak parameter `amplitude`."""
    return (f"{name} {source} {sink} exp(0 {{{amplitude}}} {{t_strike}} {RISE_PS:g}p "
            f"{{t_strike}} {FALL_PS:g}p)")


def strike_netlist(text, cell="swb_dice_1", nodes=STORAGE + WRITERS):
    """The netlist with two strike sources on each struck node of `cell`, at zero until the
    deck sets one of them."""
    lines = text.splitlines()
    start, end = subcircuit_bounds(lines, cell)
    body = lines[start:end]
    nets = {field for line in body[1:] if line.strip() and not line.lstrip().startswith("*")
            for field in line.split()[1:]}
    for node in nodes:
        if node not in nets:
            raise StudyError(f"{cell} has no net {node} to strike; the layout must label every struck net")
    sources = []
    for node in nodes:
        sources.append(strike_source(f"istrike_{node}_down", node, "VGND", f"down_{node}"))
        sources.append(strike_source(f"istrike_{node}_up", "VPWR", node, f"up_{node}"))
    return "\n".join(lines[:end] + ["* strike sources", *sources] + lines[end:]) + "\n"


def clock_sources():
    """CKP and its exact complement CKN; `third` keeps the master's second close."""
    rise, fall, second = 1.0, SLAVE_CLOSE_NS, SECOND_RISE_NS
    edge = EDGE_NS
    ckp = (f"0 0 {rise:g}n 0 {rise + edge:g}n {{vdd}} {fall:g}n {{vdd}} {fall + edge:g}n 0 "
           f"{second:g}n 0 {second + edge:g}n {{vdd*third}}")
    ckn = (f"0 {{vdd}} {rise:g}n {{vdd}} {rise + edge:g}n 0 {fall:g}n 0 {fall + edge:g}n {{vdd}} "
           f"{second:g}n {{vdd}} {second + edge:g}n {{vdd*(1-third)}}")
    return [f"vckp ckp 0 pwl({ckp})", f"vckn ckn 0 pwl({ckn})"]


def deck(header, netlist, cases):
    nodes = STORAGE + WRITERS
    parameters = ["bit=0", "third=1", "t_strike=3.5n"] + [f"{side}_{node}=0" for node in nodes
                                                         for side in ("down", "up")]
    lines = [
        "swb_dice_1 single-node strikes with the clock held",
        f".include {header}",
        f".include {netlist}",
        ".param " + " ".join(parameters),
        "vpwr vpwr 0 {vdd}",
        "vd d 0 {vdd*bit}",
        *clock_sources(),
        "xdut d ckn ckp q vpwr 0 swb_dice_1",
        "cq q 0 2f",
        "* 1 where Q is past VDD/2 on the wrong side",
        "bwrong wrong 0 v=(v(q) < vdd/2) * bit + (v(q) > vdd/2) * (1 - bit)",
        ".control",
        "set num_threads=1",
    ]
    for index, case in enumerate(cases):
        amplitude = f"{case.direction}_{case.node}"
        lines += [
            f"* case {index}: {case}",
            *(f"alterparam {side}_{node}=0" for node in nodes for side in ("down", "up")),
            f"alterparam {amplitude}={case.peak_a:.6g}",
            f"alterparam bit={case.bit}",
            f"alterparam third={1 if case.latch == 'master' else 0}",
            f"alterparam t_strike={case.strike_ns:g}n",
            "reset",
            f"tran {TRAN_STEP_PS:g}p {max(case.read_ns, case.ring_read_ns) + 0.02:g}n",
            f"meas tran q_read find v(q) at={case.read_ns:g}n",
            f"meas tran glitch integ v(wrong) from={case.strike_ns:g}n to={case.read_ns:g}n",
            f"meas tran clock_low min v(ckp) from={case.strike_ns + 0.1:g}n to={case.ring_read_ns:g}n",
            f"meas tran clock_high max v(ckp) from={case.strike_ns + 0.1:g}n to={case.ring_read_ns:g}n",
            f"meas tran node_low min v(xdut.{case.node}) from={case.strike_ns:g}n to={case.strike_ns + 0.3:g}n",
            f"meas tran node_high max v(xdut.{case.node}) from={case.strike_ns:g}n to={case.strike_ns + 0.3:g}n",
            *(f"meas tran {name}_read find v(xdut.{node}) at={case.ring_read_ns:g}n"
              for name, node in zip(RING, case.ring)),
            f"echo {TAG} case {index} $&q_read $&glitch $&clock_low $&clock_high $&node_low $&node_high "
            + " ".join(f"$&{name}_read" for name in RING),
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# results

FIELDS = ("q_read", "glitch", "clock_low", "clock_high", "node_low", "node_high") + tuple(
    f"{name}_read" for name in RING)


@dataclass(frozen=True)
class Outcome:
    case: Case
    upset: bool
    glitch_ps: float
    wrong_nodes: tuple = ()


def judge(case, values, vdd, where):
    """Whether Q or a storage node of the struck latch is wrong at the read, after checking
    that the strike moved its node past VDD/2 and that the clock stayed held with the
    struck latch opaque."""
    q, glitch, clock_low, clock_high, node_low, node_high = (values[name] for name in FIELDS[:6])
    if case.latch == "master" and clock_low < 0.9 * vdd:
        raise StudyError(f"{where}: CKP fell to {clock_low:g} V before the read; the master was not held opaque")
    if case.latch == "slave" and clock_high > 0.1 * vdd:
        raise StudyError(f"{where}: CKP rose to {clock_high:g} V before the read; the slave was not held opaque")
    if case.direction == "down" and node_low > vdd / 2:
        raise StudyError(f"{where}: the strike kept {case.node} at {node_low:g} V or more, above VDD/2")
    if case.direction == "up" and node_high < vdd / 2:
        raise StudyError(f"{where}: the strike kept {case.node} at {node_high:g} V or less, below VDD/2")
    if abs(q - vdd / 2) < 0.1 * vdd:
        raise StudyError(f"{where}: Q is {q:g} V at the read, too near VDD/2 to tell")
    wrong_q = (q < vdd / 2) if case.bit else (q > vdd / 2)
    wrong_nodes = []
    for name, node in zip(RING, case.ring):
        value = values[f"{name}_read"]
        held = value > (0.5 + HELD_MARGIN) * vdd if case.holds(node) else value < (0.5 - HELD_MARGIN) * vdd
        if not held:
            wrong_nodes.append(node)
    return Outcome(case, wrong_q or bool(wrong_nodes), glitch * 1e12, tuple(wrong_nodes))


def read_case_lines(text, cases, vdd, fields, judge_case, bench):
    """Each case's outcome from its tagged line of ngspice's output, judged by
    judge_case(case, values, vdd, where); every case once, every value a number."""
    check_errors(text, bench)
    found = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if line.strip().startswith("meas") and line.strip().endswith("failed!"):
            raise StudyError(f"line {line_number}: failed measure: {line.strip()}")
        if words[0] != TAG or len(words) < 2 or words[1] != "case":
            continue
        where = f"line {line_number}"
        if len(words) != 3 + len(fields):
            raise StudyError(f"{where}: case line has {len(words) - 3} values, not {len(fields)}")
        if not re.fullmatch(r"\d+", words[2]) or int(words[2]) >= len(cases):
            raise StudyError(f"{where}: {words[2]!r} is not a case that was run")
        index = int(words[2])
        if index in found:
            raise StudyError(f"{where}: case {index} reported twice")
        values = {}
        for name, text_value in zip(fields, words[3:]):
            if not re.fullmatch(NUMBER, text_value):
                raise StudyError(f"{where}: {name} is {text_value!r}, not a number")
            values[name] = float(text_value)
        found[index] = judge_case(cases[index], values, vdd, f"case {index} ({cases[index]})")
    missing = [index for index in range(len(cases)) if index not in found]
    if missing:
        raise StudyError(f"no result for case {missing[0]} ({cases[missing[0]]})"
                         + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return [found[index] for index in range(len(cases))]


def read_outcomes(text, cases, vdd):
    return read_case_lines(text, cases, vdd, FIELDS, judge, "seu")


def figures(outcomes):
    storage = [outcome.glitch_ps for outcome in outcomes if outcome.case.node in STORAGE]
    if not storage:
        raise StudyError("no storage-node case to take the glitch from")
    return {"upsets": sum(outcome.upset for outcome in outcomes), "cases": len(outcomes),
            "q_glitch_ps": max(storage)}


def main():
    given = signoff_environment("seu")
    if given is None:
        return 1
    corner, vdd, header, netlist, folder = given
    try:
        cases = all_cases()
        struck = strike_netlist(netlist.read_text())
        run = folder / "strikes"
        run_ngspice(deck(header.resolve(), "struck.spice", cases), run, f"{corner}: ", {"struck.spice": struck})
        check_errors((run / "errors.log").read_text(), corner)
        outcomes = read_outcomes((run / "run.log").read_text(), cases, vdd)
    except (StudyError, OSError) as error:
        print(f"seu: {error}", file=sys.stderr)
        return 1
    for outcome in outcomes:
        if outcome.upset:
            nodes = f", {' '.join(outcome.wrong_nodes)} not held" if outcome.wrong_nodes else ""
            print(f"upset: {outcome.case}{nodes}")
    for name, value in figures(outcomes).items():
        print(f"{name} = {value:.1f}" if name == "q_glitch_ps" else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
