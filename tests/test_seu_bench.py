import importlib.util
from pathlib import Path

import pytest

from swathbank.spice import StudyError, kit_models, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("seu", ROOT / "benches" / "seu.py")
seu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seu)

NETLIST = ROOT / "build" / "extracted" / "swb_dice_1.spice"
VDD = 1.8
MASTER_ONE = seu.Case("ma", 1, "opaque", 100.0)
SLAVE_ZERO = seu.Case("sb", 0, "closing", 1000.0)


def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(f"* tt\n.lib {kit_models()} tt\n.temp 25\n.param vdd={VDD}\n")
    return path


def values(case=MASTER_ONE, **changes):
    found = {"q_read": VDD, "glitch": 0.0, "clock_low": VDD, "clock_high": VDD, "node_low": 0.1, "node_high": VDD}
    found.update({f"{name}_read": VDD * case.holds(node) for name, node in zip(seu.RING, case.ring)})
    found.update(changes)
    return found


# cases

def test_each_node_is_struck_away_from_the_value_it_holds():
    assert (MASTER_ONE.held, MASTER_ONE.direction) == (1, "down")
    assert (seu.Case("mb", 1, "opaque", 100.0).direction, seu.Case("wsd", 0, "opaque", 100.0).direction) == ("up", "down")
    assert (SLAVE_ZERO.held, SLAVE_ZERO.direction) == (1, "down")


def test_strikes_fall_before_the_close_or_in_the_opaque_phase_and_are_read_later():
    assert MASTER_ONE.strike_ns > seu.SECOND_RISE_NS + seu.EDGE_NS
    assert SLAVE_ZERO.strike_ns < seu.SLAVE_CLOSE_NS
    assert all(case.read_ns - case.strike_ns >= 1.0 for case in seu.all_cases())
    assert all(case.ring_read_ns >= case.read_ns for case in seu.all_cases())


def test_every_node_bit_timing_and_charge_is_run_once():
    cases = seu.all_cases()
    assert len(cases) == len(set(cases)) == 12 * 2 * 2 * 2


# the pulse, the node and the clock in ngspice

def test_the_pulse_delivers_the_requested_charge(tmp_path):
    case = seu.Case("ma", 1, "opaque", 100.0)
    text = "\n".join([
        "strike pulse into an ammeter",
        f".param t_strike=1n amp={case.peak_a:.6g}",
        "vmeter a 0 0",
        seu.strike_source("istrike", "a", "0", "amp"),
        ".control", f"tran {seu.TRAN_STEP_PS:g}p 3n", "meas tran charge integ i(vmeter) from=0 to=3n", ".endc",
        ".end", ""])
    run_ngspice(text, tmp_path, "test: ")
    line = next(line for line in (tmp_path / "run.log").read_text().splitlines() if line.strip().startswith("charge"))
    charge_fc = abs(float(line.split("=")[1].split()[0])) * 1e15
    assert charge_fc == pytest.approx(100.0, rel=0.01)


def test_a_one_to_zero_strike_pulls_its_node_down_with_the_clock_held(tmp_path):
    assert NETLIST.is_file(), "run `make extract` first"
    run_ngspice(seu.deck(header(tmp_path), "struck.spice", [MASTER_ONE]), tmp_path / "run", "test: ",
                {"struck.spice": seu.strike_netlist(NETLIST.read_text())})
    text = (tmp_path / "run" / "run.log").read_text()
    fields = next(line.split() for line in text.splitlines() if line.startswith("@ case"))
    found = dict(zip(seu.FIELDS, map(float, fields[3:])))
    assert found["node_low"] < VDD / 2
    assert found["clock_low"] > 0.9 * VDD
    assert not seu.read_outcomes(text, [MASTER_ONE], VDD)[0].upset


# judging one case

@pytest.mark.parametrize("clock_low, fails", [(0.9 * VDD - 0.01, True), (0.9 * VDD + 0.01, False)])
def test_a_master_strike_needs_the_clock_held_high(clock_low, fails):
    check = lambda: seu.judge(MASTER_ONE, values(clock_low=clock_low), VDD, "case")  # noqa: E731
    if fails:
        with pytest.raises(StudyError, match="master was not held opaque"):
            check()
    else:
        check()


def test_a_slave_strike_needs_the_clock_held_low():
    with pytest.raises(StudyError, match="slave was not held opaque"):
        seu.judge(SLAVE_ZERO, values(SLAVE_ZERO, q_read=0.0, clock_high=0.1 * VDD + 0.01), VDD, "case")
    assert not seu.judge(SLAVE_ZERO, values(SLAVE_ZERO, q_read=0.0, clock_high=0.1 * VDD - 0.01), VDD, "case").upset


@pytest.mark.parametrize("node_low, fails", [(VDD / 2 + 0.01, True), (VDD / 2 - 0.01, False)])
def test_a_strike_that_leaves_its_node_past_half_the_supply_is_an_error(node_low, fails):
    if fails:
        with pytest.raises(StudyError, match="kept ma at"):
            seu.judge(MASTER_ONE, values(node_low=node_low), VDD, "case")
    else:
        seu.judge(MASTER_ONE, values(node_low=node_low), VDD, "case")


def test_an_upward_strike_must_lift_its_node():
    with pytest.raises(StudyError, match="kept mb at"):
        seu.judge(seu.Case("mb", 1, "opaque", 100.0), values(node_high=VDD / 2 - 0.01), VDD, "case")


@pytest.mark.parametrize("bit, q, upset", [(1, 0.2, True), (1, 1.6, False), (0, 1.6, True), (0, 0.2, False)])
def test_q_on_the_wrong_side_is_an_upset(bit, q, upset):
    case = seu.Case("ma", bit, "opaque", 100.0)
    found = values(case, node_low=0.1, node_high=VDD) if case.direction == "down" else values(case, node_low=0.0, node_high=1.7)
    assert seu.judge(case, {**found, "q_read": q}, VDD, "case").upset is upset


@pytest.mark.parametrize("bit, value, upset", [(1, 0.6 * VDD + 0.01, False), (1, 0.6 * VDD - 0.01, True),
                                               (0, 0.4 * VDD - 0.01, False), (0, 0.4 * VDD + 0.01, True)])
def test_a_storage_node_not_clearly_held_is_an_upset_with_q_right(bit, value, upset):
    case = seu.Case("mb", bit, "opaque", 100.0)
    found = values(case, q_read=VDD * bit, node_low=0.0, node_high=VDD, c_read=value)
    outcome = seu.judge(case, found, VDD, "case")
    assert outcome.upset is upset
    assert outcome.wrong_nodes == (("mc",) if upset else ())


def test_the_struck_latchs_own_nodes_are_judged():
    assert MASTER_ONE.ring == ("ma", "mb", "mc", "md")
    assert SLAVE_ZERO.ring == ("sa", "sb", "sc", "sd")
    assert [SLAVE_ZERO.holds(node) for node in SLAVE_ZERO.ring] == [0, 1, 0, 1]


def test_q_near_half_the_supply_is_undecided():
    with pytest.raises(StudyError, match="too near VDD/2"):
        seu.judge(MASTER_ONE, values(q_read=VDD / 2 + 0.1), VDD, "case")


# reading the log

def case_line(index, found):
    return f"@ case {index} " + " ".join(f"{found[name]:g}" for name in seu.FIELDS)


def test_a_log_gives_each_case_in_order():
    text = "\n".join([case_line(1, values(SLAVE_ZERO, q_read=0.0, clock_high=0.0)), case_line(0, values())])
    outcomes = seu.read_outcomes(text, [MASTER_ONE, SLAVE_ZERO], VDD)
    assert [outcome.case for outcome in outcomes] == [MASTER_ONE, SLAVE_ZERO]


@pytest.mark.parametrize("text, message", [
    ("", "no result for case 0"),
    ("@ case 0 1.8 0 1.8 1.8 0.1 1.8 1.8 0 1.8", "has 9 values, not 10"),
    ("@ case 0 1.8 0 1.8x 1.8 0.1 1.8 1.8 0 1.8 0", "clock_low is '1.8x', not a number"),
    ("@ case 7 1.8 0 1.8 1.8 0.1 1.8 1.8 0 1.8 0", "'7' is not a case that was run"),
    ("@ case 0 1.8 0 1.8 1.8 0.1 1.8 1.8 0 1.8 0\n@ case 0 1.8 0 1.8 1.8 0.1 1.8 1.8 0 1.8 0", "case 0 reported twice"),
    ("meas tran q_read find v(q) at=5n failed!", "failed measure"),
    ("Error: unknown subckt: swb_dice_1", "ngspice reported"),
])
def test_a_missing_or_garbled_log_is_an_error(text, message):
    with pytest.raises(StudyError, match=message):
        seu.read_outcomes(text, [MASTER_ONE], VDD)


# figures

@pytest.mark.parametrize("first, second", [(30.0, 10.0), (10.0, 30.0)])
def test_the_longest_storage_node_glitch_is_reported(first, second):
    outcomes = [seu.Outcome(seu.Case("ma", 1, "opaque", 100.0), False, first),
                seu.Outcome(seu.Case("sd", 1, "opaque", 100.0), True, second),
                seu.Outcome(seu.Case("wmb", 1, "opaque", 100.0), False, 90.0)]
    assert seu.figures(outcomes) == {"upsets": 1, "cases": 3, "q_glitch_ps": 30.0}


def test_figures_need_a_storage_node_case():
    with pytest.raises(StudyError, match="no storage-node case"):
        seu.figures([seu.Outcome(seu.Case("wmb", 1, "opaque", 100.0), False, 0.0)])


# the struck netlist

def test_two_sources_go_inside_the_core_on_each_node():
    text = seu.strike_netlist(".subckt swb_dice_1 D CKN CKP Q VPWR VGND\n"
                              + "\n".join(f"X{index} {node} D VGND VGND n" for index, node in
                                          enumerate(seu.STORAGE + seu.WRITERS)) + "\n.ends\n")
    inside = text.split(".ends")[0]
    assert "istrike_ma_down ma VGND exp(0 {down_ma} {t_strike} 5p {t_strike} 50p)" in inside
    assert "istrike_wsd_up VPWR wsd exp(0 {up_wsd}" in inside
    assert inside.count("istrike_") == 24


def test_a_netlist_without_the_core_or_a_node_is_an_error():
    with pytest.raises(StudyError, match="no subcircuit swb_dice_1"):
        seu.strike_netlist(".subckt other A\n.ends\n")
    with pytest.raises(StudyError, match="has no net sd"):
        seu.strike_netlist(".subckt swb_dice_1 D CKN CKP Q VPWR VGND\n"
                           + "\n".join(f"X{index} {node} D VGND VGND n" for index, node in
                                       enumerate(seu.STORAGE[:-1] + seu.WRITERS)) + "\n.ends\n")
