"""Reference tree, junctions and wiring readers of the benches and studies."""

import re

from swathbank import rules
from swathbank.spice import (  # noqa: F401
    CORNERS, NUMBER, Corner, StudyError, check_errors, environment, kit_models, number,
    run_corners, run_ngspice,
)

# reference tree inverter of the plan's bench
TREE_N_WIDTH = 1.0
TREE_P_WIDTH = 2.0


def junctions(width):
    """Drain and source area and perimeter of one finger, half a shared column each."""
    column = rules.GATE_PITCH - rules.GATE_LENGTH
    return column / 2 * width, column + width


# extracted netlists

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def wiring_ff(text, subcircuit, net):
    """Sum in fF of the capacitors of one subcircuit that touch a net, coupling counted once."""
    inside = False
    seen = False
    total = 0.0
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == subcircuit
            seen |= inside
            if inside and net not in words[2:]:
                raise StudyError(f"{subcircuit} has no port {net}")
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(words) < 4:
            raise StudyError(f"line {line_number}: cannot read capacitor {line.strip()!r}")
        match = re.fullmatch(rf"({NUMBER})([fpna]?)[fF]?", words[3])
        if not match:
            raise StudyError(f"line {line_number}: capacitor value {words[3]!r} is not a number")
        if net in words[1:3]:
            total += float(match[1]) * SCALE[match[2]] * 1e15
    if not seen:
        raise StudyError(f"no subcircuit {subcircuit}")
    return total
