"""The reference bench on signoff's extracted swb_bank6, timed from the clock source (review R16)."""

import bisect
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.dice_bank import (  # noqa: E402
    BITS, ENERGY_CYCLES, PERIOD_NS, Q_LOAD_FF, READ_AHEAD_NS, data_source, energy_window,
    expected_bit, sampled_edges, source_edge, stop_time, tree_lines,
)
from benches.spice import signoff_environment  # noqa: E402
from swathbank.spice import NUMBER, StudyError, check_errors, run_ngspice  # noqa: E402

CELL = "swb_bank6"
PORTS = ("CLK", *(f"D{bit}" for bit in range(BITS)), *(f"Q{bit}" for bit in range(BITS)), "VPWR", "VGND")

# a read is right only within this share of VDD of its expected rail
BAND = 0.1

# The run goes one period past the last read, so that a late Q of the last cycle can
# still be seen crossing. The energy window ends before the extra period.
STOP_NS = stop_time() + PERIOD_NS
STEP_PS = 2

WAVES = {
    "toggling": ("v(src)", "v(clk)", *(f"v(q{bit})" for bit in range(BITS)), "i(vbank)", "i(vtree)"),
    "held": ("i(vbank)", "i(vtree)"),
}
SUPPLIES = ("i(vbank)", "i(vtree)")


# deck

def circuit(header, netlist):
    """Netlist lines up to the analysis, in the shape of the reference deck of dice_bank.py."""
    bits = range(BITS)
    return [
        f"{CELL} under the reference bench",
        f".include {header}",
        f".include {netlist}",
        ".param toggling=1",
        f".param period={PERIOD_NS:g}n",
        "",
        "* bank and tree supplies; the driver shares VPWR with the cores inside the bank",
        "vbank vpwr 0 {vdd}",
        "vtree vtree 0 {vdd}",
        "",
        *tree_lines(),
        "",
        "* bank and its loads",
        f"xbank clk {' '.join(f'd{bit}' for bit in bits)} {' '.join(f'q{bit}' for bit in bits)} vpwr 0 {CELL}",
        *(f"cq{bit} q{bit} 0 {Q_LOAD_FF:g}f" for bit in bits),
        "",
        "* data after each source edge that makes CLK rise, held when toggling=0",
        *(data_source(bit) for bit in bits),
    ]


def control():
    """Both runs and their waveforms, one file each."""
    toggling = " ".join(WAVES["toggling"])
    held = " ".join(WAVES["held"])
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "",
        "* data toggling",
        f"save src clk {' '.join(f'q{bit}' for bit in range(BITS))} vbank#branch vtree#branch",
        "run",
        f"wrdata toggling.txt {toggling}",
        "destroy all",
        "",
        "* data held",
        "alterparam toggling=0",
        "reset",
        "save src clk vbank#branch vtree#branch",
        "run",
        f"wrdata held.txt {held}",
        "destroy all",
        ".endc",
    ]


def deck(header, netlist, extra=()):
    """The whole deck; extra lines go in after the circuit, for the tests' additions."""
    return "\n".join([
        *circuit(header, netlist),
        *extra,
        "",
        f".tran {STEP_PS}p {STOP_NS:g}n",
        "",
        *control(),
        ".end",
        "",
    ])


def check_ports(text, where):
    """The bank's subcircuit must list the ports in the order that xbank connects them."""
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == CELL:
            if tuple(words[2:]) != PORTS:
                raise StudyError(f"{where}: {CELL} has ports {' '.join(words[2:])}, not {' '.join(PORTS)}")
            return
    raise StudyError(f"{where}: no subcircuit {CELL}")


# waveforms

@dataclass(frozen=True)
class Waves:
    time: list
    values: dict

    def at(self, name, time):
        """The vector at a time, linear between the simulator's points."""
        column = self.values[name]
        if not self.time[0] <= time <= self.time[-1]:
            raise StudyError(f"{name} is not in the run at {time * 1e9:g} ns")
        index = bisect.bisect_left(self.time, time)
        if self.time[index] == time:
            return column[index]
        start, stop = self.time[index - 1], self.time[index]
        share = (time - start) / (stop - start)
        return column[index - 1] + share * (column[index] - column[index - 1])

    def crossings(self, name, level, rising, start, stop):
        """Times in (start, stop] at which the vector crosses level upward or downward."""
        column = self.values[name]
        found = []
        first = max(bisect.bisect_right(self.time, start), 1)
        for index in range(first, len(self.time)):
            if self.time[index] > stop:
                break
            before, after = column[index - 1], column[index]
            if rising and before < level <= after or not rising and before > level >= after:
                share = (level - before) / (after - before)
                time = self.time[index - 1] + share * (self.time[index] - self.time[index - 1])
                if start < time <= stop:
                    found.append(time)
        return found

    def integral(self, name, start, stop):
        """Trapezoidal integral over [start, stop], with the ends interpolated."""
        inside = [index for index in range(len(self.time)) if start < self.time[index] < stop]
        points = [(start, self.at(name, start))]
        points += [(self.time[index], self.values[name][index]) for index in inside]
        points.append((stop, self.at(name, stop)))
        return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def parse_waves(text, names, where):
    """A wrdata file with one time column and the vectors' names on its first line."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise StudyError(f"{where}: empty")
    header = lines[0].split()
    if header != ["time", *names]:
        raise StudyError(f"{where}: columns are {' '.join(header)}, not time {' '.join(names)}")
    time = []
    columns = [[] for _ in names]
    for line_number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header) or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise StudyError(f"{where}:{line_number}: garbled row {line.strip()!r}")
        values = [float(field) for field in fields]
        if time and values[0] <= time[-1]:
            raise StudyError(f"{where}:{line_number}: time {fields[0]} does not follow {time[-1]:g}")
        time.append(values[0])
        for column, value in zip(columns, values[1:]):
            column.append(value)
    if len(time) < 2:
        raise StudyError(f"{where}: fewer than two time points")
    return Waves(time, dict(zip(names, columns)))


# samples

def read_time(edge):
    """The read of the value captured at a source edge, just before the next one, in s."""
    return (source_edge(edge + 1) - READ_AHEAD_NS) * 1e-9


@dataclass(frozen=True)
class Sample:
    bit: int
    cycle: int
    expected: int
    voltage: float
    right: bool
    margin: float


def margin(waves, name, expected, read, vdd):
    """Seconds from Q's last crossing of VDD/2 toward the expected value, within the period
    before the read, to the read. A Q on the wrong side at the read gives a negative margin
    from its first crossing after the read, or minus a period if it does not cross within
    one. A Q that stayed on the expected side all period gives None.
    """
    period = PERIOD_NS * 1e-9
    rising = expected == 1
    voltage = waves.at(name, read)
    if (voltage > vdd / 2) if rising else (voltage < vdd / 2):
        before = waves.crossings(name, vdd / 2, rising, read - period, read)
        return read - before[-1] if before else None
    after = waves.crossings(name, vdd / 2, rising, read, read + period)
    return read - after[0] if after else -period


def read_samples(waves, vdd):
    samples = []
    for bit in range(BITS):
        name = f"v(q{bit})"
        for cycle, edge in enumerate(sampled_edges(), 1):
            expected = expected_bit(bit, cycle)
            read = read_time(edge)
            voltage = waves.at(name, read)
            right = abs(voltage - expected * vdd) <= BAND * vdd
            samples.append(Sample(bit, cycle, expected, voltage, right, margin(waves, name, expected, read, vdd)))
    return samples


def least_margin(samples):
    margins = [sample.margin for sample in samples if sample.margin is not None]
    if not margins:
        raise StudyError("no sample has a Q crossing to take a margin from")
    return min(margins)


# clock

def clock_edges(waves, vdd, edge):
    """Source falling, CLK rising and CLK falling at 50 % for one source edge, in s."""
    start = (source_edge(edge) - PERIOD_NS / 4) * 1e-9
    period = PERIOD_NS * 1e-9
    source = waves.crossings("v(src)", vdd / 2, False, start, start + period / 2)
    if not source:
        raise StudyError(f"the clock source does not fall near {source_edge(edge):g} ns")
    rise = waves.crossings("v(clk)", vdd / 2, True, source[0], source[0] + period / 2)
    if not rise:
        raise StudyError(f"CLK does not rise within half a period of the source edge at {source_edge(edge):g} ns")
    fall = waves.crossings("v(clk)", vdd / 2, False, rise[0], rise[0] + period)
    if not fall:
        raise StudyError(f"CLK does not fall within a period of rising at {rise[0] * 1e9:g} ns")
    return source[0], rise[0], fall[0]


def clock_figures(waves, vdd):
    """The slowest tree delay and the shortest CLK high pulse over the sampled cycles, in s."""
    edges = [clock_edges(waves, vdd, edge) for edge in sampled_edges()]
    return max(rise - source for source, rise, _ in edges), min(fall - rise for _, rise, fall in edges)


# energy

def energy(waves, vdd, run):
    """Energy per cycle from the bank and tree supplies over the energy window, in J."""
    start, stop = (time * 1e-9 for time in energy_window())
    total = 0.0
    for name in SUPPLIES:
        charge = waves.integral(name, start, stop)
        if charge >= 0:
            raise StudyError(f"{name} with data {run} carries {charge:g} C, a supply must source current")
        total -= charge
    return total * vdd / ENERGY_CYCLES


# figures

def figures(toggling, held, vdd):
    samples = read_samples(toggling, vdd)
    tree, high = clock_figures(toggling, vdd)
    return samples, {
        "wrong_bits": sum(not sample.right for sample in samples),
        "samples": len(samples),
        "energy_fj": energy(toggling, vdd, "toggling") * 1e15,
        "clock_energy_fj": energy(held, vdd, "held") * 1e15,
        "q_margin_ps": least_margin(samples) * 1e12,
        "tree_delay_ps": tree * 1e12,
        "clk_high_ps": high * 1e12,
    }


def read_runs(folder):
    waves = {}
    for run, names in WAVES.items():
        path = Path(folder) / f"{run}.txt"
        if not path.is_file():
            raise StudyError(f"ngspice wrote no {path}")
        waves[run] = parse_waves(path.read_text(), names, str(path))
    return waves


def run(header, netlist, folder, vdd, where, extra=()):
    """Run the deck in folder and return the samples and the figures."""
    text = Path(netlist).read_text()
    check_ports(text, str(netlist))

    # a waveform left from an earlier run in the folder must not stand in for this one
    for name in WAVES:
        (folder / f"{name}.txt").unlink(missing_ok=True)
    run_ngspice(deck(Path(header).resolve(), Path(netlist).resolve(), extra), folder, f"{where}: ")
    check_errors((folder / "errors.log").read_text(), where)
    waves = read_runs(folder)
    return figures(waves["toggling"], waves["held"], vdd)


def report(samples, found):
    lines = []
    for sample in samples:
        if not sample.right:
            margin = "no crossing" if sample.margin is None else f"margin {sample.margin * 1e12:.1f} ps"
            lines.append(f"wrong: Q{sample.bit} cycle {sample.cycle} reads {sample.voltage:.3f} V, "
                         f"expected {sample.expected}, {margin}")
    for name, value in found.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.1f}")
    return "\n".join(lines)


def main():
    given = signoff_environment("refbench")
    if given is None:
        return 1
    corner, vdd, header, netlist, folder = given
    try:
        samples, found = run(header, netlist, folder / "bank", vdd, corner)
    except (StudyError, OSError) as error:
        print(f"refbench: {error}", file=sys.stderr)
        return 1
    print(report(samples, found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
