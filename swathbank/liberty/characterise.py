"""Characterise swb_ckdrv_1, swb_dice_1 and swb_bank6 on their extracted netlists and write Liberty."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from swathbank.liberty import bank, decks, grids
from swathbank.liberty.writer import write_library
from swathbank.spice import NUMBER, StudyError, check_errors, kit_models, run_ngspice

# corners of the specification: process, VDD, temperature and the library's name
CORNERS = {
    "tt": ("tt", 1.8, 25.0, "tt_025C_1v80"),
    "ss": ("ss", 1.6, 100.0, "ss_100C_1v60"),
}

CELLS = ("swb_ckdrv_1", "swb_dice_1", bank.NAME)
KINDS = ("setup", "hold")
EDGES = ("rise", "fall")


@dataclass(frozen=True)
class Job:
    corner: str
    name: str
    text: str


@dataclass
class Search:
    """One bracket of a bisection, in ns; high passed, low failed."""

    low: float
    high: float
    trials: int


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    library: str
    driver: dict = field(default_factory=dict)
    core: dict = field(default_factory=dict)
    pins: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)
    searches: dict = field(default_factory=dict)
    pulses: dict = field(default_factory=dict)
    bank: dict = field(default_factory=dict)
    bank_pins: dict = field(default_factory=dict)
    bank_searches: dict = field(default_factory=dict)
    bank_pulses: dict = field(default_factory=dict)


# jobs

def settings(corner, netlists, models):
    process, vdd, temp, _ = CORNERS[corner]
    return {
        cell: decks.Setting(corner, process, vdd, temp, str(Path(models).resolve()),
                            str((Path(netlists) / f"{cell}.spice").resolve()))
        for cell in CELLS
    }


def jobs(corner, netlists, models, finer=1.0):
    """Every run at one corner, with every ngspice step `finer` times finer than the shipped."""
    setting = settings(corner, netlists, models)
    for cell in CELLS:
        if not Path(setting[cell].netlist).is_file():
            raise StudyError(f"netlist {setting[cell].netlist} not found; run `make extract`")
    core = setting["swb_dice_1"]
    step = {kind: decks.largest_step(kind, finer) for kind in decks.STEP_PS}
    listed = [
        Job(corner, "driver", decks.driver_table(setting["swb_ckdrv_1"], grids.SLEWS, grids.DRIVER_LOADS,
                                                 step["driver"])),
        Job(corner, "core", decks.core_table(core, grids.SLEWS, grids.CORE_LOADS, step["core"])),
        Job(corner, "pins", decks.core_pins(core, grids.SLEWS, grids.SEARCH_LOAD, step["core"])),
        Job(corner, "driver_leakage", decks.driver_leakage(setting["swb_ckdrv_1"])),
        Job(corner, "core_leakage", decks.core_leakage(core)),
    ]
    for kind in KINDS:
        for edge in EDGES:
            for lag_name, lag in grids.LAGS_PS[corner].items():
                listed.append(Job(corner, f"{kind}_{edge}_{lag_name}", decks.search_deck(
                    core, kind, edge, lag, grids.CONSTRAINT_SLEWS, grids.CONSTRAINT_SLEWS,
                    grids.SEARCH_LOAD, grids.SEARCH_MARGIN_NS, grids.SEARCH_RESOLUTION_NS, step["search"])))
    for kind in decks.PULSE_KINDS:
        listed.append(Job(corner, f"pulse_{kind}", decks.core_pulse(
            core, kind, grids.PULSE_SLEWS, grids.SEARCH_LOAD, grids.SEARCH_MARGIN_NS, grids.SEARCH_RESOLUTION_NS,
            step["search"])))
    listed += [Job(corner, name, text) for name, text in bank.jobs(setting[bank.NAME], finer)]
    return listed


# the bank's table and searches are the longest runs, then the core's; short runs go last
SHORT = ("driver", "pins", "driver_leakage", "core_leakage", "bank_pins", "bank_leakage")


def priority(job):
    return (job.name in SHORT, not job.name.startswith("bank"))


def run_jobs(listed, work, workers):
    """Each job in its own folder; every failure is raised together."""
    def run(job):
        folder = Path(work) / job.corner / job.name
        run_ngspice(job.text, folder, f"{job.corner} {job.name}: ")
        check_errors((folder / "errors.log").read_text(), f"{job.corner} {job.name}")
        return (folder / "run.log").read_text()

    ordered = sorted(listed, key=priority)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {(job.corner, job.name): pool.submit(run, job) for job in ordered}
    outputs, errors = {}, []
    for key, future in futures.items():
        try:
            outputs[key] = future.result()
        except (StudyError, OSError) as error:
            errors.append(str(error))
    if errors:
        raise StudyError("\n".join(errors))
    return outputs


# reading

def tagged(text, name, where):
    """Rows of `@ name ...` lines, each a list of fields after the name."""
    check_errors(text, where)
    rows = []
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == decks.TAG and words[1] == name:
            rows.append(words[2:])
    return rows


def read_numbers(fields, where):
    values = []
    for text in fields:
        if not re.fullmatch(NUMBER, text):
            raise StudyError(f"{where}: {text!r} is not a number")
        values.append(float(text))
    return values


def grid_points(shape):
    """Every index tuple of a grid of that shape."""
    points = {()}
    for size in shape:
        points = {index + (position,) for index in points for position in range(size)}
    return points


def read_grid(text, name, shape, names, where):
    """Values of a table deck by index tuple; every point once, every value a number."""
    table = {}
    for fields in tagged(text, name, where):
        if len(fields) != len(shape) + len(names):
            raise StudyError(f"{where}: {name} line has {len(fields)} fields, not {len(shape) + len(names)}: "
                             f"{' '.join(fields)!r}")
        index = tuple(int(field) for field in fields[:len(shape)])
        if index in table:
            raise StudyError(f"{where}: {name} point {index} printed twice")
        table[index] = dict(zip(names, read_numbers(fields[len(shape):], f"{where} {name} {index}")))
    missing = sorted(grid_points(shape) - set(table))
    if missing:
        raise StudyError(f"{where}: {name} has no values for {len(missing)} points, first {missing[0]}")
    return table


def read_searches(text, shape, resolution, where):
    """Brackets of a search deck by grid point, each no wider than the resolution in ns and
    checked against the trials printed."""
    trials = {}
    for fields in tagged(text, "trial", where):
        if len(fields) != 4:
            raise StudyError(f"{where}: trial line {' '.join(fields)!r} is not NAME STEP TRY PASSED")
        step, value, passed = read_numbers(fields[1:], where)
        trials.setdefault(fields[0], []).append((int(step), value, passed))
    brackets = {}
    for fields in tagged(text, "bracket", where):
        if len(fields) != 4:
            raise StudyError(f"{where}: bracket line {' '.join(fields)!r} is not NAME LOW HIGH DECIDED")
        low, high, decided = read_numbers(fields[1:], where)
        name = fields[0]
        if not decided:
            raise StudyError(f"{where}: search {name} fails at the top of its bracket, {high * 1e9:g} ns")
        done = trials.get(name, [])
        if [step for step, *_ in done] != list(range(len(done))):
            raise StudyError(f"{where}: search {name} printed trials {[step for step, *_ in done]}, "
                             f"not 0 to {len(done) - 1} in order")
        if not done or not done[0][2]:
            raise StudyError(f"{where}: search {name} fails at the top of its bracket")
        if all(passed for *_, passed in done):
            raise StudyError(f"{where}: search {name} passes at every trial; the bracket holds no failure")
        if not (math.isclose(high, min(value for _, value, passed in done if passed), rel_tol=1e-6)
                and math.isclose(low, max(value for _, value, passed in done if not passed), rel_tol=1e-6)):
            raise StudyError(f"{where}: search {name} printed a bracket that its trials do not end in")
        if (high - low) * 1e9 > resolution * 1.001:
            raise StudyError(f"{where}: search {name} ends {(high - low) * 1e12:.3g} ps wide, wider than "
                             f"{resolution * 1e3:g} ps")
        brackets[tuple(int(part) for part in name.split("_"))] = Search(low * 1e9, high * 1e9, len(done))
    missing = sorted(grid_points(shape) - set(brackets))
    if missing:
        raise StudyError(f"{where}: no bracket for {len(missing)} grid points, first {missing[0]}")
    return brackets


def read_corner(corner, outputs):
    _, vdd, temp, suffix = CORNERS[corner]
    result = Corner(corner, vdd, temp, f"swathbank__{suffix}")
    size = (len(grids.SLEWS),)
    result.driver = read_grid(outputs[corner, "driver"], "driver", size + (len(grids.DRIVER_LOADS),),
                              decks.DRIVER_VALUES, f"{corner} driver")
    result.core = read_grid(outputs[corner, "core"], "core", size + (len(grids.CORE_LOADS),),
                            decks.CORE_VALUES, f"{corner} core")
    result.pins = read_grid(outputs[corner, "pins"], "pins", size, decks.PIN_VALUES, f"{corner} pins")
    core_names = decks.CORE_LEAKAGE + [f"{state}_q" for state in decks.CORE_STATES]
    for cell, names in (("driver", decks.DRIVER_LEAKAGE), ("core", core_names)):
        job = f"{cell}_leakage"
        result.leakage[cell] = read_grid(outputs[corner, job], "leakage", (), names, f"{corner} {job}")[()]
    shape = (len(grids.CONSTRAINT_SLEWS), len(grids.CONSTRAINT_SLEWS))
    for kind in KINDS:
        for edge in EDGES:
            for lag_name in grids.LAGS_PS[corner]:
                name = f"{kind}_{edge}_{lag_name}"
                result.searches[kind, edge, lag_name] = read_searches(
                    outputs[corner, name], shape, grids.SEARCH_RESOLUTION_NS, f"{corner} {name}")
    for kind in decks.PULSE_KINDS:
        name = f"pulse_{kind}"
        result.pulses[kind] = read_searches(outputs[corner, name], (len(grids.PULSE_SLEWS),),
                                            grids.SEARCH_RESOLUTION_NS,
                                            f"{corner} {name}")

    # bank
    size = (len(grids.BANK_SLEWS),)
    result.bank = read_grid(outputs[corner, "bank"], "bank", size + (len(grids.BANK_LOADS),),
                            bank.BANK_VALUES, f"{corner} bank")
    result.bank_pins = read_grid(outputs[corner, "bank_pins"], "pins", size, bank.PIN_VALUES, f"{corner} bank_pins")
    result.leakage["bank"] = read_grid(outputs[corner, "bank_leakage"], "leakage", (), bank.LEAKAGE + bank.HELD,
                                       f"{corner} bank_leakage")[()]
    shape = (len(grids.BANK_CONSTRAINT_SLEWS), len(grids.BANK_CONSTRAINT_SLEWS))
    for kind in bank.KINDS:
        for edge in bank.EDGES:
            name = f"bank_{kind}_{edge}"
            result.bank_searches[kind, edge] = read_searches(
                outputs[corner, name], shape, grids.SEARCH_RESOLUTION_NS, f"{corner} {name}")
    for kind in decks.PULSE_KINDS:
        name = f"bank_pulse_{kind}"
        result.bank_pulses[kind] = read_searches(outputs[corner, name], (len(grids.BANK_PULSE_SLEWS),),
                                                 grids.SEARCH_RESOLUTION_NS, f"{corner} {name}")
    return result


def read_logs(listed, work):
    """The outputs of an earlier run, from each job's folder."""
    outputs = {}
    for job in listed:
        folder = Path(work) / job.corner / job.name
        if not (folder / "run.log").is_file():
            raise StudyError(f"{folder / 'run.log'} not found; run without --from-logs first")
        check_errors((folder / "errors.log").read_text(), f"{job.corner} {job.name}")
        outputs[job.corner, job.name] = (folder / "run.log").read_text()
    return outputs


def characterise(corners, netlists, work, workers, models=None, from_logs=False, finer=1.0):
    models = Path(models or kit_models())
    if not models.is_file():
        raise StudyError(f"model library {models} not found, check PDK_ROOT")
    listed = [job for corner in corners for job in jobs(corner, netlists, models, finer)]
    outputs = read_logs(listed, work) if from_logs else run_jobs(listed, work, workers)
    return {corner: read_corner(corner, outputs) for corner in corners}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS),
                        help="corner to characterise, default all")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--lef", default="lef", help="folder of CELL.lef, for the areas")
    parser.add_argument("--work", default="build/liberty", help="run folders")
    parser.add_argument("--out", default="build/lib", help="folder for the Liberty files")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once, default the cores this process may use")
    parser.add_argument("--from-logs", action="store_true", help="read the run folders of an earlier run again")
    arguments = parser.parse_args(argv)
    try:
        results = characterise(arguments.corner or list(CORNERS), arguments.netlists, arguments.work,
                               arguments.jobs, from_logs=arguments.from_logs)
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        for corner in results.values():
            path = out / f"{corner.library}.lib"
            path.write_text(write_library(corner, Path(arguments.lef)))
            print(f"wrote {path}")
    except StudyError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
