"""Wiring capacitance of every net of an extracted cell, in fF (review R18)."""

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from swathbank.spice import NUMBER, StudyError, check_errors, number, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "swathbank.toml"
CELL = "swb_dice_1"

# signoff bench whose figures the rows judge
BENCH = "wiring"

# net groups of swb_dice_1
STORAGE = ("ma", "mb", "mc", "md", "sa", "sb", "sc", "sd")
WRITERS = ("wmb", "wmd", "wsb", "wsd")
CLOCKS = ("CKN", "CKP")

# SPICE scale factors to fF. As in SPICE, a bare F means femto, so 1.5F is 1.5 fF.
SCALE_FF = {"": 1e15, "m": 1e12, "u": 1e9, "n": 1e6, "p": 1e3, "f": 1.0, "a": 1e-3}
VALUE = re.compile(rf"({NUMBER})([munpfa]?)(f?)", re.IGNORECASE)

# second method
RAMP_VOLTS = 1.8
RAMP_NS = 1.0
STOP_NS = 2.0
TOLERANCE = 0.02


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    ff: float
    line: str


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    nets: tuple
    capacitors: tuple
    port_line: str


@dataclass(frozen=True)
class Limit:
    row: str
    figure: str
    max: float | None = None
    min: float | None = None

    def holds(self, value):
        return (self.max is None or value <= self.max) and (self.min is None or value >= self.min)

    def words(self):
        bounds = [f"max {self.max:g}"] if self.max is not None else []
        bounds += [f"min {self.min:g}"] if self.min is not None else []
        return " ".join(bounds)


@dataclass(frozen=True)
class Figure:
    name: str
    net: str
    ff: float


# Netlist reading

def statements(text):
    """(first line number, words, text) of each statement, with + continuations joined."""
    joined = []
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise StudyError(f"line {line_number}: continuation with nothing before it")
            first, previous = joined[-1]
            joined[-1] = (first, f"{previous} {stripped[1:].strip()}")
            continue
        joined.append((line_number, stripped))
    return [(line_number, statement.split(), statement) for line_number, statement in joined]


def capacitance_ff(text, line_number):
    match = VALUE.fullmatch(text)
    if not match:
        raise StudyError(f"line {line_number}: capacitor value {text!r} is not a number")
    value = number(match[1], "capacitor value", f"line {line_number}")
    if value < 0:
        raise StudyError(f"line {line_number}: capacitor value {text!r} is negative")
    return value * SCALE_FF[match[2].lower()]


def terminals(words):
    """Nets of an X or M line: the words before the model and its parameters."""
    plain = [word for word in words if "=" not in word]
    return plain[1:-1]


def read_cell(text, subcircuit):
    """The ports, nets and capacitors of one subcircuit of a flat netlist."""
    found = None
    current = None
    for line_number, words, statement in statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise StudyError(f"line {line_number}: .subckt inside {current['name']}")
            name = words[1] if len(words) > 1 else ""
            if name != subcircuit:
                current = {"name": name}
                continue
            if found is not None:
                raise StudyError(f"line {line_number}: a second subcircuit {subcircuit}")
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            current = found = {"name": name, "ports": tuple(ports), "nets": dict.fromkeys(ports),
                               "capacitors": [], "port_line": statement}
            continue
        if keyword.startswith(".ends"):
            current = None
            continue
        if current is None or current is not found:
            continue

        if keyword.startswith("c"):
            if len(words) != 4:
                raise StudyError(f"line {line_number}: cannot read capacitor {statement!r}")
            name, first, second = words[:3]
            if first == second:
                raise StudyError(f"line {line_number}: capacitor {name} has both ends on {first}")
            found["capacitors"].append(Capacitor(name, first, second, capacitance_ff(words[3], line_number),
                                                 statement))
            found["nets"].update(dict.fromkeys((first, second)))
        elif keyword[0] in "xm":
            found["nets"].update(dict.fromkeys(terminals(words)))
        elif keyword[0] == "r":
            # A resistor splits a net into pieces that a sum by net name would miss.
            raise StudyError(f"line {line_number}: resistor {words[0]} in {subcircuit}; the sums "
                             f"need a netlist extracted without resistance")
        else:
            raise StudyError(f"line {line_number}: cannot read {statement!r} in {subcircuit}")

    if found is None:
        raise StudyError(f"no subcircuit {subcircuit}")
    if current is not None:
        raise StudyError(f"subcircuit {current['name']} has no .ends")
    return Cell(found["name"], found["ports"], tuple(found["nets"]), tuple(found["capacitors"]),
                found["port_line"])


def net_sums(cell):
    """Capacitance on each net in fF; a capacitor between two nets counts toward both."""
    sums = dict.fromkeys(cell.nets, 0.0)
    for capacitor in cell.capacitors:
        sums[capacitor.first] += capacitor.ff
        sums[capacitor.second] += capacitor.ff
    return sums


def read_netlist(path, subcircuit=CELL):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such netlist")
    text = path.read_text()
    if not text.strip():
        raise StudyError(f"{path}: the netlist is empty")
    try:
        return read_cell(text, subcircuit)
    except StudyError as error:
        raise StudyError(f"{path}: {error}") from None


# Report

class Report:
    def __init__(self, cell):
        self.cell = cell
        self.sums = net_sums(cell)

    def net_ff(self, net):
        if net not in self.sums:
            raise StudyError(f"{self.cell.name} has no net {net}")
        return self.sums[net]

    def largest(self, nets):
        """The net of the group with the most capacitance; the first in table order on a tie."""
        values = [(self.net_ff(net), -index, net) for index, net in enumerate(nets)]
        ff, _, net = max(values)
        return net, ff

    def figures(self):
        storage, storage_ff = self.largest(STORAGE)
        writer, writer_ff = self.largest(WRITERS)
        return (
            Figure("storage_max_ff", storage, storage_ff),
            Figure("writer_max_ff", writer, writer_ff),
            Figure("ckn_ff", "CKN", self.net_ff("CKN")),
            Figure("ckp_ff", "CKP", self.net_ff("CKP")),
        )

    def net_lines(self):
        return [f"{net} {self.sums[net]:.3f}" for net in sorted(self.sums, key=str.lower)]


def measure(path, subcircuit=CELL):
    report = Report(read_netlist(path, subcircuit))
    report.figures()
    return report


def limits(config=CONFIG, bench=BENCH):
    """The rows of the configuration that judge the figures of one bench."""
    try:
        rows = tomllib.loads(Path(config).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read the limits in {config}: {error}") from None
    found = []
    for row in rows:
        name, _, figure = row.get("figure", "").partition(".")
        if name == bench:
            found.append(Limit(row["name"], figure, row.get("max"), row.get("min")))
    if not found:
        raise StudyError(f"{config} has no rows on the {bench} bench")
    return tuple(found)


def judge(report, rows):
    """(limit, figure, holds) of each row."""
    figures = {figure.name: figure for figure in report.figures()}
    verdicts = []
    for limit in rows:
        if limit.figure not in figures:
            raise StudyError(f"row {limit.row} judges {limit.figure}, which the report does not give")
        figure = figures[limit.figure]
        verdicts.append((limit, figure, limit.holds(figure.ff)))
    return verdicts


def verdict_lines(verdicts):
    width = max(len(limit.row) for limit, _, _ in verdicts)
    return [f"{limit.row:<{width}}  {figure.net:<4} {figure.ff:6.3f} fF  {limit.words():<8}  "
            f"{'holds' if holds else 'over'}" for limit, figure, holds in verdicts]


# Second method

def capacitor_copy(cell):
    """The subcircuit with its port line and capacitors only, lines as extracted."""
    return "\n".join([cell.port_line, *(capacitor.line for capacitor in cell.capacitors),
                      f".ends {cell.name}", ""])


def charge_deck(cell, net):
    """Ramp one net and hold every other at 0 V; ngspice prints the ramp's charge."""
    if net not in net_sums(cell):
        raise StudyError(f"{cell.name} has no net {net}")
    touched = dict.fromkeys(cell.ports)
    for capacitor in cell.capacitors:
        touched.update(dict.fromkeys((capacitor.first, capacitor.second)))

    # ngspice names the inner nodes of x1 x1.NET, and a source at the top reaches them so.
    def node(name):
        return name if name in cell.ports else f"x1.{name}"

    lines = [f"{cell.name} capacitance of {net}", ".include capacitors.spice",
             f"x1 {' '.join(cell.ports)} {cell.name}",
             f"vramp {node(net)} 0 pwl(0 0 {RAMP_NS:g}n {RAMP_VOLTS:g})"]
    held = [name for name in touched if name != net]
    lines += [f"vhold{index} {node(name)} 0 0" for index, name in enumerate(held)]
    lines += [".control", f"tran 1p {STOP_NS:g}n 0 1p",
              f"meas tran charge integ i(vramp) from=0 to={STOP_NS:g}n",
              "echo charge_c = $&charge", ".endc", ".end", ""]
    return "\n".join(lines)


def ngspice_ff(path, net, folder, subcircuit=CELL):
    """Capacitance of one net from the charge ngspice integrates, C = Q / V, in fF."""
    cell = read_netlist(path, subcircuit)
    folder = Path(folder)
    where = f"{cell.name} {net}"
    run_ngspice(charge_deck(cell, net), folder, f"{where}: ", files={"capacitors.spice": capacitor_copy(cell)})
    check_errors((folder / "errors.log").read_text(), where)
    found = re.findall(r"^charge_c = (\S+)\s*$", (folder / "run.log").read_text(), re.MULTILINE)
    if len(found) != 1:
        raise StudyError(f"{where}: ngspice printed {len(found)} charges, not one; see {folder / 'run.log'}")
    # The source's current flows out of its + node while it charges the net.
    ff = -number(found[0], "charge", where) / RAMP_VOLTS * 1e15
    if ff <= 0:
        raise StudyError(f"{where}: ngspice gave {ff:g} fF, not a positive capacitance")
    return ff


def agrees(summed_ff, simulated_ff, tolerance=TOLERANCE):
    return abs(simulated_ff - summed_ff) <= tolerance * summed_ff


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m swathbank.wiring",
        description="Wiring capacitance of every net of an extracted cell, judged by the rows of "
                    "the wiring bench.")
    parser.add_argument("netlist", help="netlist written by signoff extract")
    parser.add_argument("--cell", default=CELL, help=f"subcircuit to sum (default {CELL})")
    parser.add_argument("--config", default=CONFIG, type=Path, help="signoff configuration with the rows")
    args = parser.parse_args(argv)

    try:
        report = measure(args.netlist, args.cell)
        verdicts = judge(report, limits(args.config))
    except StudyError as error:
        print(f"wiring: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(["net fF", *report.net_lines(), "", *verdict_lines(verdicts)]))
    over = [limit.row for limit, _, holds in verdicts if not holds]
    if over:
        print(f"wiring: over the limit: {' '.join(over)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
