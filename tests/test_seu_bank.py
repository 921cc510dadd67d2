import importlib.util
import re
from pathlib import Path

import pytest

from swathbank.spice import StudyError, kit_models, run_ngspice
from swathbank.wiring import net_sums, read_cell

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# benches/ is no package, so the bench is loaded from its file
spec = importlib.util.spec_from_file_location("seu_bank", ROOT / "benches" / "seu_bank.py")
bank = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bank)

NETLIST = ROOT / "build" / "extracted" / "swb_bank6.spice"
VDD = 1.8
CKN_UP = bank.Case("ckn", "up", "high", 100.0)
CKN_DOWN = bank.Case("ckn", "down", "low", 1000.0)


def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(f"* tt\n.lib {kit_models()} tt\n.temp 25\n.param vdd={VDD}\n")
    return path


def held_q():
    return {f"q{bit}_read": VDD * int(value) for bit, value in enumerate(bank.HELD)}


def values(case=CKN_UP, **changes):
    found = {**held_q(), "past": 0.0}
    found["clk_strike"] = found["clk_read"] = VDD if case.phase == "high" else 0.0
    found["net_low"], found["net_high"] = (0.0, 1.0) if case.level == 0 else (0.8, VDD)
    found.update(changes)
    return found


# cases

def test_each_net_is_struck_away_from_its_level_and_the_rest_are_skipped():
    cases, skipped = bank.split_cases(bank.all_cases())
    assert len(bank.all_cases()) == len(set(bank.all_cases())) == 16
    assert len(cases) == len(skipped) == 8
    assert {(case.net, case.direction, case.phase) for case in cases} == {
        ("ckn", "up", "high"), ("ckp", "down", "high"), ("ckn", "down", "low"), ("ckp", "up", "low")}
    assert all(case.level == (case.direction == "down") for case in cases)


def test_strikes_fall_in_the_opaque_phase_after_the_data_moved_and_are_read_a_nanosecond_later():
    for case in bank.all_cases():
        edge = bank.CAPTURE_NS if case.phase == "high" else bank.CLOCK_FALL_NS
        assert case.strike_ns > edge + 0.5
        assert case.strike_ns > bank.DATA_FLIP_NS + 0.5
        assert case.read_ns - case.strike_ns >= 1.0
    assert bank.CAPTURE_NS < bank.DATA_FLIP_NS < bank.CLOCK_FALL_NS


def pwl_levels(line):
    points = line.split("pwl(")[1].rstrip(")").split()
    return points[1::2]


def test_every_data_input_moves_to_the_complement_of_the_held_bit():
    for bit, held in enumerate(bank.HELD):
        levels = pwl_levels(bank.data_source(bit))
        assert levels[0] == ("{vdd}" if held == "1" else "0")
        assert levels[-1] == ("0" if held == "1" else "{vdd}")


def test_the_clock_source_falls_once_and_rises_again_only_for_the_slaves_opaque_cases():
    assert pwl_levels(bank.clock_source()) == ["{vdd}", "{vdd}", "0", "0", "{vdd*falls}"]


# judging one case

@pytest.mark.parametrize("clock, fails", [(0.9 * VDD - 0.01, True), (0.9 * VDD + 0.01, False)])
@pytest.mark.parametrize("moment", ["clk_strike", "clk_read"])
def test_a_masters_opaque_case_needs_clk_held_high(moment, clock, fails):
    check = lambda: bank.judge(CKN_UP, values(**{moment: clock}), VDD, "case")  # noqa: E731
    if fails:
        with pytest.raises(StudyError, match="not held high"):
            check()
    else:
        check()


@pytest.mark.parametrize("clock, fails", [(0.1 * VDD + 0.01, True), (0.1 * VDD - 0.01, False)])
@pytest.mark.parametrize("moment", ["clk_strike", "clk_read"])
def test_a_slaves_opaque_case_needs_clk_held_low(moment, clock, fails):
    found = values(CKN_DOWN, **{moment: clock})
    if fails:
        with pytest.raises(StudyError, match="not held low"):
            bank.judge(CKN_DOWN, found, VDD, "case")
    else:
        bank.judge(CKN_DOWN, found, VDD, "case")


@pytest.mark.parametrize("peak, fails", [(0.1 * VDD - 0.01, True), (0.1 * VDD + 0.01, False)])
def test_an_upward_strike_must_lift_its_net_a_tenth_of_the_supply(peak, fails):
    if fails:
        with pytest.raises(StudyError, match="did not land"):
            bank.judge(CKN_UP, values(net_high=peak), VDD, "case")
    else:
        assert bank.judge(CKN_UP, values(net_high=peak), VDD, "case").peak_v == peak


@pytest.mark.parametrize("peak, fails", [(0.9 * VDD + 0.01, True), (0.9 * VDD - 0.01, False)])
def test_a_downward_strike_must_pull_its_net_a_tenth_of_the_supply(peak, fails):
    if fails:
        with pytest.raises(StudyError, match="did not land"):
            bank.judge(CKN_DOWN, values(CKN_DOWN, net_low=peak), VDD, "case")
    else:
        bank.judge(CKN_DOWN, values(CKN_DOWN, net_low=peak), VDD, "case")


def test_the_far_extreme_does_not_count_as_landing():
    with pytest.raises(StudyError, match="did not land"):
        bank.judge(CKN_UP, values(net_low=-0.5, net_high=0.05), VDD, "case")


@pytest.mark.parametrize("offset, fails", [(0.1 * VDD - 0.01, True), (0.1 * VDD + 0.01, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_q_near_half_the_supply_is_undecided(offset, fails, sign):
    found = values(q3_read=VDD / 2 + sign * offset)
    if fails:
        with pytest.raises(StudyError, match="Q3 is .* too near VDD/2"):
            bank.judge(CKN_UP, found, VDD, "case")
    else:
        outcome = bank.judge(CKN_UP, found, VDD, "case")
        assert outcome.wrong_bits == ((3,) if sign > 0 else ())


@pytest.mark.parametrize("bit", [0, 1])
def test_a_bit_on_the_wrong_side_is_wrong_whichever_value_it_holds(bit):
    assert bank.HELD[:2] == "10"
    wrong = VDD * (1 - int(bank.HELD[bit]))
    outcome = bank.judge(CKN_UP, values(**{f"q{bit}_read": wrong}), VDD, "case")
    assert outcome.wrong_bits == (bit,)
    assert outcome.upset


def test_a_case_with_every_bit_right_is_no_upset_and_keeps_its_time_past_half_the_supply():
    outcome = bank.judge(CKN_UP, values(past=2.3e-10), VDD, "case")
    assert not outcome.upset
    assert outcome.past_ps == pytest.approx(230.0)


# reading the log

def case_line(index, found):
    return f"@ case {index} " + " ".join(f"{found[name]:g}" for name in bank.FIELDS)


def test_a_log_gives_each_case_in_order():
    text = "\n".join([case_line(1, values(CKN_DOWN, q0_read=0.0)), case_line(0, values())])
    outcomes = bank.read_outcomes(text, [CKN_UP, CKN_DOWN], VDD)
    assert [outcome.case for outcome in outcomes] == [CKN_UP, CKN_DOWN]
    assert [outcome.wrong_bits for outcome in outcomes] == [(), (0,)]


def test_the_tt_run_gives_its_figures():
    cases, _ = bank.split_cases(bank.all_cases())
    outcomes = bank.read_outcomes((CASES / "seu_bank_tt.out").read_text(), cases, VDD)
    assert bank.figures(outcomes) == {"upsets": 4, "cases": 8, "wrong_bits": 12}
    assert [outcome.case.charge_fc for outcome in outcomes if outcome.upset] == [1000.0] * 4


GOOD = "@ case 0 " + " ".join(["1.8", "0", "1.8", "0", "0", "0", "1.8", "1.8", "0", "1", "0"])


@pytest.mark.parametrize("text, message", [
    ("", "no result for case 0"),
    (GOOD.rsplit(" ", 1)[0], "has 10 values, not 11"),
    (GOOD.replace(" 1 ", " 1x "), "net_high is '1x', not a number"),
    (GOOD.replace("case 0", "case 2"), "'2' is not a case that was run"),
    (GOOD + "\n" + GOOD, "case 0 reported twice"),
    (GOOD + "\nmeas tran q0_read find v(q0) at=3.5n failed!", "failed measure"),
    ("Error: unknown subckt: swb_bank6", "ngspice reported"),
])
def test_a_missing_or_garbled_log_is_an_error(text, message):
    with pytest.raises(StudyError, match=message):
        bank.read_outcomes(text, [CKN_UP], VDD)


def test_the_good_line_of_the_garbled_logs_reads():
    assert not bank.read_outcomes(GOOD, [CKN_UP], VDD)[0].upset


# figures

def outcome(wrong_bits):
    return bank.Outcome(CKN_UP, tuple(wrong_bits), 0.0, 1.0)


@pytest.mark.parametrize("first, second", [((), (1, 3, 4)), ((1, 3, 4), ())])
def test_upsets_count_cases_and_wrong_bits_count_bits(first, second):
    assert bank.figures([outcome(first), outcome(second), outcome((0,))]) == {
        "upsets": 2, "cases": 3, "wrong_bits": 4}


def test_figures_need_a_case():
    with pytest.raises(StudyError, match="no case was run"):
        bank.figures([])


# the command

def test_an_incomplete_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bank.main() == 1
    assert "environment is incomplete" in capsys.readouterr().err


@pytest.mark.parametrize("body, message", [("exit 3", "exited with 3"), ("exit 0", "no result for case 0")])
def test_a_failed_or_silent_simulation_fails_the_bench(tmp_path, monkeypatch, capsys, fake_ngspice, body, message):
    netlist = tmp_path / "bank.spice"
    netlist.write_text(".subckt swb_bank6 CLK VPWR VGND\nX0 ckn CLK VGND VGND n\nX1 ckp ckn VGND VGND n\n.ends\n")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", body))
    for name, value in {"SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(header(tmp_path)),
                        "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run")}.items():
        monkeypatch.setenv(name, value)
    assert bank.main() == 1
    assert message in capsys.readouterr().err


def test_a_netlist_without_a_clock_net_fails():
    with pytest.raises(StudyError, match="no net ckp"):
        bank.strike_netlist(".subckt swb_bank6 CLK VPWR VGND\nX0 ckn CLK VGND VGND n\n.ends\n",
                            bank.CELL, bank.CLOCK_NETS)


# hand calculation

# oxide thickness (m) and overlap per side (F/m) of the kit's tt models
EPSILON_OX = 3.9 * 8.854e-12
GATES = {"nfet": (4.148e-9, 2.449e-10), "pfet": (4.23e-9, 5.932e-11)}


def gate_load_ff(text, net):
    """Oxide and both overlaps of every gate on the net, in strong inversion."""
    total = 0.0
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[2] != net:
            continue
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        width, length = float(sizes["w"]) * 1e-6, float(sizes["l"]) * 1e-6
        oxide, overlap = GATES["nfet" if "nfet" in words[5] else "pfet"]
        total += width * length * EPSILON_OX / oxide + 2 * width * overlap
    return total * 1e15


def cut_driver(text, net):
    """The netlist without the devices that drive the net, which a 1 G resistor holds at 0 V."""
    kept, cut = [], []
    for line in text.splitlines():
        words = line.split()
        driving = len(words) > 4 and words[0].upper().startswith("X") and net in (words[1], words[3])
        (cut if driving else kept).append(line)
    end = next(index for index, line in enumerate(kept) if line.startswith(".ends"))
    return "\n".join(kept[:end] + [f"rhold {net} VGND 1G"] + kept[end:]) + "\n", cut


def test_a_strike_on_ckn_without_its_driver_steps_it_by_the_charge_over_its_capacitance(tmp_path):
    # With the driver cut, 100 fC has nowhere to go but the net's capacitance. The hand figure
    # takes the extracted capacitors and every gate in strong inversion, which is the most the
    # net can carry, so ngspice's step may only be larger. ngspice steps 1.62 V against 1.31 V
    # by hand (76.5 fF), and the bound of 1.5 still fails a charge or a capacitance off by 2.
    assert NETLIST.is_file(), "run `make extract` first"
    text = NETLIST.read_text()
    cut_text, cut = cut_driver(text, "ckn")
    assert cut and all(line.split()[2] == "CLK" for line in cut)
    capacitance_ff = net_sums(read_cell(text, bank.CELL))["ckn"] + gate_load_ff(text, "ckn")
    hand_v = CKN_UP.charge_fc / capacitance_ff

    struck = bank.strike_netlist(cut_text, bank.CELL, bank.CLOCK_NETS)
    run_ngspice(bank.deck(header(tmp_path), "struck.spice", [CKN_UP]), tmp_path / "run", "test: ",
                {"struck.spice": struck})
    log = (tmp_path / "run" / "run.log").read_text()
    fields = next(line.split() for line in log.splitlines() if line.startswith("@ case"))
    found = dict(zip(bank.FIELDS, map(float, fields[3:])))
    step_v = found["net_high"] - found["net_low"]
    assert hand_v <= step_v <= 1.5 * hand_v
