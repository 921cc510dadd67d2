import importlib.util
import math
import os
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# benches/ is no package, so the bench is loaded from its file
spec = importlib.util.spec_from_file_location("dice_bank", ROOT / "benches" / "dice_bank.py")
bank = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bank)

TT = bank.CORNERS["tt"]
VDD = TT.vdd


def case(name):
    return (CASES / name).read_text()


def clock_values(**changes):
    values = {
        "tree": 100e-12, "ckn_fall": 60e-12, "ckp_rise": 100e-12, "ckn_low": 90e-12, "ckp_high": 120e-12,
        "ckn_fall_edge": 70e-12, "ckp_rise_edge": 40e-12, "lag_rise": 40e-12,
        "ckn_rise_edge": 70e-12, "ckp_fall_edge": 30e-12, "lag_fall": 35e-12,
    }
    values.update(changes)
    return values


def right_samples():
    return {bit: tuple(VDD * bank.expected_bit(bit, cycle) for cycle in range(1, bank.SAMPLED + 1))
            for bit in range(bank.BITS)}


def results(samples=None, clock=None, toggling=(-250e-6, -100e-6, -45e-6), held=(-1e-7, -100e-6, -45e-6)):
    return bank.Results(
        samples=samples or right_samples(),
        clock=clock or {cycle: clock_values() for cycle in range(1, bank.SAMPLED + 1)},
        energy={run: dict(zip(bank.ENERGY_NAMES, currents)) for run, currents in
                (("toggling", toggling), ("held", held))},
    )


# parsing

def test_a_good_output_gives_every_figure():
    figures = bank.figures(bank.parse_results(case("dice_bank_tt.out")), VDD)

    assert (figures.wrong, figures.samples) == (0, 36)
    assert figures.cores_fj == pytest.approx(130.166e-6 * 1.8 * 1e-9 * 1e15)
    assert figures.driver_fj == pytest.approx(116.123e-6 * 1.8 * 1e-9 * 1e15)
    assert figures.bank_fj == pytest.approx(figures.cores_fj + figures.driver_fj)
    assert figures.tree_fj == pytest.approx(41.2176e-6 * 1.8 * 1e-9 * 1e15)
    assert figures.held_bank_fj == pytest.approx((0.0805104e-6 + 116.886e-6) * 1.8 * 1e-9 * 1e15)
    assert figures.total_fj == pytest.approx(figures.bank_fj + figures.tree_fj)
    assert figures.closed_50_ps == pytest.approx(108.836)
    assert figures.closed_full_ps == pytest.approx(139.687)


def test_a_garbled_line_is_an_error():
    with pytest.raises(bank.StudyError, match=r"line 16: garbled result line 'dice_bank clock cycle=4 "):
        bank.parse_results(case("dice_bank_garbled.out"))


def test_a_garbled_number_is_an_error():
    text = case("dice_bank_tt.out").replace("s3=0.000310418 s4=7.12228E-05", "s3=0.000310418 s4=7.1222BE-05")
    with pytest.raises(bank.StudyError, match="s4 is '7.1222BE-05', not a number"):
        bank.parse_results(text)


def test_an_unknown_kind_of_result_line_is_garbled():
    with pytest.raises(bank.StudyError, match="garbled result line 'dice_bank power"):
        bank.parse_results(case("dice_bank_tt.out") + "dice_bank power i_bank=-1e-4\n")


@pytest.mark.parametrize("name", ["dice_bank_empty.out", None])
def test_an_empty_output_is_an_error(name):
    text = case(name) if name else "\n  \n"
    with pytest.raises(bank.StudyError, match="ngspice printed nothing"):
        bank.parse_results(text)


def test_a_failed_measure_is_an_error():
    with pytest.raises(bank.StudyError, match=r"line 15: failed measure: meas tran ckp_high_3"):
        bank.parse_results(case("dice_bank_failed_measure.out"))


def test_an_empty_value_is_an_error_without_the_failed_line():
    text = "\n".join(line for line in case("dice_bank_failed_measure.out").splitlines() if "failed!" not in line)
    with pytest.raises(bank.StudyError, match="ckp_high is '', not a number"):
        bank.parse_results(text)


def test_a_missing_line_is_an_error():
    text = "\n".join(line for line in case("dice_bank_tt.out").splitlines()
                     if not line.startswith(("dice_bank clock cycle=4", "dice_bank energy run=held")))
    with pytest.raises(bank.StudyError, match="missing result lines: clock 4, energy held"):
        bank.parse_results(text)


def test_a_repeated_line_is_an_error():
    text = case("dice_bank_tt.out")
    line = next(line for line in text.splitlines() if line.startswith("dice_bank samples bit=2"))
    with pytest.raises(bank.StudyError, match="samples 2 reported twice"):
        bank.parse_results(text + line + "\n")


def test_a_line_not_asked_for_is_an_error():
    text = case("dice_bank_tt.out").replace("dice_bank samples bit=5", "dice_bank samples bit=6")
    with pytest.raises(bank.StudyError, match="samples 6 was not asked for"):
        bank.parse_results(text)


def test_a_supply_that_sinks_current_is_an_error():
    with pytest.raises(bank.StudyError, match="i_bank with data held is 1e-05 A"):
        bank.figures(results(held=(1e-5, -100e-6, -45e-6)), VDD)


def test_a_negative_delay_is_an_error_but_a_negative_lag_is_not():
    clock = {cycle: clock_values(lag_fall=-5e-12) for cycle in range(1, bank.SAMPLED + 1)}
    assert bank.figures(results(clock=clock), VDD).lag_fall_ps == pytest.approx(-5)
    clock[3] = clock_values(ckp_high=-1e-12)
    with pytest.raises(bank.StudyError, match="ckp_high of cycle 3 is -1e-12 s"):
        bank.figures(results(clock=clock), VDD)


# wrong samples

@pytest.mark.parametrize("expected, offset, wrong", [
    (1, 1e-3, 0), (1, -1e-3, 1), (0, -1e-3, 0), (0, 1e-3, 1), (1, 0.0, 1), (0, 0.0, 1),
])
def test_a_sample_is_read_against_half_the_supply(expected, offset, wrong):
    samples = right_samples()
    cycle = next(cycle for cycle in range(1, bank.SAMPLED + 1) if bank.expected_bit(3, cycle) == expected)
    values = list(samples[3])
    values[cycle - 1] = VDD / 2 + offset
    samples[3] = tuple(values)
    assert bank.wrong_samples(samples, VDD) == wrong


def test_read_bit_just_past_the_threshold():
    assert bank.read_bit(0.9001, 1.8) == 1
    assert bank.read_bit(0.8999, 1.8) == 0
    assert bank.read_bit(0.9, 1.8) is None
    assert bank.read_bit(0.8001, 1.6) == 1
    assert bank.read_bit(0.7999, 1.6) == 0


def test_every_sample_is_counted():
    samples = {bit: tuple(VDD - value for value in values) for bit, values in right_samples().items()}
    assert bank.wrong_samples(samples, VDD) == 36
    assert bank.figures(results(samples=samples), VDD).wrong == 36


# worst and latest picks

@pytest.mark.parametrize("ckn, ckp", [(130e-12, 90e-12), (90e-12, 130e-12)])
def test_the_later_of_ckn_and_ckp_closes_the_master(ckn, ckp):
    values = clock_values(ckn_fall=ckn, ckp_rise=ckp, ckn_low=ckn + 50e-12, ckp_high=ckp + 50e-12)
    assert bank.closing(values, "50") == pytest.approx(130e-12)
    assert bank.closing(values, "full") == pytest.approx(180e-12)


@pytest.mark.parametrize("slow_cycle", [1, 6])
def test_the_slowest_cycle_sets_each_figure(slow_cycle):
    clock = {cycle: clock_values() for cycle in range(1, bank.SAMPLED + 1)}
    clock[slow_cycle] = clock_values(ckp_rise=150e-12, ckn_low=200e-12, ckn_rise_edge=90e-12, lag_rise=55e-12)
    figures = bank.figures(results(clock=clock), VDD)
    assert figures.closed_50_ps == pytest.approx(150)
    assert figures.closed_full_ps == pytest.approx(200)
    assert figures.ckn_rise_ps == pytest.approx(90)
    assert figures.lag_rise_ps == pytest.approx(55)
    assert figures.ckp_fall_ps == pytest.approx(30)


# netlists

def test_every_core_device_gets_its_layout_junctions_by_net():
    table = bank.junction_table()
    lines = [line for line in bank.core_netlist().splitlines() if line.startswith("X")]
    assert len(lines) == 44

    for line in lines:
        name, drain, _, source = line.split()[:4]
        fields = dict(word.split("=") for word in line.split()[6:])
        assert float(fields["ad"]) == pytest.approx(table[name][drain][0])
        assert float(fields["pd"]) == pytest.approx(table[name][drain][1])
        assert float(fields["as"]) == pytest.approx(table[name][source][0])
        assert float(fields["ps"]) == pytest.approx(table[name][source][1])


def test_drain_and_source_follow_the_schematic_order():
    table = {name: entry for name, entry in bank.junction_table().items() if name in ("XWMBN", "XQP2")}
    netlist = bank.core_netlist(CASES / "dice_bank_core_two_devices.spice", table)
    end, shared = table["XQP2"]["Q"], table["XQP2"]["qp"]
    assert end != shared
    assert (f"XQP2 Q sd qp VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 "
            f"ad={end[0]:g} as={shared[0]:g} pd={end[1]:g} ps={shared[1]:g}") in netlist


def test_junctions_are_written_in_um_not_si():
    # the kit's models scale ad, as, pd and ps by its .option scale=1.0u
    for line in (bank.core_netlist() + bank.driver_netlist()).splitlines():
        for key in ("ad", "as", "pd", "ps"):
            match = re.search(rf" {key}=(\S+)", line)
            if line.startswith("X"):
                assert match and re.fullmatch(r"\d+\.?\d*", match[1]), line


def test_the_driver_keeps_its_fingers_and_gets_finger_junctions():
    netlist = bank.driver_netlist()
    area, perimeter = bank.junctions(1.0)
    fingers = bank.CKDRV_1["ckn"]["p"][0]
    assert (f"XP1 CKN CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15 m={fingers} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}") in netlist
    assert sum(" m=" in line for line in netlist.splitlines()) == 6


def test_a_missing_netlist_is_an_error(tmp_path):
    with pytest.raises(bank.StudyError, match="netlist .*no_core.spice not found"):
        bank.core_netlist(tmp_path / "no_core.spice")
    with pytest.raises(bank.StudyError, match="netlist .*no_driver.spice not found"):
        bank.bank_cells(driver=tmp_path / "no_driver.spice")


def test_a_missing_junction_entry_is_an_error():
    table = {name: entry for name, entry in bank.junction_table().items() if name == "XWMBN"}
    with pytest.raises(bank.StudyError, match="no junction entry for XQP2"):
        bank.core_netlist(CASES / "dice_bank_core_two_devices.spice", table)


def test_a_junction_entry_on_other_nets_is_an_error():
    table = {name: entry for name, entry in bank.junction_table().items() if name in ("XWMBN", "XQP2")}
    table["XQP2"] = {"Q": table["XQP2"]["Q"], "sb": table["XQP2"]["qp"]}
    with pytest.raises(bank.StudyError, match="XQP2 joins Q and qp, but its junction entry has Q, sb"):
        bank.core_netlist(CASES / "dice_bank_core_two_devices.spice", table)


def test_junction_entries_without_a_device_are_an_error():
    with pytest.raises(bank.StudyError, match="junction entries for devices not in the netlist: XMAN, XMAP, "):
        bank.core_netlist(CASES / "dice_bank_core_two_devices.spice")


def test_a_driver_that_differs_from_the_generator_is_an_error():
    with pytest.raises(bank.StudyError, match="XN1 has m=10 w=0.65, the generator draws"):
        bank.driver_netlist(CASES / "dice_bank_driver_resized.spice")


# deck writer

def test_the_data_words_toggle_four_bits_a_cycle_and_cover_both_values():
    for before, after in zip(bank.WORDS, bank.WORDS[1:]):
        assert sum(a != b for a, b in zip(before, after)) == 4
    for bit in range(bank.BITS):
        assert {bank.expected_bit(bit, cycle) for cycle in range(1, bank.SAMPLED + 1)} == {0, 1}


def level(text, toggling):
    return eval(text.strip("{}").replace("vdd", str(VDD)).replace("toggling", str(toggling)))


@pytest.mark.parametrize("toggling", [0, 1])
def test_data_levels_follow_the_words_or_stay_held(toggling):
    for bit in range(bank.BITS):
        line = bank.data_source(bit)
        points = re.fullmatch(rf"vd{bit} d{bit} 0 pwl\((.*)\)", line)[1].split()
        times = [float(point.rstrip("n")) for point in points[0::2]]
        levels = [level(point, toggling) for point in points[1::2]]
        assert times == sorted(times)

        held = VDD * int(bank.HELD[bit])
        for index, word in enumerate(bank.WORDS):
            middle = 0.0 if index == 0 else bank.source_edge(index - 1) + bank.DATA_DELAY_NS
            after = [value for time, value in zip(times, levels) if time <= middle + 0.02]
            assert after[-1] == pytest.approx(VDD * int(word[bit]) if toggling else held)


def test_the_deck_has_the_corner_one_thread_and_both_runs():
    deck = bank.write_deck(bank.CORNERS["ss"], "/kit/sky130.lib.spice")
    lines = deck.splitlines()
    assert [line for line in lines if line.startswith(".lib")] == [".lib /kit/sky130.lib.spice ss"]
    assert ".temp 100" in lines and ".param vdd=1.6" in lines
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert control[1] == "set num_threads=1"
    assert control.count("run") == 2
    assert "alterparam toggling=0" in control and control.index("alterparam toggling=0") < control.index("reset")
    assert sum(line.startswith("meas tran q") for line in control) == 36
    assert "vsrc src 0 pulse({vdd} 0 0.985n 30p 30p {period/2-30p} {period})" in lines
    assert ".param period=1n" in lines


def test_samples_are_read_just_before_the_edge_after_capture():
    deck = bank.write_deck(TT, "models")
    reads = sorted({float(time) for time in re.findall(r"find v\(q0\) at=(\S+)n", deck)})
    assert reads == pytest.approx([bank.source_edge(edge + 1) - 0.02 for edge in range(2, 8)])
    assert bank.energy_window() == pytest.approx((3.9, 8.9))
    assert bank.stop_time() == pytest.approx(reads[-1] + 0.02)


# running

def test_a_missing_ngspice_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(bank.StudyError, match="ngspice is not on PATH"):
        bank.run_corner(TT, tmp_path / "tt", MODELS, "")


def test_ngspice_exiting_non_zero_is_an_error(tmp_path, monkeypatch, fake_ngspice):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "exit 3"))
    with pytest.raises(bank.StudyError, match="tt: ngspice exited with 3"):
        bank.run_corner(TT, tmp_path / "tt", MODELS, "")


def test_ngspice_printing_nothing_is_an_error(tmp_path, monkeypatch, fake_ngspice):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "exit 0"))
    with pytest.raises(bank.StudyError, match="tt: ngspice printed nothing"):
        bank.run_corner(TT, tmp_path / "tt", MODELS, "")


def test_the_command_fails_with_a_message(tmp_path, monkeypatch, capsys, fake_ngspice):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path / "bin", "echo 'dice_bank samples bit=0 s1=1.8'"))
    assert bank.main(["--out", str(tmp_path / "out")]) == 1
    error = capsys.readouterr().err
    assert "dice_bank: error: tt: line 1: garbled result line" in error
    assert "ss: line 1: garbled result line" in error
    assert not (tmp_path / "out" / "report.txt").exists()


def test_missing_models_are_an_error(tmp_path):
    with pytest.raises(bank.StudyError, match="model library .* not found"):
        bank.run_bench(tmp_path, 1, tmp_path / "sky130.lib.spice", "")


def ngspice_or_fail():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")


def test_the_kit_sees_the_junctions_as_written(tmp_path):
    """A drain with the bench's junctions carries more charge than a bare one, by the amount of a junction."""
    ngspice_or_fail()
    parameters = (("w", "0.42"), ("l", "0.15"), ("m", "100"))
    loaded = bank.Device("xloaded", "loaded", "0", "0", "0", bank.rules.NFET, parameters)
    bare = bank.Device("xbare", "bare", "0", "0", "0", bank.rules.NFET, parameters)
    end = bank.junction_table()["XQN2"]["Q"]
    deck = "\n".join([
        "junction units",
        f".lib {MODELS} tt",
        ".temp 25",
        bank.device_line(loaded, end, (0, 0), "test"),
        bank.device_line(bare, (0, 0), (0, 0), "test"),
        "vloaded loaded 0 pwl(0 0 1n 1.8)",
        "vbare bare 0 pwl(0 0 1n 1.8)",
        ".tran 1p 1n",
        ".control",
        "run",
        "meas tran q_loaded integ i(vloaded) from=0 to=1n",
        "meas tran q_bare integ i(vbare) from=0 to=1n",
        'echo "junction $&q_loaded $&q_bare"',
        ".endc",
        ".end",
        ""])
    bank.run_ngspice(deck, tmp_path / "run", "")
    output = (tmp_path / "run" / "run.log").read_text()
    loaded_charge, bare_charge = map(float, re.search(r"^junction (\S+) (\S+)$", output, re.M).groups())

    # average capacitance over 0 to 1.8 V of reverse bias, per device
    capacitance_ff = (bare_charge - loaded_charge) / 1.8 / 100 * 1e15
    assert 0.05 < capacitance_ff < 0.5


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    ngspice_or_fail()
    folder = tmp_path_factory.mktemp("dice_bank") / "tt"
    figures, _ = bank.run_corner(TT, folder, MODELS, case("dice_bank_ideal_cells.spice"))
    return figures


CKN_LOAD = 6 * 6e-15
CKP_LOAD = 6 * 4e-15
R_UP = 2e3
R_DOWN = 1e3
R_CORE = 1e6


def test_driver_energy_is_cv2_of_both_phases(ideal):
    expected = (CKN_LOAD + CKP_LOAD) * VDD ** 2 * 1e15
    assert ideal.driver_fj == pytest.approx(expected, rel=0.02)
    assert ideal.held_driver_fj == pytest.approx(expected, rel=0.02)


def test_core_energy_is_their_supply_resistors_over_one_cycle(ideal):
    expected = 6 * VDD ** 2 / R_CORE * bank.PERIOD_NS * 1e-9 * 1e15
    assert ideal.cores_fj == pytest.approx(expected, rel=0.02)
    assert ideal.bank_fj == pytest.approx(ideal.cores_fj + ideal.driver_fj)
    assert ideal.total_fj == pytest.approx(ideal.bank_fj + ideal.tree_fj)


def test_closing_edges_and_lags_follow_the_rc_of_each_edge(ideal):
    ckn_fall_50 = math.log(2) * R_DOWN * CKN_LOAD
    ckp_rise_50 = ckn_fall_50 + math.log(2) * R_UP * CKP_LOAD
    ckn_low = math.log(10) * R_DOWN * CKN_LOAD
    ckp_high = ckn_fall_50 + math.log(10) * R_UP * CKP_LOAD

    def near(ps):
        return pytest.approx(ps * 1e12, rel=0.03, abs=1.0)

    assert ideal.closed_50_ps == near(max(ckn_fall_50, ckp_rise_50))
    assert ideal.closed_full_ps == near(max(ckn_low, ckp_high))
    assert ideal.lag_rise_ps == near(math.log(2) * R_UP * CKP_LOAD)
    assert ideal.lag_fall_ps == near(math.log(2) * R_DOWN * CKP_LOAD)
    assert ideal.ckn_rise_ps == near(math.log(9) * R_UP * CKN_LOAD)
    assert ideal.ckn_fall_ps == near(math.log(9) * R_DOWN * CKN_LOAD)
    assert ideal.ckp_rise_ps == near(math.log(9) * R_UP * CKP_LOAD)
    assert ideal.ckp_fall_ps == near(math.log(9) * R_DOWN * CKP_LOAD)


def test_a_q_held_low_is_wrong_on_every_one(ideal):
    ones = sum(bank.expected_bit(bit, cycle) for bit in range(bank.BITS) for cycle in range(1, bank.SAMPLED + 1))
    assert (ideal.wrong, ideal.samples) == (ones, 36)


# loads of the lag range

@pytest.mark.parametrize("cores", [0, 7])
def test_a_core_count_outside_the_bank_is_an_error(cores):
    with pytest.raises(bank.StudyError, match=f"1 to 6 cores, not {cores}"):
        bank.write_deck(TT, "models", bits=cores)


def test_one_core_has_one_data_source_and_one_sample_row():
    deck = bank.write_deck(TT, "models", bits=1)
    assert re.findall(r"^xbit\d", deck, re.M) == ["xbit0"]
    assert re.findall(r"^vd\d", deck, re.M) == ["vd0"]
    assert len(re.findall(r"^meas tran q\d_", deck, re.M)) == bank.SAMPLED
    assert 'echo "dice_bank samples bit=1 ' not in deck


def test_the_spine_loads_each_phase_once():
    deck = bank.write_deck(TT, "models", spine_ff=6)
    assert "cspine_ckn ckn 0 6f" in deck and "cspine_ckp ckp 0 6f" in deck
    assert "cspine" not in bank.write_deck(TT, "models")
    with pytest.raises(bank.StudyError, match="negative"):
        bank.write_deck(TT, "models", spine_ff=-1)


def test_a_missing_extracted_netlist_is_an_error(tmp_path):
    with pytest.raises(bank.StudyError, match="extracted netlist .*swb_dice_1.spice not found; run signoff extract"):
        bank.extracted_cells(tmp_path)


# balance

@pytest.mark.parametrize("rise, fall", [(110e-12, 90e-12), (90e-12, 110e-12)])
def test_balance_is_the_difference_over_the_mean_either_way(rise, fall):
    assert bank.balance(rise, fall) == pytest.approx(20.0)


@pytest.mark.parametrize("odd_cycle", [1, 6])
def test_balance_is_taken_within_each_cycle_and_the_worst_cycle_kept(odd_cycle):
    # the slowest rise and the slowest fall come from different cycles, which
    # would give 0 % if they were compared with each other
    clock = {cycle: clock_values(ckn_rise_edge=100e-12, ckn_fall_edge=100e-12) for cycle in range(1, 7)}
    clock[odd_cycle] = clock_values(ckn_rise_edge=70e-12, ckn_fall_edge=100e-12)
    other = 7 - odd_cycle
    clock[other] = clock_values(ckn_rise_edge=100e-12, ckn_fall_edge=130e-12)
    figures = bank.figures(results(clock=clock), VDD)
    assert figures.ckn_balance_pct == pytest.approx(200 * 30 / 170)
    assert figures.ckn_rise_ps == pytest.approx(100) and figures.ckn_fall_ps == pytest.approx(130)
