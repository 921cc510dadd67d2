import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
spec = importlib.util.spec_from_file_location("seu_study", ROOT / "benches" / "seu_study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

NETLIST = ROOT / "build" / "extracted" / "swb_dice_1.spice"
KEPT, FLIPPED = 1.8, 0.0

# dfxtp_1's master input node holding 0, whose critical charge `make seu-study` gives
# as 6.6 fC (doc/results.rst)
KIT_TARGET = study.targets()[0]
KIT_CHARGE_FC = 6.6


def steps(*flips, top=1000.0):
    """(step, charge, kept, read) of a bisection whose steps flip as given."""
    low, high, trial = 0.0, top, top
    found = []
    for number, flipped in enumerate(flips):
        found.append((number, trial, KEPT, FLIPPED if flipped else KEPT))
        if flipped:
            high = trial
        else:
            low = trial
        trial = (low + high) / 2
    return found


def test_the_least_charge_that_flipped_q_is_the_critical_charge():
    assert study.critical_charge(steps(True, True, False), "t", count=2) == 500.0
    assert study.critical_charge(steps(True, False, True), "t", count=2) == 750.0


def test_a_target_that_keeps_its_bit_at_the_top_is_over_it():
    assert study.critical_charge(steps(False), "t") is None


def test_a_bisection_that_goes_on_after_the_top_kept_is_an_error():
    with pytest.raises(study.StudyError, match="went on after the top kept"):
        study.critical_charge(steps(False) + [(1, 500.0, KEPT, KEPT)], "t")


def test_a_step_off_the_bisection_or_a_step_missing_is_an_error():
    wrong = steps(True, True, False)
    wrong[2] = (2, 300.0, KEPT, KEPT)
    with pytest.raises(study.StudyError, match="due at 250 fC"):
        study.critical_charge(wrong, "t", count=2)
    with pytest.raises(study.StudyError, match="2 steps, not 3"):
        study.critical_charge(steps(True, True), "t", count=2)
    with pytest.raises(study.StudyError, match="no bisection steps"):
        study.critical_charge([], "t")


def test_q_near_half_the_supply_is_undecided():
    with pytest.raises(study.StudyError, match="too near VDD/2"):
        study.critical_charge([(0, 1000.0, KEPT, 0.95)], "t")


@pytest.mark.parametrize("line, message", [
    ("@ step 0 0 1000 1.8", "garbled step line"),
    ("@ step 0 0 1000 1.8 x", "garbled step line"),
    ("@ step 99 0 1000 1.8 0", "run 99 was not planned"),
    ("meas tran q_read find v(q) at=5n failed!", "failed measure"),
    ("", "no bisection steps"),
])
def test_a_missing_or_garbled_log_is_an_error(line, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_charges(line + "\n", [(KIT_TARGET, 0)], steps=0)


def test_a_kit_netlist_without_the_flop_is_an_error():
    with pytest.raises(study.StudyError, match="no subcircuit sky130_fd_sc_hd__dfxtp_1"):
        study.kit_subcircuit(".subckt other A\n.ends\n")


@pytest.mark.parametrize("scale, flips", [(1.15, True), (0.85, False)])
def test_one_strike_either_side_of_the_critical_charge_agrees(tmp_path, scale, flips):
    """A second simulation at one point: a single strike 15 % past the bisection's charge
    flips dfxtp_1, and one 15 % short does not."""
    assert NETLIST.is_file(), "run `make extract` first"
    charges = study.run([(KIT_TARGET, 0)], NETLIST, tmp_path, top=KIT_CHARGE_FC * scale, steps=0)
    assert (charges[0] is not None) is flips
