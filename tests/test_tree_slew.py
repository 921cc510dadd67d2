import importlib.util
from pathlib import Path

import pytest

from swathbank.liberty import grids
from swathbank.liberty.reader import parse
from swathbank.spice import CORNERS, StudyError, kit_models, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("tree_slew", ROOT / "benches" / "tree_slew.py")
tree_slew = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tree_slew)

LINE = "tree_slew rise_ps=1.924e-10 fall_ps=1.004e-10 high_ps=4.214e-10\n"


def test_the_figures_are_read_in_ps():
    assert tree_slew.parse(LINE, "test") == pytest.approx({"rise_ps": 192.4, "fall_ps": 100.4, "high_ps": 421.4})


@pytest.mark.parametrize("text, message", [
    ("", "0 result lines, not one"),
    (LINE + LINE, "2 result lines"),
    (LINE.replace("fall_ps", "fell_ps"), "is not rise_ps, fall_ps, high_ps"),
    (LINE.replace("1.004e-10", "1.0O4e-10"), "fall_ps is '1.0O4e-10', not a number"),
    (LINE + "Error: measure rise failed\n", "ngspice reported"),
])
def test_a_missing_or_garbled_result_is_an_error(text, message):
    with pytest.raises(StudyError, match=message):
        tree_slew.parse(text, "test")


def test_the_tree_rise_at_ss_is_near_that_into_the_bank_clk_pin_as_a_capacitor(tmp_path):
    # A second simulation: the bank replaced by its published CLK pin capacitance at ss.
    # The pin is mostly gate, so the two agree far more closely than a factor of 2, and the
    # fall, about half the rise, would not pass for it.
    library = parse((ROOT / "lib" / "swathbank__ss_100C_1v60.lib").read_text())
    pin = float(library.one("cell", "swb_bank6").one("pin", "CLK").value("capacitance"))
    netlist = tmp_path / "bank.spice"
    ports = " ".join(["CLK"] + [f"D{bit}" for bit in range(6)] + [f"Q{bit}" for bit in range(6)])
    netlist.write_text(f".subckt swb_bank6 {ports} VPWR VGND\ncclk CLK VGND {pin * 1e3:g}f\n.ends\n")
    run_ngspice(tree_slew.deck(CORNERS["ss"], kit_models(), netlist), tmp_path / "run", "test: ")
    figures = tree_slew.parse((tmp_path / "run" / "run.log").read_text(), "test")
    assert figures["rise_ps"] == pytest.approx(grids.TREE_SLEW_NS["ss"] * 1e3, rel=0.2)
