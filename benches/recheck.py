"""Published Liberty entries simulated again at finer steps than the characteriser's, each
against its published figure to 5 % or 2 ps."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from swathbank.liberty import bank, characterise, decks, grids  # noqa: E402
from swathbank.liberty.midpoints import ARCS, FLOOR_PS, LIMIT_PCT, error  # noqa: E402
from swathbank.liberty.reader import parse, table, timing  # noqa: E402
from swathbank.spice import StudyError, check_errors, kit_models, run_ngspice  # noqa: E402

# ngspice's largest step in the runs here, and the width of the last bracket of a search
TABLE_STEP = "0.25p"
SEARCH_STEP = "2p"
RESOLUTION_NS = 0.002

# The driver's first table entry has its fastest edges, a 10 ps CLK into 1 fF. The bank's
# entry is a 0.5 ns CLK edge and a 20 ps D edge, whose rising-D setup a 50 ps step put
# 5.6 ps short.
DRIVER_ENTRY = (0, 0)
BANK_SETUP_ENTRY = (1, 0)


@dataclass(frozen=True)
class Row:
    """One published figure beside its simulation again, in ns. safe is whether the cell
    still works at a published constraint, and None for a delay or transition."""

    name: str
    published: float
    simulated: float
    safe: bool | None = None

    @property
    def percent(self):
        return error(self.simulated, self.published)

    @property
    def missed(self):
        return self.percent > LIMIT_PCT or self.safe is False


# published figures

def library_cell(path, cell):
    return parse(Path(path).read_text()).one("cell", cell)


def published_driver(path, entry=DRIVER_ENTRY):
    """The driver's delays and transitions at one table entry, by the deck's figure names."""
    cell = library_cell(path, "swb_ckdrv_1")
    found = {}
    for pin, related, edge, figure in ARCS["swb_ckdrv_1"]:
        group = timing(cell, pin, related)
        for kind, name in ((f"cell_{edge}", "delay"), (f"{edge}_transition", "slew")):
            found[f"{figure}_{name}"] = table(group.one(kind))[entry[0]][entry[1]]
    return found


def published_bank_setup(path, edge="rise", entry=BANK_SETUP_ENTRY):
    cell = library_cell(path, bank.NAME)
    data = cell.one("bundle", "D")
    groups = [group for group in data.find("timing") if group.attributes.get("timing_type") == "setup_rising"]
    if len(groups) != 1:
        raise StudyError(f"{bank.NAME} D: {len(groups)} setup_rising groups, not one")
    return table(groups[0].one(f"{edge}_constraint"))[entry[0]][entry[1]]


# decks

def driver_deck(setting, entry=DRIVER_ENTRY):
    return decks.driver_table(setting, (grids.SLEWS[entry[0]],), (grids.DRIVER_LOADS[entry[1]],), TABLE_STEP)


def driver_rows(text, published, where):
    simulated = characterise.read_grid(text, "driver", (1, 1), decks.DRIVER_VALUES, where)[0, 0]
    return [Row(f"swb_ckdrv_1 {name}", published[name], simulated[name] * 1e9) for name in published]


def bank_setup_slews(entry):
    return grids.BANK_CONSTRAINT_SLEWS[entry[0]], grids.BANK_CONSTRAINT_SLEWS[entry[1]]


def bank_setup_halvings(entry):
    low, high = decks.bracket_ns(*bank_setup_slews(entry), grids.SEARCH_MARGIN_NS)
    return decks.halvings(low, high, RESOLUTION_NS)


def bank_setup_deck(setting, published_ns, edge="rise", entry=BANK_SETUP_ENTRY):
    """A bisection of the bank's setup at one entry, then one trial at the published setup."""
    clock_slew, data_slew = bank_setup_slews(entry)
    low, high = decks.bracket_ns(clock_slew, data_slew, grids.SEARCH_MARGIN_NS)
    sources, middle, stop = bank.search_events("setup", edge, clock_slew, data_slew, high, high)
    lines = decks.header(setting, f"{bank.NAME} setup, D {edge}, again", decks.circuit(sources, grids.SEARCH_LOAD),
                         sources)
    lines += bank.instance() + [".control", "let nominal = 0", f"let middle = {middle * 1e-9:.9g}"]
    trial = bank.trial_lines("setup", edge, setting.vdd, middle, stop, decks.ramp_ns(data_slew), SEARCH_STEP)
    lines += decks.bisection("0_0", low * 1e-9, high * 1e-9, bank_setup_halvings(entry),
                             lambda body: body.extend(trial))
    lines += [f"let try = {published_ns * 1e-9:.9g}"] + trial + [f"echo {decks.TAG} published $&passed"]
    return decks.deck(lines)


def bank_setup_row(text, published_ns, edge, where, entry=BANK_SETUP_ENTRY):
    search = characterise.read_searches(text, (1, 1), RESOLUTION_NS, where)[0, 0]
    outcomes = characterise.tagged(text, "published", where)
    if len(outcomes) != 1 or outcomes[0] not in (["0"], ["1"]):
        raise StudyError(f"{where}: the trial at the published setup printed {outcomes!r}, not one 0 or 1")
    return Row(f"{bank.NAME} setup, D {edge}", published_ns, search.high, outcomes[0] == ["1"])


# running

def recheck(corner, netlists, library, work):
    setting = characterise.settings(corner, netlists, kit_models())
    for cell in ("swb_ckdrv_1", bank.NAME):
        if not Path(setting[cell].netlist).is_file():
            raise StudyError(f"netlist {setting[cell].netlist} not found; run `make extract`")
    setup = published_bank_setup(library)
    runs = {
        "driver": driver_deck(setting["swb_ckdrv_1"]),
        "bank_setup": bank_setup_deck(setting[bank.NAME], setup),
    }
    outputs = {}
    for name, text in runs.items():
        folder = Path(work) / corner / name
        run_ngspice(text, folder, f"{corner} {name}: ")
        check_errors((folder / "errors.log").read_text(), f"{corner} {name}")
        outputs[name] = (folder / "run.log").read_text()
    return (driver_rows(outputs["driver"], published_driver(library), f"{corner} driver")
            + [bank_setup_row(outputs["bank_setup"], setup, "rise", f"{corner} bank_setup")])


def report(rows):
    lines = [f"{'figure':34} {'published ps':>12} {'again ps':>10} {'off %':>7} {'safe':>5}"]
    for row in rows:
        safe = "" if row.safe is None else ("yes" if row.safe else "no")
        mark = "  missed" if row.missed else ""
        lines.append(f"{row.name:34} {row.published * 1e3:12.2f} {row.simulated * 1e3:10.2f} "
                     f"{row.percent:7.2f} {safe:>5}{mark}")
    missed = sum(row.missed for row in rows)
    lines.append(f"figures past {LIMIT_PCT:g} % or {FLOOR_PS:g} ps, or unsafe: {missed} of {len(rows)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(characterise.CORNERS))
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lib", default="lib")
    parser.add_argument("--work", default="build/recheck")
    arguments = parser.parse_args(argv)
    library = Path(arguments.lib) / f"swathbank__{characterise.CORNERS[arguments.corner][3]}.lib"
    try:
        rows = recheck(arguments.corner, arguments.netlists, library, arguments.work)
    except (StudyError, OSError) as error_:
        print(f"recheck: {error_}", file=sys.stderr)
        return 1
    print(report(rows))
    return int(any(row.missed for row in rows))


if __name__ == "__main__":
    sys.exit(main())
