"""Finger-count sweep of swb_ckdrv_1 at tt and ss, one ngspice process per corner."""

import argparse
import itertools
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from swathbank import rules  # noqa: E402
from swathbank.cells.ckdrv import CKDRV_1  # noqa: E402

# finger widths of the generator, and the conditions of benches/ckdrv.sp
N_WIDTH = CKDRV_1["ckn"]["n"][1]
P_WIDTH = CKDRV_1["ckn"]["p"][1]
PERIOD_NS = 1.0
CLOCK_LOAD_FF = 38.5
TREE_N_WIDTH = 1.0
TREE_P_WIDTH = 2.0


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", 1.8, 25),
    "ss": Corner("ss", 1.6, 100),
}

DEFAULT_GRID = {
    "ckn_n": (6, 8, 10, 12),
    "ckn_p": (10, 12, 14, 16, 18, 20),
    "ckp_n": (4, 6, 8, 10),
    "ckp_p": (10, 12, 14, 16, 18, 20),
}

DEFAULT_WIRING = {"clk": 2.0, "ckn": 5.0, "ckp": 2.5}

# measures echoed per combination, in this order
MEASURES = (
    "d_ckn_fall", "d_ckn_rise", "d_ckp_rise", "d_ckp_fall",
    "e_ckn_rise", "e_ckn_fall", "e_ckp_rise", "e_ckp_fall",
    "i_driver", "i_tree",
)

RESULT_TAG = "sizing"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class StudyError(Exception):
    pass


@dataclass(frozen=True, order=True)
class Sizing:
    ckn_n: int
    ckn_p: int
    ckp_n: int
    ckp_p: int

    def __str__(self):
        return f"ckn_n={self.ckn_n} ckn_p={self.ckn_p} ckp_n={self.ckp_n} ckp_p={self.ckp_p}"


@dataclass(frozen=True)
class Figures:
    clk_to_ckn_ps: float
    clk_to_ckp_ps: float
    ckn_balance_pct: float
    ckp_balance_pct: float
    driver_energy_fj: float
    tree_energy_fj: float

    @property
    def worst_delay_ps(self):
        return max(self.clk_to_ckn_ps, self.clk_to_ckp_ps)

    @property
    def worst_balance_pct(self):
        return max(self.ckn_balance_pct, self.ckp_balance_pct)


@dataclass(frozen=True)
class Row:
    sizing: Sizing
    tt: Figures
    ss: Figures

    @property
    def worst_delay_ps(self):
        return self.ss.worst_delay_ps

    @property
    def worst_balance_pct(self):
        return max(self.tt.worst_balance_pct, self.ss.worst_balance_pct)

    @property
    def driver_energy_fj(self):
        return self.tt.driver_energy_fj

    @property
    def total_energy_fj(self):
        return self.tt.driver_energy_fj + self.tt.tree_energy_fj


@dataclass(frozen=True)
class Limits:
    max_delay_ps: float = 200.0
    max_balance_pct: float = 10.0


def combinations(grid):
    return [Sizing(*values) for values in itertools.product(*(grid[name] for name in DEFAULT_GRID))]


def junctions(width):
    """Drain and source area and perimeter of one finger, half a shared column each."""
    column = rules.GATE_PITCH - rules.GATE_LENGTH
    return column / 2 * width, column + width


def device_line(name, drain, gate, source, body, model, width, fingers):
    area, perimeter = junctions(width)
    return (f"{name} {drain} {gate} {source} {body} {model} w={width:g} l={rules.GATE_LENGTH:g} "
            f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g} m={{{fingers}}}")


# deck writer

def write_deck(corner, sizings, wiring, models):
    if not sizings:
        raise StudyError("no combinations to run")
    first = sizings[0]
    lines = [
        f"swb_ckdrv_1 finger-count sweep at {corner.name}, {len(sizings)} combinations",
        "",
        f".lib {models} {corner.name}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".param ckn_n={first.ckn_n} ckn_p={first.ckn_p} ckp_n={first.ckp_n} ckp_p={first.ckp_p}",
        "",
        "* supplies, the tree inverter on its own",
        "vpwr vpwr 0 {vdd}",
        "vtree vtree 0 {vdd}",
        "",
        "* reference tree inverter from an ideal 1 GHz clock",
        f"vsrc src 0 pulse(0 {{vdd}} 0.2n 30p 30p {PERIOD_NS / 2 - 0.03:g}n {PERIOD_NS:g}n)",
        f"xtree_n clk src 0 0 {rules.NFET} w={TREE_N_WIDTH:g} l={rules.GATE_LENGTH:g}",
        f"xtree_p clk src vtree vtree {rules.PFET} w={TREE_P_WIDTH:g} l={rules.GATE_LENGTH:g}",
        "",
        "* driver with the junctions of our layout",
        device_line("xckn_n", "ckn", "clk", "0", "0", rules.NFET, N_WIDTH, "ckn_n"),
        device_line("xckn_p", "ckn", "clk", "vpwr", "vpwr", rules.PFET, P_WIDTH, "ckn_p"),
        device_line("xckp_n", "ckp", "ckn", "0", "0", rules.NFET, N_WIDTH, "ckp_n"),
        device_line("xckp_p", "ckp", "ckn", "vpwr", "vpwr", rules.PFET, P_WIDTH, "ckp_p"),
        "",
        "* six cores' clock load and the wiring of the current layout",
        f"cwire_clk clk 0 {wiring['clk']:g}f",
        f"cload_ckn ckn 0 {CLOCK_LOAD_FF + wiring['ckn']:g}f",
        f"cload_ckp ckp 0 {CLOCK_LOAD_FF + wiring['ckp']:g}f",
        "",
        # constants live in the const plot, so they survive destroy and reset
        ".csparam vmid = {vdd * 0.5}",
        ".csparam vlow = {vdd * 0.1}",
        ".csparam vhigh = {vdd * 0.9}",
        *(f".csparam used_{name} = {{{name}}}" for name in DEFAULT_GRID),
        f".tran 2p {4 * PERIOD_NS + 0.2:g}n",
        "",
        ".control",
    ]
    for sizing in sizings:
        lines += control_block(sizing)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def control_block(sizing):
    start, stop = f"{2 * PERIOD_NS + 0.2:g}n", f"{4 * PERIOD_NS + 0.2:g}n"
    fields = " ".join(f"{name}=$&used_{name}" for name in DEFAULT_GRID)
    fields += " " + " ".join(f"{name}=$&{name}" for name in MEASURES)
    return [
        *(f"alterparam {name}={getattr(sizing, name)}" for name in DEFAULT_GRID),
        "reset",
        "save clk ckn ckp vpwr#branch vtree#branch",
        "run",
        "meas tran d_ckn_fall trig v(clk) val=vmid rise=3 targ v(ckn) val=vmid fall=3",
        "meas tran d_ckn_rise trig v(clk) val=vmid fall=3 targ v(ckn) val=vmid rise=3",
        "meas tran d_ckp_rise trig v(clk) val=vmid rise=3 targ v(ckp) val=vmid rise=3",
        "meas tran d_ckp_fall trig v(clk) val=vmid fall=3 targ v(ckp) val=vmid fall=3",
        "meas tran e_ckn_rise trig v(ckn) val=vlow rise=3 targ v(ckn) val=vhigh rise=3",
        "meas tran e_ckn_fall trig v(ckn) val=vhigh fall=3 targ v(ckn) val=vlow fall=3",
        "meas tran e_ckp_rise trig v(ckp) val=vlow rise=3 targ v(ckp) val=vhigh rise=3",
        "meas tran e_ckp_fall trig v(ckp) val=vhigh fall=3 targ v(ckp) val=vlow fall=3",
        f"meas tran i_driver avg i(vpwr) from={start} to={stop}",
        f"meas tran i_tree avg i(vtree) from={start} to={stop}",
        f'echo "{RESULT_TAG} {fields}"',
        "destroy all",
    ]


# parsing

def result_pattern():
    names = [*DEFAULT_GRID, *MEASURES]
    return re.compile(rf"{RESULT_TAG} " + " ".join(rf"{name}=(?P<{name}>\S*)" for name in names) + r"\s*")


def number(text, name, where):
    if not re.fullmatch(NUMBER, text):
        raise StudyError(f"{where}: {name} is {text!r}, not a number")
    value = float(text)
    if not math.isfinite(value):
        raise StudyError(f"{where}: {name} is {text!r}, not a finite number")
    return value


def finger_count(text, name, where):
    value = number(text, name, where)
    if value != int(value) or value <= 0:
        raise StudyError(f"{where}: {name} is {text!r}, not a finger count")
    return int(value)


def figures(measures, vdd, where="result"):
    """Delays, balance and energy per cycle from one combination's measures in SI units."""
    for name in MEASURES[:8]:
        if measures[name] <= 0:
            raise StudyError(f"{where}: {name} is {measures[name]:g} s, a delay or edge must be positive")
    for name in ("i_driver", "i_tree"):
        if measures[name] >= 0:
            raise StudyError(f"{where}: {name} is {measures[name]:g} A, a supply must source current")

    def balance(rise, fall):
        return abs(rise - fall) / (rise + fall) * 200

    def energy(current):
        return -current * vdd * PERIOD_NS * 1e-9 * 1e15

    return Figures(
        clk_to_ckn_ps=max(measures["d_ckn_fall"], measures["d_ckn_rise"]) * 1e12,
        clk_to_ckp_ps=max(measures["d_ckp_rise"], measures["d_ckp_fall"]) * 1e12,
        ckn_balance_pct=balance(measures["e_ckn_rise"], measures["e_ckn_fall"]),
        ckp_balance_pct=balance(measures["e_ckp_rise"], measures["e_ckp_fall"]),
        driver_energy_fj=energy(measures["i_driver"]),
        tree_energy_fj=energy(measures["i_tree"]),
    )


def parse_results(text, expected_combinations, vdd):
    """Figures per combination from ngspice's standard output of one corner's deck."""
    expected = list(expected_combinations)
    asked = set(expected)
    pattern = result_pattern()
    results = {}
    failed = []
    for line_number, line in enumerate(text.splitlines(), 1):
        where = f"line {line_number}"
        stripped = line.strip()

        # a failed measure prints this line before its combination's echo
        if stripped.startswith("meas ") and stripped.endswith("failed!"):
            failed.append(stripped)
            continue
        if not stripped.startswith(RESULT_TAG + " "):
            continue

        match = pattern.fullmatch(stripped)
        if not match:
            raise StudyError(f"{where}: garbled result line {stripped!r}")
        sizing = Sizing(*(finger_count(match[name], name, where) for name in DEFAULT_GRID))
        where = f"{where} ({sizing})"
        if failed:
            name = failed[0].split()[2]
            if name in MEASURES and not match[name]:
                raise StudyError(f"{where}: failed measure: {failed[0]}")
            raise StudyError(f"{where}: failed measure before this line, of a combination with no "
                             f"result line of its own: {failed[0]}")
        measures = {name: number(match[name], name, where) for name in MEASURES}
        if sizing not in asked:
            raise StudyError(f"{where}: combination was not asked for")
        if sizing in results:
            raise StudyError(f"{where}: combination reported twice")
        results[sizing] = figures(measures, vdd, where)

    if failed:
        raise StudyError(f"failed measure after the last result line: {failed[0]}")
    missing = [sizing for sizing in expected if sizing not in results]
    if missing:
        shown = ", ".join(f"({sizing})" for sizing in missing[:3])
        more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
        raise StudyError(f"{len(results)} result lines for {len(expected)} combinations, "
                         f"missing {shown}{more}")
    return results


def check_errors(text, corner):
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        more = f" and {len(errors) - 1} more" if len(errors) > 1 else ""
        raise StudyError(f"{corner}: ngspice reported {errors[0]!r}{more}")


# ranking

def merge(tt, ss):
    if set(tt) != set(ss):
        raise StudyError("tt and ss results cover different combinations")
    return [Row(sizing, tt[sizing], ss[sizing]) for sizing in sorted(tt)]


def meets(row, limits):
    return row.worst_delay_ps <= limits.max_delay_ps and row.worst_balance_pct <= limits.max_balance_pct


def rank(rows):
    return sorted(rows, key=lambda row: (row.total_energy_fj, row.driver_energy_fj, row.worst_delay_ps))


def fastest(rows, count=10):
    return sorted(rows, key=lambda row: (row.worst_delay_ps, row.total_energy_fj))[:count]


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


def run_corner(corner, sizings, wiring, folder, models):
    seconds = run_ngspice(write_deck(corner, sizings, wiring, models), folder, f"{corner.name}: ")

    # read the standard output first, since it names the combination that failed
    try:
        results = parse_results((folder / "run.log").read_text(), sizings, corner.vdd)
    except StudyError as error:
        raise StudyError(f"{corner.name}: {error}, see {folder / 'run.log'}") from None
    check_errors((folder / "errors.log").read_text(), corner.name)
    return results, seconds


def run_corners(run_one, jobs, models):
    """run_one(name, corner) for every corner in a pool; all failures are raised together."""
    if not Path(models).is_file():
        raise StudyError(f"model library {models} not found, check PDK_ROOT")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_one, name, corner) for name, corner in CORNERS.items()}
        outcomes = {}
        errors = []
        for name, future in futures.items():
            try:
                outcomes[name] = future.result()
            except StudyError as error:
                errors.append(str(error))
    if errors:
        raise StudyError("\n".join(errors))
    return outcomes


def run_study(sizings, wiring, out, jobs, models):
    return run_corners(lambda name, corner: run_corner(corner, sizings, wiring, out / name, models),
                       jobs, models)


# report

HEADER = [
    "inverter 1  inverter 2  CLK to CKN  CLK to CKP  worst balance   energy at tt (fJ)",
    "   n    p     n    p    at ss (ps)  at ss (ps)  tt (%)  ss (%)   driver  with tree",
]


def format_row(row):
    s = row.sizing
    return (f"{s.ckn_n:4d} {s.ckn_p:4d}  {s.ckp_n:4d} {s.ckp_p:4d}    "
            f"{row.ss.clk_to_ckn_ps:10.1f}  {row.ss.clk_to_ckp_ps:10.1f}  "
            f"{row.tt.worst_balance_pct:6.1f}  {row.ss.worst_balance_pct:6.1f}  "
            f"{row.driver_energy_fj:7.1f}  {row.total_energy_fj:9.1f}")


def format_table(rows):
    if not rows:
        return "  (none)"
    return "\n".join([*HEADER, *(format_row(row) for row in rows)])


def report(rows, limits, wiring, outcomes, command):
    passing = rank([row for row in rows if meets(row, limits)])
    tt, ss = CORNERS["tt"], CORNERS["ss"]
    nfet_area, nfet_perimeter = junctions(N_WIDTH)
    pfet_area, pfet_perimeter = junctions(P_WIDTH)
    lines = [
        "swb_ckdrv_1 finger-count sweep",
        f"command: {command}",
        "",
        f"Corners are tt ({tt.vdd:g} V, {tt.temp:g} C) and ss ({ss.vdd:g} V, {ss.temp:g} C), "
        f"with {CLOCK_LOAD_FF:g} fF of clock load on CKN and on CKP.",
        f"Wiring adds {wiring['clk']:g} fF on CLK, {wiring['ckn']:g} fF on CKN and {wiring['ckp']:g} fF on CKP. "
        "These are estimates from the Magic extraction of the current layout.",
        f"Each finger's drain and source have {nfet_area:.5g} um2 and {nfet_perimeter:.5g} um (n) "
        f"or {pfet_area:.5g} um2 and {pfet_perimeter:.5g} um (p) of junction.",
        f"A combination meets the targets with both delays at most {limits.max_delay_ps:g} ps at ss "
        f"and all four balances at most {limits.max_balance_pct:g} % at tt and ss.",
        *(f"{name} ran {len(rows)} combinations in {seconds:.0f} s." for name, (_, seconds) in outcomes.items()),
        "",
        f"Combinations that meet all targets, by energy at tt with the tree inverter ({len(passing)})",
        format_table(passing),
        "",
        "The ten fastest combinations by the slower delay at ss, whatever their balance",
        format_table(fastest(rows)),
        "",
        f"{len(rows)} combinations ran and {len(passing)} met the targets.",
    ]
    return "\n".join(lines)


# command line

def parse_grid(overrides):
    grid = dict(DEFAULT_GRID)
    for item in overrides:
        name, _, values = item.partition("=")
        if name not in grid or not values:
            raise StudyError(f"--grid {item!r}: give NAME=COUNT,COUNT,... with NAME one of {', '.join(grid)}")
        try:
            counts = tuple(int(value) for value in values.split(","))
        except ValueError:
            raise StudyError(f"--grid {item!r}: finger counts are whole numbers") from None
        odd = [count for count in counts if count <= 0 or count % 2]
        if odd:
            raise StudyError(f"--grid {item!r}: finger counts are even and positive, not {odd}")
        grid[name] = tuple(sorted(set(counts)))
    return grid


def arguments(argv):
    parser = argparse.ArgumentParser(description="Finger-count sweep of swb_ckdrv_1 at tt and ss.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once, one per corner")
    parser.add_argument("--grid", action="append", default=[], metavar="NAME=COUNTS",
                        help="finger counts of one row, e.g. ckn_n=6,8 (names: " + ", ".join(DEFAULT_GRID) + ")")
    parser.add_argument("--max-delay-ps", type=float, default=200.0)
    parser.add_argument("--max-balance-pct", type=float, default=10.0)
    parser.add_argument("--clk-wiring-ff", type=float, default=DEFAULT_WIRING["clk"])
    parser.add_argument("--ckn-wiring-ff", type=float, default=DEFAULT_WIRING["ckn"])
    parser.add_argument("--ckp-wiring-ff", type=float, default=DEFAULT_WIRING["ckp"])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "study" / "ckdrv_sizing")
    return parser.parse_args(argv)


def main(argv=None):
    given = [sys.argv[0] if argv is None else "ckdrv_sizing.py"]
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    try:
        if options.jobs < 1:
            raise StudyError("--jobs must be at least 1")
        grid = parse_grid(options.grid)
        sizings = combinations(grid)
        wiring = {"clk": options.clk_wiring_ff, "ckn": options.ckn_wiring_ff, "ckp": options.ckp_wiring_ff}
        limits = Limits(options.max_delay_ps, options.max_balance_pct)
        models = kit_models()

        outcomes = run_study(sizings, wiring, options.out, min(options.jobs, len(CORNERS)), models)
        rows = merge(outcomes["tt"][0], outcomes["ss"][0])
    except StudyError as error:
        print(f"ckdrv_sizing: error: {error}", file=sys.stderr)
        return 1

    command = shlex.join([*given, *argv])
    text = report(rows, limits, wiring, outcomes, command)
    (options.out / "report.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
