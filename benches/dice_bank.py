"""Six swb_dice_1 cores on one swb_ckdrv_1 at 1 GHz, schematic with layout junctions, at tt and ss."""

import argparse
import os
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.spice import (  # noqa: E402
    CORNERS, TREE_N_WIDTH, TREE_P_WIDTH, StudyError, check_errors, junctions, number,
    kit_models, run_corners, run_ngspice, wiring_ff,
)
from swathbank import rules  # noqa: E402
from swathbank.cells import dice  # noqa: E402
from swathbank.cells.ckdrv import CKDRV_1  # noqa: E402
from swathbank.cells.dice import junction_table  # noqa: E402
from swathbank.wiring import statements  # noqa: E402

CORE = ROOT / "cells" / "swb_dice_1.spice"
DRIVER = ROOT / "cells" / "swb_ckdrv_1.spice"
EXTRACTED = ROOT / "build" / "extracted"

BITS = 6
PERIOD_NS = 1.0
EDGE_NS = 0.03
FIRST_EDGE_NS = 1.0
DATA_DELAY_NS = 0.3
READ_AHEAD_NS = 0.02
SETTLING = 2
SAMPLED = 6
ENERGY_CYCLES = 5
Q_LOAD_FF = 2.0

# data words, D0 first; each differs from the one before in four bits
WORDS = (
    "101000", "000011", "110000", "000110", "101000",
    "010001", "110110", "000000", "111100",
)
HELD = WORDS[0]

# clock figures per sampled cycle: trigger, target and the window they are looked for in
CLOCK_MEASURES = (
    ("tree", "v(src) val=vmid fall=1", "v(clk) val=vmid rise=1", "rising"),
    ("ckn_fall", "v(clk) val=vmid rise=1", "v(ckn) val=vmid fall=1", "rising"),
    ("ckp_rise", "v(clk) val=vmid rise=1", "v(ckp) val=vmid rise=1", "rising"),
    ("ckn_low", "v(clk) val=vmid rise=1", "v(ckn) val=vlow fall=1", "rising"),
    ("ckp_high", "v(clk) val=vmid rise=1", "v(ckp) val=vhigh rise=1", "rising"),
    ("ckn_fall_edge", "v(ckn) val=vhigh fall=1", "v(ckn) val=vlow fall=1", "rising"),
    ("ckp_rise_edge", "v(ckp) val=vlow rise=1", "v(ckp) val=vhigh rise=1", "rising"),
    ("lag_rise", "v(ckn) val=vmid fall=1", "v(ckp) val=vmid rise=1", "rising"),
    ("ckn_rise_edge", "v(ckn) val=vlow rise=1", "v(ckn) val=vhigh rise=1", "falling"),
    ("ckp_fall_edge", "v(ckp) val=vhigh fall=1", "v(ckp) val=vlow fall=1", "falling"),
    ("lag_fall", "v(ckn) val=vmid rise=1", "v(ckp) val=vmid fall=1", "falling"),
)
CLOCK_NAMES = tuple(name for name, *_ in CLOCK_MEASURES)
LAGS = ("lag_rise", "lag_fall")
RUNS = ("toggling", "held")
# supply currents of the cores, the driver and the tree inverter
ENERGY_NAMES = ("i_bank", "i_driver", "i_tree")

RESULT_TAG = "dice_bank"


def source_edge(index):
    """Time in ns of the source's falling edge (50 %) that makes CLK rise for the index-th time."""
    return FIRST_EDGE_NS + index * PERIOD_NS


def sampled_edges():
    return [SETTLING + cycle for cycle in range(SAMPLED)]


def expected_bit(bit, cycle):
    """Value of D<bit> captured in sampled cycle 1 to SAMPLED."""
    return int(WORDS[SETTLING + cycle - 1][bit])


def stop_time():
    return source_edge(SETTLING + SAMPLED)


def energy_window():
    # whole cycles, cut 0.1 ns before a source edge, when the clock and data are quiet
    end = source_edge(SETTLING + SAMPLED) - 0.1
    return end - ENERGY_CYCLES * PERIOD_NS, end


# schematics

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    parameters: tuple

    def parameter(self, key, where):
        for name, value in self.parameters:
            if name == key:
                return value
        raise StudyError(f"{where}: {self.name} has no {key}=")


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    devices: tuple


def read_subcircuit(path):
    """The one subcircuit of a hand-written cell schematic, with its MOS devices."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"netlist {path} not found")
    try:
        lines = statements(path.read_text())
    except StudyError as error:
        raise StudyError(f"{path}: {error}") from None

    header = None
    devices = []
    ended = False
    for line_number, words, text in lines:
        where = f"{path}:{line_number}"
        keyword = words[0].lower()
        if ended:
            raise StudyError(f"{where}: text after .ends")
        if keyword == ".subckt":
            if header is not None or len(words) < 2:
                raise StudyError(f"{where}: expected one .subckt line with a name")
            header = words[1:]
        elif keyword == ".ends":
            ended = True
        elif header is None:
            raise StudyError(f"{where}: {words[0]!r} outside a .subckt")
        elif keyword.startswith("x"):
            positional = [word for word in words if "=" not in word]
            parameters = [word.split("=", 1) for word in words if "=" in word]
            if len(positional) != 6 or words[:6] != positional or any(not value for _, value in parameters):
                raise StudyError(f"{where}: cannot read device line {text!r}")
            devices.append(Device(*positional, tuple((key.lower(), value) for key, value in parameters)))
        else:
            raise StudyError(f"{where}: unexpected line {text!r}")
    if header is None or not ended:
        raise StudyError(f"{path}: no complete .subckt")
    if not devices:
        raise StudyError(f"{path}: no devices")
    return Subcircuit(header[0], tuple(header[1:]), tuple(devices))


def device_line(device, drain, source, where):
    for key in ("ad", "as", "pd", "ps"):
        if any(name == key for name, _ in device.parameters):
            raise StudyError(f"{where}: {device.name} already sets {key}=")
    # The kit's models set .option scale=1.0u, which scales ad and as by 1e-12 and pd and
    # ps by 1e-6, as it does w and l. Write them in um2 and um, because SI values would be
    # scaled a second time and leave the junctions out.
    kept = " ".join(f"{key}={value}" for key, value in device.parameters)
    return (f"{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} {kept} "
            f"ad={drain[0]:.6g} as={source[0]:.6g} pd={drain[1]:.6g} ps={source[1]:.6g}")


def write_subcircuit(subcircuit, lines, title):
    return "\n".join([
        f"* {title}",
        f".subckt {subcircuit.name} {' '.join(subcircuit.ports)}",
        *lines,
        ".ends",
        "",
    ])


def core_netlist(path=CORE, table=None):
    """swb_dice_1 with the drain and source junctions of the layout generator."""
    core = read_subcircuit(path)
    table = junction_table() if table is None else table
    widths = dice.device_widths()
    where = str(path)
    lines = []
    for device in core.devices:
        entry = table.get(device.name)
        if entry is None:
            raise StudyError(f"{where}: no junction entry for {device.name}")
        if device.drain == device.source or set(entry) != {device.drain, device.source}:
            raise StudyError(f"{where}: {device.name} joins {device.drain} and {device.source}, "
                             f"but its junction entry has {', '.join(sorted(entry))}")
        width = number(device.parameter("w", where), "w", f"{where} {device.name}")
        drawn = widths.get(device.name)
        if drawn is None or abs(width - drawn) > 1e-9:
            raise StudyError(f"{where}: {device.name} has w={width:g}, the layout draws {drawn}")
        lines.append(device_line(device, entry[device.drain], entry[device.source], where))
    unused = sorted(set(table) - {device.name for device in core.devices})
    if unused:
        raise StudyError(f"{where}: junction entries for devices not in the netlist: {', '.join(unused)}")
    return write_subcircuit(core, lines, f"{core.name} with layout junctions")


def driver_netlist(path=DRIVER):
    """swb_ckdrv_1 with each finger's junctions, checked against the generator's fingers."""
    driver = read_subcircuit(path)
    where = str(path)
    lines = []
    for device in driver.devices:
        stage = device.drain.lower()
        kind = {rules.NFET: "n", rules.PFET: "p"}.get(device.model)
        if stage not in CKDRV_1 or kind is None:
            raise StudyError(f"{where}: {device.name} is not a stage device of the generator")
        width = number(device.parameter("w", where), "w", f"{where} {device.name}")
        fingers = number(device.parameter("m", where), "m", f"{where} {device.name}")
        if (fingers, width) != CKDRV_1[stage][kind]:
            raise StudyError(f"{where}: {device.name} has m={fingers:g} w={width:g}, "
                             f"the generator draws {CKDRV_1[stage][kind]}")
        finger = junctions(width)
        lines.append(device_line(device, finger, finger, where))
    return write_subcircuit(driver, lines, f"{driver.name} with junctions per finger")


def bank_cells(core=CORE, driver=DRIVER):
    return core_netlist(core) + "\n" + driver_netlist(driver)


# deck writer

def data_level(value, held, gate=None):
    if value == held:
        level = "vdd" if value == "1" else None
    else:
        level = "vdd*toggling" if value == "1" else "vdd*(1-toggling)"
    if level is None:
        return "0"
    return f"{{{level}*({gate})}}" if gate else f"{{{level}}}"


def data_source(bit, node="0", gate=None):
    """D<bit> after the words; gate scales every level, to switch the source off."""
    points = [f"0 {data_level(WORDS[0][bit], HELD[bit], gate)}"]
    for index in range(1, len(WORDS)):
        before, after = WORDS[index - 1][bit], WORDS[index][bit]
        if before == after:
            continue
        middle = source_edge(index - 1) + DATA_DELAY_NS
        points.append(f"{middle - EDGE_NS / 2:g}n {data_level(before, HELD[bit], gate)}")
        points.append(f"{middle + EDGE_NS / 2:g}n {data_level(after, HELD[bit], gate)}")
    return f"vd{bit} d{bit} {node} pwl({' '.join(points)})"


def check_bits(bits):
    if len(WORDS) != SETTLING + SAMPLED + 1 or any(len(word) != BITS for word in WORDS):
        raise StudyError(f"the data table needs {SETTLING + SAMPLED + 1} words of {BITS} bits")
    if not 1 <= bits <= BITS:
        raise StudyError(f"the bank has 1 to {BITS} cores, not {bits}")


def tree_inverter():
    """The reference tree inverter from src to CLK, on the supply vtree."""
    return [
        f"xtree_n clk src 0 0 {rules.NFET} w={TREE_N_WIDTH:g} l={rules.GATE_LENGTH:g}",
        f"xtree_p clk src vtree vtree {rules.PFET} w={TREE_P_WIDTH:g} l={rules.GATE_LENGTH:g}",
    ]


def tree_lines():
    """The ideal clock source of the deck parameter period and the reference tree inverter."""
    delay = source_edge(0) - EDGE_NS / 2
    return [
        "* reference tree inverter from an ideal 1 GHz clock; CLK rises on the source's falling edge",
        f"vsrc src 0 pulse({{vdd}} 0 {delay:g}n {EDGE_NS * 1e3:g}p {EDGE_NS * 1e3:g}p "
        f"{{period/2-{EDGE_NS * 1e3:g}p}} {{period}})",
        *tree_inverter(),
    ]


def circuit(corner, models, title, cells="cells.spice", bits=BITS, spine_ff=0.0, parameters=(), data=None):
    """Netlist lines up to the analysis: supplies, tree inverter, driver, cores and data.

    The clock period is the parameter period, so that a run may stretch it with alterparam.
    """
    check_bits(bits)
    if spine_ff < 0:
        raise StudyError(f"spine capacitance {spine_ff:g} fF is negative")
    spine = []
    if spine_ff:
        spine = ["* spine wiring on each phase",
                 f"cspine_ckn ckn 0 {spine_ff:g}f",
                 f"cspine_ckp ckp 0 {spine_ff:g}f", ""]
    return [
        title,
        "",
        f".lib {models} {corner.name}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        ".param toggling=1",
        f".param period={PERIOD_NS:g}n",
        *(f".param {name}={value}" for name, value in parameters),
        f".include {cells}",
        "",
        "* supplies, the driver and the tree inverter on their own",
        "vpwr vpwr 0 {vdd}",
        "vdriver vdriver 0 {vdd}",
        "vtree vtree 0 {vdd}",
        "",
        *tree_lines(),
        "",
        "* driver and cores",
        "xdriver clk ckn ckp vdriver 0 swb_ckdrv_1",
        *(f"xbit{bit} d{bit} ckn ckp q{bit} vpwr 0 swb_dice_1" for bit in range(bits)),
        *(f"cq{bit} q{bit} 0 {Q_LOAD_FF:g}f" for bit in range(bits)),
        "",
        *spine,
        f"* data {DATA_DELAY_NS:g} ns after each source edge that makes CLK rise, held at {HELD} when toggling=0",
        *(data or [data_source(bit) for bit in range(bits)]),
        "",
        # constants live in the const plot, so they survive destroy and reset
        ".csparam vmid = {vdd * 0.5}",
        ".csparam vlow = {vdd * 0.1}",
        ".csparam vhigh = {vdd * 0.9}",
    ]


def write_deck(corner, models, cells="cells.spice", bits=BITS, spine_ff=0.0):
    title = f"{bits} swb_dice_1 on one swb_ckdrv_1 at {corner.name}"
    lines = [
        *circuit(corner, models, title, cells, bits, spine_ff),
        f".tran 2p {stop_time():g}n",
        "",
        ".control",
        "set num_threads=1",
        *toggling_block(bits),
        "",
        *held_block(),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def toggling_block(bits=BITS, tag=RESULT_TAG, run="run"):
    start, stop = energy_window()
    window = f"from={start:g}n to={stop:g}n"
    nodes = " ".join(f"q{bit}" for bit in range(bits))
    lines = [
        "* data toggling",
        f"save src clk ckn ckp {nodes} vpwr#branch vdriver#branch vtree#branch",
        run,
    ]

    # samples
    for bit in range(bits):
        for cycle, edge in enumerate(sampled_edges(), 1):
            lines.append(f"meas tran q{bit}_{cycle} find v(q{bit}) at={source_edge(edge + 1) - READ_AHEAD_NS:g}n")

    # clock figures, looked for after CLK rises and after it falls
    for cycle, edge in enumerate(sampled_edges(), 1):
        windows = {"rising": f"td={source_edge(edge) - 0.1:g}n", "falling": f"td={source_edge(edge) + 0.4:g}n"}
        for name, trigger, target, phase in CLOCK_MEASURES:
            td = windows[phase]
            lines.append(f"meas tran {name}_{cycle} trig {trigger} {td} targ {target} {td}")

    lines += [
        f"meas tran i_bank avg i(vpwr) {window}",
        f"meas tran i_driver avg i(vdriver) {window}",
        f"meas tran i_tree avg i(vtree) {window}",
    ]
    for bit in range(bits):
        fields = " ".join(f"s{cycle}=$&q{bit}_{cycle}" for cycle in range(1, SAMPLED + 1))
        lines.append(f'echo "{tag} samples bit={bit} {fields}"')
    for cycle in range(1, SAMPLED + 1):
        fields = " ".join(f"{name}=$&{name}_{cycle}" for name in CLOCK_NAMES)
        lines.append(f'echo "{tag} clock cycle={cycle} {fields}"')
    lines += [
        f'echo "{tag} energy run=toggling i_bank=$&i_bank i_driver=$&i_driver i_tree=$&i_tree"',
        "destroy all",
    ]
    return lines


def held_block(tag=RESULT_TAG):
    start, stop = energy_window()
    window = f"from={start:g}n to={stop:g}n"
    return [
        "* data held",
        "alterparam toggling=0",
        "reset",
        "save vpwr#branch vdriver#branch vtree#branch",
        "run",
        f"meas tran i_bank_held avg i(vpwr) {window}",
        f"meas tran i_driver_held avg i(vdriver) {window}",
        f"meas tran i_tree_held avg i(vtree) {window}",
        f'echo "{tag} energy run=held i_bank=$&i_bank_held i_driver=$&i_driver_held i_tree=$&i_tree_held"',
        "destroy all",
    ]


# parsing

@dataclass(frozen=True)
class Results:
    samples: dict
    clock: dict
    energy: dict


def field_pattern(names):
    return " ".join(rf"{name}=(?P<{name}>\S*)" for name in names)


def patterns(tag):
    tag = re.escape(tag)
    return {
        "samples": re.compile(rf"{tag} samples bit=(?P<index>\d+) "
                              + field_pattern([f"s{cycle}" for cycle in range(1, SAMPLED + 1)])),
        "clock": re.compile(rf"{tag} clock cycle=(?P<index>\d+) " + field_pattern(CLOCK_NAMES)),
        "energy": re.compile(rf"{tag} energy run=(?P<index>\w+) " + field_pattern(ENERGY_NAMES)),
    }


def expected_lines(bits, runs):
    return {
        "samples": [str(bit) for bit in range(bits)],
        "clock": [str(cycle) for cycle in range(1, SAMPLED + 1)],
        "energy": list(runs),
    }


def tagged_results(text, tag, kinds, expected):
    """{kind: {index: {name: value}}} from ngspice's tagged result lines, by the pattern of
    each kind; every expected line once, every value a number."""
    if not text.strip():
        raise StudyError("ngspice printed nothing")
    found = {kind: {} for kind in kinds}
    for line_number, line in enumerate(text.splitlines(), 1):
        where = f"line {line_number}"
        stripped = line.strip()
        if stripped.startswith("meas ") and stripped.endswith("failed!"):
            raise StudyError(f"{where}: failed measure: {stripped}")
        if not stripped.startswith(tag + " "):
            continue

        kind = stripped[len(tag):].split()[0]
        match = kinds[kind].fullmatch(stripped) if kind in kinds else None
        if not match:
            raise StudyError(f"{where}: garbled result line {stripped!r}")
        index = match["index"]
        line_name = f"{kind} {index}".rstrip()
        if index not in expected[kind]:
            raise StudyError(f"{where}: {line_name} was not asked for")
        if index in found[kind]:
            raise StudyError(f"{where}: {line_name} reported twice")
        values = {name: number(value, name, where) for name, value in match.groupdict().items() if name != "index"}
        found[kind][index] = values

    missing = [f"{kind} {index}".rstrip() for kind, indices in expected.items()
               for index in indices if index not in found[kind]]
    if missing:
        shown = ", ".join(missing[:3])
        more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
        raise StudyError(f"missing result lines: {shown}{more}")
    return found


def parse_results(text, bits=BITS, runs=RUNS, tag=RESULT_TAG):
    """Samples, clock figures and supply currents from ngspice's standard output of one corner."""
    found = tagged_results(text, tag, patterns(tag), expected_lines(bits, runs))
    return Results(
        samples={int(bit): tuple(values[f"s{cycle}"] for cycle in range(1, SAMPLED + 1))
                 for bit, values in found["samples"].items()},
        clock={int(cycle): values for cycle, values in found["clock"].items()},
        energy=found["energy"],
    )


# figures

@dataclass(frozen=True)
class Figures:
    wrong: int
    samples: int
    cores_fj: float
    driver_fj: float
    tree_fj: float
    held_cores_fj: float
    held_driver_fj: float
    held_tree_fj: float
    tree_ps: float
    closed_50_ps: float
    closed_full_ps: float
    ckn_rise_ps: float
    ckn_fall_ps: float
    ckp_rise_ps: float
    ckp_fall_ps: float
    lag_rise_ps: float
    lag_fall_ps: float
    ckn_balance_pct: float
    ckp_balance_pct: float

    @property
    def bank_fj(self):
        return self.cores_fj + self.driver_fj

    @property
    def total_fj(self):
        return self.bank_fj + self.tree_fj

    @property
    def held_bank_fj(self):
        if self.held_cores_fj is None:
            return None
        return self.held_cores_fj + self.held_driver_fj

    @property
    def held_total_fj(self):
        if self.held_cores_fj is None:
            return None
        return self.held_bank_fj + self.held_tree_fj


def read_bit(voltage, vdd):
    """1 above VDD/2, 0 below, None (undecided) on it."""
    if voltage > vdd / 2:
        return 1
    if voltage < vdd / 2:
        return 0
    return None


def wrong_samples(samples, vdd):
    wrong = 0
    for bit, values in samples.items():
        for cycle, voltage in enumerate(values, 1):
            if read_bit(voltage, vdd) != expected_bit(bit, cycle):
                wrong += 1
    return wrong


def closing(cycle_values, stage):
    """CLK rising to the later of CKN and CKP, at 50 % or in full, for one cycle."""
    names = {"50": ("ckn_fall", "ckp_rise"), "full": ("ckn_low", "ckp_high")}[stage]
    return max(cycle_values[name] for name in names)


def worst(clock, pick):
    return max(pick(values) for values in clock.values())


def balance(rise, fall):
    """Rise and fall mismatch in %, the difference over the mean."""
    return abs(rise - fall) / (rise + fall) * 200


def cycle_balance(values, phase):
    """Mismatch of one phase's rise and fall within one cycle."""
    return balance(values[f"{phase}_rise_edge"], values[f"{phase}_fall_edge"])


def energy_fj(current, vdd):
    return -current * vdd * PERIOD_NS * 1e-9 * 1e15


def figures(results, vdd, where="results"):
    for cycle, values in results.clock.items():
        for name in CLOCK_NAMES:
            if name not in LAGS and values[name] <= 0:
                raise StudyError(f"{where}: {name} of cycle {cycle} is {values[name]:g} s, "
                                 "a delay or edge must be positive")
    for run, values in results.energy.items():
        for name, current in values.items():
            if current >= 0:
                raise StudyError(f"{where}: {name} with data {run} is {current:g} A, a supply must source current")

    def slowest(name):
        return worst(results.clock, lambda values: values[name]) * 1e12

    toggling, held = results.energy["toggling"], results.energy.get("held")
    return Figures(
        wrong=wrong_samples(results.samples, vdd),
        samples=sum(len(values) for values in results.samples.values()),
        cores_fj=energy_fj(toggling["i_bank"], vdd),
        driver_fj=energy_fj(toggling["i_driver"], vdd),
        tree_fj=energy_fj(toggling["i_tree"], vdd),
        held_cores_fj=energy_fj(held["i_bank"], vdd) if held else None,
        held_driver_fj=energy_fj(held["i_driver"], vdd) if held else None,
        held_tree_fj=energy_fj(held["i_tree"], vdd) if held else None,
        tree_ps=slowest("tree"),
        closed_50_ps=worst(results.clock, lambda values: closing(values, "50")) * 1e12,
        closed_full_ps=worst(results.clock, lambda values: closing(values, "full")) * 1e12,
        ckn_rise_ps=slowest("ckn_rise_edge"),
        ckn_fall_ps=slowest("ckn_fall_edge"),
        ckp_rise_ps=slowest("ckp_rise_edge"),
        ckp_fall_ps=slowest("ckp_fall_edge"),
        lag_rise_ps=slowest("lag_rise"),
        lag_fall_ps=slowest("lag_fall"),
        ckn_balance_pct=worst(results.clock, lambda values: cycle_balance(values, "ckn")),
        ckp_balance_pct=worst(results.clock, lambda values: cycle_balance(values, "ckp")),
    )


# running

@dataclass(frozen=True)
class Setup:
    bits: int = BITS
    spine_ff: float = 0.0
    extracted: bool = False


def run_corner(corner, folder, models, cells, setup=Setup()):
    deck = write_deck(corner, models, bits=setup.bits, spine_ff=setup.spine_ff)
    seconds = run_ngspice(deck, folder, f"{corner.name}: ", {"cells.spice": cells})

    try:
        results = parse_results((folder / "run.log").read_text(), setup.bits)
        result = figures(results, corner.vdd)
    except StudyError as error:
        raise StudyError(f"{corner.name}: {error}, see {folder / 'run.log'}") from None
    check_errors((folder / "errors.log").read_text(), corner.name)
    return result, seconds


def run_bench(out, jobs, models, cells, setup=Setup()):
    return run_corners(lambda name, corner: run_corner(corner, out / name, models, cells, setup), jobs, models)


def extracted_cells(folder=EXTRACTED):
    """The netlists that `signoff extract` wrote, core first."""
    texts = []
    for cell in ("swb_dice_1", "swb_ckdrv_1"):
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise StudyError(f"extracted netlist {path} not found; run signoff extract first")
        texts.append(path.read_text())
    return "\n".join(texts)


# report

ROWS = (
    ("wrong samples", lambda f: f"{f.wrong} of {f.samples}"),
    ("driver energy per cycle, data toggling (fJ)", lambda f: f"{f.driver_fj:.1f}"),
    ("bank energy per cycle, data toggling (fJ)", lambda f: f"{f.bank_fj:.1f}"),
    ("tree energy per cycle, data toggling (fJ)", lambda f: f"{f.tree_fj:.1f}"),
    ("total energy per cycle, data toggling (fJ)", lambda f: f"{f.total_fj:.1f}"),
    ("driver energy per cycle, data held (fJ)", lambda f: f"{f.held_driver_fj:.1f}"),
    ("bank energy per cycle, data held (fJ)", lambda f: f"{f.held_bank_fj:.1f}"),
    ("tree energy per cycle, data held (fJ)", lambda f: f"{f.held_tree_fj:.1f}"),
    ("total energy per cycle, data held (fJ)", lambda f: f"{f.held_total_fj:.1f}"),
    ("source to CLK rising, tree inverter (ps)", lambda f: f"{f.tree_ps:.1f}"),
    ("CLK rising to masters closed, 50 % (ps)", lambda f: f"{f.closed_50_ps:.1f}"),
    ("CLK rising to masters closed, in full (ps)", lambda f: f"{f.closed_full_ps:.1f}"),
    ("CKN rise, 10-90 (ps)", lambda f: f"{f.ckn_rise_ps:.1f}"),
    ("CKN fall, 10-90 (ps)", lambda f: f"{f.ckn_fall_ps:.1f}"),
    ("CKP rise, 10-90 (ps)", lambda f: f"{f.ckp_rise_ps:.1f}"),
    ("CKP fall, 10-90 (ps)", lambda f: f"{f.ckp_fall_ps:.1f}"),
    ("CKN balance, worst cycle (%)", lambda f: f"{f.ckn_balance_pct:.1f}"),
    ("CKP balance, worst cycle (%)", lambda f: f"{f.ckp_balance_pct:.1f}"),
    ("CKP after CKN at 50 %, CLK rising (ps)", lambda f: f"{f.lag_rise_ps:.1f}"),
    ("CKP after CKN at 50 %, CLK falling (ps)", lambda f: f"{f.lag_fall_ps:.1f}"),
)


def format_table(outcomes):
    names = list(outcomes)
    label_width = max(len(label) for label, _ in ROWS)
    lines = [" " * label_width + "".join(f"{name:>12}" for name in names)]
    for label, value in ROWS:
        lines.append(f"{label:<{label_width}}" + "".join(f"{value(outcomes[name][0]):>12}" for name in names))
    lines.append(f"{'ngspice run time (s)':<{label_width}}"
                 + "".join(f"{outcomes[name][1]:>12.0f}" for name in names))
    return "\n".join(lines)


def report(outcomes, command, setup=Setup(), wiring=None):
    tt, ss = CORNERS["tt"], CORNERS["ss"]
    start, stop = energy_window()
    if setup.extracted:
        netlists = ("Driver and cores are the netlists extracted by signoff, with their wiring "
                    "capacitance and junctions.")
    else:
        netlists = ("Every core and driver device has the drain and source junctions of the layout generator. "
                    "There is no wiring capacitance.")
    spine = (f"Each phase carries {setup.spine_ff:g} fF of spine wiring." if setup.spine_ff
             else "There is no spine wiring.")
    if wiring:
        netlists += (" The capacitors on the clock pins of one core add up to "
                     + " and ".join(f"{value:.2f} fF on {pin}" for pin, value in wiring.items()) + ".")
    cores = "one core" if setup.bits == 1 else f"{setup.bits} cores"
    lines = [
        f"swb_dice_1 bank: {cores} on one swb_ckdrv_1, {'extracted' if setup.extracted else 'schematic'}",
        f"command: {command}",
        "",
        f"Corners are tt ({tt.vdd:g} V, {tt.temp:g} C) and ss ({ss.vdd:g} V, {ss.temp:g} C), "
        f"at {1 / PERIOD_NS:g} GHz.",
        netlists,
        spine,
        f"The tree inverter (W_N = {TREE_N_WIDTH:g} um, hvt W_P = {TREE_P_WIDTH:g} um) has a supply of its own "
        "and no junctions.",
        f"Data changes {DATA_DELAY_NS:g} ns after each source edge that makes CLK rise. "
        f"Each Q has {Q_LOAD_FF:g} fF and is read {READ_AHEAD_NS * 1e3:g} ps before the next such edge, "
        f"{SAMPLED} cycles after {SETTLING} settling cycles.",
        f"Energies are averaged over {ENERGY_CYCLES} cycles ({start:g} to {stop:g} ns). "
        f"Held data stays at {HELD[:setup.bits]} (D0 first).",
        f"Clock figures are the worst of the {SAMPLED} sampled cycles.",
        "",
        format_table(outcomes),
    ]
    return "\n".join(lines)


# command line

def arguments(argv):
    parser = argparse.ArgumentParser(description="swb_dice_1 cores on one swb_ckdrv_1 at tt and ss.")
    parser.add_argument("--jobs", type=int, default=len(CORNERS), help="ngspice processes at once, one per corner")
    parser.add_argument("--cores", type=int, default=BITS, help=f"cores on the driver, 1 to {BITS}")
    parser.add_argument("--spine-ff", type=float, default=0.0, help="spine wiring on each phase")
    parser.add_argument("--extracted", action="store_true",
                        help="simulate the netlists of signoff extract instead of the schematics")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "dice_bank")
    return parser.parse_args(argv)


def main(argv=None):
    given = [sys.argv[0] if argv is None else "dice_bank.py"]
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    try:
        if options.jobs < 1:
            raise StudyError("--jobs must be at least 1")
        setup = Setup(options.cores, options.spine_ff, options.extracted)
        check_bits(setup.bits)
        jobs = min(options.jobs, len(CORNERS), os.cpu_count() or 1)
        models = kit_models()
        cells = extracted_cells() if setup.extracted else bank_cells()
        wiring = {pin: wiring_ff(cells, "swb_dice_1", pin) for pin in ("CKN", "CKP")} if setup.extracted else None
        outcomes = run_bench(options.out, jobs, models, cells, setup)
    except StudyError as error:
        print(f"dice_bank: error: {error}", file=sys.stderr)
        return 1

    text = report(outcomes, shlex.join([*given, *argv]), setup, wiring)
    (options.out / "report.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
