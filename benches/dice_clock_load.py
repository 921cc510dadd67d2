"""Gate load of one swb_dice_1 core on CKN and CKP at tt, from the charge of ideal clock ramps."""

import argparse
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.spice import (  # noqa: E402
    CORNERS, StudyError, check_errors, kit_models, number, run_ngspice,
)
from benches.dice_bank import CORE, Q_LOAD_FF, core_netlist, read_bit, read_subcircuit  # noqa: E402
from swathbank import rules  # noqa: E402

CORNER = CORNERS["tt"]
PINS = ("CKN", "CKP")
DATA = ("0", "1")

# clock schedule, CKN high (master transparent) from the start
PERIOD_NS = 2.0
EDGE_PS = 50.0
FIRST_EDGE_NS = 1.0
STOP_NS = 5.0
READ_NS = STOP_NS - 0.1

# The first cycle writes the master and then the slave, so only the second cycle's
# edges are measured. Each window runs until the nodes that the edge kicked have
# settled, well before the next edge.
BEFORE_NS = 0.1
AFTER_NS = 0.8
CAPTURE_NS = FIRST_EDGE_NS + PERIOD_NS
RELEASE_NS = CAPTURE_NS + PERIOD_NS / 2

# measure name: pin, direction, edge start (ns)
MEASURES = {
    "ckn_fall": ("CKN", "fall", CAPTURE_NS),
    "ckp_rise": ("CKP", "rise", CAPTURE_NS),
    "ckn_rise": ("CKN", "rise", RELEASE_NS),
    "ckp_fall": ("CKP", "fall", RELEASE_NS),
}

FIELDS = (*MEASURES, "q_read")

RESULT_TAG = "dice_clock_load"

# Gate oxide of the two kit devices at W = 0.42 um and L = 0.15 um, from the model bins
# nshort_model.48 and phighvt_model.48 in continuous/models_fet.spice of the combined
# models. The overlap is cgso + cgdo, divided there by sw_func_tox_lv_ratio, which is
# 1 at tt.
EPSILON_0 = 8.8541878e-12
EPSROX = 3.9


@dataclass(frozen=True)
class Oxide:
    card: str
    toxe: float
    overlap: float

    @property
    def cox(self):
        """F/m2"""
        return EPSROX * EPSILON_0 / self.toxe


OXIDE = {
    rules.NFET: Oxide("nshort_model.48", 4.148e-9, 2 * 2.449068e-10),
    rules.PFET: Oxide("phighvt_model.48", 4.23e-9, 2 * 5.93202e-11),
}
KIND = {rules.NFET: "nfet", rules.PFET: "hvt pfet"}


# deck writer

def clock_source(name, node, starts_high):
    high, low = ("{vdd}", "0") if starts_high else ("0", "{vdd}")
    width = PERIOD_NS / 2 - EDGE_PS * 1e-3
    return (f"{name} {node} 0 pulse({high} {low} {FIRST_EDGE_NS:g}n {EDGE_PS:g}p {EDGE_PS:g}p "
            f"{width:g}n {PERIOD_NS:g}n)")


def window(start_ns):
    return f"from={start_ns - BEFORE_NS:g}n to={start_ns + AFTER_NS:g}n"


def write_deck(models, cells="cells.spice"):
    lines = [
        f"swb_dice_1 clock load at {CORNER.name}, schematic with layout junctions",
        "",
        f".lib {models} {CORNER.name}",
        f".temp {CORNER.temp:g}",
        f".param vdd={CORNER.vdd:g}",
        ".param data=0",
        f".include {cells}",
        "",
        "* supply and data",
        "vpwr vpwr 0 {vdd}",
        "vd d 0 {vdd*data}",
        "",
        "* CKN and CKP as ideal complements",
        clock_source("vckn", "ckn", True),
        clock_source("vckp", "ckp", False),
        "",
        "xcore d ckn ckp q vpwr 0 swb_dice_1",
        f"cq q 0 {Q_LOAD_FF:g}f",
        "",
        f".tran 1p {STOP_NS:g}n",
        "",
        ".control",
        "set num_threads=1",
    ]
    for value in DATA:
        lines += [
            f"alterparam data={value}",
            "reset",
            "save q vckn#branch vckp#branch",
            "run",
            *(f"meas tran {name} integ i(v{pin.lower()}) {window(start)}"
              for name, (pin, _, start) in MEASURES.items()),
            f"meas tran q_read find v(q) at={READ_NS:g}n",
            f'echo "{RESULT_TAG} data={value} ' + " ".join(f"{name}=$&{name}" for name in FIELDS) + '"',
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# parsing

PATTERN = re.compile(rf"{RESULT_TAG} data=(?P<data>\S+) " + " ".join(rf"{name}=(?P<{name}>\S*)" for name in FIELDS))


def parse_results(text):
    """Integrated source currents (C) and Q (V) by data state, from ngspice's standard output."""
    if not text.strip():
        raise StudyError("ngspice printed nothing")
    found = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        where = f"line {line_number}"
        stripped = line.strip()
        if stripped.startswith("meas ") and stripped.endswith("failed!"):
            raise StudyError(f"{where}: failed measure: {stripped}")
        if not stripped.startswith(RESULT_TAG + " "):
            continue

        match = PATTERN.fullmatch(stripped)
        if not match:
            raise StudyError(f"{where}: garbled result line {stripped!r}")
        data = match["data"]
        if data not in DATA:
            raise StudyError(f"{where}: data={data} was not asked for")
        if data in found:
            raise StudyError(f"{where}: data={data} reported twice")
        found[data] = {name: number(match[name], name, where) for name in FIELDS}

    missing = [f"data={value}" for value in DATA if value not in found]
    if missing:
        raise StudyError(f"missing result lines: {', '.join(missing)}")
    return found


def loads(results, vdd):
    """Charge over one full swing divided by VDD, in fF, {data: {(pin, direction): value}}."""
    table = {}
    for data, values in results.items():
        # the load depends on the stored bit, so a core that missed D was measured in the wrong state
        if read_bit(values["q_read"], vdd) != int(data):
            raise StudyError(f"data={data}: Q is {values['q_read']:g} V at {READ_NS:g} ns, the core did not capture D")
        table[data] = {}
        for name, (pin, direction, _) in MEASURES.items():
            # ngspice counts source current into the positive node, so a rising pin draws a negative integral
            charge = -values[name] if direction == "rise" else values[name]
            if charge <= 0:
                raise StudyError(f"data={data}: {pin} {direction} moved {charge:g} C, "
                                 "a pin driven through a full swing must take charge from its source")
            table[data][pin, direction] = charge / vdd * 1e15
    return table


def larger(table):
    """The larger of the rising and falling load per pin, over both data states."""
    return {pin: max(row[pin, direction] for row in table.values() for direction in ("rise", "fall"))
            for pin in PINS}


# hand estimate

# Every clocked device conducts between a written node (b or d) and its writer or keeper
# stack, and all of these sit at one level while D is held. A channel forms only under
# the gates whose device passes that level in full, the nfets while b and d are low (D
# at 1) and the pfets while they are high, and the other gates see their overlap alone.
CHANNEL = {"0": rules.PFET, "1": rules.NFET}


@dataclass(frozen=True)
class Estimate:
    gates: dict
    overlap_ff: float
    channel_ff: dict

    def held(self, data):
        return self.overlap_ff + self.channel_ff[CHANNEL[data]]

    @property
    def every_channel(self):
        return self.overlap_ff + sum(self.channel_ff.values())


def hand_estimate(path=CORE):
    """Clocked gates per pin by kind, their overlap and their W L Cox by model, in fF."""
    core = read_subcircuit(path)
    estimates = {}
    for pin in PINS:
        gates = {KIND[model]: 0 for model in OXIDE}
        overlap = 0.0
        channel = {model: 0.0 for model in OXIDE}
        for device in core.devices:
            if pin in (device.drain, device.source, device.body):
                raise StudyError(f"{path}: {device.name} has {pin} on a diffusion or body, not only its gate")
            if device.gate != pin:
                continue
            if device.model not in OXIDE:
                raise StudyError(f"{path}: {device.name} is a {device.model}, which has no oxide entry")
            where = f"{path} {device.name}"
            width = number(device.parameter("w", str(path)), "w", where) * 1e-6
            length = number(device.parameter("l", str(path)), "l", where) * 1e-6
            oxide = OXIDE[device.model]
            gates[KIND[device.model]] += 1
            overlap += width * oxide.overlap * 1e15
            channel[device.model] += width * length * oxide.cox * 1e15
        if not any(gates.values()):
            raise StudyError(f"{path}: no gate on {pin}")
        estimates[pin] = Estimate(gates, overlap, channel)
    return estimates


def gate_capacitance(model, width_um, length_um):
    """One gate with its channel formed, in fF."""
    oxide = OXIDE[model]
    width, length = width_um * 1e-6, length_um * 1e-6
    return (width * length * oxide.cox + width * oxide.overlap) * 1e15


# running

def measure(folder, models, cells):
    """Loads in fF from one ngspice run of both data states."""
    if not Path(models).is_file():
        raise StudyError(f"model library {models} not found, check PDK_ROOT")
    seconds = run_ngspice(write_deck(models), folder, "", {"cells.spice": cells})

    try:
        table = loads(parse_results((folder / "run.log").read_text()), CORNER.vdd)
    except StudyError as error:
        raise StudyError(f"{error}, see {folder / 'run.log'}") from None
    check_errors((folder / "errors.log").read_text(), CORNER.name)
    return table, seconds


# report

def held_load(table, data, pin):
    return max(table[data][pin, direction] for direction in ("rise", "fall"))


def outside(table, estimates, factor):
    """Pins and data states whose load is not within factor of the hand estimate."""
    misses = []
    for data in DATA:
        for pin in PINS:
            ratio = held_load(table, data, pin) / estimates[pin].held(data)
            if not 1 / factor <= ratio <= factor:
                misses.append(f"{pin} at D = {data} (ratio {ratio:.2f})")
    return misses


def report(table, estimates, command):
    measured = larger(table)
    lines = [
        f"swb_dice_1 clock load: one core, schematic with layout junctions, "
        f"{CORNER.name} ({CORNER.vdd:.2f} V, {CORNER.temp:g} C)",
        f"command: {command}",
        "",
        f"CKN and CKP are ideal complements with {EDGE_PS:g} ps ramps and D is held. Each load is the clock "
        f"source's charge from {BEFORE_NS:g} ns before to {AFTER_NS:g} ns after an edge of the second cycle, "
        "divided by VDD.",
        "",
        f"{'D':<4}{'pin':<6}{'rising (fF)':>13}{'falling (fF)':>14}{'hand (fF)':>11}{'ratio':>8}",
    ]
    for data in DATA:
        for pin in PINS:
            row, estimate = table[data], estimates[pin].held(data)
            lines.append(f"{data:<4}{pin:<6}{row[pin, 'rise']:>13.2f}{row[pin, 'fall']:>14.2f}{estimate:>11.2f}"
                         f"{held_load(table, data, pin) / estimate:>8.2f}")

    lines += ["", f"{'pin':<6}{'gates':<22}{'load (fF)':>11}{'hand, held (fF)':>17}{'every channel (fF)':>20}"]
    for pin in PINS:
        estimate = estimates[pin]
        gates = ", ".join(f"{count} {kind}" for kind, count in estimate.gates.items())
        held = max(estimate.held(data) for data in DATA)
        lines.append(f"{pin:<6}{gates:<22}{measured[pin]:>11.2f}{held:>17.2f}{estimate.every_channel:>20.2f}")

    lines += [
        "",
        "Hand estimate per gate: W (cgso + cgdo), plus W L Cox with Cox = 3.9 eps0 / toxe where the channel forms.",
        "Held D forms the channels of the nfets at D = 1 and of the pfets at D = 0.",
    ]
    for model, oxide in OXIDE.items():
        lines.append(f"  {KIND[model]}: {oxide.card}, toxe {oxide.toxe * 1e9:g} nm, Cox {oxide.cox * 1e3:.3f} fF/um2, "
                     f"cgso + cgdo {oxide.overlap * 1e9:.3f} fF/um, "
                     f"{gate_capacitance(model, 0.42, rules.GATE_LENGTH):.3f} fF at W = 0.42 um with its channel")
    return "\n".join(lines)


# command line

def arguments(argv):
    parser = argparse.ArgumentParser(description="Gate load of one swb_dice_1 core on CKN and CKP at tt.")
    parser.add_argument("--netlist", type=Path, default=CORE, help="core schematic")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "dice_clock_load")
    parser.add_argument("--factor", type=float, default=1.5,
                        help="largest ratio allowed between the measured load and the hand estimate")
    return parser.parse_args(argv)


def main(argv=None):
    given = [sys.argv[0] if argv is None else "dice_clock_load.py"]
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    try:
        if options.factor < 1:
            raise StudyError("--factor must be at least 1")
        estimates = hand_estimate(options.netlist)
        cells = core_netlist(options.netlist)
        models = kit_models()
        table, seconds = measure(options.out, models, cells)
    except StudyError as error:
        print(f"dice_clock_load: error: {error}", file=sys.stderr)
        return 1

    text = report(table, estimates, shlex.join([*given, *argv]))
    text += f"\n\nngspice run time: {seconds:.0f} s"
    (options.out / "report.txt").write_text(text + "\n")
    print(text)

    misses = outside(table, estimates, options.factor)
    if misses:
        print(f"dice_clock_load: error: {', '.join(misses)} outside a factor of {options.factor:g} "
              "of the hand estimate", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
