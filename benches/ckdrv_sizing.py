"""Sizing study of the split swb_ckdrv_1 on six extracted swb_dice_1, one ngspice process per corner."""

import argparse
import itertools
import os
import re
import shlex
import sys
from dataclasses import dataclass, fields
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import dice_bank as bank  # noqa: E402
from benches.spice import (  # noqa: E402
    CORNERS, StudyError, check_errors, junctions, kit_models, number, run_ngspice, run_pool,
)
from swathbank import rules  # noqa: E402
from swathbank.cells.ckdrv import CKDRV_1  # noqa: E402
from swathbank.cells.dice import WIDE  # noqa: E402

EXTRACTED_CORE = ROOT / "build" / "extracted" / "swb_dice_1.spice"

# finger widths of the generator; each stage is named after the net it drives
N_WIDTH = CKDRV_1["ckn"]["n"][1]
P_WIDTH = CKDRV_1["ckn"]["p"][1]
STAGES = {"ckn": "CLK", "clkb": "CLK", "ckp": "CLKB"}

# (n, p) finger pairs of each stage, around the drawn sizes. The redrawn cores load each
# phase with about 49 fF, as the first cores did on average, and the hvt pfets need 2 to
# 2.5 p fingers to each n finger for a balanced edge; the pre-driver is tried at 1 to 1
# and 1 to 2. A first grid with two and four n fingers on CKP left its fall at ss beyond
# the window or over 15 % from its rise.
DEFAULT_GRID = {
    "ckn": ((4, 8), (4, 10), (6, 12)),
    "clkb": ((2, 2), (2, 4)),
    "ckp": ((6, 12), (6, 14)),
}

# wiring of the drawn layout (4, 8, 2, 2, 6, 12 fingers) from its Magic extraction,
# coupling between driver nets counted to ground
DEFAULT_WIRING = {"CLK": 2.0, "CKN": 1.4, "CLKB": 2.6, "CKP": 2.1}

# Hold search. The clock runs at a 2 ns period, so that the master is written in full
# before the edge under test, and the data moves back to its old value this long after
# that edge's source edge. The first step tries the top, twice the R16 budget, and a
# combination that fails there is not searched further.
SEARCH_PERIOD_NS = 2.0
SEARCH_TOP_NS = 0.60
SEARCH_STEPS = 5
SEARCH_EDGE_NS = bank.source_edge(0) + SEARCH_PERIOD_NS
SEARCH_READ_NS = SEARCH_EDGE_NS + 0.75 * SEARCH_PERIOD_NS - bank.READ_AHEAD_NS
SEARCH_STOP_NS = SEARCH_READ_NS + bank.READ_AHEAD_NS / 2

RESULT_TAG = "point"


@dataclass(frozen=True, order=True)
class Sizing:
    ckn_n: int
    ckn_p: int
    clkb_n: int
    clkb_p: int
    ckp_n: int
    ckp_p: int

    def __str__(self):
        return " ".join(f"{field.name}={getattr(self, field.name)}" for field in fields(self))

    def pair(self, stage):
        return getattr(self, f"{stage}_n"), getattr(self, f"{stage}_p")


PARAMETERS = tuple(field.name for field in fields(Sizing))


def combinations(grid):
    return [Sizing(*ckn, *clkb, *ckp) for ckn, clkb, ckp in itertools.product(*(grid[stage] for stage in STAGES))]


# netlists

def driver_subcircuit(wiring):
    """swb_ckdrv_1 with finger counts from the parameters, finger junctions and the drawn wiring."""
    lines = [
        "* swb_ckdrv_1 with finger counts from parameters",
        ".subckt swb_ckdrv_1 CLK CKN CKP VPWR VGND",
    ]
    for stage, gate in STAGES.items():
        for kind, model, width, rail in (("n", rules.NFET, N_WIDTH, "VGND"), ("p", rules.PFET, P_WIDTH, "VPWR")):
            area, perimeter = junctions(width)
            lines.append(f"x{stage}_{kind} {stage.upper()} {gate} {rail} {rail} {model} w={width:g} "
                         f"l={rules.GATE_LENGTH:g} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} "
                         f"ps={perimeter:.6g} m={{{stage}_{kind}}}")
    lines += [f"cwire_{net.lower()} {net} VGND {value:g}f" for net, value in wiring.items() if value]
    lines += [".ends", ""]
    return "\n".join(lines)


# Write-driver outputs of the core. Every device with a source or drain on one of them is a
# writer or a transmission gate, two of each on each output.
WRITE_NETS = ("wmb", "wmd", "wsb", "wsd")
WRITE_DEVICES = 16
DRAWN_WRITER_WIDTH = WIDE


def widen_writers(text, width):
    """The extracted core with its writers and transmission gates at width um.

    Junction areas grow with the width and perimeters by twice the step, as for a wider
    diffusion of the same length. The rest of the netlist, wiring included, is kept.
    """
    lines = text.splitlines()
    inside = False
    widened = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            inside = len(fields) > 1 and fields[1] == "swb_dice_1"
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x") and len(fields) > 4 and set(WRITE_NETS) & {fields[1], fields[3]}:
            values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            try:
                old = float(values["w"])
                sizes = {name: float(values[name]) for name in ("ad", "as", "pd", "ps")}
            except (KeyError, ValueError):
                raise StudyError(f"core device {fields[0]} has no readable w, ad, as, pd and ps") from None
            if abs(old - DRAWN_WRITER_WIDTH) > 1e-6:
                raise StudyError(f"core device {fields[0]} has w={old:g}, not the drawn {DRAWN_WRITER_WIDTH:g}")
            sizes["ad"] *= width / old
            sizes["as"] *= width / old
            sizes["pd"] += 2 * (width - old)
            sizes["ps"] += 2 * (width - old)
            sizes["w"] = width
            kept = [field for field in fields[6:] if field.split("=", 1)[0] not in sizes]
            lines[index] = " ".join(fields[:6] + [f"{name}={value:.6g}" for name, value in sizes.items()] + kept)
            widened += 1
    if widened != WRITE_DEVICES:
        raise StudyError(f"found {widened} writers and transmission gates in swb_dice_1, not {WRITE_DEVICES}")
    return "\n".join(lines) + "\n"


def study_cells(core=EXTRACTED_CORE, driver=None, wiring=DEFAULT_WIRING, writer_width=DRAWN_WRITER_WIDTH):
    """The extracted core and either a fixed driver netlist or the parameterised one."""
    core = Path(core)
    if not core.is_file():
        raise StudyError(f"extracted netlist {core} not found; run signoff extract first")
    text = core.read_text()
    if abs(writer_width - DRAWN_WRITER_WIDTH) > 1e-6:
        text = widen_writers(text, writer_width)
    if driver is None:
        return text + "\n" + driver_subcircuit(wiring)
    driver = Path(driver)
    if not driver.is_file():
        raise StudyError(f"driver netlist {driver} not found")
    return text + "\n" + driver.read_text()


# deck writer

def search_source(bit):
    """Data of the hold search: written old, then new, then back to old at hold_delay after the source edge."""
    old = bit % 2
    new = 1 - old
    half = bank.EDGE_NS / 2
    first = bank.source_edge(0) + bank.DATA_DELAY_NS
    second = SEARCH_EDGE_NS

    def level(value):
        return "{vdd*search}" if value else "0"

    points = [
        f"0 {level(old)}",
        f"{first - half:g}n {level(old)}",
        f"{first + half:g}n {level(new)}",
        f"{{{second - half:g}n+hold_delay}} {level(new)}",
        f"{{{second + half:g}n+hold_delay}} {level(old)}",
    ]
    return f"vs{bit} s{bit} 0 pwl({' '.join(points)})"


def data_lines():
    lines = []
    for bit in range(bank.BITS):
        lines.append(bank.data_source(bit, node=f"s{bit}", gate="1-search"))
        lines.append(search_source(bit))
    return lines


def write_deck(corner, sizings, models, search, cells="cells.spice"):
    if not sizings:
        raise StudyError("no combinations to run")
    first = sizings[0]
    parameters = [(name, getattr(first, name)) for name in PARAMETERS]
    parameters += [("search", 0), ("hold_delay", "0")]
    title = f"swb_ckdrv_1 sizing on six extracted swb_dice_1 at {corner.name}, {len(sizings)} combinations"
    lines = [
        *bank.circuit(corner, models, title, cells, parameters=parameters, data=data_lines()),
        "",
        ".control",
        "set num_threads=1",
    ]
    for index, sizing in enumerate(sizings):
        lines += point_block(index, sizing, search)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def point_block(index, sizing, search):
    tag = f"{RESULT_TAG}{index}"
    fields_text = " ".join(f"{name}={getattr(sizing, name)}" for name in PARAMETERS)
    lines = [
        "",
        f"* combination {index}: {sizing}",
        *(f"alterparam {name}={getattr(sizing, name)}" for name in PARAMETERS),
        "alterparam search=0",
        "reset",
        f'echo "sizing {index} {fields_text}"',
        *bank.toggling_block(tag=tag, run=f"tran 2p {bank.stop_time():g}n"),
    ]
    if search:
        lines += search_block(index)
    return lines


def search_block(index):
    """Bisection of the data's return time in a .control loop; the first step tries the top."""
    reads = [f"meas tran h{bit} find v(q{bit}) at={SEARCH_READ_NS:g}n" for bit in range(bank.BITS)]
    values = " ".join(f"q{bit}=$&h{bit}" for bit in range(bank.BITS))
    # the bit kept is the one written at the first edge: 1 on even bits, 0 on odd ones
    kept = " & ".join(f"h{bit} {'gt' if bit % 2 == 0 else 'lt'} vmid" for bit in range(bank.BITS))
    return [
        "* hold search",
        "alterparam search=1",
        f"alterparam period={SEARCH_PERIOD_NS:g}n",
        "let hold_low = 0",
        f"let hold_high = {SEARCH_TOP_NS:g}e-9",
        "let hold_try = hold_high",
        "let hold_step = 0",
        f"while hold_step <= {SEARCH_STEPS}",
        "  alterparam hold_delay=$&hold_try",
        "  reset",
        f"  save {' '.join(f'q{bit}' for bit in range(bank.BITS))}",
        f"  tran 2p {SEARCH_STOP_NS:g}n",
        *(f"  {line}" for line in reads),
        f'  echo "hold {index} step=$&hold_step delay=$&hold_try {values}"',
        f"  if {kept}",
        "    let hold_high = hold_try",
        "  else",
        "    let hold_low = hold_try",
        "  end",
        "  destroy all",
        "  if hold_step = 0 & hold_low > 0",
        "    break",
        "  end",
        "  let hold_try = (hold_low + hold_high) / 2",
        "  let hold_step = hold_step + 1",
        "end",
        "alterparam search=0",
        f"alterparam period={bank.PERIOD_NS:g}n",
    ]


# parsing

SIZING_PATTERN = re.compile(r"sizing (?P<index>\d+) " + " ".join(rf"{name}=(?P<{name}>\S*)" for name in PARAMETERS))
HOLD_PATTERN = re.compile(r"hold (?P<index>\d+) step=(?P<step>\S*) delay=(?P<delay>\S*) "
                          + " ".join(rf"q{bit}=(?P<q{bit}>\S*)" for bit in range(bank.BITS)))


@dataclass(frozen=True)
class Search:
    """The steps of one hold search, as (delay in s, passed)."""
    steps: tuple

    @property
    def decided(self):
        return bool(self.steps) and self.steps[0][1]

    @property
    def earliest_s(self):
        """The earliest return of the data that still kept the bit; None where the top failed."""
        if not self.decided:
            return None
        return min(delay for delay, passed in self.steps if passed)

    @property
    def latest_failing_s(self):
        failing = [delay for delay, passed in self.steps if not passed]
        return max(failing) if failing else 0.0


def kept_bits(values, vdd, where):
    """True when every Q kept the bit of the first edge, False when any took the returned one."""
    kept = True
    for bit, value in enumerate(values):
        read = bank.read_bit(value, vdd)
        if read is None:
            raise StudyError(f"{where}: q{bit} is {value:g} V, on the threshold")
        kept &= read == 1 - bit % 2
    return kept


def replay(steps, vdd, where, top=SEARCH_TOP_NS * 1e-9, count=SEARCH_STEPS):
    """Checks that the echoed steps follow the bisection, and returns the search."""
    if not steps:
        raise StudyError(f"{where}: no hold search")
    stopped = not kept_bits(steps[0][2], vdd, f"{where} hold step 0")
    due = 1 if stopped else count + 1
    if len(steps) != due:
        raise StudyError(f"{where}: hold search has {len(steps)} steps, not {due}")
    low, high, trial = 0.0, top, top
    outcome = []
    for step, (number_, delay, values) in enumerate(steps):
        if number_ != step:
            raise StudyError(f"{where}: hold step {number_} where {step} was due")
        if abs(delay - trial) > 1e-6 * top:
            raise StudyError(f"{where}: hold step {step} tried {delay:g} s, the bisection was due at {trial:g} s")
        passed = kept_bits(values, vdd, f"{where} hold step {step}")
        outcome.append((delay, passed))
        if passed:
            high = delay
        else:
            low = delay
        trial = (low + high) / 2
    return Search(tuple(outcome))


def parse_points(text, sizings, vdd, search):
    """Bank figures and hold search of each combination from one corner's standard output."""
    if not text.strip():
        raise StudyError("ngspice printed nothing")
    named = {}
    holds = {index: [] for index in range(len(sizings))}
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        where = f"line {line_number}"
        kind = stripped.split()[0] if stripped else ""
        if kind == "sizing":
            match = SIZING_PATTERN.fullmatch(stripped)
            if not match:
                raise StudyError(f"{where}: garbled result line {stripped!r}")
            index = int(match["index"])
            sizing = Sizing(*(int(number(match[name], name, where)) for name in PARAMETERS))
            if index >= len(sizings) or sizings[index] != sizing:
                raise StudyError(f"{where}: combination {index} ({sizing}) was not asked for")
            if index in named:
                raise StudyError(f"{where}: combination {index} reported twice")
            named[index] = sizing
        elif kind == "hold":
            match = HOLD_PATTERN.fullmatch(stripped)
            if not match:
                raise StudyError(f"{where}: garbled result line {stripped!r}")
            index = int(match["index"])
            if index not in holds:
                raise StudyError(f"{where}: combination {index} was not asked for")
            step = number(match["step"], "step", where)
            values = [number(match[f"q{bit}"], f"q{bit}", where) for bit in range(bank.BITS)]
            holds[index].append((int(step), number(match["delay"], "delay", where), values))

    missing = [index for index in range(len(sizings)) if index not in named]
    if missing:
        raise StudyError(f"no result for combination {missing[0]} ({sizings[missing[0]]})"
                         + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    blocks = combination_blocks(text)
    results = {}
    for index, sizing in enumerate(sizings):
        where = f"combination {index} ({sizing})"
        try:
            figures = bank.figures(bank.parse_results(blocks[index], runs=("toggling",),
                                                      tag=f"{RESULT_TAG}{index}"), vdd)
        except StudyError as error:
            if "failed measure" not in str(error):
                raise StudyError(f"{where}: {error}") from None
            figures = Unmeasured(str(error))
        if search:
            hold = replay(holds[index], vdd, where)
        elif holds[index]:
            raise StudyError(f"{where}: hold search that was not asked for")
        else:
            hold = None
        results[sizing] = (figures, hold)
    return results


def check_measured(rows):
    """A study in which no combination could be measured at both corners has failed."""
    if all(isinstance(row.tt, Unmeasured) or isinstance(row.ss, Unmeasured) for row in rows):
        first = rows[0] if rows else None
        reason = "" if first is None else \
            f"; {first.sizing}: {(first.tt if isinstance(first.tt, Unmeasured) else first.ss).reason}"
        raise StudyError("no combination was measured" + reason)
    return rows


def combination_blocks(text):
    """Each combination's lines, from its sizing line to the next one's.

    ngspice prints a failed measure without a tag, so the block it falls in tells whose
    measure failed.
    """
    blocks = {}
    index = None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("sizing "):
            match = SIZING_PATTERN.fullmatch(stripped)
            index = int(match["index"]) if match else None
        if index is not None:
            blocks.setdefault(index, []).append(line)
    return {index: "\n".join(lines) + "\n" for index, lines in blocks.items()}


@dataclass(frozen=True)
class Unmeasured:
    """A corner at which one of a combination's measures failed, such as an edge that never
    crossed its level; such a combination fails."""
    reason: str


# ranking

@dataclass(frozen=True)
class Limits:
    max_balance_pct: float = 15.0
    max_sum_ps: float = 300.0
    max_wrong: int = 0


@dataclass(frozen=True)
class Row:
    sizing: Sizing
    tt: object
    ss: object
    search: Search
    width: float = DRAWN_WRITER_WIDTH

    @property
    def wrong(self):
        return max(self.tt.wrong, self.ss.wrong)

    def balances(self):
        """Each phase's rise and fall mismatch at each corner, in the worst cycle."""
        return {f"{phase} {name}": getattr(figures, f"{phase}_balance_pct")
                for name, figures in (("tt", self.tt), ("ss", self.ss)) for phase in ("ckn", "ckp")}

    @property
    def worst_balance_pct(self):
        return max(self.balances().values())

    @property
    def sum_ps(self):
        """R16 sum at ss: the earliest data return that keeps every bit, from the source edge."""
        earliest = self.search.earliest_s if self.search else None
        return None if earliest is None else earliest * 1e12

    @property
    def hold_ps(self):
        if self.sum_ps is None:
            return None
        return self.sum_ps - self.ss.tree_ps - self.ss.closed_50_ps

    @property
    def energy_fj(self):
        return self.tt.total_fj


def merge(tt, ss, width=DRAWN_WRITER_WIDTH):
    if set(tt) != set(ss):
        raise StudyError("tt and ss results cover different combinations")
    return [Row(sizing, tt[sizing][0], ss[sizing][0], ss[sizing][1], width) for sizing in sorted(tt)]


def misses(row, limits, corners=("tt", "ss")):
    """The limits that a combination misses, in words; empty when it meets all.

    corners names the corners whose wrong samples count. A combination that was not
    measured at either corner misses with that alone.
    """
    for corner in ("tt", "ss"):
        figures = getattr(row, corner)
        if isinstance(figures, Unmeasured):
            return [f"not measured at {corner}: {figures.reason.split(': ', 1)[-1]}"]
    found = []
    for corner in corners:
        wrong = getattr(row, corner).wrong
        if wrong > limits.max_wrong:
            found.append(f"{wrong} wrong at {corner}")
    if row.worst_balance_pct > limits.max_balance_pct:
        found.append(f"balance {row.worst_balance_pct:.1f} %")
    if row.sum_ps is None:
        found.append("sum over the search top")
    elif row.sum_ps > limits.max_sum_ps:
        found.append(f"sum {row.sum_ps:.1f} ps")
    return found


def least_energy(rows):
    """The row of least energy at tt; ties go to the smaller sum and then the smaller sizing."""
    if not rows:
        return None
    return min(rows, key=lambda row: (row.energy_fj, row.sum_ps if row.sum_ps is not None else float("inf"),
                                      row.width, row.sizing))


def choose(rows, limits):
    """Least energy among the rows that meet every limit.

    Where no row is right at ss, the rows that meet every other limit compete on energy
    alone, and the report says so.
    """
    passing = [row for row in rows if not misses(row, limits)]
    if passing:
        return least_energy(passing)
    return least_energy([row for row in rows if not misses(row, limits, corners=("tt",))])


def without_balance(rows, limits):
    """The row that choose() picks when the balance limit is dropped."""
    loose = Limits(float("inf"), limits.max_sum_ps, limits.max_wrong)
    return choose(rows, loose)


def neighbours(rows, chosen, grid):
    """Rows of the same writer width one grid step away from the chosen one in one stage."""
    found = []
    for row in rows:
        if row.width != chosen.width:
            continue
        steps = 0
        for stage in STAGES:
            pairs = list(grid[stage])
            distance = abs(pairs.index(row.sizing.pair(stage)) - pairs.index(chosen.sizing.pair(stage)))
            steps += distance
        if steps == 1:
            found.append(row)
    return found


# running

def run_corner(corner, sizings, folder, models, cells, search):
    deck = write_deck(corner, sizings, models, search)
    seconds = run_ngspice(deck, folder, f"{corner.name}: ", {"cells.spice": cells})

    try:
        results = parse_points((folder / "run.log").read_text(), sizings, corner.vdd, search)
    except StudyError as error:
        raise StudyError(f"{corner.name}: {error}, see {folder / 'run.log'}") from None
    check_errors((folder / "errors.log").read_text(), corner.name)
    return results, seconds


def parts_of(sizings, parts):
    """The combinations dealt round into parts, so that each part takes small and large sizes."""
    if parts < 1:
        raise StudyError("--parts must be at least 1")
    return [chunk for chunk in (sizings[index::parts] for index in range(parts)) if chunk]


def part_folder(out, width, corner, part):
    return out / f"w{width:g}" / corner / f"part{part}"


def run_study(sizings, out, jobs, models, cells, parts=1):
    """Every part of the grid at every corner for each writer width, jobs ngspice processes at once.

    cells maps each writer width to its netlists. Returns {width: {corner: (results, seconds)}},
    seconds being the longest part.
    """
    chunks = parts_of(sizings, parts)

    def task(width, name, part):
        try:
            return run_corner(CORNERS[name], chunks[part], part_folder(out, width, name, part), models,
                              cells[width], name == "ss")
        except StudyError as error:
            raise StudyError(f"writers at {width:g} um, part {part}: {error}") from None

    tasks = {(width, name, part): (lambda key=(width, name, part): task(*key))
             for width in cells for name in CORNERS for part in range(len(chunks))}
    outcomes = {}
    for (width, name, _), (results, seconds) in run_pool(tasks, jobs, models).items():
        merged, longest = outcomes.setdefault(width, {}).get(name, ({}, 0.0))
        outcomes[width][name] = ({**merged, **results}, max(longest, seconds))
    return outcomes


def read_study(sizings, out, widths, parts=1):
    """The results of an earlier run, read again from its logs."""
    chunks = parts_of(sizings, parts)
    outcomes = {}
    for width in widths:
        for name, corner in CORNERS.items():
            results = {}
            for part, chunk in enumerate(chunks):
                log = part_folder(out, width, name, part) / "run.log"
                if not log.is_file():
                    raise StudyError(f"{name}: no log {log} of an earlier run")
                try:
                    results.update(parse_points(log.read_text(), chunk, corner.vdd, name == "ss"))
                except StudyError as error:
                    raise StudyError(f"{name}: {error}, see {log}") from None
            outcomes.setdefault(width, {})[name] = (results, 0.0)
    return outcomes


# report

HEADER = [
    "        CKN    CLKB   CKP    wrong    balance tt   balance ss    ss (ps)                   tt (fJ)",
    "   W    n  p   n  p   n  p   tt ss    CKN   CKP    CKN   CKP    tree  closed  hold   sum   driver    bank",
]


def format_row(row):
    s = row.sizing
    fingers = (f"{s.ckn_n:2d} {s.ckn_p:2d}  {s.clkb_n:2d} {s.clkb_p:2d}  {s.ckp_n:2d} {s.ckp_p:2d}" if s.ckn_n
               else f"{'fixed netlist':^19}")
    if isinstance(row.tt, Unmeasured) or isinstance(row.ss, Unmeasured):
        return f"{row.width:4.2f}  {fingers}  {'not measured':^82}"
    b = row.balances()
    hold = "-" if row.hold_ps is None else f"{row.hold_ps:.1f}"
    total = "over" if row.sum_ps is None else f"{row.sum_ps:.1f}"
    return (f"{row.width:4.2f}  {fingers}  "
            f"{row.tt.wrong:3d} {row.ss.wrong:2d}  {b['ckn tt']:5.1f} {b['ckp tt']:5.1f}  "
            f"{b['ckn ss']:5.1f} {b['ckp ss']:5.1f}  {row.ss.tree_ps:6.1f} {row.ss.closed_50_ps:7.1f} "
            f"{hold:>5} {total:>6}  {row.tt.driver_fj:6.1f}  {row.energy_fj:6.1f}")


def format_table(rows):
    if not rows:
        return "  (none)"
    return "\n".join([*HEADER, *(format_row(row) for row in rows)])


def width_steps(rows, limits):
    """The pick at each writer width, narrowest first, as (width, row or None)."""
    widths = sorted({row.width for row in rows})
    return [(width, choose([row for row in rows if row.width == width], limits)) for width in widths]


def report(rows, limits, grid, wiring, outcomes, command, fixed_driver=None):
    tt, ss = CORNERS["tt"], CORNERS["ss"]
    passing = sorted([row for row in rows if not misses(row, limits)], key=lambda row: (row.energy_fj, row.width))
    chosen = choose(rows, limits)
    loose = without_balance(rows, limits)
    if fixed_driver:
        driver = f"The driver is the fixed netlist {fixed_driver}."
    else:
        wires = ", ".join(f"{value:g} fF on {net}" for net, value in wiring.items())
        driver = (f"The driver is its schematic with finger junctions, n fingers {N_WIDTH:g} um and p fingers "
                  f"{P_WIDTH:g} um wide, and the wiring of the drawn layout ({wires}).")
    widths = sorted(outcomes)
    lines = [
        "swb_ckdrv_1 sizing on six extracted swb_dice_1",
        f"command: {command}",
        "",
        f"Corners are tt ({tt.vdd:g} V, {tt.temp:g} C) and ss ({ss.vdd:g} V, {ss.temp:g} C), at 1 GHz.",
        "The cores are the netlist that signoff extract wrote, with their wiring and junctions. " + driver,
        "The cores' writers and transmission gates (column W, um) are tried at "
        + ", ".join(f"{width:g}" for width in widths) + f" um. At a width other than the drawn "
        f"{DRAWN_WRITER_WIDTH:g} um those {WRITE_DEVICES} devices of the extracted core are widened, with their "
        "junctions, and the wiring is kept.",
        f"Data changes {bank.DATA_DELAY_NS:g} ns after each source edge that makes CLK rise; "
        f"{bank.SAMPLED} cycles of six bits are read.",
        "The sum is the earliest time after the source edge at which the data may change back and every bit "
        "still keeps the value written at that edge, found at ss by a bisection of "
        f"{SEARCH_STEPS} steps below {SEARCH_TOP_NS * 1e3:g} ps (to {SEARCH_TOP_NS * 1e3 / 2 ** SEARCH_STEPS:.1f} ps). "
        "It stands for the tree delay, CLK to masters closed and hold together; "
        "hold is the sum less the other two.",
        f"A combination passes with no wrong sample at tt and ss, every balance at most {limits.max_balance_pct:g} % "
        f"and a sum of at most {limits.max_sum_ps:g} ps. Energy is per cycle at tt: the driver's own supply, and "
        "the bank's with the cores and the tree inverter.",
        *(f"{name} at {width:g} um ran {len(results)} combinations, the longest part in {seconds:.0f} s."
          for width in widths for name, (results, seconds) in outcomes[width].items() if seconds),
        "",
    ]
    if chosen and passing:
        lines += ["Chosen: the passing combination of least energy", format_table([chosen]), ""]
    elif chosen:
        others = [row for row in rows if not misses(row, limits, corners=("tt",))]
        wrong = sorted({row.ss.wrong for row in others})
        counts = f"{wrong[0]}" if len(wrong) == 1 else f"{wrong[0]} to {wrong[-1]}"
        lines += [f"No combination is right at ss. The {len(others)} that meet every other limit read {counts} of "
                  f"{chosen.ss.samples} samples wrong there. Chosen: the least energy among them",
                  format_table([chosen]), ""]
    if chosen:
        lines += ["Its neighbours, one grid step away in one stage", format_table(neighbours(rows, chosen, grid)), ""]
        if loose and loose is not chosen:
            lines += [f"Without the balance limit the least energy is {loose.energy_fj:.1f} fJ, "
                      f"{chosen.energy_fj - loose.energy_fj:.1f} fJ below the chosen one:",
                      format_table([loose]), ""]
        elif loose is chosen:
            lines += ["The balance limit costs no energy: the chosen combination is also the least "
                      "without it.", ""]
    else:
        lines += ["No combination meets the limits at tt, the balance and the sum.", ""]
    if len(widths) > 1:
        steps = width_steps(rows, limits)
        lines += ["Each writer width, with the combination picked at that width alone",
                  format_table([row for _, row in steps if row])]
        previous = None
        for width, row in steps:
            if row is None:
                lines.append(f"At {width:g} um no combination meets the limits at tt, the balance and the sum.")
                continue
            cost = "" if previous is None else \
                f", {row.energy_fj - previous[1].energy_fj:+.1f} fJ against {previous[0]:g} um"
            lines.append(f"At {width:g} um: {row.ss.wrong} of {row.ss.samples} wrong at ss, "
                         f"{row.energy_fj:.1f} fJ{cost}.")
            previous = (width, row)
        lines.append("")
    lines += [f"Passing combinations by energy ({len(passing)})", format_table(passing), ""]
    failing = [row for row in rows if misses(row, limits)]
    lines += [f"Failing combinations ({len(failing)})"]
    lines += [f"{format_row(row)}   {'; '.join(misses(row, limits))}" for row in failing] or ["  (none)"]
    lines += ["", f"{len(rows)} combinations ran and {len(passing)} passed."]
    return "\n".join(lines)


# command line

def parse_grid(overrides):
    grid = dict(DEFAULT_GRID)
    for item in overrides:
        stage, _, values = item.partition("=")
        if stage not in grid or not values:
            raise StudyError(f"--grid {item!r}: give STAGE=N:P,N:P,... with STAGE one of {', '.join(grid)}")
        pairs = []
        for value in values.split(","):
            try:
                n, p = (int(count) for count in value.split(":"))
            except ValueError:
                raise StudyError(f"--grid {item!r}: {value!r} is not a pair of finger counts N:P") from None
            if min(n, p) <= 0 or n % 2 or p % 2:
                raise StudyError(f"--grid {item!r}: finger counts are even and positive, not {value}")
            pairs.append((n, p))
        grid[stage] = tuple(pairs)
    return grid


def arguments(argv):
    parser = argparse.ArgumentParser(description="Sizing study of swb_ckdrv_1 on six extracted swb_dice_1.")
    parser.add_argument("--jobs", type=int, default=len(CORNERS), help="ngspice processes at once")
    parser.add_argument("--parts", type=int, default=1,
                        help="ngspice processes that share the grid at each corner and writer width")
    parser.add_argument("--writer-width", type=float, action="append", metavar="UM",
                        help="width of the cores' writers and transmission gates, once for each width tried "
                             f"(default {DRAWN_WRITER_WIDTH:g}, as drawn)")
    parser.add_argument("--grid", action="append", default=[], metavar="STAGE=N:P,...",
                        help="finger pairs of one stage, e.g. ckp=4:6,4:8 (stages: " + ", ".join(STAGES) + ")")
    parser.add_argument("--driver", type=Path,
                        help="a fixed driver netlist, such as the extracted one, in place of the grid")
    parser.add_argument("--core", type=Path, default=EXTRACTED_CORE)
    parser.add_argument("--max-balance-pct", type=float, default=15.0)
    parser.add_argument("--max-sum-ps", type=float, default=300.0)
    for net in DEFAULT_WIRING:
        parser.add_argument(f"--{net.lower()}-wiring-ff", type=float, default=DEFAULT_WIRING[net])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "study" / "ckdrv_sizing")
    parser.add_argument("--from-logs", action="store_true",
                        help="read the logs that an earlier run with the same grid left in --out")
    return parser.parse_args(argv)


def main(argv=None):
    given = [sys.argv[0] if argv is None else "ckdrv_sizing.py"]
    argv = sys.argv[1:] if argv is None else argv
    options = arguments(argv)
    try:
        if options.jobs < 1:
            raise StudyError("--jobs must be at least 1")
        wiring = {net: getattr(options, f"{net.lower()}_wiring_ff") for net in DEFAULT_WIRING}
        if options.driver:
            if options.grid:
                raise StudyError("--driver runs one fixed netlist; leave out --grid")
            # one combination whose finger counts are unused, printed as the fixed netlist
            grid = {stage: ((0, 0),) for stage in STAGES}
        else:
            grid = parse_grid(options.grid)
        sizings = combinations(grid)
        limits = Limits(options.max_balance_pct, options.max_sum_ps)
        widths = sorted(set(options.writer_width or [DRAWN_WRITER_WIDTH]))
        if min(widths) < rules.MIN_GATE_WIDTH:
            raise StudyError(f"--writer-width must be at least {rules.MIN_GATE_WIDTH:g} um")
        if options.from_logs:
            outcomes = read_study(sizings, options.out, widths, options.parts)
        else:
            cells = {width: study_cells(options.core, options.driver, wiring, width) for width in widths}
            jobs = min(options.jobs, os.cpu_count() or 1)
            outcomes = run_study(sizings, options.out, jobs, kit_models(), cells, options.parts)
        rows = check_measured([row for width in widths
                               for row in merge(outcomes[width]["tt"][0], outcomes[width]["ss"][0], width)])
    except StudyError as error:
        print(f"ckdrv_sizing: error: {error}", file=sys.stderr)
        return 1

    command = shlex.join([*given, *argv])
    text = report(rows, limits, grid, wiring, outcomes, command, options.driver)
    options.out.mkdir(parents=True, exist_ok=True)
    (options.out / "report.txt").write_text(text + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
