"""CLK edges of the extracted swb_bank6 on the reference tree inverter at 1 GHz, at tt and ss."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.dice_bank import (  # noqa: E402
    BITS, PERIOD_NS, Q_LOAD_FF, SETTLING, data_source, source_edge, tree_lines,
)
from benches.spice import (  # noqa: E402
    CORNERS, StudyError, check_errors, kit_models, number, run_corners,
    run_ngspice)
from swathbank.liberty.grids import SLEW_HIGH, SLEW_LOW  # noqa: E402

BANK = ROOT / "build" / "extracted" / "swb_bank6.spice"
TAG = "tree_slew"

# CLK rise and fall in the library's thresholds, and the high pulse at 50 %
FIGURES = ("rise_ps", "fall_ps", "high_ps")


def deck(corner, models, netlist):
    # the edge that makes CLK rise for the first sampled time, and the fall after it
    edge = source_edge(SETTLING)
    rise = f"td={edge - 0.1:g}n"
    fall = f"td={edge + 0.2:g}n"
    low, middle, high = (f"{corner.vdd * percent / 100:.6g}" for percent in (SLEW_LOW, 50, SLEW_HIGH))
    lines = [
        f"swb_bank6 on the reference tree inverter at {corner.name}",
        f".lib {models} {corner.name}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        ".param toggling=1",
        f".param period={PERIOD_NS:g}n",
        f".include {netlist}",
        "vpwr vpwr 0 {vdd}",
        "vtree vtree 0 {vdd}",
        *tree_lines(),
        f"xbank clk {' '.join(f'd{bit}' for bit in range(BITS))} {' '.join(f'q{bit}' for bit in range(BITS))} "
        "vpwr 0 swb_bank6",
        *(f"cq{bit} q{bit} 0 {Q_LOAD_FF:g}f" for bit in range(BITS)),
        *(data_source(bit) for bit in range(BITS)),
        ".control",
        f"tran 2p {source_edge(SETTLING + 1):g}n",
        f"meas tran rise trig v(clk) val={low} rise=1 {rise} targ v(clk) val={high} rise=1 {rise}",
        f"meas tran fall trig v(clk) val={high} fall=1 {fall} targ v(clk) val={low} fall=1 {fall}",
        f"meas tran width trig v(clk) val={middle} rise=1 {rise} targ v(clk) val={middle} fall=1 {rise}",
        f"echo {TAG} rise_ps=$&rise fall_ps=$&fall high_ps=$&width",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def parse(text, where):
    """The three figures of one run, in ps."""
    check_errors(text, where)
    found = [line.split()[1:] for line in text.splitlines() if line.split()[:1] == [TAG]]
    if len(found) != 1:
        raise StudyError(f"{where}: {len(found)} result lines, not one")
    values = dict(field.partition("=")[::2] for field in found[0])
    if sorted(values) != sorted(FIGURES):
        raise StudyError(f"{where}: result line {' '.join(found[0])!r} is not {', '.join(FIGURES)}")
    return {name: number(values[name], name, where) * 1e12 for name in FIGURES}


def run_corner(name, corner, folder, models, netlist):
    run = Path(folder) / name
    run_ngspice(deck(corner, models, netlist), run, f"{name}: ")
    return parse((run / "errors.log").read_text() + (run / "run.log").read_text(), name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=BANK)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "tree_slew")
    arguments = parser.parse_args(argv)
    models = kit_models()
    try:
        if not arguments.netlist.is_file():
            raise StudyError(f"netlist {arguments.netlist} not found; run `make extract`")
        outcomes = run_corners(lambda name, corner: run_corner(name, corner, arguments.out, models,
                                                               arguments.netlist.resolve()),
                               len(CORNERS), models)
    except (StudyError, OSError) as error:
        print(f"tree_slew: {error}", file=sys.stderr)
        return 1
    print(f"| corner | CLK rise {SLEW_LOW}-{SLEW_HIGH} % (ps) | CLK fall (ps) | CLK high at 50 % (ps) |")
    print("|---|---|---|---|")
    for name, figures in outcomes.items():
        print(f"| {name} | " + " | ".join(f"{figures[key]:.1f}" for key in FIGURES) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
