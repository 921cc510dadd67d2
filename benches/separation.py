"""Drain-to-drain distance of the core's same-valued pairs on its layout, for the row of review R19."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from swathbank.separation import SeparationError, measure  # noqa: E402


def figure_lines(report):
    lines = [f"{'_'.join(item.pair.names()).replace('.', '_')}_um = {item.distance:.3f}"
             for item in report.separations]
    lines.append(f"smallest_um = {report.smallest.distance:.3f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Separation figures of a DICE layout for signoff.")
    parser.add_argument("gds", help="layout of the core")
    args = parser.parse_args(argv)
    try:
        lines = figure_lines(measure(args.gds, "swb_dice_1"))
    except SeparationError as error:
        print(f"separation: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
