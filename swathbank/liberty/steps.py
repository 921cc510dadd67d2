"""The whole characterisation again with every ngspice step finer, against the committed Liberty."""

import argparse
import os
import sys
from pathlib import Path

from swathbank.liberty import characterise
from swathbank.liberty.midpoints import FLOOR_PS, LIMIT_PCT, error, worst
from swathbank.liberty.reader import parse, table
from swathbank.liberty.writer import write_library
from swathbank.spice import StudyError

# Every step of decks.STEP_PS is divided by this. Factors of 2 and 2.5 made ngspice stop
# some search trials with a time step too small on the D source, and one such trial ran
# through at 1.999 ps, so the factor is kept off round numbers.
FINER = 2.001

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")


def timing_tables(text):
    """Every delay, transition, constraint and pulse-width table of a Liberty text, in ns, by
    cell, pin, related pin, timing type and table."""
    found = {}
    for cell in parse(text).find("cell"):
        for holder in cell.find("pin") + cell.find("bundle"):
            for group in holder.find("timing"):
                head = (cell.names[0], holder.names[0], group.value("related_pin"),
                        group.attributes.get("timing_type", "combinational"))
                for kind in TABLES:
                    for values in group.find(kind):
                        key = " ".join(head + (kind,))
                        if key in found:
                            raise StudyError(f"two tables {key}")
                        found[key] = table(values)
    if not found:
        raise StudyError("the Liberty has no timing tables")
    return found


def compare(shipped_text, finer_text):
    """Each table's worst error against the finer run, as (key, (percent, (i, j, shipped, finer))).
    Within the floor every error is zero, so the largest difference picks the entry there."""
    shipped, finer = timing_tables(shipped_text), timing_tables(finer_text)
    if set(shipped) != set(finer):
        raise StudyError(f"the two runs' tables differ: {sorted(set(shipped) ^ set(finer))[:3]}")
    results = []
    for key, rows in shipped.items():
        other = finer[key]
        if [len(row) for row in rows] != [len(row) for row in other]:
            raise StudyError(f"{key} has another shape in the finer run")
        errors = [((error(other[i][j], value), abs(other[i][j] - value)), (i, j, value, other[i][j]))
                  for i, row in enumerate(rows) for j, value in enumerate(row)]
        (percent, _), place = worst(errors)
        results.append((key, (percent, place)))
    return results


def report(corner, results):
    lines = []
    for key, (percent, (i, j, shipped, finer)) in results:
        lines.append(f"{corner:4} {key:58} {percent:7.2f} {(shipped - finer) * 1e3:8.2f}  ({i}, {j}) "
                     f"{shipped:9.5f} {finer:9.5f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(characterise.CORNERS))
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--lib", default="lib", help="folder of the Liberty files to compare")
    parser.add_argument("--work", default="build/steps")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--from-logs", action="store_true", help="read the run folders of an earlier run again")
    arguments = parser.parse_args(argv)
    corners = arguments.corner or list(characterise.CORNERS)
    try:
        results = characterise.characterise(corners, arguments.netlists, Path(arguments.work) / "runs",
                                            arguments.jobs, from_logs=arguments.from_logs, finer=FINER)
        missed = 0
        print(f"{'corner':4} {'table':58} {'worst %':>7} {'off ps':>8}  entry   shipped ns  finer ns")
        for corner in corners:
            text = write_library(results[corner], Path(arguments.lef))
            finer_path = Path(arguments.work) / f"{results[corner].library}.lib"
            finer_path.write_text(text)
            shipped = (Path(arguments.lib) / finer_path.name).read_text()
            compared = compare(shipped, text)
            missed += sum(percent > LIMIT_PCT for _, (percent, _) in compared)
            print("\n".join(report(corner, compared)))
        print(f"tables past {LIMIT_PCT:g} % or {FLOOR_PS:g} ps against steps {FINER:g} times finer: {missed}")
    except (StudyError, OSError) as error_:
        print(f"steps: {error_}", file=sys.stderr)
        return 1
    return int(missed > 0)


if __name__ == "__main__":
    sys.exit(main())
