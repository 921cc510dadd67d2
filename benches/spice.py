"""Reference tree, junctions and wiring readers of the benches and studies."""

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
