import importlib.util
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# benches/ is no package, so the bench is loaded from its file
spec = importlib.util.spec_from_file_location("refbench_reference", ROOT / "benches" / "refbench_reference.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

VDD = bench.CORNER.vdd
BAND = bench.RAIL_BAND * VDD
MOVING = bench.moving_v_per_ns() * 1e9


def case(name):
    return (CASES / name).read_text()


def kit_text():
    return bench.read_text(bench.kit_netlist(), "the kit's netlist")


def kit_cell_text():
    return re.search(r"^\.subckt sky130_fd_sc_hd__dfxtp_1 .*?^\.ends\n", kit_text(), re.M | re.S).group(0)


def right_reads():
    voltages = {bit: tuple(VDD * bench.stimulus.expected_bit(bit, cycle) for cycle in range(1, bench.SAMPLED + 1))
                for bit in range(bench.BITS)}
    slopes = {bit: (0.0,) * bench.SAMPLED for bit in range(bench.BITS)}
    currents = {run: {"i_bank": -100e-6, "i_tree": -10e-6} for run in bench.RUNS}
    swing = {"ckn_low": 0.0, "ckn_high": VDD, "ckp_low": 0.0, "ckp_high": VDD}
    return bench.Reads(voltages, slopes, swing, currents)


def with_read(reads, bit, cycle, voltage=None, slope=None):
    voltages = dict(reads.voltages)
    slopes = dict(reads.slopes)
    if voltage is not None:
        voltages[bit] = tuple(voltage if index == cycle - 1 else value for index, value in enumerate(voltages[bit]))
    if slope is not None:
        slopes[bit] = tuple(slope if index == cycle - 1 else value for index, value in enumerate(slopes[bit]))
    return bench.Reads(voltages, slopes, reads.swing, reads.currents)


def cycle_expecting(bit, value):
    return next(cycle for cycle in range(1, bench.SAMPLED + 1) if bench.stimulus.expected_bit(bit, cycle) == value)


# read rule

@pytest.mark.parametrize("expected, voltage, right", [
    (1, VDD - BAND + 1e-4, True), (1, VDD - BAND - 1e-4, False),
    (0, BAND - 1e-4, True), (0, BAND + 1e-4, False),
    (1, 0.0, False), (0, VDD, False),
])
def test_a_read_is_right_only_within_the_rail_band(expected, voltage, right):
    assert bench.read_right(voltage, 0.0, expected) is right


@pytest.mark.parametrize("slope, right", [
    (MOVING * 0.999, True), (MOVING * 1.001, False), (-MOVING * 0.999, True), (-MOVING * 1.001, False),
])
def test_a_read_on_a_moving_q_is_wrong(slope, right):
    assert bench.read_right(VDD, slope, 1) is right
    assert bench.read_right(0.0, slope, 0) is right


@pytest.mark.parametrize("expected", [0, 1])
def test_one_wrong_read_is_counted_once(expected):
    reads = right_reads()
    assert bench.wrong_reads(reads) == 0
    cycle = cycle_expecting(4, expected)
    voltage = VDD / 2
    assert bench.wrong_reads(with_read(reads, 4, cycle, voltage=voltage)) == 1
    assert bench.wrong_reads(with_read(reads, 4, cycle, slope=-2 * MOVING)) == 1


# logs of the real runs

@pytest.mark.parametrize("name, wrong, total_fj", [
    ("private", 0, 229.0), ("shared_long", 23, 92.6), ("shared_wide", 0, 204.2),
])
def test_the_committed_runs_give_their_figures(name, wrong, total_fj):
    figures = bench.figures(bench.parse_log(case(f"refbench_reference_{name}.out")))
    assert (figures.wrong, figures.samples) == (wrong, 36)
    assert figures.energy_fj == pytest.approx(total_fj, abs=0.05)


def test_the_slow_shared_driver_reads_every_zero_but_one_wrong():
    reads = bench.parse_log(case("refbench_reference_shared_long.out"))
    zeros = sum(1 - bench.stimulus.expected_bit(bit, cycle)
                for bit in range(bench.BITS) for cycle in range(1, bench.SAMPLED + 1))
    assert zeros == 24
    assert bench.wrong_reads(reads) == zeros - 1


def test_energy_is_the_supply_charge_per_cycle_times_vdd():
    figures = bench.figures(bench.parse_log(case("refbench_reference_shared_long.out")))
    assert figures.bank_fj == pytest.approx(4.41391e-05 * 1.8 * 1e-9 * 1e15)
    assert figures.tree_fj == pytest.approx(7.31076e-06 * 1.8 * 1e-9 * 1e15)
    assert figures.energy_fj == pytest.approx(92.6, abs=0.05)
    assert figures.held_energy_fj == pytest.approx((2.05014e-05 + 7.30582e-06) * 1.8 * 1e-9 * 1e15)


def test_the_phases_swing_is_read_by_name():
    figures = bench.figures(bench.parse_log(case("refbench_reference_shared_long.out")))
    assert figures.swing == pytest.approx({"ckn_low": -0.116, "ckn_high": 1.30793,
                                           "ckp_low": 1.22709, "ckp_high": 1.8472})


def test_the_difference_is_taken_against_the_published_figure():
    assert bench.difference_pct(110.0, 100.0) == pytest.approx(10.0)
    assert bench.difference_pct(90.0, 100.0) == pytest.approx(-10.0)


# broken logs

def test_a_missing_log_is_an_error(tmp_path):
    with pytest.raises(bench.StudyError, match="ngspice output .*run.log not found"):
        bench.read_text(tmp_path / "run.log", "ngspice output")


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_an_empty_log_is_an_error(text):
    with pytest.raises(bench.StudyError, match="ngspice printed nothing"):
        bench.parse_log(text)


def test_a_log_without_result_lines_is_an_error():
    with pytest.raises(bench.StudyError, match="missing result lines: reads 0, reads 1"):
        bench.parse_log("Note: Simulation executed from .control section\n")


def test_a_garbled_line_is_an_error():
    text = case("refbench_reference_private.out").replace("slope3=", "slop3=", 1)
    with pytest.raises(bench.StudyError, match="line 2: garbled result line 'refbench_reference reads bit=0"):
        bench.parse_log(text)


def test_a_garbled_number_is_an_error():
    text = case("refbench_reference_shared_long.out").replace("i_bank=-4.41391E-05", "i_bank=-4.4139lE-05")
    with pytest.raises(bench.StudyError, match="i_bank is '-4.4139lE-05', not a number"):
        bench.parse_log(text)


def test_an_unknown_kind_of_result_line_is_garbled():
    with pytest.raises(bench.StudyError, match="garbled result line 'refbench_reference power"):
        bench.parse_log(case("refbench_reference_private.out") + "refbench_reference power i=-1\n")


def test_a_missing_line_is_an_error():
    text = "\n".join(line for line in case("refbench_reference_private.out").splitlines()
                     if not line.startswith(("refbench_reference reads bit=4", "refbench_reference phases",
                                             "refbench_reference energy run=held")))
    with pytest.raises(bench.StudyError, match="missing result lines: reads 4, phases, energy held"):
        bench.parse_log(text)


def test_a_repeated_line_is_an_error():
    text = case("refbench_reference_private.out")
    line = next(line for line in text.splitlines() if line.startswith("refbench_reference energy run=toggling"))
    with pytest.raises(bench.StudyError, match="energy toggling reported twice"):
        bench.parse_log(text + line + "\n")
    line = next(line for line in text.splitlines() if line.startswith("refbench_reference phases"))
    with pytest.raises(bench.StudyError, match=r"line 11: phases reported twice"):
        bench.parse_log(text + line + "\n")


def test_a_line_not_asked_for_is_an_error():
    text = case("refbench_reference_private.out").replace("reads bit=5", "reads bit=6")
    with pytest.raises(bench.StudyError, match="reads 6 was not asked for"):
        bench.parse_log(text)


def test_a_failed_measure_is_an_error():
    text = "meas tran q2_3 find v(q2) at=5.98n failed!\n" + case("refbench_reference_private.out")
    with pytest.raises(bench.StudyError, match="line 1: failed measure"):
        bench.parse_log(text)


def test_a_supply_that_sinks_current_is_an_error():
    reads = right_reads()
    currents = {**reads.currents, "held": {"i_bank": 1e-6, "i_tree": -10e-6}}
    with pytest.raises(bench.StudyError, match="i_bank with data held is 1e-06 A"):
        bench.figures(bench.Reads(reads.voltages, reads.slopes, reads.swing, currents))


# the core from the kit

def core_devices(text):
    body = re.search(r"^\.subckt ffcore (.*?)$(.*?)^\.ends", text, re.M | re.S)
    return body.group(1).split(), [line.split() for line in body.group(2).splitlines()
                                   if line.strip() and not line.startswith("*")]


def test_the_core_is_dfxtp_1_behind_its_clock_inverters():
    ports, devices = core_devices(bench.ffcore(kit_text()))

    assert ports == ["d", "ckn", "ckp", "q", "vdd"]
    assert len(devices) == 20
    assert {words[0] for words in devices}.isdisjoint({"X16", "X18", "X19", "X20"})
    assert all("special" not in words[5] and "w=0.36" not in words for words in devices)
    assert all("CLK" not in words and not any("a_27_47" in word or "a_193_47" in word for word in words)
               for words in devices)
    gates = [words[2] for words in devices]
    assert gates.count("ckn") == 4 and gates.count("ckp") == 4


def test_the_four_special_nfets_are_simulated_at_0_42():
    ports, devices = core_devices(bench.ffcore(kit_text()))
    widened = [words for words in devices if words[0] in ("X12", "X13", "X15", "X17")]
    assert [(words[5], words[6]) for words in widened] == [("sky130_fd_pr__nfet_01v8", "w=0.42")] * 4


@pytest.mark.parametrize("change, count", [("drop", 19), ("add", 21)])
def test_a_core_with_the_wrong_count_is_an_error(change, count):
    cell = kit_cell_text()
    lines = cell.splitlines()
    if change == "drop":
        lines = [line for line in lines if not line.startswith("X14 ")]
    else:
        lines.insert(1, "X24 a_592_47# a_634_159# VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u")
    with pytest.raises(bench.StudyError, match=f"{count} devices behind the clock inverters, expected 20"):
        bench.ffcore("\n".join(lines) + "\n")


def test_a_netlist_without_the_flop_is_an_error():
    with pytest.raises(bench.StudyError, match="no subcircuit sky130_fd_sc_hd__dfxtp_1"):
        bench.ffcore(kit_text().replace("sky130_fd_sc_hd__dfxtp_1 ", "sky130_fd_sc_hd__dfxtp_9 "))


def test_a_special_nfet_of_another_width_is_an_error():
    cell = kit_cell_text().replace("X12 a_891_413# a_27_47# a_1017_47# VNB sky130_fd_pr__special_nfet_01v8 w=360000u",
                                   "X12 a_891_413# a_27_47# a_1017_47# VNB sky130_fd_pr__special_nfet_01v8 w=400000u")
    with pytest.raises(bench.StudyError, match="X12: sky130_fd_pr__special_nfet_01v8 is 0.4 um wide"):
        bench.ffcore(cell)


# the document's banks

def test_the_banks_are_the_documents_examples():
    private = bench.bank_subcircuit(bench.BANKS["private"])
    assert "XP0_1n n0 clk 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15" in private
    assert "XP5_2p p5 n5 vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15" in private
    assert "XC3 d3 n3 p3 q3 vdd ffcore" in private
    long = bench.bank_subcircuit(bench.BANKS["shared_long"])
    assert "XS2p ckp ckn vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.4" in long
    wide = bench.bank_subcircuit(bench.BANKS["shared_wide"])
    assert "XS1n ckn clk 0 0 sky130_fd_pr__nfet_01v8 W=1.68 L=0.15" in wide
    assert "XS2p ckp ckn vdd vdd sky130_fd_pr__pfet_01v8_hvt W=2.56 L=0.15" in wide
    for text, devices in ((private, 30), (long, 10), (wide, 10)):
        assert text.count("\nX") == devices
        assert ".subckt bank6 clk d0 d1 d2 d3 d4 d5 q0 q1 q2 q3 q4 q5 vdd" in text


# running

def test_a_failed_simulation_makes_the_command_fail(tmp_path, monkeypatch, capsys, fake_ngspice):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "exit 2"))
    assert bench.main(["--bank", "private", "--out", str(tmp_path / "out")]) == 1
    assert "private: ngspice exited with 2" in capsys.readouterr().err


def test_ngspice_printing_nothing_makes_the_command_fail(tmp_path, monkeypatch, capsys, fake_ngspice):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "exit 0"))
    assert bench.main(["--bank", "shared_wide", "--out", str(tmp_path / "out")]) == 1
    assert "shared_wide: ngspice printed nothing" in capsys.readouterr().err


# energy against a hand calculation

SWITCHED_FF = 100.0

# A driver and inverters from d to q stand in for the bank, so that the deck runs in seconds.
SMALL_BANK = "\n".join([
    f".subckt bank6 {' '.join(bench.BANK_PORTS)}",
    *bench.pair("XS1", "ckn", "clk", 0.42, 0.64, 0.15),
    *bench.pair("XS2", "ckp", "ckn", 0.42, 0.64, 0.15),
    *(f"Xn{bit} q{bit} d{bit} 0 0 {bench.rules.NFET} W=0.42 L=0.15\n"
      f"Xp{bit} q{bit} d{bit} vdd vdd {bench.rules.PFET} W=0.64 L=0.15" for bit in range(bench.BITS)),
    ".ends",
    "",
])

# The capacitor charges from the bank supply early in each cycle and is emptied to ground
# later in the cycle, so that the supply gives it C V^2 once a cycle.
SWITCHED = [
    f"vcharge charge 0 pulse(0 {{vdd}} {bench.stimulus.source_edge(0) + 0.1:g}n 10p 10p 0.3n 1n)",
    f"vdump dump 0 pulse(0 {{vdd}} {bench.stimulus.source_edge(0) + 0.5:g}n 10p 10p 0.3n 1n)",
    "scharge vpwr top charge 0 ideal",
    "sdump top 0 dump 0 ideal",
    f"cswitched top 0 {SWITCHED_FF:g}f",
    ".model ideal sw vt={vdd/2} vh=0 ron=100 roff=1e12",
]


def test_a_switched_capacitor_adds_cv2_per_cycle(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = bench.kit_models()
    plain = bench.run_deck("plain", "small bank", tmp_path / "plain", models, SMALL_BANK)

    deck = bench.write_deck(models, "small bank with a switched capacitor")
    assert deck.count(".tran ") == 1
    patched = deck.replace(".tran ", "\n".join(SWITCHED) + "\n.tran ")
    monkeypatch.setattr(bench, "write_deck", lambda *arguments: patched)
    switched = bench.run_deck("switched", "small bank", tmp_path / "switched", models, SMALL_BANK)

    expected_fj = SWITCHED_FF * 1e-15 * VDD ** 2 * 1e15
    assert switched.bank_fj - plain.bank_fj == pytest.approx(expected_fj, rel=0.02)
    assert switched.held_bank_fj - plain.held_bank_fj == pytest.approx(expected_fj, rel=0.02)
    assert switched.tree_fj == pytest.approx(plain.tree_fj, rel=0.01)
