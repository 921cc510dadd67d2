"""The reference bench of "A 6-bit register bank burns too much clock energy", run as the
document gives it on its three example banks, beside the published figures."""

import argparse
import re
import shlex
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import dice_bank as stimulus  # noqa: E402
from benches.seu_study import KIT_CELL, kit_netlist, plain  # noqa: E402
from swathbank import rules  # noqa: E402
from swathbank.spice import Corner, StudyError, check_errors, kit_models, number, run_ngspice, run_pool  # noqa: E402

# the document's bench runs once, at tt and 27 C
CORNER = Corner("tt", 1.8, 27)
BITS = stimulus.BITS
SAMPLED = stimulus.SAMPLED
TAG = "refbench_reference"

# A read is right only within this share of VDD of the expected rail.
RAIL_BAND = 0.1

PHASES = ("ckn", "ckp")
SWING_NAMES = tuple(f"{phase}_{end}" for phase in PHASES for end in ("low", "high"))

CORE_PORTS = ("d", "ckn", "ckp", "q", "vdd")
CORE_DEVICES = 20
SPECIAL_NFET = "sky130_fd_pr__special_nfet_01v8"
SPECIAL_WIDTH = 0.36
MODEL_WIDTH = 0.42


# the core from the kit's dfxtp_1

@dataclass(frozen=True)
class KitDevice:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float


def kit_size(word, key, where):
    match = re.fullmatch(rf"{key}=(\S+?)(u?)", word, re.I)
    if not match:
        raise StudyError(f"{where}: expected {key}=, found {word!r}")
    value = number(match[1], key, where)
    # The kit writes 0.42 um as 420000u, which its .option scale=1u reads as 0.42 um.
    return value * 1e-6 if match[2] else value


def kit_cell(text, cell=KIT_CELL):
    """Ports and MOS devices of one subcircuit of the kit's netlist."""
    match = re.search(rf"^\.subckt {re.escape(cell)} (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise StudyError(f"the kit's netlist has no subcircuit {cell}")
    ports = tuple(match[1].split())
    devices = []
    for line in match[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{cell} {words[0]}"
        if not words[0].upper().startswith("X") or len(words) != 8:
            raise StudyError(f"{where}: cannot read device line {line.strip()!r}")
        width = kit_size(words[6], "w", where)
        length = kit_size(words[7], "l", where)
        devices.append(KitDevice(*words[:6], round(width, 6), round(length, 6)))
    return ports, devices


def inverter(devices, input_net, rails, where):
    """The two devices of the inverter on input_net, and its output net."""
    stage = [device for device in devices if device.gate == input_net and
             {device.drain, device.source} & rails]
    outputs = {net for device in stage for net in (device.drain, device.source) if net not in rails}
    if len(stage) != 2 or len(outputs) != 1:
        raise StudyError(f"{where}: expected one inverter on {input_net}, found devices "
                         f"{', '.join(device.name for device in stage) or 'none'}")
    return stage, outputs.pop()


def ffcore(text, cell=KIT_CELL):
    """The 20 devices of dfxtp_1 behind its clock inverters, as subcircuit ffcore."""
    ports, devices = kit_cell(text, cell)
    needed = {"CLK", "D", "Q", "VPWR", "VPB", "VGND", "VNB"}
    if set(ports) != needed:
        raise StudyError(f"{cell}: ports {' '.join(ports)}, expected {' '.join(sorted(needed))}")
    rails = {"VPWR", "VGND"}

    # clock inverters
    first, clock_negative = inverter(devices, "CLK", rails, cell)
    second, clock_positive = inverter(devices, clock_negative, rails, cell)
    dropped = {device.name for device in first + second}
    kept = [device for device in devices if device.name not in dropped]
    if len(kept) != CORE_DEVICES:
        raise StudyError(f"{cell}: {len(kept)} devices behind the clock inverters, expected {CORE_DEVICES}")

    names = {"CLK": None, clock_negative: "ckn", clock_positive: "ckp", "D": "d", "Q": "q",
             "VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}

    def net(name, where):
        if name in names:
            if names[name] is None:
                raise StudyError(f"{where}: CLK still reaches {name}")
            return names[name]
        return plain(name)

    lines = [f"* ffcore: {cell} without its two clock inverters",
             f".subckt ffcore {' '.join(CORE_PORTS)}"]
    for device in kept:
        where = f"{cell} {device.name}"
        model, width = device.model, device.width
        if model == SPECIAL_NFET:
            if width != SPECIAL_WIDTH:
                raise StudyError(f"{where}: {model} is {width:g} um wide, expected {SPECIAL_WIDTH:g}")
            model, width = rules.NFET, MODEL_WIDTH
        if model not in (rules.NFET, rules.PFET):
            raise StudyError(f"{where}: model {model} is neither {rules.NFET} nor {rules.PFET}")
        terminals = " ".join(net(name, where) for name in (device.drain, device.gate, device.source, device.body))
        lines.append(f"{device.name} {terminals} {model} w={width:g} l={device.length:g}")
    lines += [".ends", ""]
    return "\n".join(lines)


# the document's three example banks

@dataclass(frozen=True)
class Bank:
    name: str
    title: str
    wrong: int
    energy_fj: float
    body: tuple
    phases: tuple = ("ckn", "ckp")


def pair(prefix, output, input_net, n_width, p_width, length):
    return [
        f"{prefix}n {output} {input_net} 0 0 {rules.NFET} W={n_width:g} L={length:g}",
        f"{prefix}p {output} {input_net} vdd vdd {rules.PFET} W={p_width:g} L={length:g}",
    ]


def private_drivers():
    lines = []
    for bit in range(BITS):
        lines += pair(f"XP{bit}_1", f"n{bit}", "clk", 0.42, 0.64, 0.15)
        lines += pair(f"XP{bit}_2", f"p{bit}", f"n{bit}", 0.42, 0.64, 0.15)
        lines.append(f"XC{bit} d{bit} n{bit} p{bit} q{bit} vdd ffcore")
    return tuple(lines)


def shared_driver(n_width, p_width, length):
    lines = pair("XS1", "ckn", "clk", n_width, p_width, length) + pair("XS2", "ckp", "ckn", n_width, p_width, length)
    return tuple(lines + [f"XC{bit} d{bit} ckn ckp q{bit} vdd ffcore" for bit in range(BITS)])


BANKS = {
    "private": Bank("private", "six private drivers, as shipped", 0, 224.1, private_drivers(), ("n0", "p0")),
    "shared_long": Bank("shared_long", "one shared driver with L = 0.4 um", 14, 99.6, shared_driver(0.42, 0.64, 0.4)),
    "shared_wide": Bank("shared_wide", "one shared driver four times the cell size", 0, 199.2,
                        shared_driver(1.68, 2.56, 0.15)),
}

BANK_PORTS = ("clk", *(f"d{bit}" for bit in range(BITS)), *(f"q{bit}" for bit in range(BITS)), "vdd")


def bank_subcircuit(bank):
    return "\n".join([f"* bank6: {bank.title}", f".subckt bank6 {' '.join(BANK_PORTS)}", *bank.body, ".ends", ""])


# deck

def read_time(cycle):
    """Time in ns of the read of sampled cycle 1 to SAMPLED, just before the next source edge."""
    edge = stimulus.sampled_edges()[cycle - 1]
    return stimulus.source_edge(edge + 1) - stimulus.READ_AHEAD_NS


def write_deck(models, title, phases=("ckn", "ckp"), cells="cells.spice"):
    """The bench on bank6 of cells; phases are the bank's CKN and CKP nets, or bit 0's."""
    start, stop = stimulus.energy_window()
    window = f"from={start:g}n to={stop:g}n"
    outputs = " ".join(f"q{bit}" for bit in range(BITS))
    lines = [
        title,
        "",
        f".lib {models} {CORNER.name}",
        f".temp {CORNER.temp:g}",
        f".param vdd={CORNER.vdd:g}",
        ".param toggling=1",
        f".param period={stimulus.PERIOD_NS:g}n",
        f".include {cells}",
        "",
        "* bank and tree inverter supplies",
        "vpwr vpwr 0 {vdd}",
        "vtree vtree 0 {vdd}",
        "",
        *stimulus.tree_lines(),
        "",
        "* bank, q unloaded",
        f"xbank {' '.join(BANK_PORTS[:-1])} vpwr bank6",
        "",
        f"* data {stimulus.DATA_DELAY_NS:g} ns after each source edge that makes CLK rise",
        *(stimulus.data_source(bit) for bit in range(BITS)),
        "",
        f".tran 2p {stimulus.stop_time():g}n",
        "",
        ".control",
        "set num_threads=1",
        f"save clk {outputs} {' '.join(f'xbank.{net}' for net in phases)} vpwr#branch vtree#branch",
        "run",
    ]

    # reads
    for bit in range(BITS):
        lines.append(f"let dq{bit} = deriv(v(q{bit}))")
        for cycle in range(1, SAMPLED + 1):
            at = f"at={read_time(cycle):g}n"
            lines.append(f"meas tran q{bit}_{cycle} find v(q{bit}) {at}")
            lines.append(f"meas tran slope{bit}_{cycle} find dq{bit} {at}")

    # swing of the phases
    for phase, net in zip(PHASES, phases):
        lines.append(f"meas tran {phase}_low min v(xbank.{net}) {window}")
        lines.append(f"meas tran {phase}_high max v(xbank.{net}) {window}")

    lines += [
        f"meas tran i_bank avg i(vpwr) {window}",
        f"meas tran i_tree avg i(vtree) {window}",
    ]
    for bit in range(BITS):
        fields = " ".join(f"q{cycle}=$&q{bit}_{cycle}" for cycle in range(1, SAMPLED + 1))
        slopes = " ".join(f"slope{cycle}=$&slope{bit}_{cycle}" for cycle in range(1, SAMPLED + 1))
        lines.append(f'echo "{TAG} reads bit={bit} {fields} {slopes}"')
    lines.append(f'echo "{TAG} phases ' + " ".join(f"{name}=$&{name}" for name in SWING_NAMES) + '"')
    lines += [
        f'echo "{TAG} energy run=toggling i_bank=$&i_bank i_tree=$&i_tree"',
        "destroy all",
        "",
        "* data held, for the share of the energy that the data moves",
        "alterparam toggling=0",
        "reset",
        "save vpwr#branch vtree#branch",
        "run",
        f"meas tran i_bank_held avg i(vpwr) {window}",
        f"meas tran i_tree_held avg i(vtree) {window}",
        f'echo "{TAG} energy run=held i_bank=$&i_bank_held i_tree=$&i_tree_held"',
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# reading

@dataclass(frozen=True)
class Reads:
    voltages: dict
    slopes: dict
    swing: dict
    currents: dict


RUNS = ("toggling", "held")
READ_NAMES = [f"q{cycle}" for cycle in range(1, SAMPLED + 1)] + [f"slope{cycle}" for cycle in range(1, SAMPLED + 1)]
PATTERNS = {
    "reads": re.compile(rf"{TAG} reads bit=(?P<index>\d+) " + stimulus.field_pattern(READ_NAMES)),
    "phases": re.compile(rf"{TAG} phases(?P<index>) " + stimulus.field_pattern(SWING_NAMES)),
    "energy": re.compile(rf"{TAG} energy run=(?P<index>\w+) " + stimulus.field_pattern(["i_bank", "i_tree"])),
}
EXPECTED = {"reads": [str(bit) for bit in range(BITS)], "phases": [""], "energy": list(RUNS)}


def parse_log(text):
    """Reads and supply currents from ngspice's standard output of one bank."""
    found = stimulus.tagged_results(text, TAG, PATTERNS, EXPECTED)
    reads = {int(bit): values for bit, values in found["reads"].items()}
    return Reads(
        voltages={bit: tuple(values[f"q{cycle}"] for cycle in range(1, SAMPLED + 1)) for bit, values in reads.items()},
        slopes={bit: tuple(values[f"slope{cycle}"] for cycle in range(1, SAMPLED + 1)) for bit, values in reads.items()},
        swing=found["phases"][""],
        currents=found["energy"],
    )


def moving_v_per_ns(vdd=CORNER.vdd):
    # A q whose slope at the read would carry it across the rail band within one clock
    # period counts as moving. A settled q drifts by far less.
    return RAIL_BAND * vdd / stimulus.PERIOD_NS


def read_right(voltage, slope, expected, vdd=CORNER.vdd):
    """Whether q is settled within the rail band of the expected rail; slope in V/s."""
    if abs(slope) * 1e-9 >= moving_v_per_ns(vdd):
        return False
    rail = vdd if expected else 0.0
    return abs(voltage - rail) <= RAIL_BAND * vdd


def wrong_reads(reads, vdd=CORNER.vdd):
    wrong = 0
    for bit in range(BITS):
        for cycle in range(1, SAMPLED + 1):
            voltage, slope = reads.voltages[bit][cycle - 1], reads.slopes[bit][cycle - 1]
            if not read_right(voltage, slope, stimulus.expected_bit(bit, cycle), vdd):
                wrong += 1
    return wrong


@dataclass(frozen=True)
class Figures:
    wrong: int
    samples: int
    bank_fj: float
    tree_fj: float
    held_bank_fj: float
    held_tree_fj: float
    swing: dict

    @property
    def energy_fj(self):
        return self.bank_fj + self.tree_fj

    @property
    def held_energy_fj(self):
        return self.held_bank_fj + self.held_tree_fj


def figures(reads, vdd=CORNER.vdd):
    energies = {}
    for run, currents in reads.currents.items():
        for name, current in currents.items():
            if current >= 0:
                raise StudyError(f"{name} with data {run} is {current:g} A, a supply must source current")
            energies[run, name] = stimulus.energy_fj(current, vdd)
    return Figures(
        wrong=wrong_reads(reads, vdd),
        samples=BITS * SAMPLED,
        bank_fj=energies["toggling", "i_bank"],
        tree_fj=energies["toggling", "i_tree"],
        held_bank_fj=energies["held", "i_bank"],
        held_tree_fj=energies["held", "i_tree"],
        swing=reads.swing,
    )


def difference_pct(ours, published):
    return (ours - published) / published * 100


# running

def cells_text(bank, kit_text):
    return ffcore(kit_text) + "\n" + bank_subcircuit(bank)


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{what} {path} not found")
    return path.read_text()


def run_deck(name, title, folder, models, cells, phases=PHASES):
    """One ngspice run of the bench on the bank6 of cells, in folder; returns its figures."""
    run_ngspice(write_deck(models, title, phases), folder, f"{name}: ", {"cells.spice": cells})
    log = folder / "run.log"
    try:
        result = figures(parse_log(read_text(log, "ngspice output")))
    except StudyError as error:
        raise StudyError(f"{name}: {error}, see {log}") from None
    check_errors(read_text(folder / "errors.log", "ngspice error output"), name)
    return result


def run_bank(bank, folder, models, kit_text):
    return run_deck(bank.name, f"reference bench on bank6, {bank.title}", folder, models, cells_text(bank, kit_text),
                    bank.phases)


# report

def report(outcomes, command, commit):
    start, stop = stimulus.energy_window()
    header = (f"{'bank':<12}{'wrong':>7}{'published':>11}{'bank fJ':>9}{'tree fJ':>9}{'total fJ':>10}"
              f"{'published':>11}{'diff %':>8}{'held fJ':>9}")
    lines = [
        "reference bench of the document, run as given",
        f"command: {command}",
        f"commit: {commit}",
        "",
        f"{CORNER.name} at {CORNER.temp:g} C and {CORNER.vdd:g} V, 1 GHz, q unloaded.",
        f"Data changes {stimulus.DATA_DELAY_NS:g} ns after each source edge that makes CLK rise, and q is "
        f"read {stimulus.READ_AHEAD_NS * 1e3:g} ps before the next such edge, {SAMPLED} cycles of {BITS} bits.",
        f"A read is right within {RAIL_BAND * 100:g} % of VDD of its rail and with q moving slower than "
        f"{moving_v_per_ns():g} V/ns.",
        f"Energy is the bank's and the tree inverter's supply over {stimulus.ENERGY_CYCLES} cycles "
        f"({start:g} to {stop:g} ns), per cycle. The held column is the total with the data held at "
        f"{stimulus.HELD} (D0 first).",
        "",
        header,
    ]
    for name, result in outcomes.items():
        bank = BANKS[name]
        lines.append(f"{name:<12}{result.wrong:>7}{bank.wrong:>11}{result.bank_fj:>9.1f}{result.tree_fj:>9.1f}"
                     f"{result.energy_fj:>10.1f}{bank.energy_fj:>11.1f}"
                     f"{difference_pct(result.energy_fj, bank.energy_fj):>8.1f}{result.held_energy_fj:>9.1f}")

    lines += [
        "",
        "Lowest and highest voltage of CKN and CKP in the same cycles (bit 0's n0 and p0 with private drivers).",
        "",
        f"{'bank':<12}{'CKN low':>9}{'CKN high':>10}{'CKP low':>9}{'CKP high':>10}",
    ]
    for name, result in outcomes.items():
        lines.append(f"{name:<12}" + "".join(f"{result.swing[key]:>{9 if key.endswith('low') else 10}.2f}"
                                             for key in SWING_NAMES))
    return "\n".join(lines)


def commit_name():
    process = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if process.returncode != 0:
        return "unknown"
    dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return process.stdout.strip() + (" with local changes" if dirty else "")


def arguments(argv):
    parser = argparse.ArgumentParser(description="The document's reference bench on its three example banks.")
    parser.add_argument("--bank", action="append", choices=list(BANKS), help="bank to run, all if none given")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "refbench_reference")
    return parser.parse_args(argv)


def main(argv=None):
    given = [sys.argv[0] if argv is None else "refbench_reference.py"]
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    names = options.bank or list(BANKS)
    try:
        if options.jobs < 1:
            raise StudyError("--jobs must be at least 1")
        models = kit_models()
        kit_text = read_text(kit_netlist(), "the kit's netlist")
        ffcore(kit_text)
        tasks = {name: (lambda name=name: run_bank(BANKS[name], options.out / name, models, kit_text))
                 for name in names}
        outcomes = run_pool(tasks, options.jobs, models)
    except StudyError as error:
        print(f"refbench_reference: error: {error}", file=sys.stderr)
        return 1

    text = report({name: outcomes[name] for name in names}, shlex.join([*given, *argv]), commit_name())
    (options.out / "report.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
