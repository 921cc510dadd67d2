"""Verilog models of the cells with specify delays read from the typical Liberty."""

import argparse
import sys
from pathlib import Path

from swathbank.liberty import bank, grids
from swathbank.liberty.reader import parse, table, timing
from swathbank.spice import StudyError

PORTS = {
    "swb_ckdrv_1": (("input  wire", "CLK"), ("output wire", "CKN"), ("output wire", "CKP")),
    "swb_dice_1": (("input  wire", "D"), ("input  wire", "CKN"), ("input  wire", "CKP"), ("output reg ", "Q")),
    "swb_endcap_1": (),
    bank.NAME: (("input  wire", "CLK"), *(("input  wire", pin) for pin in bank.DATA),
                *(("output reg ", pin) for pin in bank.OUTPUTS)),
}

BEHAVIOUR = {
    "swb_ckdrv_1": [
        "    assign CKN = ~CLK;",
        "    assign CKP = CLK;",
    ],
    "swb_dice_1": [
        "    // CKN is the complement of CKP; the core captures D as CKP rises",
        "    always @(posedge CKP)",
        "        Q <= D;",
    ],
    "swb_endcap_1": [],
    bank.NAME: [
        "    // the six cores capture their D as CLK rises",
        "    always @(posedge CLK) begin",
        *(f"        {q} <= {d};" for d, q in zip(bank.DATA, bank.OUTPUTS)),
        "    end",
    ],
}


def entry(group, kind, point):
    rows = table(group.one(kind))
    row, column = point
    try:
        return rows[row][column]
    except IndexError:
        raise StudyError(f"{kind} has no entry {point}") from None


def bundle_timing(cell, name, related, timing_type):
    """The one timing group of a bundle from a related pin and of a timing type."""
    found = [group for group in cell.one("bundle", name).find("timing")
             if group.value("related_pin") == related and group.attributes.get("timing_type") == timing_type]
    if len(found) != 1:
        raise StudyError(f"{' '.join(cell.names)} bundle {name}: {len(found)} {timing_type} groups "
                         f"from {related}, not one")
    return found[0]


def delays(cell, output, related, timing_type=None):
    group = timing(cell, output, related, timing_type)
    return (entry(group, "cell_rise", grids.SPECIFY_POINT), entry(group, "cell_fall", grids.SPECIFY_POINT))


def constraints(cell, kind):
    group = timing(cell, "D", "CKP", f"{kind}_rising")
    point = grids.SPECIFY_CONSTRAINT_POINT
    return entry(group, "rise_constraint", point), entry(group, "fall_constraint", point)


def widths(cell, clock):
    """The high and low pulse widths of a clock pin at the first clock transition."""
    group = timing(cell, clock, clock, "min_pulse_width")
    point = (0, grids.SPECIFY_CONSTRAINT_POINT[0])
    high, low = entry(group, "rise_constraint", point), entry(group, "fall_constraint", point)
    return [f"        $width(posedge {clock}, {high:.4f});", f"        $width(negedge {clock}, {low:.4f});"]


def specify(name, cell):
    if name == "swb_ckdrv_1":
        ckn, ckp = delays(cell, "CKN", "CLK"), delays(cell, "CKP", "CLK")
        return [
            f"        (CLK => CKN) = ({ckn[0]:.4f}, {ckn[1]:.4f});",
            f"        (CLK => CKP) = ({ckp[0]:.4f}, {ckp[1]:.4f});",
        ]
    if name == bank.NAME:
        group = bundle_timing(cell, "Q", "CLK", "rising_edge")
        q = (entry(group, "cell_rise", grids.SPECIFY_BANK_POINT), entry(group, "cell_fall", grids.SPECIFY_BANK_POINT))
        found = {}
        for kind in ("setup", "hold"):
            group = bundle_timing(cell, "D", "CLK", f"{kind}_rising")
            point = grids.SPECIFY_CONSTRAINT_POINT
            found[kind] = (entry(group, "rise_constraint", point), entry(group, "fall_constraint", point))
        lines = []
        for d, out in zip(bank.DATA, bank.OUTPUTS):
            lines += [
                f"        (posedge CLK => ({out} +: {d})) = ({q[0]:.4f}, {q[1]:.4f});",
                f"        $setuphold(posedge CLK, posedge {d}, {found['setup'][0]:.4f}, {found['hold'][0]:.4f});",
                f"        $setuphold(posedge CLK, negedge {d}, {found['setup'][1]:.4f}, {found['hold'][1]:.4f});",
            ]
        return lines + widths(cell, "CLK")
    q = delays(cell, "Q", "CKP", "rising_edge")
    setup, hold = constraints(cell, "setup"), constraints(cell, "hold")
    return [
        f"        (posedge CKP => (Q +: D)) = ({q[0]:.4f}, {q[1]:.4f});",
        f"        $setuphold(posedge CKP, posedge D, {setup[0]:.4f}, {hold[0]:.4f});",
        f"        $setuphold(posedge CKP, negedge D, {setup[1]:.4f}, {hold[1]:.4f});",
    ] + widths(cell, "CKP")


def model(name, library_path):
    library = parse(Path(library_path).read_text())
    cell = library.one("cell", name)
    ports = PORTS[name]
    if not ports:
        return power_only_model(name, cell, library_path)
    slews, point = (grids.BANK_SLEWS, grids.SPECIFY_BANK_POINT) if name == bank.NAME else (grids.SLEWS,
                                                                                        grids.SPECIFY_POINT)
    paths = specify(name, cell)
    checks = ""
    if any("$" in line for line in paths):
        checks = ", setup, hold and pulse widths at the constraint tables' first entry"
    lines = [
        f"// Generated by swathbank/liberty/verilog.py from {Path(library_path).name}; edit the generator.",
        f"// {name}: delays in ns at input transition {slews[point[0]]:g} ns and the "
        f"load of index_2 entry {point[1] + 1}{checks}",
        "",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        f"module {name} (",
    ]
    lines += [f"    {declaration} {port}," for declaration, port in ports[:-1]]
    lines.append(f"    {ports[-1][0]} {ports[-1][1]}")
    lines += [
        "`ifdef USE_POWER_PINS",
        "    ,",
        "    inout  wire VPWR,",
        "    inout  wire VGND",
        "`endif",
        ");",
        "",
    ]
    lines += BEHAVIOUR[name]
    lines += ["", "    specify"] + paths + ["    endspecify", "", "endmodule", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def power_only_model(name, cell, library_path):
    """An empty module, whose ports are the supplies alone when USE_POWER_PINS is set."""
    pins = [" ".join(group.names) for group in cell.find("pin")]
    if pins:
        raise StudyError(f"{name} has no ports in its model, but the Liberty gives it pins {', '.join(pins)}")
    lines = [
        f"// Generated by swathbank/liberty/verilog.py from {Path(library_path).name}; edit the generator.",
        f"// {name}: supplies only, no logic",
        "",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        f"module {name} (",
        "`ifdef USE_POWER_PINS",
        "    inout  wire VPWR,",
        "    inout  wire VGND",
        "`endif",
        ");",
        "",
        "endmodule",
        "",
        "`default_nettype wire",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("library", help="the typical Liberty file")
    parser.add_argument("--out", default="build/verilog")
    arguments = parser.parse_args(argv)
    try:
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        for name in PORTS:
            path = out / f"{name}.v"
            path.write_text(model(name, arguments.library))
            print(f"wrote {path}")
    except (StudyError, OSError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
