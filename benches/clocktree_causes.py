"""Where the Q skew of the extracted swb_bank6 comes from: the skew with each core's coupling
to CKN and CKP cut back to the lone core's, and then with no coupling between cores."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import clocktree  # noqa: E402
from swathbank.spice import CORNERS, StudyError, check_errors, kit_models, run_ngspice  # noqa: E402
from swathbank.spice import number as spice_number  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
CLOCKS = {"ckn": "CKN", "ckp": "CKP"}

# couplings below this are left out of the listing, though every one is trimmed
LISTED_FF = 0.03


def joined(text):
    """The netlist's lines with continuations joined, as capacitors() numbers them."""
    return re.sub(r"\n\+", " ", text).splitlines()


def capacitors(text, cell):
    lines = joined(text)
    inside = False
    found = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "cC":
            if len(words) != 4:
                raise StudyError(f"line {number}: cannot read capacitor {line.strip()!r}")
            found.append((number, words[1], words[2], spice_number(words[3], words[0], f"line {number}") * 1e15))
    if not found:
        raise StudyError(f"no capacitors in subcircuit {cell}")
    return found


def core_net(net, bit):
    """The lone core's name of a bank net that belongs to core `bit`, or None."""
    if net == f"D{bit}":
        return "D"
    if net == f"Q{bit}":
        return "Q"
    prefix = f"xbit{bit}_"
    return net[len(prefix):] if net.startswith(prefix) else None


def lone_coupling(core_text):
    """fF between each net of the lone core and CKN or CKP."""
    found = defaultdict(float)
    for _, first, second, value in capacitors(core_text, "swb_dice_1"):
        for net, other in ((first, second), (second, first)):
            if other in CLOCKS.values() and net not in CLOCKS.values():
                found[net, other] += value
    return found


def excess(bank_text, core_text):
    """{(bit, net, clock): (bank fF, lone core fF)} for every core net coupled to a clock net."""
    lone = lone_coupling(core_text)
    bank = defaultdict(float)
    for _, first, second, value in capacitors(bank_text, "swb_bank6"):
        for net, other in ((first, second), (second, first)):
            if other not in CLOCKS:
                continue
            for bit in range(clocktree.BITS):
                name = core_net(net, bit)
                if name is not None:
                    bank[bit, name, other] += value
    return {key: (value, lone.get((key[1], CLOCKS[key[2]]), 0.0)) for key, value in bank.items()}


def trimmed(bank_text, core_text):
    """The bank with each core's coupling to CKN and CKP scaled down to the lone core's."""
    scale = {key: lone / value for key, (value, lone) in excess(bank_text, core_text).items() if value > lone}
    lines = joined(bank_text)
    for number, first, second, value in capacitors(bank_text, "swb_bank6"):
        for net, other in ((first, second), (second, first)):
            if other not in CLOCKS:
                continue
            for bit in range(clocktree.BITS):
                name = core_net(net, bit)
                if name is not None and (bit, name, other) in scale:
                    words = lines[number - 1].split()
                    words[3] = f"{value * scale[bit, name, other] * 1e-15:.6g}"
                    lines[number - 1] = " ".join(words)
    return "\n".join(lines) + "\n"


def owner(net):
    return next((bit for bit in range(clocktree.BITS) if core_net(net, bit) is not None), None)


def apart(bank_text):
    """The bank with each capacitor between two cores' nets split into one to VGND on each side."""
    lines = joined(bank_text)
    for number, first, second, value in capacitors(bank_text, "swb_bank6"):
        if owner(first) is None or owner(second) is None or owner(first) == owner(second):
            continue
        name = lines[number - 1].split()[0]
        lines[number - 1] = (f"{name} {first} VGND {value * 1e-15:.6g}\n"
                             f"{name}_apart {second} VGND {value * 1e-15:.6g}")
    return "\n".join(lines) + "\n"


def run(name, corner, netlist, folder):
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {name}\n.lib {kit_models()} {corner.name}\n"
                      f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")
    (folder / "bank.spice").write_text(netlist)
    probes = clocktree.c_only_probes()
    run_ngspice(clocktree.deck(header.resolve(), (folder / "bank.spice").resolve(), probes, hold=False),
                folder / "run", f"{name} {corner.name}: ")
    check_errors((folder / "run" / "errors.log").read_text(), corner.name)
    text = (folder / "run" / "run.log").read_text()
    return clocktree.figures(clocktree.read_results(text, clocktree.result_names(probes, hold=False)),
                             corner.vdd, hold=False)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlists", type=Path, default=EXTRACTED)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "clocktree_causes")
    options = parser.parse_args(argv)
    try:
        paths = [options.netlists / f"{cell}.spice" for cell in ("swb_bank6", "swb_dice_1")]
        for path in paths:
            if not path.is_file():
                raise StudyError(f"{path} not found; run make extract first")
        bank_text, core_text = (path.read_text() for path in paths)

        print("Coupling of each core's nets to CKN and CKP, bank against lone core (fF)")
        for (bit, net, clock), (value, lone) in sorted(excess(bank_text, core_text).items()):
            if value - lone > LISTED_FF:
                print(f"  bit {bit} {net:4s} to {clock}: {value:.3f} against {lone:.3f}")

        lone = trimmed(bank_text, core_text)
        variants = {"as extracted": bank_text, "lone core's clock coupling": lone,
                    "and no core to core coupling": apart(lone)}
        rows = {}
        for corner in CORNERS.values():
            for index, (name, netlist) in enumerate(variants.items()):
                rows[name, corner.name] = run(name, corner, netlist, options.out / f"{corner.name}_{index}")
    except StudyError as error:
        print(f"clocktree_causes: {error}", file=sys.stderr)
        return 1

    print()
    bits = "".join(f"{'Q' + str(bit):>9}" for bit in range(clocktree.BITS))
    print(f"{'CLK to Q (ps)':<44}{bits}{'spread':>9}")
    for (name, corner), found in rows.items():
        for sense in clocktree.Q_EDGES:
            delays = "".join(f"{found[f'q{bit}_{sense}_ps']:9.1f}" for bit in range(clocktree.BITS))
            label = f"{corner} {sense}, {name}"
            print(f"{label:<44}{delays}{found[f'q_{sense}_spread_ps']:9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
