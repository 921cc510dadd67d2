"""Our core and driver beside the kit's dfxtp_1, read from the Liberty files at their first table entries."""

import argparse
import os
import sys
from pathlib import Path

from swathbank.liberty.reader import parse, table, timing
from swathbank.spice import StudyError

KIT_CELL = "sky130_fd_sc_hd__dfxtp_1"
KIT_NAMES = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}

# both libraries index their first entry at a 10 ps input transition and a 0.5 fF load,
# and their constraint tables at 10 ps on both pins
FIRST = (0, 0)


def kit_library(corner):
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"sky130_fd_sc_hd__{KIT_NAMES[corner]}.lib"


def first(group, kind):
    return table(group.one(kind))[FIRST[0]][FIRST[1]]


def flop_figures(cell, clock):
    """ps and fF of one flip-flop with clock pin `clock`."""
    delay = timing(cell, "Q", clock, "rising_edge")
    setup = timing(cell, "D", clock, "setup_rising")
    hold = timing(cell, "D", clock, "hold_rising")
    return {
        "clock to Q, Q rising (ps)": first(delay, "cell_rise") * 1e3,
        "clock to Q, Q falling (ps)": first(delay, "cell_fall") * 1e3,
        "setup, D rising (ps)": first(setup, "rise_constraint") * 1e3,
        "setup, D falling (ps)": first(setup, "fall_constraint") * 1e3,
        "hold, D rising (ps)": first(hold, "rise_constraint") * 1e3,
        "hold, D falling (ps)": first(hold, "fall_constraint") * 1e3,
        "D capacitance (fF)": float(cell.one("pin", "D").value("capacitance")) * 1e3,
        "Q max_capacitance (fF)": float(cell.one("pin", "Q").value("max_capacitance")) * 1e3,
        "leakage, mean of states (pW)": float(cell.value("cell_leakage_power")) * 1e3,
    }


def compare(ours, kit):
    core = ours.one("cell", "swb_dice_1")
    driver = ours.one("cell", "swb_ckdrv_1")
    flop = kit.one("cell", KIT_CELL)
    rows = []
    for (name, value), kit_value in zip(flop_figures(core, "CKP").items(), flop_figures(flop, "CLK").values()):
        rows.append((name, value, kit_value))

    def capacitance(cell, pin):
        return float(cell.one("pin", pin).value("capacitance")) * 1e3

    rows.append(("clock pins of one flop (fF)", capacitance(core, "CKP") + capacitance(core, "CKN"),
                 capacitance(flop, "CLK")))
    rows.append(("CLK of six bits (fF)", capacitance(driver, "CLK"), 6 * capacitance(flop, "CLK")))
    return rows


def report(corner, rows):
    lines = [f".. list-table:: {corner}", "   :header-rows: 1", "", "   * - Figure", "     - swb_dice_1",
             f"     - {KIT_CELL}"]
    for name, value, kit_value in rows:
        lines += [f"   * - {name}", f"     - {value:.1f}", f"     - {kit_value:.1f}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--lib", default="lib", help="folder of our Liberty files")
    arguments = parser.parse_args(argv)
    try:
        for corner, name in KIT_NAMES.items():
            ours = parse((Path(arguments.lib) / f"swathbank__{name}.lib").read_text())
            kit = parse(kit_library(corner).read_text())
            print(report(corner, compare(ours, kit)))
            print()
    except (StudyError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
