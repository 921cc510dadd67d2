"""The core's published setup at the driver's largest lag, on signoff's extracted netlist (review R13)."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.spice import published_library, signoff_environment  # noqa: E402
from swathbank.liberty import characterise, decks, grids  # noqa: E402
from swathbank.liberty.reader import parse, table, timing  # noqa: E402
from swathbank.spice import StudyError, check_errors, run_ngspice  # noqa: E402

# first constraint entry: CKP and D transitions
ENTRY = (0, 0)


def published_setup(library, edge):
    cell = parse(Path(library).read_text()).one("cell", "swb_dice_1")
    setup = timing(cell, "D", "CKP", "setup_rising")
    return table(setup.one(f"{edge}_constraint"))[ENTRY[0]][ENTRY[1]]


def worst_setup_ps(library):
    """The larger of the two D edges' published setup at the first entry, in ps."""
    return max(published_setup(library, edge) for edge in ("rise", "fall")) * 1e3


def deck(header, netlist, vdd, edge, setup_ns, lag):
    clock_slew = grids.CONSTRAINT_SLEWS[ENTRY[0]]
    data_slew = grids.CONSTRAINT_SLEWS[ENTRY[1]]
    _, top = decks.bracket_ns(clock_slew, data_slew, grids.SEARCH_MARGIN_NS)
    sources, middle, stop = decks.search_events("setup", edge, clock_slew, data_slew, lag, top, top)
    parameters = decks.circuit(sources, grids.SEARCH_LOAD)
    lines = [f"swb_dice_1 setup at the largest lag, D {edge}", f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value:.6g}{unit}" for name, value, unit in parameters]
    # signoff's header sets vdd
    lines.append("vpwr vpwr 0 {vdd}")
    lines += [source.line() for source in sources]
    lines += ["cq q 0 {load}", "xdut d ckn ckp q vpwr 0 swb_dice_1", ".control",
              "let nominal = 0", f"let middle = {middle * 1e-9:.9g}"]
    trial = decks.trial_lines("setup", edge, vdd, middle, stop, decks.ramp_ns(data_slew))
    for step, value in enumerate((top, setup_ns)):
        lines += [f"let step = {step}", f"let try = {value * 1e-9:.6g}"] + trial
        lines.append(f"echo {decks.TAG} trial {step} $&passed")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def trials(text, where, count):
    """Whether each of the deck's trials passed, in order; every trial once."""
    found = {}
    for fields in characterise.tagged(text, "trial", where):
        if len(fields) != 2:
            raise StudyError(f"{where}: trial line {' '.join(fields)!r} is not STEP PASSED")
        if fields[1] not in ("0", "1"):
            raise StudyError(f"{where}: trial {fields[0]} printed {fields[1]!r}, not 0 or 1")
        found[int(fields[0])] = fields[1] == "1"
    if sorted(found) != list(range(count)):
        steps = "0 and 1" if count == 2 else f"0 to {count - 1}"
        raise StudyError(f"{where}: ngspice printed trials {sorted(found)}, not {steps}")
    return [found[step] for step in range(count)]


def outcome(text, where):
    """Whether the run at the published setup passed, after the nominal run did."""
    nominal, published = trials(text, where, 2)
    if not nominal:
        raise StudyError(f"{where}: the core does not capture with D {grids.SEARCH_MARGIN_NS:g} ns early")
    return published


def main():
    given = signoff_environment("setup_at_lag")
    if given is None:
        return 1
    corner, vdd, header, netlist, folder = given
    try:
        library = published_library(corner)
        lag = grids.LAGS_PS[corner]["largest"]
        wrong = 0
        # a case is wrong unless Q holds the new value by its nominal delay plus the pushout
        for edge in ("rise", "fall"):
            setup = published_setup(library, edge)
            where = f"{corner} D {edge}"
            run = Path(folder) / edge
            run_ngspice(deck(header, netlist, vdd, edge, setup, lag), run, f"{where}: ")
            check_errors((run / "errors.log").read_text(), where)
            passed = outcome((run / "run.log").read_text(), where)
            print(f"setup_{edge}_ps = {setup * 1e3:.1f}")
            wrong += not passed
    except (StudyError, OSError) as error:
        print(f"setup_at_lag: {error}", file=sys.stderr)
        return 1
    print(f"setup_ps = {worst_setup_ps(library):.1f}")
    print(f"lag_ps = {lag[0]:.1f}")
    print(f"wrong = {wrong}")
    print("cases = 2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
