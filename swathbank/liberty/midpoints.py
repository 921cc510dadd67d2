"""Delay and transition tables between their points: ngspice against the Liberty's interpolation."""

import argparse
import math
import os
import sys
from pathlib import Path

from swathbank.liberty import characterise, decks, grids
from swathbank.liberty.reader import parse, table, timing
from swathbank.spice import StudyError, kit_models

# a point between grid points passes within this share, or within the absolute floor
LIMIT_PCT = 5.0
FLOOR_PS = 2.0

# Liberty arc, and the deck's figure for each table kind
ARCS = {
    "swb_ckdrv_1": [
        ("CKN", "CLK", "rise", "ckn_rise"), ("CKN", "CLK", "fall", "ckn_fall"),
        ("CKP", "CLK", "rise", "ckp_rise"), ("CKP", "CLK", "fall", "ckp_fall"),
    ],
    "swb_dice_1": [("Q", "CKP", "rise", "q_rise"), ("Q", "CKP", "fall", "q_fall")],
}


def between(points):
    """Geometric means of neighbouring index values, the grid's log midpoints."""
    return tuple(math.sqrt(low * high) for low, high in zip(points, points[1:]))


def bracket(points, value):
    if not points[0] <= value <= points[-1]:
        raise StudyError(f"{value:g} lies outside the index {points[0]:g} to {points[-1]:g}")
    for index in range(len(points) - 1):
        if value <= points[index + 1]:
            return index
    return len(points) - 2


def interpolate(rows, first, second, x, y):
    """Bilinear interpolation in a table over its two indices, as static timing does."""
    i, j = bracket(first, x), bracket(second, y)
    u = (x - first[i]) / (first[i + 1] - first[i])
    v = (y - second[j]) / (second[j + 1] - second[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def error(simulated, interpolated):
    """Percent off the simulation, or zero within the absolute floor; both in ns."""
    if abs(simulated - interpolated) * 1e3 <= FLOOR_PS:
        return 0.0
    return abs(interpolated - simulated) / abs(simulated) * 100


def worst(errors):
    """The largest error and its place, from (error, place) pairs."""
    if not errors:
        raise StudyError("no errors to compare")
    return max(errors, key=lambda pair: pair[0])


def compare(library, cell, grid, slews, loads):
    """Worst error of each delay and transition table at the simulated midpoints."""
    load_index = grids.DRIVER_LOADS if cell == "swb_ckdrv_1" else grids.CORE_LOADS
    results = []
    for pin, related, edge, figure in ARCS[cell]:
        group = timing(parse(Path(library).read_text()).one("cell", cell), pin, related)
        for kind, name in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew")):
            rows = table(group.one(kind))
            errors = []
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    simulated = grid[i, j][f"{figure}_{name}"] * 1e9
                    interpolated = interpolate(rows, grids.SLEWS, load_index, slew, load)
                    errors.append((error(simulated, interpolated), (slew, load, simulated, interpolated)))
            results.append((f"{cell} {related} to {pin} {kind}", worst(errors)))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(characterise.CORNERS))
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--work", default="build/midpoints")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    slews = between(grids.SLEWS)
    try:
        listed = []
        for corner in arguments.corner or list(characterise.CORNERS):
            setting = characterise.settings(corner, arguments.netlists, kit_models())
            listed += [
                characterise.Job(corner, "driver", decks.driver_table(
                    setting["swb_ckdrv_1"], slews, between(grids.DRIVER_LOADS))),
                characterise.Job(corner, "core", decks.core_table(
                    setting["swb_dice_1"], slews, between(grids.CORE_LOADS))),
            ]
        outputs = characterise.run_jobs(listed, arguments.work, arguments.jobs)
        missed = 0
        print(f"{'corner':6} {'table':40} {'worst %':>8}  {'slew ns':>8} {'load pF':>8} {'ngspice':>8} {'table':>8}")
        for corner in arguments.corner or list(characterise.CORNERS):
            library = Path(arguments.lib) / f"swathbank__{characterise.CORNERS[corner][3]}.lib"
            for cell, job, loads, names in (
                    ("swb_ckdrv_1", "driver", between(grids.DRIVER_LOADS), decks.DRIVER_VALUES),
                    ("swb_dice_1", "core", between(grids.CORE_LOADS), decks.CORE_VALUES)):
                grid = characterise.read_grid(outputs[corner, job], job, (len(slews), len(loads)), names,
                                              f"{corner} {job}")
                for name, (percent, (slew, load, simulated, interpolated)) in compare(
                        library, cell, grid, slews, loads):
                    missed += percent > LIMIT_PCT
                    print(f"{corner:6} {name:40} {percent:8.2f}  {slew:8.4g} {load:8.4g} "
                          f"{simulated:8.4f} {interpolated:8.4f}")
        print(f"tables past {LIMIT_PCT:g} % between points: {missed}")
    except (StudyError, OSError) as error_:
        print(f"midpoints: {error_}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
