"""Reference tree, junctions and wiring readers of the benches and studies."""

import os
import sys
from pathlib import Path
from typing import NamedTuple

from swathbank import rules
from swathbank.spice import (  # noqa: F401
    CORNERS, NUMBER, Corner, StudyError, check_errors, environment, kit_models, number,
    run_corners, run_ngspice, run_pool,
)
from swathbank.wiring import net_sums, read_cell

# reference tree inverter of the plan's bench
TREE_N_WIDTH = 1.0
TREE_P_WIDTH = 2.0


def junctions(width):
    """Drain and source area and perimeter of one finger, half a shared column each."""
    column = rules.GATE_PITCH - rules.GATE_LENGTH
    return column / 2 * width, column + width


# extracted netlists

def wiring_ff(text, subcircuit, net):
    """Sum in fF of the capacitors of one subcircuit that touch a port, coupling counted once."""
    cell = read_cell(text, subcircuit)
    if net not in cell.ports:
        raise StudyError(f"{subcircuit} has no port {net}")
    return net_sums(cell)[net]


# signoff's command benches

class SignoffRun(NamedTuple):
    corner: str
    vdd: float
    header: Path
    netlist: Path
    folder: Path


def signoff_environment(bench):
    """The corner, supply and files that signoff gives a command bench, or None with the
    reason printed where any is missing."""
    try:
        return SignoffRun(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                          *(Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")))
    except (KeyError, ValueError) as error:
        print(f"{bench}: signoff's environment is incomplete: {error}", file=sys.stderr)
        return None


def published_library(corner):
    """The committed Liberty of a corner of the specification."""
    from swathbank.liberty import characterise

    if corner not in characterise.CORNERS:
        raise StudyError(f"no Liberty for corner {corner!r}")
    return Path(__file__).resolve().parents[1] / "lib" / f"swathbank__{characterise.CORNERS[corner][3]}.lib"
