"""The core's wiring capacitance on signoff's extracted netlist, for the rows of review R18."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from swathbank import wiring  # noqa: E402
from swathbank.spice import StudyError  # noqa: E402


def figure_lines(report):
    lines = [f"{net}_ff = {report.net_ff(net):.4f}" for net in (*wiring.STORAGE, *wiring.WRITERS)]
    lines += [f"{figure.name} = {figure.ff:.4f}" for figure in report.figures()]
    return lines


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        print("wiring: SIGNOFF_NETLIST is not set", file=sys.stderr)
        return 1
    try:
        report = wiring.measure(netlist)
        lines = figure_lines(report)
    except StudyError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
