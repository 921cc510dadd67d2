"""Strikes on the shared clock nets of signoff's extracted swb_bank6 with the clock held (review R3, R14)."""

import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.dice_bank import (  # noqa: E402
    BITS, DATA_DELAY_NS, EDGE_NS, HELD, PERIOD_NS, Q_LOAD_FF, source_edge, tree_inverter,
)
from benches.seu import (  # noqa: E402
    CHARGES_FC, FALL_PS, RISE_PS, TAG, TRAN_STEP_PS, peak_a, read_case_lines, strike_netlist,
)
from benches.spice import signoff_environment  # noqa: E402
from swathbank.spice import StudyError, check_errors, run_ngspice  # noqa: E402

CELL = "swb_bank6"
CLOCK_NETS = ("ckn", "ckp")
DIRECTIONS = ("up", "down")

# CLK high holds the masters opaque with the slaves transparent, CLK low the other way round
PHASES = ("high", "low")
OPAQUE = {"high": "master", "low": "slave"}

# clock net levels by CLK
LEVELS = {("ckn", "high"): 0, ("ckp", "high"): 1, ("ckn", "low"): 1, ("ckp", "low"): 0}

# clock and data times, ns
CAPTURE_NS = source_edge(0)
CLOCK_FALL_NS = CAPTURE_NS + PERIOD_NS / 2
DATA_FLIP_NS = CAPTURE_NS + DATA_DELAY_NS
STRIKE_AFTER_EDGE_NS = 1.0
READ_AFTER_NS = 1.5

# held CLK, past 90 % or 10 % of VDD
CLOCK_MARGIN = 0.1

# We count a strike as landed once it moves its net a tenth of VDD from its level, and fail
# the bench otherwise. Crossing VDD/2 is not asked for, because the driver holds its net short
# of VDD/2 against 100 fC at both corners.
LANDED = 0.1

# undecided Q around VDD/2
UNDECIDED = 0.1


@dataclass(frozen=True)
class Case:
    net: str
    direction: str
    phase: str
    charge_fc: float

    @property
    def level(self):
        """The struck net's level at the strike, 1 or 0."""
        return LEVELS[(self.net, self.phase)]

    @property
    def opposes(self):
        """Whether the strike drives its net away from the level it holds."""
        return (self.direction == "up") == (self.level == 0)

    @property
    def strike_ns(self):
        edge = CAPTURE_NS if self.phase == "high" else CLOCK_FALL_NS
        return edge + STRIKE_AFTER_EDGE_NS

    @property
    def read_ns(self):
        return self.strike_ns + READ_AFTER_NS

    @property
    def peak_a(self):
        return peak_a(self.charge_fc)

    def __str__(self):
        sense = "0-to-1" if self.direction == "up" else "1-to-0"
        return f"{self.net} {sense} {self.charge_fc:g} fC, CLK {self.phase} ({OPAQUE[self.phase]}s opaque)"


def all_cases():
    return [Case(net, direction, phase, charge) for net in CLOCK_NETS for direction in DIRECTIONS
            for phase in PHASES for charge in CHARGES_FC]


def split_cases(cases):
    """The cases to run and those skipped, whose net already sits at the strike's rail."""
    return [case for case in cases if case.opposes], [case for case in cases if not case.opposes]


# netlists

def level(value):
    return "{vdd}" if value == "1" else "0"


def data_source(bit):
    """D<bit> holds HELD[bit] for the capture and its complement from DATA_FLIP_NS on."""
    held = HELD[bit]
    flipped = "0" if held == "1" else "1"
    start, stop = DATA_FLIP_NS - EDGE_NS / 2, DATA_FLIP_NS + EDGE_NS / 2
    return f"vd{bit} d{bit} 0 pwl(0 {level(held)} {start:g}n {level(held)} {stop:g}n {level(flipped)})"


def clock_source():
    """The source falls once so that CLK rises and captures HELD; with falls=1 it rises again
    and CLK stays low, with falls=0 CLK stays high."""
    half = EDGE_NS / 2
    points = [
        "0 {vdd}",
        f"{CAPTURE_NS - half:g}n {{vdd}}",
        f"{CAPTURE_NS + half:g}n 0",
        f"{CLOCK_FALL_NS - half:g}n 0",
        f"{CLOCK_FALL_NS + half:g}n {{vdd*falls}}",
    ]
    return f"vsrc src 0 pwl({' '.join(points)})"


def strike_parameters():
    return [f"{direction}_{net}=0" for net in CLOCK_NETS for direction in DIRECTIONS]


def deck(header, netlist, cases):
    ports = " ".join(["clk", *(f"d{bit}" for bit in range(BITS)), *(f"q{bit}" for bit in range(BITS)), "vpwr", "0"])
    lines = [
        f"{CELL} clock-net strikes ({RISE_PS:g} ps rise, {FALL_PS:g} ps fall) with the clock held",
        f".include {header}",
        f".include {netlist}",
        ".param " + " ".join(["falls=0", "t_strike=2n", *strike_parameters()]),
        "",
        "* bank and tree inverter on their own supplies",
        "vpwr vpwr 0 {vdd}",
        "vtree vtree 0 {vdd}",
        "",
        "* reference tree inverter; CLK rises on the source's falling edge",
        clock_source(),
        *tree_inverter(),
        "",
        f"xbank {ports} {CELL}",
        *(f"cq{bit} q{bit} 0 {Q_LOAD_FF:g}f" for bit in range(BITS)),
        *(data_source(bit) for bit in range(BITS)),
        "",
        "* 1 while a clock net is past VDD/2",
        *(f"b{net}_high {net}_high 0 v=(v(xbank.{net}) > vdd/2)" for net in CLOCK_NETS),
        *(f"b{net}_low {net}_low 0 v=(v(xbank.{net}) < vdd/2)" for net in CLOCK_NETS),
        "",
        ".control",
        "set num_threads=1",
    ]
    for index, case in enumerate(cases):
        wrong_side = "high" if case.direction == "up" else "low"
        lines += [
            f"* case {index}: {case}",
            *(f"alterparam {name}" for name in strike_parameters()),
            f"alterparam {case.direction}_{case.net}={case.peak_a:.6g}",
            f"alterparam falls={1 if case.phase == 'low' else 0}",
            f"alterparam t_strike={case.strike_ns:g}n",
            "reset",
            f"tran {TRAN_STEP_PS:g}p {case.read_ns + 0.02:g}n",
            *(f"meas tran q{bit}_read find v(q{bit}) at={case.read_ns:g}n" for bit in range(BITS)),
            f"meas tran clk_strike find v(clk) at={case.strike_ns:g}n",
            f"meas tran clk_read find v(clk) at={case.read_ns:g}n",
            f"meas tran net_low min v(xbank.{case.net}) from={case.strike_ns:g}n to={case.read_ns:g}n",
            f"meas tran net_high max v(xbank.{case.net}) from={case.strike_ns:g}n to={case.read_ns:g}n",
            f"meas tran past integ v({case.net}_{wrong_side}) from={case.strike_ns:g}n to={case.read_ns:g}n",
            f"echo {TAG} case {index} " + " ".join(f"$&{name}" for name in FIELDS),
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# results

FIELDS = tuple(f"q{bit}_read" for bit in range(BITS)) + ("clk_strike", "clk_read", "net_low", "net_high", "past")


@dataclass(frozen=True)
class Outcome:
    case: Case
    wrong_bits: tuple
    past_ps: float
    peak_v: float

    @property
    def upset(self):
        return bool(self.wrong_bits)


def reached(case, values):
    """The struck net's extreme in the strike's direction."""
    return values["net_high"] if case.direction == "up" else values["net_low"]


def judge(case, values, vdd, where):
    """The bits that read wrong, after checking that CLK was held, that the strike landed on its
    net and that every Q is decided."""
    held_high = case.phase == "high"
    for name in ("clk_strike", "clk_read"):
        clock = values[name]
        if held_high and clock < (1 - CLOCK_MARGIN) * vdd or not held_high and clock > CLOCK_MARGIN * vdd:
            moment = "strike" if name == "clk_strike" else "read"
            raise StudyError(f"{where}: CLK is {clock:g} V at the {moment}; it was not held {case.phase}")
    peak = reached(case, values)
    if abs(peak - case.level * vdd) < LANDED * vdd:
        raise StudyError(f"{where}: the strike moved {case.net} only to {peak:g} V; it did not land")
    wrong = []
    for bit in range(BITS):
        q = values[f"q{bit}_read"]
        if abs(q - vdd / 2) < UNDECIDED * vdd:
            raise StudyError(f"{where}: Q{bit} is {q:g} V at the read, too near VDD/2 to tell")
        if (q > vdd / 2) != (HELD[bit] == "1"):
            wrong.append(bit)
    return Outcome(case, tuple(wrong), values["past"] * 1e12, peak)


def read_outcomes(text, cases, vdd):
    return read_case_lines(text, cases, vdd, FIELDS, judge, "seu_bank")


def figures(outcomes):
    if not outcomes:
        raise StudyError("no case was run")
    return {"upsets": sum(outcome.upset for outcome in outcomes), "cases": len(outcomes),
            "wrong_bits": sum(len(outcome.wrong_bits) for outcome in outcomes)}


def case_line(outcome):
    bits = " ".join(f"Q{bit}" for bit in outcome.wrong_bits) or "none"
    return (f"case {outcome.case}: {outcome.case.net} reached {outcome.peak_v:.2f} V, "
            f"past VDD/2 for {outcome.past_ps:.1f} ps, wrong bits {bits}")


def main():
    given = signoff_environment("seu_bank")
    if given is None:
        return 1
    corner, vdd, header, netlist, folder = given
    try:
        cases, skipped = split_cases(all_cases())
        struck = strike_netlist(netlist.read_text(), CELL, CLOCK_NETS)
        run = folder / "strikes"
        run_ngspice(deck(header.resolve(), "struck.spice", cases), run, f"{corner}: ", {"struck.spice": struck})
        check_errors((run / "errors.log").read_text(), corner)
        outcomes = read_outcomes((run / "run.log").read_text(), cases, vdd)
        results = figures(outcomes)
    except (StudyError, OSError) as error:
        print(f"seu_bank: {error}", file=sys.stderr)
        return 1
    for case in skipped:
        print(f"skipped {case}: the net already sits at that rail")
    for outcome in outcomes:
        print(case_line(outcome))
    for name, value in results.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
