"""Corners, the ngspice runner and number reading shared by the characteriser and the benches."""

import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", 1.8, 25),
    "ss": Corner("ss", 1.6, 100),
}


def number(text, name, where):
    if not re.fullmatch(NUMBER, text):
        raise StudyError(f"{where}: {name} is {text!r}, not a number")
    value = float(text)
    if not math.isfinite(value):
        raise StudyError(f"{where}: {name} is {text!r}, not a finite number")
    return value


def check_errors(text, corner):
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        more = f" and {len(errors) - 1} more" if len(errors) > 1 else ""
        raise StudyError(f"{corner}: ngspice reported {errors[0]!r}{more}")


def subcircuit_bounds(lines, cell):
    """Indices of a subcircuit's .subckt line and of its .ends line."""
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line + " ", re.I)), None)
    if start is None:
        raise StudyError(f"the netlist has no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise StudyError(f"subcircuit {cell} has no .ends")
    return start, end


# running

def environment(folder):
    # ngspice finds .spiceinit through SPICE_USERINIT_DIR. The sky130 models need hsa mode.
    (folder / ".spiceinit").write_text("\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set ngbehavior=hsa",
        "",
    ]))
    return {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}


def kit_models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


def run_ngspice(deck, folder, where, files=None):
    """Run one deck in its own folder, standard output to run.log; returns the seconds taken."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise StudyError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / "deck.sp").write_text(deck)

    start = time.monotonic()
    with open(folder / "run.log", "w") as out, open(folder / "errors.log", "w") as err:
        process = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, env=environment(folder),
                                 stdout=out, stderr=err, stdin=subprocess.DEVNULL)
    seconds = time.monotonic() - start
    if process.returncode != 0:
        raise StudyError(f"{where}ngspice exited with {process.returncode}, see {folder / 'errors.log'}")
    return seconds


def run_pool(tasks, jobs, models):
    """Each of tasks, {key: function of no arguments}, in a pool of jobs threads; returns
    {key: result}, and all failures are raised together."""
    if not Path(models).is_file():
        raise StudyError(f"model library {models} not found, check PDK_ROOT")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(task) for key, task in tasks.items()}
        outcomes = {}
        errors = []
        for key, future in futures.items():
            try:
                outcomes[key] = future.result()
            except StudyError as error:
                errors.append(str(error))
    if errors:
        raise StudyError("\n".join(errors))
    return outcomes


def run_corners(run_one, jobs, models, corners=CORNERS):
    """run_one(name, corner) for every corner in a pool; all failures are raised together."""
    return run_pool({name: (lambda name=name, corner=corner: run_one(name, corner))
                     for name, corner in corners.items()}, jobs, models)
