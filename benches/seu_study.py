"""Critical charges: the kit's dfxtp_1 at its storage nodes, and the DICE core under a
strike on both master writers at once (review R17), at tt, by bisection in ngspice."""

import argparse
import os
import re
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import seu  # noqa: E402
from swathbank.spice import NUMBER, StudyError, check_errors, kit_models, run_ngspice  # noqa: E402

EXTRACTED_CORE = ROOT / "build" / "extracted" / "swb_dice_1.spice"
KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"
VDD = 1.8

# dfxtp_1's latch nodes as the kit's netlist names them: the master's input and output,
# then the slave's. The copy renames them, since ngspice's control language reads '#'
# as a branch.
KIT_NODES = {"a_466_413#": "master", "a_634_159#": "master", "a_891_413#": "slave", "a_1059_315#": "slave"}

# The bisection halves the charge between zero and the top this many times, and a
# target that keeps its bit at the top is reported as over it.
TOP_FC = 1000.0
STEPS = 12


def kit_netlist():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def plain(node):
    return node.replace("#", "_h")


def kit_subcircuit(text):
    """dfxtp_1 from the kit's netlist, its nodes renamed without '#'."""
    match = re.search(rf"^\.subckt {KIT_CELL} .*?^\.ends", text, re.M | re.S)
    if not match:
        raise StudyError(f"the kit's netlist has no subcircuit {KIT_CELL}")
    return plain(match.group(0)) + "\n"


@dataclass(frozen=True)
class Target:
    """Nodes struck together with the same charge, each away from the value it holds."""
    label: str
    nodes: tuple
    latch: str
    timing: str


def targets():
    kit = [Target(f"dfxtp_1 {node}", (plain(node),), latch, "opaque") for node, latch in KIT_NODES.items()]
    return kit + [Target("swb_dice_1 wmb and wmd", ("wmb", "wmd"), "master", "closing")]


def deck(header, kit, core, runs, top=TOP_FC, steps=STEPS):
    """One process; each run probes the held values and then bisects the charge."""
    kit_nodes = [plain(node) for node in KIT_NODES]
    parameters = ["bit=0", "third=1", "t_strike=3.5n"]
    parameters += [f"{side}_{node}=0" for node in kit_nodes + list(seu.STORAGE + seu.WRITERS)
                   for side in ("down", "up")]
    lines = [
        "critical charges of dfxtp_1 and of the DICE core's master writer pair",
        f".include {header}", f".include {kit}", f".include {core}",
        ".param " + " ".join(parameters),
        "vpwr vpwr 0 {vdd}",
        "vd d 0 {vdd*bit}",
        *seu.clock_sources(),
        f"xkit ckp d 0 0 vpwr vpwr qkit {KIT_CELL}",
        "xdut d ckn ckp q vpwr 0 swb_dice_1",
        "ckit qkit 0 2f",
        "cq q 0 2f",
        ".csparam vmid = {vdd*0.5}",
        ".control",
        "set num_threads=1",
        "* kept in the const plot across destroy all",
        "let held0k = 0",
        "let held1k = 0",
        "let keptk = 0",
        "let amp = 0",
    ]
    for index, (target, bit) in enumerate(runs):
        strike_ns = seu.strike_time_ns(target.latch, target.timing)
        read_ns = strike_ns + seu.READ_AFTER_NS
        instance = "xkit" if target.label.startswith("dfxtp_1") else "xdut"
        output = "qkit" if instance == "xkit" else "q"
        amplitude = seu.peak_a(1.0)
        lines += [
            f"* run {index}: {target.label}, bit {bit}",
            *(f"alterparam {side}_{node}=0" for node in kit_nodes + list(seu.STORAGE + seu.WRITERS)
              for side in ("down", "up")),
            f"alterparam bit={bit}",
            f"alterparam third={1 if target.latch == 'master' else 0}",
            f"alterparam t_strike={strike_ns:g}n",
            "reset",
            f"tran {seu.TRAN_STEP_PS:g}p {read_ns + 0.02:g}n",
            *(f"meas tran held{n} find v({instance}.{node}) at={strike_ns - 0.001:g}n"
              for n, node in enumerate(target.nodes)),
            f"meas tran q_kept find v({output}) at={read_ns:g}n",
            *(f"let held{n}k = held{n}" for n in range(len(target.nodes))),
            "let keptk = q_kept",
            "destroy all",
            "let low = 0",
            f"let high = {top:g}",
            "let try = high",
            "let step = 0",
            f"while step <= {steps}",
            f"  let amp = try * {amplitude:.6g}",
            *(line for n, node in enumerate(target.nodes) for line in (
                f"  if held{n}k > vmid",
                f"    alterparam down_{node}=$&amp",
                "  else",
                f"    alterparam up_{node}=$&amp",
                "  end")),
            "  reset",
            f"  tran {seu.TRAN_STEP_PS:g}p {read_ns + 0.02:g}n",
            f"  meas tran q_read find v({output}) at={read_ns:g}n",
            f"  echo @ step {index} $&step $&try $&keptk $&q_read",
            "  if abs(q_read - keptk) > vmid",
            "    let high = try",
            "  else",
            "    let low = try",
            "  end",
            "  destroy all",
            "  if step = 0 & low > 0",
            "    break",
            "  end",
            "  let try = (low + high) / 2",
            "  let step = step + 1",
            "end",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def runs():
    return [(target, bit) for target in targets() for bit in (0, 1)]


def critical_charge(steps, where, top=TOP_FC, count=STEPS):
    """The least charge that flipped Q, after checking that the steps follow the bisection;
    None where the top did not flip it."""
    if not steps:
        raise StudyError(f"{where}: no bisection steps")
    low, high, trial = 0.0, top, top
    flipped_at = []
    for number, (step, charge, kept, read) in enumerate(steps):
        if step != number:
            raise StudyError(f"{where}: step {step} where {number} was due")
        if abs(charge - trial) > 1e-6 * top:
            raise StudyError(f"{where}: step {step} tried {charge:g} fC, the bisection was due at {trial:g} fC")
        if abs(read - VDD / 2) < 0.1 * VDD:
            raise StudyError(f"{where}: Q is {read:g} V at step {step}, too near VDD/2 to tell")
        flipped = abs(read - kept) > VDD / 2
        if flipped:
            high = charge
            flipped_at.append(charge)
        else:
            low = charge
        if number == 0 and not flipped:
            if len(steps) != 1:
                raise StudyError(f"{where}: the bisection went on after the top kept the bit")
            return None
        trial = (low + high) / 2
    if len(steps) != count + 1:
        raise StudyError(f"{where}: {len(steps)} steps, not {count + 1}")
    return min(flipped_at)


def read_charges(text, planned, top=TOP_FC, steps=STEPS):
    check_errors(text, "seu study")
    found = {index: [] for index in range(len(planned))}
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "@":
            if line.strip().startswith("meas") and line.strip().endswith("failed!"):
                raise StudyError(f"line {line_number}: failed measure: {line.strip()}")
            continue
        if len(words) != 7 or words[1] != "step" or not all(re.fullmatch(NUMBER, word) for word in words[2:]):
            raise StudyError(f"line {line_number}: garbled step line {line.strip()!r}")
        index = int(float(words[2]))
        if index not in found:
            raise StudyError(f"line {line_number}: run {index} was not planned")
        found[index].append((int(float(words[3])), float(words[4]), float(words[5]), float(words[6])))
    return {index: critical_charge(found[index], f"{planned[index][0].label}, bit {planned[index][1]}", top, steps)
            for index in found}


def report(planned, charges, command):
    lines = [
        "Critical charges at tt (1.8 V, 25 C)",
        f"command: {command}",
        "",
        f"A double-exponential current ({seu.RISE_PS:g} ps rise, {seu.FALL_PS:g} ps fall) strikes each target away "
        "from the value it holds; the clock is held with the struck latch opaque and Q is read "
        f"{seu.READ_AFTER_NS:g} ns after the strike. The charge is halved {STEPS} times below {TOP_FC:g} fC.",
        "",
        f"{'target':<30} {'bit 0 (fC)':>12} {'bit 1 (fC)':>12}",
    ]
    by_target = {}
    for (target, bit), charge in zip(planned, charges.values()):
        by_target.setdefault(target.label, {})[bit] = charge
    for label, values in by_target.items():
        cells = [f"over {TOP_FC:g}" if values[bit] is None else f"{values[bit]:.1f}" for bit in (0, 1)]
        lines.append(f"{label:<30} {cells[0]:>12} {cells[1]:>12}")
    return "\n".join(lines)


def run(planned, core, out, top=TOP_FC, steps=STEPS):
    """Both netlists with their strike sources, one ngspice process, and its charges."""
    core = Path(core)
    if not core.is_file():
        raise StudyError(f"extracted netlist {core} not found; run signoff extract first")
    kit = seu.strike_netlist(kit_subcircuit(kit_netlist().read_text()), KIT_CELL,
                             tuple(plain(node) for node in KIT_NODES))
    struck = seu.strike_netlist(core.read_text())
    out.mkdir(parents=True, exist_ok=True)
    header = out / "header.spice"
    header.write_text(f"* tt\n.lib {kit_models()} tt\n.temp 25\n.param vdd={VDD:g}\n")
    run_ngspice(deck(header.resolve(), "kit.spice", "core.spice", planned, top, steps), out / "run", "seu study: ",
                {"kit.spice": kit, "core.spice": struck})
    return read_charges((out / "run" / "run.log").read_text(), planned, top, steps)


def main(argv=None):
    given = [sys.argv[0] if argv is None else "seu_study.py"]
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Critical charges of dfxtp_1 and of the DICE writer pair at tt.")
    parser.add_argument("--core", type=Path, default=EXTRACTED_CORE)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "study" / "seu")
    options = parser.parse_args(argv)
    try:
        planned = runs()
        charges = run(planned, options.core, options.out)
    except (StudyError, OSError) as error:
        print(f"seu_study: error: {error}", file=sys.stderr)
        return 1
    text = report(planned, charges, shlex.join([*given, *argv]))
    (options.out / "report.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
