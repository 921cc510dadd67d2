"""The bank's published CLK pulse widths at the reference tree's transition, and the bank on
signoff's extracted netlist at the published high pulse and 30 % short of it (reviews R28, R34)."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.setup_at_lag import trials  # noqa: E402
from benches.spice import published_library, signoff_environment  # noqa: E402
from swathbank.liberty import bank, decks, grids  # noqa: E402
from swathbank.liberty.midpoints import bracket  # noqa: E402
from swathbank.liberty.reader import parse, table, timing  # noqa: E402
from swathbank.spice import StudyError, check_errors, run_ngspice  # noqa: E402

# share of the published width at which signoff's arcs check expects a disturbed cell
SHORT = 0.7


def pulse_table(library_path, edge):
    """The published CLK pulse widths of swb_bank6 by clock transition, in ns: the high pulse
    for edge rise, the low pulse for fall."""
    library = parse(Path(library_path).read_text())
    cell = library.one("cell", bank.NAME)
    group = timing(cell, "CLK", "CLK", "min_pulse_width").one(f"{edge}_constraint")
    template = library.one("lu_table_template", group.names[0]) if group.names else None
    points = group.attributes.get("index_1") or (template.value("index_1") if template else None)
    if not points:
        raise StudyError(f"{bank.NAME} CLK {edge}_constraint has no index_1")
    index = [float(value) for value in points[0].split(",")]
    rows = table(group)
    if len(rows) != 1 or len(rows[0]) != len(index):
        raise StudyError(f"{bank.NAME} CLK {edge}_constraint has {sum(map(len, rows))} values in "
                         f"{len(rows)} rows for {len(index)} transitions")
    return index, rows[0]


def width_at(index, values, slew):
    """Linear interpolation over the clock's transition, as static timing does."""
    i = bracket(index, slew)
    share = (slew - index[i]) / (index[i + 1] - index[i])
    return values[i] + share * (values[i + 1] - values[i])


def grid_point(index, slew):
    """The first grid point at or above a transition."""
    for i, point in enumerate(index):
        if point >= slew:
            return i
    raise StudyError(f"the pulse table ends at {index[-1]:g} ns, below the tree's {slew:g} ns")


def deck(header, netlist, vdd, clock_slew, widths):
    """The high-pulse trial at each width in ns; the first, the widest, sets the nominal delays."""
    _, top = decks.pulse_bracket_ns(clock_slew, grids.SEARCH_MARGIN_NS)
    parameters, data, times = decks.pulse_parameters("high", clock_slew, top)
    parameters += data.parameters() + [("load", grids.SEARCH_LOAD * 1e3, "f"), ("width", top, "n")]
    lines = [f"{bank.NAME} high pulse at the published width", f".include {header}", f".include {netlist}"]
    lines += [f".param {name}={value:.6g}{unit}" for name, value, unit in parameters]
    # signoff's header sets vdd
    lines += ["vpwr vpwr 0 {vdd}", data.line(), decks.clock_line("vclk", "clk", decks.clock_points("high"))]
    lines += bank.instance() + [".control", "let nominal_one = 0", "let nominal_zero = 0"]
    outputs = tuple(f"q{bit}" for bit in range(bank.BITS))
    trial = decks.pulse_trial_lines("clk", outputs, vdd, times, decks.ramp_ns(clock_slew))
    for step, width in enumerate((top,) + tuple(widths)):
        lines += [f"let step = {step}", f"let try = {width * 1e-9:.6g}"] + trial
        lines.append(f"echo {decks.TAG} trial {step} $&passed")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def outcome(text, where, count):
    """Whether each trial passed; the widest must."""
    passed = trials(text, where, count)
    if not passed[0]:
        raise StudyError(f"{where}: the bank does not capture with the widest pulse")
    return passed


def main():
    given = signoff_environment("min_pulse")
    if given is None:
        return 1
    corner, vdd, header, netlist, folder = given
    try:
        if corner not in grids.TREE_SLEW_NS:
            raise StudyError(f"no tree transition for corner {corner!r}")
        library = published_library(corner)
        tree = grids.TREE_SLEW_NS[corner]
        index, high = pulse_table(library, "rise")
        low_index, low = pulse_table(library, "fall")
        point = grid_point(index, tree)
        widths = (high[point], high[point] * SHORT)
        run = Path(folder) / "high"
        run_ngspice(deck(header, netlist, vdd, index[point], widths), run, f"{corner}: ")
        check_errors((run / "errors.log").read_text(), corner)
        _, works, short = outcome((run / "run.log").read_text(), corner, 3)
        print(f"high_ps = {width_at(index, high, tree) * 1e3:.1f}")
        print(f"low_ps = {width_at(low_index, low, tree) * 1e3:.1f}")
        print(f"tree_slew_ps = {tree * 1e3:.1f}")
        print(f"grid_slew_ps = {index[point] * 1e3:.1f}")
        print(f"grid_high_ps = {high[point] * 1e3:.1f}")
        print(f"wrong = {int(not works) + int(short)}")
        print("cases = 2")
    except (StudyError, OSError) as error:
        print(f"min_pulse: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
